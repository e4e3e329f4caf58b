# wiring shared by the topologies

namespace eval route {}

proc route::require {cell what capacity current} {
    if {$capacity < $current - 1e-9} {
        error "$cell: $what carries [format %.2f $capacity] mA at its budget, below the hot [format %.2f $current] mA"
    }
}

proc route::inset {} {
    return [rules::get V1_c1]
}

proc route::vbias_band {} {
    set half [expr {$template::vbias_width / 2.0}]
    return [list [expr {$template::vbias_centre - $half}] [expr {$template::vbias_centre + $half}]]
}

# a resistor head straight down into the VEE rail, or up into the VCC rail
proc route::head_to_rail {instance head rail} {
    lassign [draw::terminal $instance $head] - x0 y0 x1 y1
    if {$rail eq "VEE"} {
        draw::rect metal1 $x0 0 $x1 $y1 VEE
    } else {
        draw::rect metal1 $x0 $y0 $x1 $template::height VCC
    }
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
    set cuts [draw::cut_array via1 [expr {$rx0 + $inset}] $ry0 [expr {$rx1 - $inset}] $ry1 $net]
    require $cell "$resistor head Via1" [expr {$cuts * [template::budget via]}] $current
}

# a Metal1 pad over an npn13G2's collector bar, tall enough for the Via1 cuts of the current
proc route::collector_pad {npn net {current 0.0}} {
    set inset [inset]
    set size [rules::get V1_a]
    lassign [draw::terminal $npn C] - x0 y0 x1 y1
    set needed [template::cuts_for $current via]
    for {set rows 2} {$rows <= 8} {incr rows} {
        set space [draw::via_space via1 $rows 4 [expr {$rows * ($size + 0.22)}]]
        set columns [draw::fit [expr {$x1 - $x0 - 2 * $inset}] $size $space]
        set space [draw::via_space via1 $rows $columns [expr {$rows * ($size + $space)}]]
        set columns [draw::fit [expr {$x1 - $x0 - 2 * $inset}] $size $space]
        if {$rows * $columns >= $needed} break
    }
    set top [template::up [expr {$y0 + $rows * $size + ($rows - 1) * $space + 2 * $inset + 0.1}]]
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

# rails, stacks, strips, the middle strip's tie to VEE, the VBIAS rail and the supply labels;
# a stack is {x current}, or a bare x that shares the current with the other bare ones
proc route::frame {width rows tie_x vcc_x vee_x current} {
    stack::rails $width
    set bottom_strip [expr {$template::strip_activ / 2.0}]
    stack::strip $width [expr {-$bottom_strip}] $bottom_strip
    stack::strip $width [dict get $rows middle_bottom] [dict get $rows middle_top]
    draw::rect metal1 $tie_x 0 [expr {$tie_x + 0.3}] [dict get $rows middle_top] VEE
    foreach {edge net stacks} [list top VCC $vcc_x bottom VEE $vee_x] {
        set bare [llength [lsearch -all -inline -not -regexp $stacks { }]]
        foreach entry $stacks {
            if {[llength $entry] == 2} {
                lassign $entry x share
            } else {
                set x $entry
                set share [expr {$current / $bare}]
            }
            stack::place $edge $net $x $share $width
        }
    }
    lassign [vbias_band] v0 v1
    draw::pin_rect metal3 0 $v0 $width $v1 VBIAS
    draw::label VBIAS metal3 0 $v0 $width $v1
    set rail [expr {$template::rail_metal1 / 2.0}]
    draw::label VCC metal1 0 [expr {$template::height - $rail}] $width $template::height
    draw::label VEE metal1 0 0 $width $rail
}

# the tie from the middle strip to VEE runs in the gap right of a device
proc route::tie_after {instance} {
    lassign [draw::outline $instance] - - x1
    return [template::up [expr {$x1 + ([template::device_gap] - 0.3) / 2.0}]]
}

# pads on every metal from one level to another over a box, with a cut array between each
proc route::via_stack {x0 y0 x1 y1 from to net} {
    set inset [inset]
    set count 0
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
