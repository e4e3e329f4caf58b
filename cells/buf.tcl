namespace eval topology::buf {
    variable spec {pair npn diode npn tail npn rl resistor re resistor}
}

# the tail is 1 mA for each step of drive
proc topology::buf::info {set} {
    set ports {
        A     {direction input use signal level 1}
        A_N   {direction input use signal level 1}
        Y     {direction output use signal level 1}
        Y_N   {direction output use signal level 1}
        VBIAS {direction input use signal}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    return [dict create ports $ports pairs {{A A_N}} functions {Y A Y_N !A} \
        tail_ma [expr {1.0 * [dict get $set drive]}]]
}

proc topology::buf::check {cell set} {
}

proc topology::buf::devices {set} {
    set devices {}
    foreach {instance role} {q1 pair q2 pair qd diode qt tail} {
        lappend devices [list $instance npn13G2 [dict create Nx [dict get $set $role nx]]]
    }
    foreach {instance role} {rl1 rl rl2 rl re re} {
        set values [dict get $set $role]
        lappend devices [list $instance [dict get $values type] \
            [dict create w [dict get $values w] l [dict get $values l]]]
    }
    return $devices
}

proc topology::buf::netlist {set} {
    return {
        {q1 {C Y_N B A E pair S sub}}
        {q2 {C Y B A_N E pair S sub}}
        {qd {C pair B pair E tail S sub}}
        {qt {C tail B VBIAS E emitter S sub}}
        {rl1 {P VCC M Y_N}}
        {rl2 {P VCC M Y}}
        {re {P emitter M VEE}}
    }
}

# the tail current at the hot point, which either load carries whole while its side is on
proc topology::buf::hot_currents {set} {
    return [dict create tail [hot::largest {qt C re P rl1 P rl2 P}]]
}

proc topology::buf::draw {set rows} {
    set current [dict get [hot_currents $set] tail]
    set width [place $set $rows]
    set straps [straps $current]
    signals $rows $straps
    diode $current
    route::tail buf $current

    # Each load takes a stack over its own head, because the Metal1 rail carries only 0.84 mA.
    set vcc {}
    foreach load {rl1 rl2} {
        lappend vcc [list [centre $load B] $current [list $load P]]
    }
    route::frame $width $rows [route::tie_after qt] $vcc [list [list [centre re A] $current {re P}]]
    return $width
}

proc topology::buf::centre {instance terminal} {
    lassign [draw::terminal $instance $terminal] - x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

# device rows and loads
proc topology::buf::place {set rows} {
    set gap [template::device_gap]
    set margin [template::edge_margin]
    set names {}
    foreach device [devices $set] {
        dict set names [lindex $device 0] [devices::name $device]
    }

    # rows
    set x $margin
    foreach instance {qd qt re} {
        draw::place $instance [dict get $names $instance] $x [dict get $rows lower_bottom]
        lassign [draw::device_size [dict get $names $instance]] w
        set x [expr {$x + $w + $gap}]
    }
    set extent [expr {$x - $gap}]
    set x $margin
    foreach instance {q1 q2} {
        draw::place $instance [dict get $names $instance] $x [dict get $rows upper_bottom]
        lassign [draw::device_size [dict get $names $instance]] w
        set x [expr {$x + $w + $gap}]
    }
    set extent [expr {max($extent, $x - $gap)}]

    # loads
    foreach {instance npn} {rl1 q1 rl2 q2} {
        lassign [draw::terminal $npn C] - cx0 - cx1
        lassign [draw::device_size [dict get $names $instance]] w h
        draw::place $instance [dict get $names $instance] [template::grid [expr {($cx0 + $cx1 - $w) / 2.0}]] \
            [template::grid [expr {[dict get $rows upper_top] - $h}]]
        lassign [draw::outline $npn] - - - npn_top
        lassign [draw::outline $instance] rx0 load_bottom rx1
        if {$load_bottom < $npn_top + $gap - 1e-9} {
            error "buf: load $instance overlaps $npn"
        }
        if {$rx0 < $margin - 1e-9} {
            error "buf: load $instance crosses the left edge"
        }
        set extent [expr {max($extent, $rx1)}]
    }
    return [template::width_of [expr {$extent + $margin}]]
}

# collector straps for the whole tail
proc topology::buf::straps {current} {
    set strap [template::up [expr {$current / [template::budget metal1]}]]
    set straps [dict create]
    foreach {npn load net} {q1 rl1 Y_N q2 rl2 Y} {
        lassign [draw::terminal $npn C] - cx0 cy0 cx1
        lassign [draw::terminal $load A] - - - - ay1
        set half [expr {max($strap, $cx1 - $cx0) / 2.0}]
        set centre [expr {($cx0 + $cx1) / 2.0}]
        draw::rect metal1 [expr {$centre - $half}] $cy0 [expr {$centre + $half}] $ay1 $net
        route::require buf "$npn collector strap" [list metal1 [format %.3f [expr {2 * $half}]]] $current [list $npn C]
        dict set straps $net [list [expr {$centre - $half}] [expr {$centre + $half}]]
        route::head_to_rail $load B VCC
    }
    return $straps
}

# signal pins and output crossover
proc topology::buf::signals {rows straps} {
    set half [route::pin_half]
    lassign [draw::terminal q1 C] - c1x0 - c1x1
    lassign [draw::terminal q2 C] - c2x0 - c2x1
    set left [route::track [expr {($c1x0 + $c1x1 + $c2x0 + $c2x1) / 4.0 - $template::pin_pitch / 2.0}]]
    set right [expr {$left + $template::pin_pitch}]
    route::cross_outputs q1 rl1 $left [lindex [dict get $straps Y_N] 1] [lindex [dict get $straps Y] 0] Y Y_N

    # inputs
    lassign [draw::terminal q1 B] - - b1y0 b1x1 b1y1
    lassign [draw::terminal q2 B] - b2x0 b2y0 - b2y1
    draw::rect metal1 $b1x1 $b1y0 [expr {$left + $half}] $b1y1 A
    draw::rect metal1 [expr {$right - $half}] $b2y0 $b2x0 $b2y1 A_N
    route::via1_at $left $b1y0 $b1y1 A
    route::via1_at $right $b2y0 $b2y1 A_N
    set bottom [template::grid [expr {[dict get $rows middle_top] + [rules::get Mn_b]}]]
    route::pin A $left $bottom $b1y1
    route::pin A_N $right $bottom $b2y1
}

# diode between the pair and the tail
proc topology::buf::diode {current} {
    set inset [route::inset]

    # The Metal2 from Q2's emitter to Q1 grows above the emitters where their own height cannot carry the tail.
    lassign [draw::terminal q1 E] - e1x0 e1y0 e1x1 e1y1
    lassign [draw::terminal q2 E] - - - e2x1
    set join_y1 [expr {max($e1y1, $e1y0 + [template::up [expr {$current / [template::budget metal2]}]])}]
    draw::rect metal2 $e1x0 $e1y0 $e2x1 $join_y1 pair
    set pad [route::collector_pad qd pair]
    lassign $pad px0 py0 px1 py1
    draw::rect metal2 [expr {max($e1x0, $px0)}] $py0 [expr {min($e1x1, $px1)}] $e1y1 pair
    draw::rect metal2 $px0 $py0 $px1 $py1 pair
    route::require buf "q2 emitter to q1" [list metal2 [format %.3f [expr {$join_y1 - $e1y0}]]] $current {q2 E}
    route::carries "pair emitters down to the diode" \
        [list metal2 [format %.3f [expr {min($e1x1, $px1) - max($e1x0, $px0)}]]] {q1 E q2 E}
    route::require buf "diode collector Via1" [list via [route::via1_on $pad pair]] $current {q1 E q2 E}

    # base tied to the collector, left inside the device
    route::diode_tie qd $pad pair

    # emitter onto the tail's collector over Metal3, clear of VBIAS
    lassign [draw::terminal qd E] - dex0 dey0 dex1 dey1
    set tail_pad [route::collector_pad qt tail]
    lassign $tail_pad tx0 ty0 tx1 ty1
    draw::rect metal2 $tx0 $ty0 $tx1 $ty1 tail
    route::require buf "tail collector Via1" [list via [route::via1_on $tail_pad tail]] $current {qt C}
    set strap_bottom [template::up [expr {max($dey0, [route::above_vbias])}]]
    set strap_top [expr {max($ty1, $strap_bottom + [template::up [expr {$current / [template::budget metal3]}]])}]
    draw::rect metal3 $dex0 $strap_bottom $tx1 $strap_top tail
    set cuts [draw::cut_array via2 [expr {$dex0 + $inset}] [expr {$strap_bottom + $inset}] \
        [expr {$dex1 - $inset}] [expr {$dey1 - $inset}] tail]
    route::require buf "diode emitter Via2" [list via $cuts] $current {qd E}
    route::require buf "diode emitter to tail collector" [list metal3 [format %.3f [expr {$strap_top - $strap_bottom}]]] \
        $current {qd E}
    set cuts [draw::cut_array via2 [expr {$tx0 + $inset}] [expr {$ty0 + $inset}] \
        [expr {$tx1 - $inset}] [expr {$ty1 - $inset}] tail]
    route::require buf "tail collector Via2" [list via $cuts] $current {qt C}
}
