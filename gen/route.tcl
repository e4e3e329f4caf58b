namespace eval route {
    # layout choices, not rules of the kit
    variable tie_width 0.3
    variable pin_reach 0.5
    variable pad_margin 0.1
    variable least_pad_rows 2
    variable most_pad_rows 8
    variable column_width 0.7
    variable riser_width 1.0

    # Wide buses and the VBIAS column keep these margins beyond the plain spacing Mn.b,
    # so that they also clear the wide spacing Mn.e.
    variable bus_margin 0.1
    variable column_margin 0.05

    variable carried {}
}

# The conductors that carry a device's current go into a table for the current-density
# study, each as what it is, its cuts or um of width on each layer, and the device terminals
# whose current it carries, as the topology's netlist names them.
proc route::carries {what metal terminals} {
    variable carried
    lappend carried [list conductor $what $metal $terminals]
}

# metal as {layer cuts-or-width ...}, each layer at its budget
proc route::capacity {metal} {
    set capacity 0.0
    foreach {layer amount} $metal {
        set capacity [expr {$capacity + $amount * [template::budget $layer]}]
    }
    return $capacity
}

proc route::check {cell what capacity current} {
    if {$capacity < $current - 1e-9} {
        error "$cell: $what carries [format %.2f $capacity] mA at its budget, below the hot [format %.2f $current] mA"
    }
}

proc route::require {cell what metal current terminals} {
    check $cell $what [capacity $metal] $current
    carries $what $metal $terminals
}

# where a device's current enters a Metal1 rail
proc route::tap {net x0 x1 terminals} {
    variable carried
    lappend carried [list tap $net [format %.3f $x0] [format %.3f $x1] $terminals]
}

proc route::write {path} {
    variable carried
    set handle [open $path w]
    puts $handle "# written by gen/generate.tcl: conductors with their layers and the device terminals they carry,\
stacks as net, x, x0, x1, Via1 to Via4 cuts, TopVia1 cuts and terminals, and Metal1 rail taps as net, x0, x1 and terminals"
    foreach entry $carried {
        puts $handle $entry
    }
    close $handle
}

# A leaf's table shifted by x, with its instance in front of each device and conductor.
proc route::take {path x instance} {
    variable carried
    if {![file readable $path]} {
        error "route: the conductor table $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[catch {llength $line}] || [lindex $line 0] ni {conductor stack tap}} {
            error "route: $path has the line '$line'"
        }
        set terminals [join [lmap {device terminal} [lindex $line end] {list $instance/$device $terminal}]]
        switch -- [lindex $line 0] {
            conductor {
                lassign $line kind what metal
                lappend carried [list conductor "$instance $what" $metal $terminals]
            }
            stack {
                lassign $line kind net at x0 x1 cuts top
                lappend carried [list stack $net {*}[lmap value [list $at $x0 $x1] {format %.3f [expr {$value + $x}]}] \
                    $cuts $top $terminals]
            }
            tap {
                lassign $line kind net x0 x1
                lappend carried [list tap $net {*}[lmap value [list $x0 $x1] {format %.3f [expr {$value + $x}]}] $terminals]
            }
        }
    }
}

proc route::inset {} {
    return [rules::get V1_c1]
}

proc route::vbias_band {} {
    set half [expr {$template::vbias_width / 2.0}]
    return [list [expr {$template::vbias_centre - $half}] [expr {$template::vbias_centre + $half}]]
}

# centre of the signal track nearest x
proc route::track {x} {
    set site $template::site
    return [format %.3f [expr {(floor($x / $site) + 0.5) * $site}]]
}

# half the width of a pin track, one Via1 with its end caps
proc route::pin_half {} {
    return [expr {[rules::get V1_a] / 2.0 + [rules::get V1_c1]}]
}

# Metal1 bar that holds one Via1 with its end caps
proc route::bar {} {
    return [expr {max([rules::get M1_a], [rules::get V1_a] + 2 * [rules::get V1_c1])}]
}

proc route::pin {name x y0 y1} {
    set half [pin_half]
    draw::pin_rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 $name
    draw::label $name metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via1 centred on x within a Metal1 bar from y0 to y1
proc route::via1_at {x y0 y1 net} {
    set size [rules::get V1_a]
    draw::cut via1 [template::grid [expr {$x - $size / 2.0}]] [template::grid [expr {($y0 + $y1 - $size) / 2.0}]] $net
}

# outputs crossing over between a pair and its loads
proc route::cross_outputs {pair load left left_strap right_strap out out_n} {
    variable pin_reach
    set bar [bar]
    set half [pin_half]
    set space [rules::get M1_e]
    set right [expr {$left + $template::pin_pitch}]
    lassign [draw::outline $pair] - - - pair_top
    lassign [draw::outline $load] - load_bottom
    set middle [expr {($pair_top + $load_bottom) / 2.0}]
    set y1 [template::grid [expr {$middle - $space / 2.0 - $bar}]]
    set y2 [template::grid [expr {$middle + $space / 2.0}]]
    draw::rect metal1 $left_strap $y1 [expr {$right + $half}] [expr {$y1 + $bar}] $out_n
    draw::rect metal1 [expr {$left - $half}] $y2 $right_strap [expr {$y2 + $bar}] $out
    via1_at $right $y1 [expr {$y1 + $bar}] $out_n
    via1_at $left $y2 [expr {$y2 + $bar}] $out
    set bottom [template::grid [expr {$y1 - $pin_reach}]]
    set top [template::grid [expr {$y2 + $bar + $pin_reach}]]
    pin $out $left $bottom $top
    pin $out_n $right $bottom $top
}

# a resistor head straight down into the VEE rail, or up into the VCC rail
proc route::head_to_rail {instance head rail} {
    lassign [draw::terminal $instance $head] - x0 y0 x1 y1
    if {$rail eq "VEE"} {
        draw::rect metal1 $x0 0 $x1 $y1 VEE
    } else {
        draw::rect metal1 $x0 $y0 $x1 $template::height VCC
    }
    carries "$instance head to $rail" [list metal1 [format %.3f [expr {$x1 - $x0}]]] [list $instance P]
    tap $rail $x0 $x1 [list $instance P]
}

# Metal2 from an npn13G2's emitter to a resistor's head, tall enough for the current
proc route::emitter_to_head {cell npn resistor head x0 net current} {
    set inset [inset]
    lassign [draw::terminal $npn E] - ex0 ey0 ex1 ey1
    lassign [draw::terminal $resistor $head] - rx0 ry0 rx1 ry1
    set height [template::up [expr {$current / [template::budget metal2]}]]
    set bottom [template::grid [expr {min($ey0, $ey1 - $height)}]]
    set top [expr {max($ey1, $ry1)}]
    draw::rect metal2 $x0 $bottom $rx1 $top $net
    require $cell "$npn emitter to $resistor" [list metal2 $height] $current [list $npn E]
    set cuts [draw::cut_array via1 [expr {$rx0 + $inset}] $ry0 [expr {$rx1 - $inset}] $ry1 $net]
    require $cell "$resistor head Via1" [list via $cuts] $current [list $npn E]
}

# Metal1 pad over a collector, tall enough for its Via1 cuts. The first guess of the Via1
# spacing counts more than V1_b1_nr columns, so that only the rows decide between the
# narrow and the wide spacing.
proc route::collector_pad {npn net {current 0.0}} {
    variable least_pad_rows
    variable most_pad_rows
    variable pad_margin
    set inset [inset]
    set size [rules::get V1_a]
    set narrow [rules::get V1_b]
    set many [expr {[rules::get V1_b1_nr] + 1}]
    lassign [draw::terminal $npn C] - x0 y0 x1 y1
    set needed [template::cuts_for $current via]
    for {set rows $least_pad_rows} {$rows <= $most_pad_rows} {incr rows} {
        set space [draw::via_space via1 $rows $many [expr {$rows * ($size + $narrow)}]]
        set columns [draw::fit [expr {$x1 - $x0 - 2 * $inset}] $size $space]
        set space [draw::via_space via1 $rows $columns [expr {$rows * ($size + $space)}]]
        set columns [draw::fit [expr {$x1 - $x0 - 2 * $inset}] $size $space]
        if {$rows * $columns >= $needed} break
    }
    set top [template::up [expr {$y0 + $rows * $size + ($rows - 1) * $space + 2 * $inset + $pad_margin}]]
    draw::rect metal1 $x0 $y0 $x1 $top $net
    return [list $x0 $y0 $x1 $top]
}

proc route::via1_on {box net} {
    set inset [inset]
    lassign $box x0 y0 x1 y1
    return [draw::cut_array via1 [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] $net]
}

# an npn13G2's base bar up to the VBIAS rail through Via1 and Via2 stacked on the bar
proc route::base_to_vbias {npn x0 x1} {
    set inset [inset]
    lassign [draw::terminal $npn B] - bx0 by0 bx1 by1
    lassign [vbias_band] v0 v1
    draw::rect metal1 [expr {min($x0, $bx0)}] $by0 [expr {max($x1, $bx1)}] $by1 VBIAS
    draw::rect metal2 $x0 [expr {min($by0, $v0)}] $x1 [expr {max($by1, $v1)}] VBIAS
    draw::cut_array via1 [expr {$x0 + $inset}] $by0 [expr {$x1 - $inset}] $by1 VBIAS
    draw::cut_array via2 [expr {$x0 + $inset}] $v0 [expr {$x1 - $inset}] $v1 VBIAS
}

# lowest y of a wide bus above the VBIAS rail
proc route::above_vbias {} {
    variable bus_margin
    lassign [vbias_band] - v1
    return [expr {$v1 + [rules::get Mn_b] + $bus_margin}]
}

# a tail npn onto VBIAS, its emitter resistor and VEE
proc route::tail {cell current {npn qt} {resistor re} {net emitter}} {
    variable column_margin
    variable column_width
    lassign [draw::terminal $npn B] - bx0
    lassign [draw::terminal $npn E] - ex0
    set x1 [template::grid [expr {min($bx0, $ex0) - [rules::get Mn_b] - $column_margin}]]
    base_to_vbias $npn [template::grid [expr {$x1 - $column_width}]] $x1
    emitter_to_head $cell $npn $resistor B $ex0 $net $current
    head_to_rail $resistor A VEE
}

# an npn13G2's base tied to its collector pad, left of the device's metal
proc route::diode_tie {npn pad net} {
    set bar [bar]
    lassign $pad px0 py0
    lassign [draw::terminal $npn B] - bx0 by0 - by1
    set x1 [template::grid [expr {$bx0 - [rules::get M1_e]}]]
    set x0 [template::grid [expr {$x1 - $bar}]]
    draw::rect metal1 $x0 $by0 $bx0 $by1 $net
    draw::rect metal1 $x0 $py0 $px0 [expr {$py0 + $bar}] $net
    draw::rect metal1 $x0 $by0 $x1 [expr {$py0 + $bar}] $net
}

# Rails, stacks, strips, the middle strip's tie to VEE, the VBIAS rail and the supply
# labels. Each stack is {x current terminals}, its terminals those whose current it carries,
# or {x current terminals fill} for one whose cuts fill that width. A cell without a tail draws
# no VBIAS rail.
proc route::frame {width rows tie_x vcc vee {vbias 1}} {
    variable tie_width
    stack::rails $width
    set bottom_strip [expr {$template::strip_activ / 2.0}]
    stack::strip $width [expr {-$bottom_strip}] $bottom_strip
    stack::strip $width [dict get $rows middle_bottom] [dict get $rows middle_top]
    draw::rect metal1 $tie_x 0 [expr {$tie_x + $tie_width}] [dict get $rows middle_top] VEE
    foreach {edge net stacks} [list top VCC $vcc bottom VEE $vee] {
        foreach entry $stacks {
            if {[llength $entry] ni {3 4}} {
                error "route: the $net stack '$entry' is not an x, a current and the terminals it carries, with or without a width to fill"
            }
            lassign $entry x current terminals fill
            if {$fill eq ""} {
                set fill 0
            }
            stack::place $edge $net $x $current $terminals $width $fill
        }
    }
    if {$vbias} {
        lassign [vbias_band] v0 v1
        draw::pin_rect metal3 0 $v0 $width $v1 VBIAS
        draw::label VBIAS metal3 0 $v0 $width $v1
    }
    set rail [expr {$template::rail_metal1 / 2.0}]
    draw::label VCC metal1 0 [expr {$template::height - $rail}] $width $template::height
    draw::label VEE metal1 0 0 $width $rail
}

# the tie from the middle strip to VEE runs in the gap right of a device
proc route::tie_after {instance} {
    variable tie_width
    lassign [draw::outline $instance] - - x1
    return [template::up [expr {$x1 + ([template::device_gap] - $tie_width) / 2.0}]]
}

# pads on every metal from one level to another over a box, with a cut array between each
proc route::via_stack {x0 y0 x1 y1 from to net} {
    set inset [inset]
    for {set level $from} {$level <= $to} {incr level} {
        draw::rect metal$level $x0 $y0 $x1 $y1 $net
    }
    set fewest ""
    for {set level $from} {$level < $to} {incr level} {
        set cuts [draw::cut_array via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}] $net]
        if {$fewest eq "" || $cuts < $fewest} {
            set fewest $cuts
        }
    }
    return $fewest
}

# An npn13G2's collector rises on Metal4 from a via stack over its pad to the middle of
# the VCC stack's Metal4 pad, and returns the riser's middle.
proc route::collector_riser {cell npn current} {
    variable riser_width
    set pad [collector_pad $npn VCC]
    lassign $pad px0 py0 px1 py1
    set middle [expr {($px0 + $px1) / 2.0}]
    set x0 [template::grid [expr {$middle - $riser_width / 2.0}]]
    set x1 [template::grid [expr {$middle + $riser_width / 2.0}]]
    set cuts [via_stack $x0 $py0 $x1 $py1 1 4 VCC]
    require $cell "$npn collector stack" [list via $cuts] $current [list $npn C]
    draw::rect metal4 $x0 $py0 $x1 [expr {$template::height - [stack::pad_middle]}] VCC
    carries "$npn collector riser" [list metal4 [format %.3f [expr {$x1 - $x0}]]] [list $npn C]
    return $middle
}

# the upper heads of two resistor segments in series, bridged on Metal1 and a Metal2 band
proc route::bridge_heads {cell inner outer net current} {
    set inset [inset]
    lassign [draw::terminal $inner B] - ibx0 iby0 ibx1 iby1
    lassign [draw::terminal $outer B] - obx0 - obx1
    set bridge_x0 [expr {min($ibx0, $obx0)}]
    set bridge_x1 [expr {max($ibx1, $obx1)}]
    set band [template::up [expr {max($iby1 - $iby0, $current / [template::budget metal2])}]]
    draw::rect metal1 $bridge_x0 $iby0 $bridge_x1 $iby1 $net
    draw::rect metal2 $bridge_x0 [expr {$iby1 - $band}] $bridge_x1 $iby1 $net
    require $cell "$inner bridge" [list metal2 $band metal1 [format %.3f [expr {$iby1 - $iby0}]]] $current [list $inner P]
    foreach {segment x0 x1} [list $inner $ibx0 $ibx1 $outer $obx0 $obx1] {
        set cuts [draw::cut_array via1 [expr {$x0 + $inset}] $iby0 [expr {$x1 - $inset}] $iby1 $net]
        require $cell "$segment upper head Via1" [list via $cuts] $current [list $segment P]
    }
}

# A resistor's head carries its current through the contacts that fit along its contact
# bar, counted as single contacts at their spacing. The check stays out of the conductor
# table, because the current-density study counts contacts from the devices' own geometry.
proc route::head_contacts {cell resistor current} {
    lassign [draw::device_metal $resistor 6/0] x0 - x1
    set contacts [draw::fit [expr {$x1 - $x0}] [rules::get Cnt_a] [rules::get Cnt_b]]
    check $cell "$resistor head contacts" [capacity [list cont $contacts]] $current
}
