# bias: RREF from VCC into a diode-connected npn13G2 with REREF to VEE, its base node on VBIAS

namespace eval topology::bias {
    variable spec {qref npn rref resistor reref resistor}
    variable ports {
        VCC  {direction inout use power}
        VEE  {direction inout use ground}
        VBIAS {direction output use signal}
    }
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

# supply current at the hot 3.15 V point: VBE taken at 125 C, resistors at their low corner
proc topology::bias::hot_current {set} {
    set total [resistance [dict get $set reref]]
    set rref [dict get $set rref]
    set total [expr {$total + [segments $set] * [resistance $rref]}]
    return [expr {($template::hot_vcc - 0.795) / (0.9 * $total) * 1000.0}]
}

# model value: sheet resistance times squares plus the end resistance of both heads
proc topology::bias::resistance {resistor} {
    set type [dict get $resistor type]
    set w [dict get $resistor w]
    set l [dict get $resistor l]
    set sheet [rules::kit_stated ${type}G2_rspec]
    set ends [rules::kit_stated ${type}_rzspec]
    return [expr {$sheet * $l / $w + 2.0 * $ends / ($w * 1e-6) / 2.0}]
}

proc topology::bias::check {cell set} {
    if {[segments $set] != 2} {
        error "params: $cell: rref segments is [segments $set]; the bias layout folds RREF into exactly 2"
    }
}

proc topology::bias::draw {set rows} {
    set gap [template::device_gap]
    set margin [template::edge_margin]
    set current [hot_current $set]
    lassign [devices $set] qref rref1 rref2 reref
    set qref [devices::name $qref]
    set segment [devices::name $rref1]
    set reref [devices::name $reref]
    set metal1_space [rules::get M1_e]
    set metal2_space [rules::get Mn_b]
    set rail_bottom [expr {$template::height - $template::rail_metal1 / 2.0}]

    # lower row: Qref, then REREF; Qref's emitter Metal2 keeps clear of the reference band
    set band [template::up [expr {$current / [template::budget metal2]}]]
    lassign [draw::device_box $segment] sx0
    set band_x1 [expr {$margin + [lindex [dict get $draw::table $segment terminal A] 1] - $sx0 + $band}]
    lassign [draw::device_box $qref] qx0
    set emitter_inset [expr {[lindex [dict get $draw::table $qref layer 10/0] 0] - $qx0}]
    set qref_x [template::up [expr {max($margin, $band_x1 + 2 * $metal2_space - $emitter_inset)}]]
    lassign [draw::device_size $qref] qref_w
    draw::place qref $qref $qref_x [dict get $rows lower_bottom]
    set x [expr {$qref_x + $qref_w + $gap}]
    lassign [draw::device_size $reref] reref_w
    draw::place reref $reref $x [dict get $rows lower_bottom]
    set lower_extent [expr {$x + $reref_w}]

    # upper row: the second segment left, the first right, reaching into the VCC rail
    lassign [draw::device_size $segment] segment_w segment_h
    lassign [draw::device_box $segment] bx0 by0 bx1 by1
    lassign [lrange [dict get $draw::table $segment terminal B] 1 end] hx0 hy0 hx1 hy1
    set second_top [expr {$rail_bottom - $metal1_space - ($hy1 - $by1)}]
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

    set width [template::width_of [expr {max($lower_extent, $upper_extent) + $margin}]]

    # bridge between the lower heads, Metal1 and Metal2 side by side for current
    lassign [draw::terminal rref2 A] - a2x0 a2y0 a2x1 a2y1
    lassign [draw::terminal rref1 A] - a1x0 a1y0 a1x1 a1y1
    lassign [draw::terminal rref2 B] - b2x0 b2y0 b2x1 b2y1
    set bridge_bottom [dict get $rows upper_bottom]
    draw::rect metal1 $a2x0 $bridge_bottom $a1x1 $a2y1 rref_1
    draw::rect metal1 $a1x0 $bridge_bottom $a1x1 $a1y1 rref_1
    set band_x0 $a2x0
    set band_x1 [expr {$band_x0 + $band}]
    set strap_x0 [template::up [expr {$band_x1 + 2 * $metal2_space}]]
    draw::rect metal2 $strap_x0 $bridge_bottom $a1x1 $a2y1 rref_1
    set inset [rules::get V1_c1]
    set bridge_height [expr {$a2y1 - $bridge_bottom}]
    set bridge_cuts [draw::cut_array via1 [expr {$strap_x0 + $inset}] [expr {$bridge_bottom + $inset}] \
        [expr {$a2x1 - $inset}] [expr {$a2y1 - $inset}] rref_1]
    incr bridge_cuts [draw::cut_array via1 [expr {$a1x0 + $inset}] [expr {$bridge_bottom + $inset}] \
        [expr {$a1x1 - $inset}] [expr {$a2y1 - $inset}] rref_1]
    set carried [expr {$bridge_height * ([template::budget metal1] + [template::budget metal2])}]
    require "RREF bridge" $carried $current
    require "RREF bridge Via1" [expr {$bridge_cuts * [template::budget via]}] $current

    # reference node: Metal2 over the upper head of the second segment, then a band down to Qref
    draw::rect metal2 $b2x0 $b2y0 $b2x1 $b2y1 VBIAS
    set head_cuts [draw::cut_array via1 [expr {$b2x0 + $inset}] $b2y0 [expr {$b2x1 - $inset}] $b2y1 \
        VBIAS]
    require "RREF head Via1" [expr {$head_cuts * [template::budget via]}] $current

    lassign [draw::terminal qref C] - cx0 cy0 cx1 cy1
    lassign [draw::terminal qref B] - qbx0 qby0 qbx1 qby1
    set pad_top [template::up [expr {$cy0 + 2 * [rules::get V1_a] + [rules::get V1_b1] + 2 * $inset + 0.1}]]
    draw::rect metal1 $cx0 $cy0 $cx1 $pad_top VBIAS
    draw::rect metal2 $band_x0 $cy0 $cx1 $pad_top VBIAS
    set pad_cuts [draw::cut_array via1 [expr {$cx0 + $inset}] [expr {$cy0 + $inset}] \
        [expr {$cx1 - $inset}] [expr {$pad_top - $inset}] VBIAS]
    require "Qref collector Via1" [expr {$pad_cuts * [template::budget via]}] $current
    set vbias0 [expr {$template::vbias_centre - $template::vbias_width / 2.0}]
    set vbias1 [expr {$template::vbias_centre + $template::vbias_width / 2.0}]
    draw::rect metal2 $band_x0 $vbias0 $band_x1 $b2y1 VBIAS

    # diode: the base bar reaches left under the band, Via1 and Via2 up to the VBIAS rail
    draw::rect metal1 $band_x0 $qby0 $qbx1 $qby1 VBIAS
    draw::cut_array via1 [expr {$band_x0 + $inset}] $qby0 [expr {$band_x1 - $inset}] $qby1 VBIAS
    draw::cut_array via2 [expr {$band_x0 + $inset}] $vbias0 [expr {$band_x1 - $inset}] $vbias1 VBIAS
    draw::pin_rect metal3 0 $vbias0 $width $vbias1 VBIAS
    draw::label VBIAS metal3 0 $vbias0 $width $vbias1

    # emitter to REREF: a Metal2 strap tall enough for the current
    lassign [draw::terminal qref E] - ex0 ey0 ex1 ey1
    lassign [draw::terminal reref B] - rbx0 rby0 rbx1 rby1
    set strap_x [template::up [expr {$band_x1 + 2 * $metal2_space}]]
    set strap_bottom [template::grid [expr {$ey1 - $band}]]
    draw::rect metal2 $strap_x $strap_bottom $rbx1 $ey1 emitter
    set emitter_cuts [draw::cut_array via1 [expr {$rbx0 + $inset}] $rby0 [expr {$rbx1 - $inset}] $rby1 emitter]
    require "REREF head Via1" [expr {$emitter_cuts * [template::budget via]}] $current

    # REREF into the VEE rail
    lassign [draw::terminal reref A] - rax0 ray0 rax1 ray1
    draw::rect metal1 $rax0 0 $rax1 $ray1 VEE

    # rails, stacks and strips
    stack::rails $width
    set bottom_strip [expr {$template::strip_activ / 2.0}]
    stack::strip $width [expr {-$bottom_strip}] $bottom_strip
    stack::strip $width [dict get $rows middle_bottom] [dict get $rows middle_top]
    lassign [draw::outline qref] - - qx1
    set tie_x0 [template::up [expr {$qx1 + ($gap - 0.3) / 2.0}]]
    draw::rect metal1 $tie_x0 0 [expr {$tie_x0 + 0.3}] [dict get $rows middle_top] VEE
    stack::place top VCC [expr {($a1x0 + $a1x1) / 2.0}] $current $width
    stack::place bottom VEE [expr {($rax0 + $rax1) / 2.0}] $current $width
    set rail [expr {$template::rail_metal1 / 2.0}]
    draw::label VCC metal1 0 [expr {$template::height - $rail}] $width $template::height
    draw::label VEE metal1 0 0 $width $rail
    return $width
}

proc topology::bias::require {what capacity current} {
    if {$capacity < $current - 1e-9} {
        error "bias: $what carries [format %.2f $capacity] mA at its budget, below the hot [format %.2f $current] mA"
    }
}

# the two ptap1 strips, each a device in the schematic as the kit's LVS extracts them
proc topology::bias::strips {set} {
    return [list [list strip_bottom ptap1 [dict create w 1.0 l $template::strip_activ]] \
        [list strip_middle ptap1 [dict create w 1.0 l $template::strip_activ]]]
}

proc topology::bias::strip_wiring {set} {
    return [list [list strip_bottom {P VEE M sub}] [list strip_middle {P VEE M sub}]]
}
