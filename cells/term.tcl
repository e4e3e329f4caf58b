namespace eval topology::term {
    variable spec {r resistor}

    # the nominal tail of gsk_drv_1, whose line the cell ends
    variable line_tail_ma 12.0

    # each input pin's track, set by the placement
    variable tracks {}
}

# No logic and no tail. VBIAS is the template's rail alone, an inout as in gsk_fill_1, so that
# a row's VBIAS runs on through the cell, and the stated tail of 0 mA lets a fixture count it.
proc topology::term::info {set} {
    set ports {
        A     {direction input use signal level 1}
        A_N   {direction input use signal level 1}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
        VBIAS {direction inout use signal}
    }
    return [dict create ports $ports pairs {} functions {} tail_ma 0.0]
}

proc topology::term::check {cell set} {
    if {[dict exists $set r segments] && [dict get $set r segments] != 1} {
        error "params: $cell: r segments must be 1; each termination is one wide, short resistor"
    }
}

proc topology::term::devices {set} {
    set r [dict get $set r]
    set values [dict create w [dict get $r w] l [dict get $r l]]
    return [list [list r1 [dict get $r type] $values] [list r2 [dict get $r type] $values]]
}

proc topology::term::netlist {set} {
    return {
        {r1 {P VCC M A}}
        {r2 {P VCC M A_N}}
    }
}

# The hot deck drives the cell as gsk_drv_1 drives its line. Each input has the driver's
# back-termination, a copy of the cell's own resistor, from VCC. The on side also sinks the
# driver's tail, one gsk_buf_1 tail on the copy's bias cell scaled by a current-controlled
# source to the line's 12 mA, so that the sink follows the hot point. The on side's
# termination then carries about half of the tail. The sense tail's collector sits 1.75 V
# below VCC, as the benches' dummy tails do.
proc topology::term::hot_drive {set} {
    variable line_tail_ma
    set r [dict get $set r]
    set back [format "%s w=%.3fe-6 l=%.3fe-6" [dict get $r type] [dict get $r w] [dict get $r l]]
    set buf [params::interface gsk_buf_1]
    set tail_nx [dict get $buf set tail nx]
    set re [dict get $buf set re]
    set scale [expr {$line_tail_ma / [dict get $buf tail_ma]}]
    set drives {}
    foreach {copy on} {s0 A s1 A_N} {
        set node ${copy}_[string tolower $on]
        lappend drives $copy [list \
            "X${copy}_back_a vcc ${copy}_a vee $back" \
            "X${copy}_back_a_n vcc ${copy}_a_n vee $back" \
            "X${copy}_line_q ${copy}_line_c ${copy}_vbias ${copy}_line_e vee npn13G2 Nx=$tail_nx" \
            "V${copy}_line_sense ${copy}_line_e ${copy}_line_r 0" \
            [format "X%s_line_re %s_line_r vee vee %s w=%.3fe-6 l=%.3fe-6" $copy $copy \
                [dict get $re type] [dict get $re w] [dict get $re l]] \
            "B${copy}_line_c ${copy}_line_c 0 V=max(V(vcc)-1.75,0)" \
            "F${copy}_line $node vee V${copy}_line_sense $scale"]
    }
    return $drives
}

# the hot current of the on side's termination, which its head, plate, rail and stack carry
proc topology::term::hot_currents {set} {
    return [dict create line [hot::largest {r1 P r2 P}]]
}

proc topology::term::draw {set rows} {
    variable tracks
    set current [dict get [hot_currents $set] line]
    set width [place $set $rows]
    set w [dict get $set r w]
    set vcc {}
    foreach {resistor net} {r1 A r2 A_N} {
        route::check term "$resistor body" [route::capacity [list rppd $w]] $current
        route::head_contacts term $resistor $current
        route::head_to_rail $resistor B VCC
        lassign [draw::terminal $resistor B] - bx0 - bx1
        route::require term "$resistor Metal1 to the VCC rail" [list metal1 [format %.3f [expr {$bx1 - $bx0}]]] \
            $current [list $resistor P]
        plate $resistor $net $current
        lappend vcc [list [expr {($bx0 + $bx1) / 2.0}] $current [list $resistor P]]
    }

    # the middle strip's tie between the pins, where no plate runs on Metal1
    set middle [expr {([dict get $tracks A] + [dict get $tracks A_N]) / 2.0}]
    set tie [template::grid [expr {$middle - $route::tie_width / 2.0}]]
    route::frame $width $rows $tie $vcc [list [list [template::grid $middle] 0.0 {}]]
    return $width
}

# The resistors stand side by side in the upper row with their lower heads at its foot. The
# pins stand between them, A beyond the left head and A_N one pin pitch on, where the right
# head begins.
proc topology::term::place {set rows} {
    variable tracks
    set gap [template::device_gap]
    set margin [template::edge_margin]
    set half [route::pin_half]
    set device [devices::name [lindex [devices $set] 0]]
    lassign [draw::device_box $device] bx0
    lassign [dict get $draw::table $device terminal A] - hx0
    set upper [dict get $rows upper_bottom]

    draw::place r1 $device $margin $upper
    lassign [draw::terminal r1 A] - - - head_x1
    set track [route::track [expr {$head_x1 + $half}]]
    if {$track < $head_x1 + $half - 1e-9} {
        set track [expr {$track + $template::site}]
    }
    set tracks [dict create A $track A_N [format %.3f [expr {$track + $template::pin_pitch}]]]

    lassign [draw::outline r1] - - r1_x1
    set pin_x0 [expr {[dict get $tracks A_N] - $half}]
    set r2_x [template::up [expr {max($r1_x1 + $gap, $pin_x0 - ($hx0 - $bx0))}]]
    draw::place r2 $device $r2_x $upper
    lassign [draw::outline r2] - - r2_x1

    # the upper heads keep the wide Metal2 space from the VCC stacks' pads
    lassign [draw::terminal r1 B] - - - - head_top
    set pad_bottom [expr {$template::height - [stack::pad_reach]}]
    if {$head_top > $pad_bottom - [rules::get Mn_e] + 1e-9} {
        error "term: the resistors of [format %.2f [dict get $set r l]] um reach too close to the VCC stacks"
    }
    return [template::width_of [expr {$r2_x1 + $margin}]]
}

# The lower head of each resistor takes a row of Via1 cuts under a Metal2 plate that reaches
# down to just above the VEE stacks, tall enough for the current that crosses it sideways
# from the pin. The pin is the plate's end towards the middle of the cell.
proc topology::term::plate {resistor net current} {
    variable tracks
    set inset [route::inset]
    set half [route::pin_half]
    lassign [draw::terminal $resistor A] - hx0 hy0 hx1 hy1
    set cuts [draw::cut_array via1 [expr {$hx0 + $inset}] $hy0 [expr {$hx1 - $inset}] $hy1 $net]
    route::require term "$resistor lower head Via1" [list via $cuts] $current [list $resistor M]

    set bottom [template::up [expr {[stack::pad_reach] + [rules::get Mn_e]}]]
    route::require term "$net plate" [list metal2 [format %.3f [expr {$hy1 - $bottom}]]] $current [list $resistor M]
    set track [dict get $tracks $net]
    set pin_x0 [expr {$track - $half}]
    set pin_x1 [expr {$track + $half}]
    if {$track > ($hx0 + $hx1) / 2.0} {
        draw::rect metal2 $hx0 $bottom $pin_x0 $hy1 $net
    } else {
        draw::rect metal2 $pin_x1 $bottom $hx1 $hy1 $net
    }
    route::pin $net $track $bottom $hy1
}
