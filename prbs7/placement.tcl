# The flow cannot build a differential clock tree, so the register and its clock buffers are
# placed here, after the floorplan, and the placer moves none of them. The first half of the
# leaves' groups of stages stands in the second row from the lowest, left to right, and the
# rest in the fourth, right to left, each centred under a group of the second row, so that the
# register folds back on itself. Each leaf stands centred over its stages in the row outside
# theirs, and the root in the middle row centred over its leaves, at the same distance from
# each. The bias cells abut the ends of the register rows.
proc placement_fail {message} {
    error "placement: $message"
}

proc masters_of {block name} {
    return [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [lmap inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $name} continue
        set inst
    }]]
}

# the one cell that drives the net of a pin
proc driver_of {term} {
    set net [$term getNet]
    if {$net eq "NULL"} {
        placement_fail "[[$term getInst] getName]/[[$term getMTerm] getName] is on no net"
    }
    if {[llength [$net getBTerms]]} {
        return ""
    }
    set drivers [lmap other [$net getITerms] {
        if {[$other getIoType] ne "OUTPUT"} continue
        $other getInst
    }]
    if {[llength $drivers] != 1} {
        placement_fail "net [$net getName] has [llength $drivers] drivers, expected one"
    }
    return [lindex $drivers 0]
}

proc pin_centre {inst pin} {
    set box [[$inst findITerm $pin] getBBox]
    return [expr {([$box xMin] + [$box xMax]) / 2.0}]
}

proc place_at {inst row x} {
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {int($x)}] [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
}

# at the site nearest a centre, within the row and off its row-end fills
proc place_centred {inst row centre row_end} {
    lassign [$row getOrigin] rx
    set site [[$row getSite] getWidth]
    set width [[$inst getMaster] getWidth]
    set sites [expr {round(($centre - $width / 2.0 - $rx) / $site)}]
    set sites [expr {max($row_end / $site, min($sites, [$row getSiteCount] - ($width + $row_end) / $site))}]
    place_at $inst $row [expr {$rx + $sites * $site}]
}

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set row_end [[ord::get_db] findMaster gsk_fill_1]
if {$row_end eq "NULL"} {
    placement_fail "no LEF defines gsk_fill_1, the row-end fill"
}
set row_end [$row_end getWidth]
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
if {[llength $rows] < 5} {
    placement_fail "the core has [llength $rows] rows, expected five or more"
}
set rows [lmap entry $rows {lindex $entry 1}]

# the stages in shift order, from the one whose D no flip-flop drives
set flops [masters_of $block gsk_dff_1]
if {![llength $flops]} {
    placement_fail "the macro places no gsk_dff_1"
}
set next [dict create]
set first {}
foreach flop $flops {
    set source [driver_of [$flop findITerm D]]
    if {$source ne "" && [[$source getMaster] getName] eq "gsk_dff_1"} {
        if {[dict exists $next [$source getName]]} {
            placement_fail "[$source getName] drives the D of two flip-flops"
        }
        dict set next [$source getName] $flop
    } else {
        lappend first $flop
    }
}
if {[llength $first] != 1} {
    placement_fail "[llength $first] flip-flops take D from other than a flip-flop, expected one"
}
set stages $first
while {[dict exists $next [[lindex $stages end] getName]]} {
    lappend stages [dict get $next [[lindex $stages end] getName]]
}
if {[llength $stages] != [llength $flops]} {
    placement_fail "the shift register runs through [llength $stages] of [llength $flops] flip-flops"
}

# groups of neighbouring stages on one leaf, and the root over the leaves
set groups {}
set leaves {}
foreach stage $stages {
    set leaf [driver_of [$stage findITerm CK]]
    if {$leaf eq ""} {
        placement_fail "the clock of [$stage getName] comes from a port, not a leaf"
    }
    if {[llength $leaves] && [lindex $leaves end] eq $leaf} {
        lset groups end [linsert [lindex $groups end] end $stage]
    } elseif {$leaf in $leaves} {
        placement_fail "[$leaf getName] clocks stages that are not neighbours"
    } else {
        lappend leaves $leaf
        lappend groups [list $stage]
    }
}
set root {}
foreach leaf $leaves {
    set driver [driver_of [$leaf findITerm A]]
    if {$driver eq ""} {
        placement_fail "the leaf [$leaf getName] takes its clock from a port, not the root"
    }
    lappend root $driver
}
set root [lsort -unique $root]
if {[llength $root] != 1} {
    placement_fail "the leaves take their clock from [llength $root] cells, expected one root"
}
if {[driver_of [$root findITerm A]] ne ""} {
    placement_fail "the root [$root getName] takes its clock from a cell, not the port"
}
set biases [masters_of $block gsk_bias_1]
if {[llength $biases] != 3} {
    placement_fail "the macro places [llength $biases] gsk_bias_1, expected three"
}

# the first half of the groups left to right from a bias cell
set lower [lindex $rows 1]
set upper [lindex $rows 3]
set half [expr {([llength $groups] + 1) / 2}]
set run 0
foreach group $groups {
    foreach stage $group {
        incr run [[$stage getMaster] getWidth]
    }
}
set bias_width [[[lindex $biases 0] getMaster] getWidth]
set x [expr {[lindex [$lower getOrigin] 0] + $row_end}]
place_at [lindex $biases 0] $lower $x
incr x $bias_width
set columns {}
foreach group [lrange $groups 0 [expr {$half - 1}]] {
    set start $x
    foreach stage $group {
        place_at $stage $lower $x
        incr x [[$stage getMaster] getWidth]
    }
    lappend columns [expr {($start + $x) / 2.0}]
}
place_at [lindex $biases 1] $lower $x
set right [expr {[lindex [$lower getOrigin] 0] + [$lower getSiteCount] * [[$lower getSite] getWidth] - $row_end}]
if {$x + $bias_width > $right} {
    placement_fail "the second row is too short for its stages and two bias cells"
}

# the rest right to left, each group centred under a column of the first half
set index [expr {$half - 1}]
set last_right ""
foreach group [lrange $groups $half end] {
    set width 0
    foreach stage $group {
        incr width [[$stage getMaster] getWidth]
    }
    set site [[$upper getSite] getWidth]
    set x [expr {[lindex [$upper getOrigin] 0] + round(([lindex $columns $index] + $width / 2.0 - [lindex [$upper getOrigin] 0]) / $site) * $site}]
    if {$last_right eq ""} {
        set last_right $x
    } elseif {$x > $last_left} {
        placement_fail "the groups of the fourth row overlap"
    }
    foreach stage $group {
        incr x -[[$stage getMaster] getWidth]
        place_at $stage $upper $x
    }
    set last_left $x
    incr index -1
}
place_at [lindex $biases 2] $upper $last_right

# each leaf over its stages' clock pins, in the row outside theirs, and the root over the leaves
set index 0
foreach leaf $leaves group $groups {
    set sum 0.0
    foreach stage $group {
        set sum [expr {$sum + [pin_centre $stage CK]}]
    }
    set row [lindex $rows [expr {$index < $half ? 0 : 4}]]
    place_centred $leaf $row [expr {$sum / [llength $group]}] $row_end
    incr index
}
set sum 0.0
foreach leaf $leaves {
    set sum [expr {$sum + [pin_centre $leaf A]}]
}
place_centred $root [lindex $rows 2] [expr {$sum / [llength $leaves]}] $row_end

foreach inst [concat $biases $stages $leaves [list $root]] {
    lassign [$inst getLocation] ix iy
    puts [format "placement: %s at (%.2f, %.2f) um, %s" [$inst getName] [expr {$ix / $unit}] [expr {$iy / $unit}] \
        [$inst getOrient]]
}
