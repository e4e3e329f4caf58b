namespace eval topology::drv {
    variable spec {pair npn diode npn tail npn rl resistor re resistor}
}

# The outputs drive a line of line_ohm into gsk_term_1, which the fixture gives them as
# their stated load.
proc topology::drv::info {set} {
    set ports {
        A     {direction input use signal level 1}
        A_N   {direction input use signal level 1}
        Y     {direction output use signal level 1 load line}
        Y_N   {direction output use signal level 1 load line}
        VBIAS {direction input use signal}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    return [dict create ports $ports pairs {{A A_N}} functions {Y A Y_N !A} \
        tail_ma [expr {[dict get $set tails] * [dict get $set unit_ma]}] line_ohm [dict get $set line_ohm]]
}

proc topology::drv::check {cell set} {
    foreach key {tails unit_ma line_ohm} {
        if {![dict exists $set $key] || ![string is double -strict [dict get $set $key]]} {
            error "params: $cell: key $key is missing or not a number"
        }
    }
    if {![string is integer -strict [dict get $set tails]] || [dict get $set tails] < 2} {
        error "params: $cell: tails is '[dict get $set tails]', not a whole number from 2"
    }
}

proc topology::drv::units {set} {
    set units {}
    for {set index 1} {$index <= [dict get $set tails]} {incr index} {
        lappend units $index
    }
    return $units
}

proc topology::drv::devices {set} {
    set devices {}
    foreach {instance role} {q1 pair q2 pair qd diode} {
        lappend devices [list $instance npn13G2 [dict create Nx [dict get $set $role nx]]]
    }
    set rl [dict get $set rl]
    foreach instance {rl1 rl2} {
        lappend devices [list $instance [dict get $rl type] [dict create w [dict get $rl w] l [dict get $rl l]]]
    }
    set re [dict get $set re]
    foreach unit [units $set] {
        lappend devices [list qt$unit npn13G2 [dict create Nx [dict get $set tail nx]]] \
            [list re$unit [dict get $re type] [dict create w [dict get $re w] l [dict get $re l]]]
    }
    return $devices
}

proc topology::drv::netlist {set} {
    set nets {
        {q1 {C Y_N B A E pair S sub}}
        {q2 {C Y B A_N E pair S sub}}
        {qd {C pair B pair E tail S sub}}
        {rl1 {P VCC M Y_N}}
        {rl2 {P VCC M Y}}
    }
    foreach unit [units $set] {
        lappend nets [list qt$unit [list C tail B VBIAS E emitter$unit S sub]] \
            [list re$unit [list P emitter$unit M VEE]]
    }
    return $nets
}

# The whole tail, which the diode, either side of the pair and either load carry while
# their side is on, and the largest unit of it.
proc topology::drv::hot_currents {set} {
    set tail 0.0
    set unit 0.0
    foreach index [units $set] {
        set tail [expr {$tail + [hot::current re$index P]}]
        set unit [expr {max($unit, [hot::largest [list qt$index C re$index P]])}]
    }
    set tail [expr {max($tail, [hot::largest {qd E rl1 P rl2 P}])}]
    return [dict create tail $tail unit $unit]
}

proc topology::drv::draw {set rows} {
    set currents [hot_currents $set]
    set tail [dict get $currents tail]
    set unit [dict get $currents unit]
    set width [place $set $rows]

    set vee {}
    foreach index [units $set] {
        route::tail drv $unit qt$index re$index emitter$index
        route::head_contacts drv re$index $unit
        body $set re re$index $unit
        lappend vee [list [centre re$index A] $unit [list re$index P] [head_width re$index A]]
    }
    tail_bus $set $tail $unit
    pair $tail
    set vcc {}
    foreach {npn load net} {q1 rl1 Y_N q2 rl2 Y} {
        output $npn $load $net $tail
        body $set rl $load $tail
        lappend vcc [list [centre $load B] $tail [list $load P] [head_width $load B]]
    }
    inputs $rows

    set last [lindex [units $set] end]
    route::frame $width $rows [route::tie_after re[expr {$last / 2}]] $vcc $vee
    return $width
}

# a resistor's body at the current density budget of its type
proc topology::drv::body {set role instance current} {
    set values [dict get $set $role]
    route::check drv "$instance body" [route::capacity [list [dict get $values type] [dict get $values w]]] $current
}

proc topology::drv::centre {instance terminal} {
    lassign [draw::terminal $instance $terminal] - x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

proc topology::drv::head_width {instance terminal} {
    lassign [draw::terminal $instance $terminal] - x0 - x1
    return [expr {$x1 - $x0}]
}

# The tail units fill the lower row. The upper row holds the pair with the diode between
# them, centred over the units, and each load stands over its device with its inner edge on
# the device's, so that the output's Metal2 keeps clear of the diode.
proc topology::drv::place {set rows} {
    set gap [template::device_gap]
    set margin [template::edge_margin]
    set names {}
    foreach device [devices $set] {
        dict set names [lindex $device 0] [devices::name $device]
    }

    # tail units
    set x $margin
    foreach index [units $set] {
        foreach instance [list qt$index re$index] {
            draw::place $instance [dict get $names $instance] $x [dict get $rows lower_bottom]
            lassign [draw::device_size [dict get $names $instance]] w
            set x [expr {$x + $w + $gap}]
        }
    }
    set lower [expr {$x - $gap}]

    # pair and diode, with the loads' overhang outside
    lassign [draw::device_size [dict get $names q1]] npn_w
    lassign [draw::device_size [dict get $names qd]] diode_w
    lassign [draw::device_size [dict get $names rl1]] load_w load_h
    set overhang [expr {max(0.0, $load_w - $npn_w)}]
    set group [expr {2 * ($npn_w + $overhang + $gap) + $diode_w}]
    set width [template::width_of [expr {max($lower, $margin + $group) + $margin}]]
    set x [template::grid [expr {($width - $group) / 2.0 + $overhang}]]
    if {$x - $overhang < $margin - 1e-9} {
        error "drv: the upper row does not fit the cell"
    }
    foreach instance {q1 qd q2} {
        draw::place $instance [dict get $names $instance] $x [dict get $rows upper_bottom]
        lassign [draw::device_size [dict get $names $instance]] w
        set x [expr {$x + $w + $gap}]
    }
    set load_y [template::grid [expr {[dict get $rows upper_top] - $load_h}]]
    lassign [draw::outline q1] - - q1_x1 npn_top
    lassign [draw::outline q2] q2_x0
    draw::place rl1 [dict get $names rl1] [expr {$q1_x1 - $load_w}] $load_y
    draw::place rl2 [dict get $names rl2] $q2_x0 $load_y
    if {$load_y < $npn_top + $gap - 1e-9} {
        error "drv: the loads overlap the pair"
    }
    return $width
}

# Each tail's collector drops onto a bus of Metal3 and Metal4 above VBIAS, which the diode's
# emitter feeds from the middle through a column of Metal2 and a tongue of Metal3.
proc topology::drv::tail_bus {set tail unit} {
    set inset [route::inset]
    set bus_y0 [template::up [route::above_vbias]]
    lassign [draw::outline qt1] - - - bus_y1

    # collector pads
    set pads {}
    foreach index [units $set] {
        set pad [route::collector_pad qt$index tail $unit]
        lassign $pad px0 py0 px1 py1
        draw::rect metal2 $px0 $py0 $px1 $py1 tail
        route::require drv "qt$index collector Via1" [list via [route::via1_on $pad tail]] $unit [list qt$index C]
        set cuts [draw::cut_array via2 [expr {$px0 + $inset}] [expr {$py0 + $inset}] \
            [expr {$px1 - $inset}] [expr {$py1 - $inset}] tail]
        route::require drv "qt$index collector Via2" [list via $cuts] $unit [list qt$index C]
        lappend pads $pad
    }
    set bus_x0 [lindex $pads 0 0]
    set bus_x1 [lindex $pads end 2]
    foreach layer {metal3 metal4} {
        draw::rect $layer $bus_x0 $bus_y0 $bus_x1 $bus_y1 tail
    }
    draw::cut_array via3 [expr {$bus_x0 + $inset}] [expr {$bus_y0 + $inset}] \
        [expr {$bus_x1 - $inset}] [expr {$bus_y1 - $inset}] tail

    # the diode's emitter into the bus
    lassign [draw::terminal qd E] - ex0 ey0 ex1 ey1
    draw::rect metal2 $ex0 $bus_y1 $ex1 $ey1 tail
    draw::rect metal3 $ex0 $bus_y0 $ex1 $ey0 tail
    set cuts [draw::cut_array via2 [expr {$ex0 + $inset}] [expr {$bus_y1 + $inset}] \
        [expr {$ex1 - $inset}] [expr {$ey0 - $inset}] tail]
    set emitter [format %.3f [expr {$ex1 - $ex0}]]
    route::require drv "diode emitter column" [list metal2 $emitter] $tail {qd E}
    route::require drv "diode emitter Via2" [list via $cuts] $tail {qd E}
    route::require drv "diode emitter tongue" [list metal3 $emitter] $tail {qd E}

    # Each side of the bus carries the units beyond the diode's emitter.
    set sides [dict create left {} right {}]
    foreach pad $pads index [units $set] {
        lassign $pad px0 - px1
        set middle [expr {($px0 + $px1) / 2.0}]
        if {$middle < $ex0} {
            dict lappend sides left qt$index C
        } elseif {$middle > $ex1} {
            dict lappend sides right qt$index C
        }
    }
    set height [format %.3f [expr {$bus_y1 - $bus_y0}]]
    dict for {side terminals} $sides {
        if {![llength $terminals]} continue
        route::require drv "tail bus $side of the diode" [list metal3 $height metal4 $height] \
            [expr {[llength $terminals] / 2 * $unit}] $terminals
    }
}

# The pair's emitters and the diode's collector rise to Metal4 and meet under one plate of
# Metal4 and Metal5, which carries the tail from either side of the pair to the diode.
proc topology::drv::pair {tail} {
    set inset [route::inset]

    # diode
    set pad [route::collector_pad qd pair $tail]
    route::diode_tie qd $pad pair
    lassign $pad px0 py0 px1 py1
    set cuts [route::via_stack $px0 $py0 $px1 $py1 1 4 pair]
    route::require drv "diode collector stack" [list via $cuts] $tail {q1 E q2 E}

    # pair emitters
    foreach npn {q1 q2} {
        lassign [draw::terminal $npn E] - ex0 ey0 ex1 ey1
        set cuts [route::via_stack $ex0 $ey0 $ex1 $ey1 2 4 pair]
        route::require drv "$npn emitter stack" [list via $cuts] $tail [list $npn E]
    }

    # plate, clear of the VCC stacks by the spacing of wide metal
    lassign [draw::terminal q1 E] - x0 y0
    lassign [draw::terminal q2 E] - - - x1
    set y1 [template::grid [expr {$template::height - [stack::pad_reach] - [rules::get Mn_f]}]]
    foreach layer {metal4 metal5} {
        draw::rect $layer $x0 $y0 $x1 $y1 pair
    }
    set cuts [draw::cut_array via4 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] pair]
    route::require drv "pair plate Via4" [list via $cuts] $tail {q1 E q2 E}
    set height [format %.3f [expr {$y1 - $y0}]]
    route::require drv "pair plate" [list metal4 $height metal5 $height] $tail {q1 E q2 E}
}

# The collector pad and a Metal1 strap as wide as the collector reach the load's lower head.
# A Metal2 plate over both, as wide as the head, carries the tail with the strap and is the
# output's pin.
proc topology::drv::output {npn load net tail} {
    set inset [route::inset]
    set pad [route::collector_pad $npn $net $tail]
    lassign $pad px0 py0 px1 py1
    lassign [draw::terminal $npn C] - cx0 cy0 cx1
    lassign [draw::terminal $npn E] - - - - ey1
    lassign [draw::terminal $load A] - ax0 ay0 ax1 ay1
    draw::rect metal1 $cx0 $cy0 $cx1 $ay1 $net

    set x0 [expr {min($px0, $ax0)}]
    set x1 [expr {max($px1, $ax1)}]
    set y0 [template::up [expr {$ey1 + [rules::get Mn_e]}]]
    if {$y0 > $py0 + 1e-9} {
        error "drv: the $net plate cannot reach the bottom of the $npn collector pad"
    }
    draw::pin_rect metal2 $x0 $y0 $x1 $ay1 $net
    draw::label $net metal2 $x0 $y0 $x1 $ay1
    set strap [format %.3f [expr {$cx1 - $cx0}]]
    route::require drv "$net strap" [list metal1 $strap metal2 $strap] $tail [list $npn C]
    route::require drv "$npn collector Via1" [list via [route::via1_on $pad $net]] $tail [list $npn C]
    set cuts [draw::cut_array via1 [expr {$ax0 + $inset}] $ay0 [expr {$ax1 - $inset}] $ay1 $net]
    route::require drv "$load head Via1" [list via $cuts] $tail [list $load P]
    route::head_contacts drv $load $tail
    route::head_to_rail $load B VCC
}

# each input's pin stands under the middle of its device's base bar
proc topology::drv::inputs {rows} {
    set y0 [template::grid [expr {[dict get $rows middle_top] + [rules::get Mn_b]}]]
    foreach {npn net} {q1 A q2 A_N} {
        lassign [draw::terminal $npn B] - bx0 by0 bx1 by1
        set x [route::track [expr {($bx0 + $bx1) / 2.0}]]
        route::via1_at $x $by0 $by1 $net
        route::pin $net $x $y0 $by1
    }
}
