namespace eval topology::bias {
    variable spec {qref npn rref resistor reref resistor}
}

# no logic and no tail
proc topology::bias::info {set} {
    set ports {
        VCC  {direction inout use power}
        VEE  {direction inout use ground}
        VBIAS {direction output use signal}
    }
    return [dict create ports $ports pairs {} functions {}]
}

proc topology::bias::segments {set} {
    set rref [dict get $set rref]
    if {[dict exists $rref segments]} {
        return [dict get $rref segments]
    }
    return 1
}

# instances: name, kit device, its PCell parameters
proc topology::bias::devices {set} {
    set devices [list [list qref npn13G2 [dict create Nx [dict get $set qref nx]]]]
    set rref [dict get $set rref]
    for {set index 1} {$index <= [segments $set]} {incr index} {
        lappend devices [list rref$index [dict get $rref type] \
            [dict create w [dict get $rref w] l [dict get $rref l]]]
    }
    set reref [dict get $set reref]
    lappend devices [list reref [dict get $reref type] \
        [dict create w [dict get $reref w] l [dict get $reref l]]]
    return $devices
}

# schematic: instance, pins in the kit symbol's names, and the nets they join
proc topology::bias::netlist {set} {
    set count [segments $set]
    set nets {}
    lappend nets [list qref {C VBIAS B VBIAS E emitter S sub}]
    for {set index 1} {$index <= $count} {incr index} {
        set upper [expr {$index == 1 ? "VCC" : "rref_[expr {$index - 1}]"}]
        set lower [expr {$index == $count ? "VBIAS" : "rref_$index"}]
        lappend nets [list rref$index [list P $upper M $lower]]
    }
    lappend nets [list reref {P emitter M VEE}]
    return $nets
}

proc topology::bias::hot_currents {set} {
    return [dict create reference [hot::largest {rref1 P reref P}]]
}

proc topology::bias::check {cell set} {
    if {[segments $set] != 2} {
        error "params: $cell: rref segments is [segments $set]; the bias layout folds RREF into exactly 2"
    }
}

proc topology::bias::draw {set rows} {
    set current [dict get [hot_currents $set] reference]
    set band [template::up [expr {$current / [template::budget metal2]}]]
    set width [place $set $rows $band]
    bridge $rows $current $band
    reference $current $band

    lassign [draw::terminal rref1 B] - b1x0 - b1x1
    lassign [draw::terminal reref A] - rax0 - rax1
    route::tap VCC $b1x0 $b1x1 {rref1 P}
    route::frame $width $rows [route::tie_after qref] [list [list [expr {($b1x0 + $b1x1) / 2.0}] $current {rref1 P}]] \
        [list [list [expr {($rax0 + $rax1) / 2.0}] $current {reref P}]]
    return $width
}

# Qref's emitter Metal2 keeps clear of the reference band, and the first RREF segment
# reaches into the VCC rail.
proc topology::bias::place {set rows band} {
    set gap [template::device_gap]
    set margin [template::edge_margin]
    lassign [devices $set] qref rref1 - reref
    set qref [devices::name $qref]
    set segment [devices::name $rref1]
    set reref [devices::name $reref]

    # lower row, Qref then REREF
    lassign [draw::device_box $segment] sx0
    set band_x1 [expr {$margin + [lindex [dict get $draw::table $segment terminal A] 1] - $sx0 + $band}]
    lassign [draw::device_box $qref] qx0
    set emitter_inset [expr {[lindex [dict get $draw::table $qref layer 10/0] 0] - $qx0}]
    set qref_x [template::up [expr {max($margin, $band_x1 + 2 * [rules::get Mn_b] - $emitter_inset)}]]
    lassign [draw::device_size $qref] qref_w
    draw::place qref $qref $qref_x [dict get $rows lower_bottom]
    set x [expr {$qref_x + $qref_w + $gap}]
    lassign [draw::device_size $reref] reref_w
    draw::place reref $reref $x [dict get $rows lower_bottom]
    set lower_extent [expr {$x + $reref_w}]

    # upper row, second segment left
    set rail_bottom [expr {$template::height - $template::rail_metal1 / 2.0}]
    lassign [draw::device_size $segment] segment_w segment_h
    lassign [draw::device_box $segment] - - - by1
    lassign [lrange [dict get $draw::table $segment terminal B] 1 end] - - - hy1
    set second_top [expr {$rail_bottom - [rules::get M1_e] - ($hy1 - $by1)}]
    draw::place rref2 $segment $margin [template::grid [expr {$second_top - $segment_h}]]
    set x [expr {$margin + $segment_w + $gap}]
    draw::place rref1 $segment $x [template::grid [expr {[dict get $rows upper_top] - $segment_h}]]
    set upper_extent [expr {$x + $segment_w}]
    lassign [draw::outline rref2] - second_bottom
    if {$second_bottom < [dict get $rows upper_bottom] - 1e-9} {
        error "bias: RREF segment of [format %.2f $segment_h] um does not fit the upper row"
    }
    lassign [draw::terminal rref1 B] - - - - first_head_top
    if {$first_head_top <= $rail_bottom} {
        error "bias: the first RREF segment does not reach the VCC rail"
    }
    return [template::width_of [expr {max($lower_extent, $upper_extent) + $margin}]]
}

# lower heads bridged on Metal1 and Metal2
proc topology::bias::bridge {rows current band} {
    set inset [route::inset]
    lassign [draw::terminal rref2 A] - a2x0 a2y0 a2x1 a2y1
    lassign [draw::terminal rref1 A] - a1x0 a1y0 a1x1 a1y1
    set bottom [dict get $rows upper_bottom]
    draw::rect metal1 $a2x0 $bottom $a1x1 $a2y1 rref_1
    draw::rect metal1 $a1x0 $bottom $a1x1 $a1y1 rref_1
    set strap_x0 [template::up [expr {$a2x0 + $band + 2 * [rules::get Mn_b]}]]
    draw::rect metal2 $strap_x0 $bottom $a1x1 $a2y1 rref_1
    set cuts [draw::cut_array via1 [expr {$strap_x0 + $inset}] [expr {$bottom + $inset}] \
        [expr {$a2x1 - $inset}] [expr {$a2y1 - $inset}] rref_1]
    incr cuts [draw::cut_array via1 [expr {$a1x0 + $inset}] [expr {$bottom + $inset}] \
        [expr {$a1x1 - $inset}] [expr {$a2y1 - $inset}] rref_1]
    set height [format %.3f [expr {$a2y1 - $bottom}]]
    route::require bias "RREF bridge" [list metal1 $height metal2 $height] $current {rref1 P}
    route::require bias "RREF bridge Via1" [list via $cuts] $current {rref1 P}
}

# reference node, Qref and REREF
proc topology::bias::reference {current band} {
    set inset [route::inset]
    lassign [draw::terminal rref2 A] - band_x0
    set band_x1 [expr {$band_x0 + $band}]

    # upper head
    lassign [draw::terminal rref2 B] - b2x0 b2y0 b2x1 b2y1
    draw::rect metal2 $b2x0 $b2y0 $b2x1 $b2y1 VBIAS
    set cuts [draw::cut_array via1 [expr {$b2x0 + $inset}] $b2y0 [expr {$b2x1 - $inset}] $b2y1 VBIAS]
    route::require bias "RREF head Via1" [list via $cuts] $current {rref2 P}

    # band down to Qref and VBIAS
    set pad [route::collector_pad qref VBIAS]
    lassign $pad - cy0 cx1 pad_top
    draw::rect metal2 $band_x0 $cy0 $cx1 $pad_top VBIAS
    set cuts [route::via1_on $pad VBIAS]
    route::require bias "Qref collector Via1" [list via $cuts] $current {qref C}
    lassign [route::vbias_band] vbias0
    draw::rect metal2 $band_x0 $vbias0 $band_x1 $b2y1 VBIAS
    route::require bias "reference band" [list metal2 $band] $current {rref2 P}

    # the diode's base bar reaches left under the band
    route::base_to_vbias qref $band_x0 $band_x1

    # emitter onto REREF
    set strap_x [template::up [expr {$band_x1 + 2 * [rules::get Mn_b]}]]
    route::emitter_to_head bias qref reref B $strap_x emitter $current
    route::head_to_rail reref A VEE
}
