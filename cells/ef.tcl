namespace eval topology::ef {
    variable spec {follower npn rf resistor}

    # layout choices, not rules of the kit
    variable column_inset 0.1

    # each output's emitter column as {x0 x1}, and each pin's track, set by the placement
    variable columns {}
    variable tracks {}
}

# two followers and no tail, so no VBIAS; the outputs sit one VBE below level 1
proc topology::ef::info {set} {
    set ports {
        A     {direction input use signal level 1}
        A_N   {direction input use signal level 1}
        Y     {direction output use signal level 2}
        Y_N   {direction output use signal level 2}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    return [dict create ports $ports pairs {{A A_N}} functions {Y A Y_N !A}]
}

proc topology::ef::check {cell set} {
    set rf [dict get $set rf]
    if {![dict exists $rf segments] || [dict get $rf segments] != 2} {
        error "params: $cell: rf segments must be 2; the layout folds each pull-down into two segments"
    }
}

proc topology::ef::devices {set} {
    set devices {}
    foreach instance {f1 f2} {
        lappend devices [list $instance npn13G2 [dict create Nx [dict get $set follower nx]]]
    }
    set rf [dict get $set rf]
    foreach instance {rf1_1 rf1_2 rf2_1 rf2_2} {
        lappend devices [list $instance [dict get $rf type] [dict create w [dict get $rf w] l [dict get $rf l]]]
    }
    return $devices
}

proc topology::ef::netlist {set} {
    return {
        {f1 {C VCC B A E Y S sub}}
        {f2 {C VCC B A_N E Y_N S sub}}
        {rf1_1 {P Y M pull}}
        {rf1_2 {P pull M VEE}}
        {rf2_1 {P Y_N M pull_n}}
        {rf2_2 {P pull_n M VEE}}
    }
}

# the hot follower current, which each pull-down carries whole
proc topology::ef::hot_currents {set} {
    return [dict create follower [hot::largest {f1 E f2 E rf1_1 P rf2_1 P}]]
}

proc topology::ef::draw {set rows} {
    set current [dict get [hot_currents $set] follower]
    set width [place $set $rows]

    # Y crosses the input pins on Metal1 below the base bars, and Y_N joins its pin on Metal2
    lassign [draw::terminal f1 B] - - base_y0
    set cross_y1 [template::grid [expr {$base_y0 - [rules::get M1_e]}]]
    set cross_y0 [template::grid [expr {$cross_y1 - [route::bar]}]]
    columns $current $cross_y0
    signals $cross_y0 $cross_y1
    set vcc {}
    set vee {}
    foreach {f inner outer join} {f1 rf1_1 rf1_2 pull f2 rf2_1 rf2_2 pull_n} {
        foreach segment [list $inner $outer] {
            route::head_contacts ef $segment $current
        }
        route::bridge_heads ef $inner $outer $join $current
        route::head_to_rail $outer A VEE
        lappend vcc [list [route::collector_riser ef $f $current] $current [list $f C]]
        lassign [draw::terminal $outer A] - ax0 - ax1
        lappend vee [list [expr {($ax0 + $ax1) / 2.0}] $current [list $outer P]]
    }

    # the outer segments' rails tie the middle strip to VEE
    lassign [draw::terminal rf1_2 A] - tie_x
    route::frame $width $rows $tie_x $vcc $vee 0
    return $width
}

# The followers stand in the lower row with a free middle for the pins. Each pull-down's
# inner segment stands over its follower's emitter column and the outer one beyond the
# follower's metal, so that its head drops straight into the VEE rail beside the follower.
proc topology::ef::place {set rows} {
    variable column_inset
    set gap [template::device_gap]
    set margin [template::edge_margin]
    set space [rules::get M1_e]
    set names {}
    foreach device [devices $set] {
        dict set names [lindex $device 0] [devices::name $device]
    }
    set npn [dict get $names f1]
    set segment [dict get $names rf1_1]
    lassign [draw::device_box $npn] nx0 - nx1
    lassign [dict get $draw::table $npn layer 8/0] mx0 - mx1
    lassign [draw::device_box $segment] sx0
    lassign [dict get $draw::table $segment terminal A] - hx0 - hx1
    lassign [draw::device_size $segment] - segment_h
    set upper [dict get $rows upper_bottom]
    set lower [dict get $rows lower_bottom]
    set head_inset [expr {$hx0 - $sx0}]
    set head_w [expr {$hx1 - $hx0}]
    set metal_left [expr {$mx0 - $nx0}]

    # left follower with its outer segment beyond its metal
    draw::place rf1_2 $segment $margin $upper
    set head_x1 [expr {$margin + $head_inset + $head_w}]
    set f1_x [template::up [expr {max($margin, $head_x1 + $space - $metal_left)}]]
    draw::place f1 $npn $f1_x $lower

    # pin tracks beside the left emitter column, A A_N Y Y_N from the left
    set riser_half [expr {$route::riser_width / 2.0}]
    set wide [rules::get Mn_e]
    set half [route::pin_half]
    set column1 [template::up [expr {[centre f1] + $riser_half + $wide}]]
    set column1_x1 [expr {$column1 + $route::column_width}]
    set track_x [route::track [expr {$column1_x1 + $wide + $half}]]
    if {$track_x - $half < $column1_x1 + $wide - 1e-9} {
        set track_x [expr {$track_x + $template::site}]
    }
    variable tracks [dict create]
    foreach net {A A_N Y Y_N} {
        dict set tracks $net $track_x
        set last_track $track_x
        set track_x [expr {$track_x + $template::pin_pitch}]
    }

    # right follower, mirrored
    lassign [draw::outline f1] - - f1_x1
    set column2_x0 [template::up [expr {$last_track + $half + $wide}]]
    lassign [dict get $draw::table $npn terminal C] - cx0 - cx1
    set collector [expr {($cx0 + $cx1) / 2.0 - $nx0}]
    set f2_x [template::up [expr {max($column2_x0 + $route::column_width + $riser_half + $wide - $collector, \
        $f1_x1 + $gap)}]]
    draw::place f2 $npn $f2_x $lower
    set c2 [centre f2]
    lassign [draw::outline f2] - - f2_x1
    set head_x0 [expr {$f2_x + $metal_left + ($mx1 - $mx0) + $space}]
    draw::place rf2_2 $segment [template::up [expr {$head_x0 - $head_inset}]] $upper

    # inner segments over the columns, each column on the side of its head away from the riser
    set column2 [template::grid [expr {$c2 - $riser_half - $wide - $route::column_width}]]
    variable columns [dict create Y [list $column1 $column1_x1] \
        Y_N [list $column2 [expr {$column2 + $route::column_width}]]]
    draw::place rf1_1 $segment [template::grid [expr {$column1 - $column_inset - $head_inset}]] $upper
    draw::place rf2_1 $segment [template::grid [expr {$column2 + $route::column_width + $column_inset \
        - $head_inset - $head_w}]] $upper
    foreach {left right} {rf1_2 rf1_1 rf1_1 rf2_1 rf2_1 rf2_2} {
        lassign [draw::outline $left] - - left_x1
        lassign [draw::outline $right] right_x0
        if {$right_x0 < $left_x1 + $gap - 1e-9} {
            error "ef: $right stands closer than [format %.2f $gap] um to $left"
        }
    }

    # The upper heads keep the wide Metal1 space from the VCC rail and the wide Metal2 space
    # from the VCC stacks' pads.
    lassign [draw::terminal rf1_1 B] - - - - head_top
    set rail_bottom [expr {$template::height - $template::rail_metal1 / 2.0}]
    set pad_bottom [expr {$template::height - [stack::pad_reach]}]
    if {$head_top > min($rail_bottom - $space, $pad_bottom - $wide) + 1e-9} {
        error "ef: the pull-down segments of [format %.2f $segment_h] um reach too close to the VCC rail"
    }
    lassign [draw::outline rf2_2] - - rf2_x1
    return [template::width_of [expr {max($f2_x1, $rf2_x1) + $margin}]]
}

proc topology::ef::centre {instance} {
    lassign [draw::terminal $instance C] - x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

# Each emitter leaves sideways on Metal2 to its column, which rises to the inner segment's
# lower head clear of the collector's stack and reaches down to bottom.
proc topology::ef::columns {current bottom} {
    variable columns
    set inset [route::inset]
    foreach {f inner net} {f1 rf1_1 Y f2 rf2_1 Y_N} {
        lassign [draw::terminal $f E] - ex0 ey0 ex1 ey1
        lassign [draw::terminal $inner A] - ax0 ay0 ax1 ay1
        lassign [dict get $columns $net] x0 x1
        route::require ef "$net column" [list metal2 [format %.3f [expr {$x1 - $x0}]]] $current [list $f E]
        if {$f eq "f1"} {
            draw::rect metal2 $ex0 $ey0 $x1 $ey1 $net
        } else {
            draw::rect metal2 $x0 $ey0 $ex1 $ey1 $net
        }
        draw::rect metal2 $x0 [expr {min($ey0, $bottom)}] $x1 $ay1 $net
        draw::rect metal2 $ax0 $ay0 $ax1 $ay1 $net
        set cuts [draw::cut_array via1 [expr {$ax0 + $inset}] $ay0 [expr {$ax1 - $inset}] $ay1 $net]
        route::require ef "$inner head Via1" [list via $cuts] $current [list $inner P]
    }
}

# inputs along the base bars on Metal1, outputs across the band from y0 to y1, and pins
proc topology::ef::signals {y0 y1} {
    variable columns
    variable tracks
    set half [route::pin_half]
    lassign [draw::terminal f1 B] - - by0 b1x1 by1
    lassign [draw::terminal f2 B] - b2x0
    draw::rect metal1 $b1x1 $by0 [expr {[dict get $tracks A] + $half}] $by1 A
    draw::rect metal1 [expr {[dict get $tracks A_N] - $half}] $by0 $b2x0 $by1 A_N
    route::via1_at [dict get $tracks A] $by0 $by1 A
    route::via1_at [dict get $tracks A_N] $by0 $by1 A_N

    lassign [dict get $columns Y] x0 x1
    set middle [template::grid [expr {($x0 + $x1) / 2.0}]]
    draw::rect metal1 [expr {$middle - $half}] $y0 [expr {[dict get $tracks Y] + $half}] $y1 Y
    route::via1_at $middle $y0 $y1 Y
    route::via1_at [dict get $tracks Y] $y0 $y1 Y
    lassign [dict get $columns Y_N] x0
    draw::rect metal2 [dict get $tracks Y_N] $y0 $x0 $y1 Y_N

    set bottom [template::grid [expr {$y0 - $route::pin_reach}]]
    set top [template::grid [expr {$by1 + $route::pin_reach}]]
    dict for {net x} $tracks {
        route::pin $net $x $bottom $top
    }
}
