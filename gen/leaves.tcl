namespace eval leaves {
    variable bias_end 2.4
}

# the abstract of a library cell that the build just wrote
proc leaves::abstract {cell} {
    return [dict get [lef::macros [list [file join $draw::out lef $cell.lef]]] $cell]
}

# the single Metal2 rectangle of a leaf's pin, shifted by x
proc leaves::pin_box {abstract pin x} {
    set rects [dict get $abstract pins $pin rects]
    if {[llength $rects] != 1 || [lindex $rects 0 0] ne "Metal2"} {
        error "leaves: the leaf's pin $pin is not one Metal2 rectangle"
    }
    lassign [lindex $rects 0] - x0 y0 x1 y1
    return [list [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
}

# the bottom of a Via2 on a pin, as near to y as the pin's ends allow
proc leaves::via_on_pin {net box y} {
    lassign $box x0 y0 x1 y1
    set size [rules::get Vn_a]
    set end [rules::get Vn_c1]
    set via [expr {min(max($y, $y0 + $end), $y1 - $end - $size)}]
    if {$via < $y0 + $end - 1e-9} {
        error "leaves: the pin of $net at $x0 um is too short for a Via2"
    }
    return $via
}

# The Metal3 boxes of a band at y between pins, without drawing them, and the bottom of
# each pin's Via2. A band is one Via2 tall and lands on each pin with a Via2, whose Metal3
# spans the pin's width for the cut's end enclosure. Where the band lies outside a pin's
# height, a Metal3 stub over the pin's width joins them.
proc leaves::band_boxes {net pins y} {
    set size [rules::get Vn_a]
    set side [rules::get Vn_c]
    set bottom [expr {$y - $side}]
    set top [expr {$y + $size + $side}]
    set boxes {}
    set vias {}
    foreach box $pins {
        lassign $box x0 y0 x1 y1
        set via [via_on_pin $net $box $y]
        lappend vias [list $x0 $x1 $via]
        lappend boxes [list $x0 [expr {min($via - $side, $bottom)}] $x1 [expr {max($via + $size + $side, $top)}]]
    }
    set left [tcl::mathfunc::min {*}[lmap box $pins {lindex $box 0}]]
    set right [tcl::mathfunc::max {*}[lmap box $pins {lindex $box 2}]]
    lappend boxes [list $left $bottom $right $top]
    return [list $boxes $vias]
}

proc leaves::band {net pins y} {
    lassign [band_boxes $net $pins $y] boxes vias
    set size [rules::get Vn_a]
    foreach via $vias {
        lassign $via x0 x1 bottom
        draw::cut via2 [template::grid [expr {($x0 + $x1 - $size) / 2.0}]] $bottom $net
    }
    foreach box $boxes {
        draw::rect metal3 {*}$box $net
    }
    return $boxes
}

# The Metal3 shapes that a band must keep clear of, as {x0 y0 x1 y1 net space}, with the
# bands drawn so far as net -> {box ...}
proc leaves::others {drawn} {
    return [others_on Metal3 [dict map {net boxes} $drawn {
        concat {*}[lmap box $boxes {list Metal3 $box}]
    }]]
}

# the first of a net's boxes that comes too near another net's shape, as a message, or ""
proc leaves::clash {net boxes others} {
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        foreach other $others {
            lassign $other ox0 oy0 ox1 oy1 onet space
            if {$onet eq $net} continue
            set dx [expr {max($ox0 - $x1, $x0 - $ox1, 0.0)}]
            set dy [expr {max($oy0 - $y1, $y0 - $oy1, 0.0)}]
            if {hypot($dx, $dy) < $space - 1e-9} {
                return "the metal of $net at $x0 $y0 $x1 $y1 comes [format %.3f [expr {hypot($dx, $dy)}]] um from $onet's at $ox0 $oy0 $ox1 $oy1"
            }
        }
    }
    return ""
}

proc leaves::check_metal3 {drawn} {
    set others [others $drawn]
    dict for {net boxes} $drawn {
        set message [clash $net $boxes $others]
        if {$message ne ""} {
            error "leaves: $message"
        }
    }
}

# The boxes of a bridge at y between pins, as {layer box} pairs, and its cuts. A bridge runs
# on Metal5, which crosses the Metal3 of other nets, and meets each pin through a Metal3 stub
# over the pin's width from a Via2 on the pin to a Via3 and Via4 stacked at y.
proc leaves::bridge_boxes {net pins y} {
    set size [rules::get Vn_a]
    set side [rules::get Vn_c]
    set area [rules::get Mn_d]
    set bottom [expr {$y - $side}]
    set top [expr {$y + $size + $side}]
    set boxes {}
    set cuts {}
    foreach box $pins {
        lassign $box x0 y0 x1 y1
        set via [via_on_pin $net $box $y]
        set cut_x [template::grid [expr {($x0 + $x1 - $size) / 2.0}]]
        lappend cuts [list via2 $cut_x $via] [list via3 $cut_x $y] [list via4 $cut_x $y]
        set stub_bottom [expr {min($via, $y) - $side}]
        set stub_top [expr {max($via, $y) + $size + $side}]
        set stub_top [template::up [expr {max($stub_top, $stub_bottom + $area / ($x1 - $x0))}]]
        lappend boxes Metal3 [list $x0 $stub_bottom $x1 $stub_top]
        set pad [expr {max($size + 2 * $side, $area / ($x1 - $x0))}]
        set pad_bottom [template::grid [expr {$y + ($size - $pad) / 2.0}]]
        lappend boxes Metal4 [list $x0 $pad_bottom $x1 [template::up [expr {$pad_bottom + $pad}]]]
    }
    set left [tcl::mathfunc::min {*}[lmap box $pins {lindex $box 0}]]
    set right [tcl::mathfunc::max {*}[lmap box $pins {lindex $box 2}]]
    lappend boxes Metal5 [list $left $bottom $right $top]
    return [list $boxes $cuts]
}

# The shapes on a layer that new metal must keep clear of, as {x0 y0 x1 y1 net space}: the
# leaves' at the wide spacing, since their obstructions have grown already, and the boxes
# drawn so far on it at the plain spacing, drawn being net -> {layer box ...}.
proc leaves::others_on {layer drawn} {
    set wide [rules::get Mn_e]
    set plain [rules::get Mn_b]
    set others {}
    foreach shape [concat $draw::leaf_obstructions $draw::leaf_pins] {
        if {[lindex $shape 0] eq $layer} {
            lappend others [concat [lrange $shape 1 4] [list [lindex $shape 5] $wide]]
        }
    }
    dict for {net boxes} $drawn {
        foreach {box_layer box} $boxes {
            if {$box_layer eq $layer} {
                lappend others [concat $box [list $net $plain]]
            }
        }
    }
    return $others
}

# Each connection {net pins} in turn gets the bridge nearest to the foot of its first pin,
# on the Via2 grid between low and high, that keeps clear on every layer of the leaves, of
# the wiring in drawn and of the bridges before it. drawn and the result are net -> {layer
# box ...}. The bridge of a net in ports is part of that port, because as an obstruction
# over the port's own pins it would leave the router no access to them.
proc leaves::route_bridges {connections drawn low high {ports {}}} {
    set pitch 0.05
    foreach connection $connections {
        lassign $connection net pins
        set foot [expr {[lindex $pins 0 1] + [rules::get Vn_c1]}]
        set candidates {}
        for {set y $low} {$y <= $high + 1e-9} {set y [expr {$y + $pitch}]} {
            lappend candidates [list [expr {abs($y - $foot)}] [format %.3f $y]]
        }
        set layers [dict create]
        foreach layer {Metal3 Metal4 Metal5} {
            dict set layers $layer [others_on $layer $drawn]
        }
        set placed 0
        foreach candidate [lsort -real -index 0 $candidates] {
            set y [lindex $candidate 1]
            if {[catch {bridge_boxes $net $pins $y} result]} continue
            lassign $result boxes cuts
            set clear 1
            foreach {layer box} $boxes {
                if {[clash $net [list $box] [dict get $layers $layer]] ne ""} {
                    set clear 0
                    break
                }
            }
            if {!$clear} continue
            foreach cut $cuts {
                draw::cut {*}$cut $net
            }
            foreach {layer box} $boxes {
                if {$net in $ports} {
                    draw::pin_rect [string tolower $layer] {*}$box $net
                } else {
                    draw::rect [string tolower $layer] {*}$box $net
                }
            }
            dict lappend drawn $net {*}$boxes
            set placed 1
            break
        }
        if {!$placed} {
            error "leaves: no bridge between $low and $high um keeps $net clear"
        }
    }
    return $drawn
}

# the lowest and highest y that metal on the given layers may reach between left and right
# around y, clear of the leaves' shapes on those layers
proc leaves::free_span {layers left right y} {
    set bottom -1e9
    set top 1e9
    foreach layer $layers {
        foreach other [others_on $layer {}] {
            lassign $other x0 y0 x1 y1 - space
            if {$x1 + $space <= $left || $x0 - $space >= $right} continue
            if {$y1 <= $y} {
                set bottom [expr {max($bottom, $y1 + $space)}]
            } elseif {$y0 >= $y} {
                set top [expr {min($top, $y0 - $space)}]
            } else {
                error "leaves: a leaf's $layer at $x0 $y0 $x1 $y1 covers y = $y"
            }
        }
    }
    return [list [template::up $bottom] [template::grid [expr {floor($top / 0.005 + 1e-6) * 0.005}]]]
}

# A clock trunk on Metal5 between bottom and top, over the leftmost to the rightmost of
# its pins. Each pin takes a Via2 and a Via3 stacked at via_y, with a Metal3 pad of the
# least area, and a Metal4 riser up or down to a Via4 in the middle of the trunk. The trunk
# stays on Metal5 so that the two trunks of a clock pair can stand apart, and only their
# short pads and risers meet the other net's. Every box keeps clear of the leaves and of the
# wiring in drawn, net -> {layer box ...}.
proc leaves::trunk {net pins via_y bottom top drawn} {
    set size [rules::get Vn_a]
    set side [rules::get Vn_c]
    set area [rules::get Mn_d]
    set trunk_via [template::grid [expr {($bottom + $top - $size) / 2.0}]]
    set left [tcl::mathfunc::min {*}[lmap box $pins {lindex $box 0}]]
    set right [tcl::mathfunc::max {*}[lmap box $pins {lindex $box 2}]]
    set boxes [list Metal5 [list $left $bottom $right $top]]
    set cuts {}
    foreach box $pins {
        lassign $box x0 y0 x1 y1
        if {$via_y < $y0 + [rules::get Vn_c1] - 1e-9 || $via_y + $size > $y1 - [rules::get Vn_c1] + 1e-9} {
            error "leaves: the pin of $net at $x0 um does not hold a Via2 at $via_y um"
        }
        set width [expr {$x1 - $x0}]
        set cut_x [template::grid [expr {($x0 + $x1 - $size) / 2.0}]]
        lappend cuts [list via2 $cut_x $via_y] [list via3 $cut_x $via_y] [list via4 $cut_x $trunk_via]
        set pad_top [expr {$via_y + $size + $side}]
        set pad_bottom [expr {floor(min($via_y - $side, $pad_top - $area / $width) / 0.005 + 1e-6) * 0.005}]
        lappend boxes Metal3 [list $x0 [template::grid $pad_bottom] $x1 $pad_top]
        set riser_bottom [expr {min($via_y, $trunk_via) - $side}]
        set riser_top [expr {max($via_y, $trunk_via) + $size + $side}]
        set riser_top [template::up [expr {max($riser_top, $riser_bottom + $area / $width)}]]
        lappend boxes Metal4 [list $x0 $riser_bottom $x1 $riser_top]
    }
    foreach {layer box} $boxes {
        set message [clash $net [list $box] [others_on $layer $drawn]]
        if {$message ne ""} {
            error "leaves: $message"
        }
    }
    foreach cut $cuts {
        draw::cut {*}$cut $net
    }
    foreach {layer box} $boxes {
        draw::rect [string tolower $layer] {*}$box $net
    }
    return $boxes
}

# the rail rectangle of a supply pin on a layer: the widest one
proc leaves::rail {abstract pin layer} {
    set best {}
    foreach box [dict get $abstract pins $pin rects] {
        lassign $box rect_layer x0 y0 x1 y1
        if {$rect_layer ne $layer} continue
        if {![llength $best] || $x1 - $x0 > [lindex $best 2] - [lindex $best 0]} {
            set best [list $x0 $y0 $x1 $y1]
        }
    }
    if {![llength $best]} {
        error "leaves: the leaf's $pin has no $layer"
    }
    return $best
}

# a port over a Metal2 box, and the supply ports over the first leaf's rails
proc leaves::port {name box} {
    draw::pin_rect metal2 {*}$box $name
    draw::label $name metal2 {*}$box
}

proc leaves::supply_ports {abstract {ports {VBIAS VCC VEE}}} {
    set layers {VBIAS {Metal3 metal3} VCC {Metal1 metal1} VEE {Metal1 metal1}}
    foreach port $ports {
        lassign [dict get $layers $port] layer magic
        set box [rail $abstract $port $layer]
        draw::pin_rect $magic {*}$box $port
        draw::label $port $magic {*}$box
    }
}

# The VBIAS rail is a port only over bias_end at each end of the row, where the bias cells
# abut, and an obstruction between them. As a port along its whole length, the router's pin
# access weighed each of its hundreds of access points against every other pin's and took
# many minutes on one demux.
proc leaves::bias_ends {abstract width} {
    variable bias_end
    lassign [rail $abstract VBIAS Metal3] - y0 - y1
    set kept {}
    foreach shape $draw::leaf_pins {
        lassign $shape layer x0 shape_y0 x1 shape_y1 net
        if {$net ne "VBIAS"} {
            lappend kept $shape
        } elseif {$layer eq "Metal3" && $shape_y0 == $y0 && $shape_y1 == $y1} {
            set x0 [expr {max($x0, $bias_end)}]
            set x1 [expr {min($x1, $width - $bias_end)}]
            if {$x1 > $x0} {
                lappend draw::leaf_obstructions [list $layer $x0 $y0 $x1 $y1]
            }
        } else {
            lappend draw::leaf_obstructions [lrange $shape 0 4]
        }
    }
    set draw::leaf_pins $kept
    foreach x0 [list 0.0 [expr {$width - $bias_end}]] {
        set x1 [expr {$x0 + $bias_end}]
        draw::pin_rect metal3 $x0 $y0 $x1 $y1 VBIAS
        draw::label VBIAS metal3 $x0 $y0 $x1 $y1
    }
}

# A row of leaves from left to right, order being {instance parameter ...} and nets each
# instance's {pin net ...}. CK and CK_N run on the two Metal5 trunks with their ports in the
# middle of the row, VBIAS, VCC and VEE on the abutted rails, and every other net on Metal5
# bridges: a net between leaves from its driver to each input, and an input port that
# reaches several leaves across their pins. port_pins is {port instance pin ...} for the
# other ports. Returns the width.
proc leaves::row {set order nets ports port_pins} {
    set x 0.0
    set places [dict create]
    set first {}
    foreach {instance parameter} $order {
        set cell [dict get $set $parameter]
        set abstract [abstract $cell]
        set ported [dict filter [dict get $nets $instance] script {pin net} {dict exists $ports $net}]
        draw::leaf $instance $cell $x $abstract $ported
        stack::take [file join $draw::out hot $cell.stacks] $x
        route::take [file join $draw::out hot $cell.conductors] $x $instance
        dict set places $instance [list $abstract $x]
        if {![llength $first] && [dict exists $abstract pins CK]} {
            set first $abstract
        }
        set x [expr {$x + [dict get $abstract width]}]
    }
    set width $x
    if {![llength $first]} {
        error "leaves: no leaf of the row has a clock pin"
    }

    # The clock's ports stand in the middle of the cell, on Metal2 as the leaves' clock pins
    # are and one pin pitch apart, so that its wires reach both ends with the least skew.
    set clock_pin [pin_box $first CK 0]
    lassign $clock_pin x0 y0 x1 y1
    set offset [expr {$x0 - $template::site * floor($x0 / $template::site)}]
    set middle [expr {round($width / 2.0 / $template::site) * $template::site}]
    set clock_ports [dict create]
    foreach port {CK CK_N} left [list [expr {$middle - $template::pin_pitch + $offset}] [expr {$middle + $offset}]] {
        dict set clock_ports $port [list [format %.3f $left] $y0 [format %.3f [expr {$left + $x1 - $x0}]] $y1]
    }

    # Clock trunks on Metal5 across every leaf, CK's at the foot of the cell and CK_N's under
    # the leaves' Metal4 risers, over one pin pitch apart so that they couple little. Each
    # clock pin takes its stack at the foot of the clock pins, CK's lower than CK_N's.
    set pins [dict create CK {} CK_N {}]
    dict for {net box} $clock_ports {
        dict lappend pins $net $box
    }
    foreach {instance parameter} $order {
        lassign [dict get $places $instance] abstract left
        dict for {pin pin_net} [dict get $nets $instance] {
            if {$pin_net in {CK CK_N}} {
                dict lappend pins $pin_net [pin_box $abstract $pin $left]
            }
        }
    }
    set low [expr {$y0 + [rules::get Vn_c1]}]
    lassign [rail $first VBIAS Metal3] - vbias_bottom
    set high [expr {min($y1 - [rules::get Vn_c1], $vbias_bottom - [rules::get Mn_e] - [rules::get Vn_c]) - [rules::get Vn_a]}]
    lassign [free_span {Metal4 Metal5} [lindex $clock_pin 0] [expr {$width - [lindex $clock_pin 0]}] $low] foot head
    set trunk_width 1.0
    set drawn [dict create]
    dict set drawn CK [trunk CK [dict get $pins CK] $low $foot [expr {$foot + $trunk_width}] $drawn]
    dict set drawn CK_N [trunk CK_N [dict get $pins CK_N] $high [expr {$head - $trunk_width}] $head $drawn]

    # the bridges, each net's input pins first
    set inputs [dict create]
    set drivers [dict create]
    foreach {instance parameter} $order {
        lassign [dict get $places $instance] abstract left
        dict for {pin net} [dict get $nets $instance] {
            if {$net in {CK CK_N VBIAS VCC VEE}} continue
            set direction [dict get $abstract pins $pin direction]
            if {$direction eq "INPUT"} {
                dict lappend inputs $net [pin_box $abstract $pin $left]
            } elseif {$direction eq "OUTPUT" && ![dict exists $ports $net]} {
                dict lappend drivers $net [pin_box $abstract $pin $left]
            }
        }
    }
    set routed {}
    dict for {net boxes} $inputs {
        if {[dict exists $ports $net]} {
            if {[llength $boxes] > 1} {
                lappend routed [list $net $boxes]
            }
            continue
        }
        if {![dict exists $drivers $net] || [llength [dict get $drivers $net]] != 1} {
            error "leaves: $net has [expr {[dict exists $drivers $net] ? [llength [dict get $drivers $net]] : 0}] drivers, not one"
        }
        lappend routed [list $net [concat $boxes [dict get $drivers $net]]]
    }
    foreach net [dict keys $drivers] {
        if {![dict exists $inputs $net]} {
            error "leaves: $net drives no input"
        }
    }
    route_bridges $routed $drawn 6.5 23.5 [dict keys $ports]

    # ports over the leaves' pins, the clock's own and the rails
    foreach {port instance pin} $port_pins {
        lassign [dict get $places $instance] abstract left
        port $port [pin_box $abstract $pin $left]
    }
    dict for {port box} $clock_ports {
        port $port $box
    }
    supply_ports $first {VCC VEE}
    bias_ends $first $width
    return $width
}
