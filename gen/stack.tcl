namespace eval stack {
    variable placed {}
}

proc stack::rails {width} {
    set height $template::height
    set m1 [expr {$template::rail_metal1 / 2.0}]
    set tm1 [expr {$template::rail_topmetal1 / 2.0}]
    draw::pin_rect metal1 0 [expr {-$m1}] $width $m1 VEE
    draw::pin_rect metal6 0 [expr {-$tm1}] $width $tm1 VEE
    draw::pin_rect metal1 0 [expr {$height - $m1}] $width [expr {$height + $m1}] VCC
    draw::pin_rect metal6 0 [expr {$height - $tm1}] $width [expr {$height + $tm1}] VCC
}

# y of a band measured from the rail's own edge, for the bottom or the top rail
proc stack::flip {edge y0 y1} {
    if {$edge eq "bottom"} {
        return [list $y0 $y1]
    }
    set height $template::height
    return [list [expr {$height - $y1}] [expr {$height - $y0}]]
}

# The first via row of a stack lies half the via spacing from the rail's edge, and its pads
# half of Mn.e, so that the stacks of flipped rows keep both spacings. Mn.e holds between
# two wide pads, which the kit's deck does not check.
proc stack::via_rows {} {
    set via_size [rules::get V1_a]
    set via_space [rules::get V1_b1]
    set via_side [rules::get V1_c]
    set rail [expr {$template::rail_metal1 / 2.0}]
    set first [template::up [expr {max($via_space / 2.0, [rules::get Mn_e] / 2.0 + $via_side)}]]
    set rows [expr {int(floor(($rail - $via_side - $first + $via_space) / ($via_size + $via_space) + 1e-6))}]
    return [list $first $rows]
}

# distance from the rail's edge to the middle of a stack's Metal2 to Metal4 pads
proc stack::pad_middle {} {
    set via_size [rules::get V1_a]
    lassign [via_rows] first rows
    set last [expr {$first + ($rows - 1) * ($via_size + [rules::get V1_b1]) + $via_size}]
    return [expr {($first + $last) / 2.0}]
}

# distance from the rail's edge to the far side of a stack's Metal2 to Metal4 pads
proc stack::pad_reach {} {
    lassign [via_rows] first rows
    set via_size [rules::get V1_a]
    return [expr {$first + ($rows - 1) * ($via_size + [rules::get V1_b1]) + $via_size + [rules::get V1_c]}]
}

# A stack centred on x for current mA, returning {via_cuts topvia_cuts x0 x1}. Given a width
# to fill, it takes as many cuts as fit in that width where it needs fewer, so that a wide
# resistor head under the stack sends no current along the rail.
proc stack::place {edge net x current terminals width {fill 0}} {
    set via_size [rules::get V1_a]
    set via_space [rules::get V1_b1]
    set via_end [rules::get V1_c1]
    set via_side [rules::get V1_c]
    set top_size [rules::get TV1_a]
    set top_space [rules::get TV1_b]
    set top_metal5 [rules::get TV1_c]
    set top_metal6 [rules::get TV1_d]
    set reach $template::stack_reach

    # via rows
    lassign [via_rows] first rows
    if {$rows < 1} {
        error "stack: no via row fits in the $edge rail"
    }
    set needed [template::cuts_for $current via]
    set columns [expr {int(ceil(double($needed) / $rows))}]
    set pitch [expr {$via_size + $via_space}]
    set span [expr {$columns * $pitch - $via_space}]

    # TopVia1 cuts, one row, inside the TopMetal1 rail by TV1.d
    set top_first [template::up [expr {max($top_space / 2.0, $first, [rules::get Mn_e] / 2.0 + $top_metal5)}]]
    if {$top_first + $top_size > $reach - $top_metal6 + 1e-9} {
        error "stack: TopVia1 does not fit in the $edge rail"
    }
    set top_needed [template::cuts_for $current topvia1]
    set top_pitch [expr {$top_size + $top_space}]
    set top_span [expr {$top_needed * $top_pitch - $top_space}]
    if {$fill > 0} {
        set columns [expr {max($columns, [draw::fit [expr {$fill - 2 * $via_end}] $via_size $via_space])}]
        set span [expr {$columns * $pitch - $via_space}]
        set top_needed [expr {max($top_needed, [draw::fit [expr {$span + 2 * $via_end - 2 * $top_metal5}] $top_size $top_space])}]
        set top_span [expr {$top_needed * $top_pitch - $top_space}]
    }

    set half [expr {max($span / 2.0 + $via_end, $top_span / 2.0 + $top_metal5)}]
    set x0 [template::grid [expr {$x - $half}]]
    set x1 [template::grid [expr {$x + $half}]]
    set side [expr {max($top_metal6, $top_space / 2.0) - $top_metal5}]
    if {$x0 < $side - 1e-9 || $x1 > $width - $side + 1e-9} {
        error "stack: $net stack at x $x needs $x0 to $x1, closer than $side um to a side edge"
    }

    # pads of Metal2 to Metal5, narrow enclosure towards the edge
    set last [expr {$first + ($rows - 1) * $pitch + $via_size}]
    lassign [flip $edge [expr {$first - $via_side}] [expr {$last + $via_side}]] pad0 pad1
    foreach layer {metal2 metal3 metal4} {
        draw::pin_rect $layer $x0 $pad0 $x1 $pad1 $net
    }
    lassign [flip $edge [expr {min($first - $via_side, $top_first - $top_metal5)}] \
        [expr {max($last + $via_side, $top_first + $top_size + $top_metal5)}]] pad0 pad1
    draw::pin_rect metal5 $x0 $pad0 $x1 $pad1 $net

    # cuts
    set left [template::grid [expr {$x - $span / 2.0}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$first + $row * $pitch}]
        lassign [flip $edge $y [expr {$y + $via_size}]] cut0
        for {set column 0} {$column < $columns} {incr column} {
            set cx [expr {$left + $column * $pitch}]
            foreach kind {via1 via2 via3 via4} {
                draw::cut $kind $cx $cut0 $net
            }
        }
    }
    set top_left [template::grid [expr {$x - $top_span / 2.0}]]
    lassign [flip $edge $top_first [expr {$top_first + $top_size}]] cut0
    for {set column 0} {$column < $top_needed} {incr column} {
        draw::cut topvia1 [expr {$top_left + $column * $top_pitch}] $cut0 $net
    }
    variable placed
    lappend placed [list $net [format %.3f $x] $current [expr {$rows * $columns}] $top_needed]
    lappend route::carried [list stack $net [format %.3f $x] $x0 $x1 [expr {$rows * $columns}] $top_needed $terminals]
    return [list [expr {$rows * $columns}] $top_needed $x0 $x1]
}

# the rail stacks of the cell as placed, and the largest current of a Via1 to Via4 cut and of a
# TopVia1 cut among them
proc stack::write {path} {
    variable placed
    set handle [open $path w]
    puts $handle "# written by gen/generate.tcl: net, x in um, hot current in mA, Via1 to Via4 cuts, TopVia1 cuts"
    foreach entry $placed {
        puts $handle [join [lreplace $entry 2 2 [format %.4f [lindex $entry 2]]]]
    }
    close $handle
}

# the stacks of a leaf's table, shifted by x, as its parent's own
proc stack::take {path x} {
    variable placed
    if {![file readable $path]} {
        error "stack: the stack table $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 1]]} {
            error "stack: $path has the line '$line'"
        }
        lappend placed [lreplace $line 1 1 [format %.3f [expr {[lindex $line 1] + $x}]]]
    }
}

proc stack::largest_per_cut {} {
    variable placed
    set via 0.0
    set topvia 0.0
    foreach entry $placed {
        lassign $entry - - current cuts top
        set via [expr {max($via, $current / $cuts)}]
        set topvia [expr {max($topvia, $current / $top)}]
    }
    return [list $via $topvia]
}

# A ptap strip runs centred on the VEE edge and another between the device rows. One
# contact sits in the middle of every site, so that the strips of any two cells coincide
# where flipped rows share them.
proc stack::strip {width y0 y1} {
    set size [rules::get Cnt_a]
    set space [rules::get Cnt_b]
    set site $template::site
    set inset [expr {($site - $size) / 2.0}]
    if {$site - $size < $space - 1e-9 || $inset < $space / 2.0 - 1e-9} {
        error "stack: a contact in every [format %.2f $site] um site breaks Cnt.b"
    }
    draw::rect ptap 0 $y0 $width $y1 VEE
    draw::pin_rect metal1 0 $y0 $width $y1 VEE
    set count [expr {int(round($width / $site))}]
    set y [template::grid [expr {($y0 + $y1 - $size) / 2.0}]]
    for {set column 0} {$column < $count} {incr column} {
        draw::cut cont [template::grid [expr {$column * $site + $inset}]] $y VEE
    }
    draw::place_at strip_label_[llength $draw::placed] ptap1_label \
        [template::grid [expr {$width / 2.0}]] [template::grid [expr {($y0 + $y1) / 2.0}]]
    return $count
}
