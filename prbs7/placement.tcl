# The flow cannot build a differential clock tree, so the register and its clock buffers are
# placed here, after the floorplan, and the placer moves none of them. Each root stands in the
# middle row at the centre of a cluster of up to four stages, two in the lowest row and two in
# the top row, each a stage wide to either side of the root. Each stage's leaf stands in the
# row between it and the root, centred over the stage's clock pins, so that every root reaches
# its leaves, and every leaf its stage, over the same distance. The first cluster fills its
# lower stages first and the next its upper ones, so that the shift register runs on between
# them.
proc placement_fail {message} {
    error "placement: $message"
}

proc masters_of {block name} {
    return [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [lmap inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $name} continue
        set inst
    }]]
}

# the one cell that drives the net of a pin, or nothing for a port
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

# at the site nearest a centre
proc place_centred {inst row centre} {
    lassign [$row getOrigin] rx
    set site [[$row getSite] getWidth]
    set width [[$inst getMaster] getWidth]
    place_at $inst $row [expr {$rx + round(($centre - $width / 2.0 - $rx) / $site) * $site}]
}

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set row_end [[ord::get_db] findMaster gsk_fill_1]
if {$row_end eq "NULL"} {
    placement_fail "no LEF defines gsk_fill_1, the row-end fill"
}
set row_end [$row_end getWidth]
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
if {[llength $rows] != 5} {
    placement_fail "the core has [llength $rows] rows, expected five"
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

# a leaf for each stage, and the leaves of each root in shift order
set leaves {}
set roots {}
set clusters [dict create]
foreach stage $stages {
    set leaf [driver_of [$stage findITerm CK]]
    if {$leaf eq ""} {
        placement_fail "the clock of [$stage getName] comes from a port, not a leaf"
    }
    if {$leaf in $leaves} {
        placement_fail "[$leaf getName] clocks more than one stage"
    }
    lappend leaves $leaf
    set root [driver_of [$leaf findITerm A]]
    if {$root eq ""} {
        placement_fail "the leaf [$leaf getName] takes its clock from a port, not a root"
    }
    if {[driver_of [$root findITerm A]] ne ""} {
        placement_fail "the root [$root getName] takes its clock from a cell, not the port"
    }
    if {$root ni $roots} {
        lappend roots $root
    }
    dict lappend clusters [$root getName] [list $stage $leaf]
}
if {[llength $roots] != 2} {
    placement_fail "the leaves take their clock from [llength $roots] roots, expected two"
}
set biases [masters_of $block gsk_bias_1]
if {[llength $biases] != 3} {
    placement_fail "the macro places [llength $biases] gsk_bias_1, expected three"
}

# the clusters side by side from a bias cell at the left end of the lowest and top rows
set width [[[lindex $stages 0] getMaster] getWidth]
set bias_width [[[lindex $biases 0] getMaster] getWidth]
set left [expr {[lindex [[lindex $rows 0] getOrigin] 0] + $row_end + $bias_width}]
set right [expr {[lindex [[lindex $rows 0] getOrigin] 0] + [[lindex $rows 0] getSiteCount] * [[[lindex $rows 0] getSite] getWidth] - $row_end}]
if {$left + 4 * $width + $bias_width > $right} {
    placement_fail "the rows are too short for two clusters and a bias cell at each end"
}
place_at [lindex $biases 0] [lindex $rows 0] [expr {$left - $bias_width}]
place_at [lindex $biases 2] [lindex $rows 4] [expr {$left - $bias_width}]
set slots {{0 -1} {0 0} {4 -1} {4 0}}
set lowest_end $left
set centres {}
foreach root $roots index {0 1} {
    set members [dict get $clusters [$root getName]]
    if {[llength $members] > 4} {
        placement_fail "[$root getName] drives [llength $members] leaves, expected four at most"
    }
    set centre [expr {$left + (2 * $index + 1) * $width}]
    lappend centres $centre
    set order [expr {$index ? [concat [lrange $slots 2 3] [lrange $slots 0 1]] : $slots}]
    foreach member $members slot [lrange $order 0 [expr {[llength $members] - 1}]] {
        lassign $member stage leaf
        lassign $slot row side
        place_at $stage [lindex $rows $row] [expr {$centre + $side * $width}]
        place_centred $leaf [lindex $rows [expr {$row ? 3 : 1}]] [pin_centre $stage CK]
        if {!$row} {
            set lowest_end [expr {max($lowest_end, $centre + ($side + 1) * $width)}]
        }
    }
    place_centred $root [lindex $rows 2] $centre
}
place_at [lindex $biases 1] [lindex $rows 0] $lowest_end

# The clock ports stand on the lower edge between the roots' clock pins, a track to each side,
# nearer the root of more leaves in the ratio of their counts, so that the shorter wire makes
# up for part of its heavier load.
set counts [lmap root $roots {llength [dict get $clusters [$root getName]]}]
set share [expr {double([lindex $counts 1]) / ([lindex $counts 0] + [lindex $counts 1])}]
set ends [lmap root $roots {pin_centre $root A}]
set middle [expr {[lindex $ends 0] + $share * ([lindex $ends 1] - [lindex $ends 0])}]
set pitch [expr {0.48 * $unit}]
foreach port {CK CK_N} offset {-1 1} {
    set x [expr {(round($middle / $pitch + $offset) + 0.5) * 0.48}]
    place_pin -pin_name $port -layer Metal4 -location [list $x 0.5] -pin_size {0.24 1.0}
}

foreach inst [concat $biases $stages $leaves $roots] {
    lassign [$inst getLocation] ix iy
    puts [format "placement: %s at (%.2f, %.2f) um, %s" [$inst getName] [expr {$ix / $unit}] [expr {$iy / $unit}] \
        [$inst getOrient]]
}
puts [format "placement: CK and CK_N on the lower edge either side of %.2f um, %.0f %% of the way between the roots" \
    [expr {$middle / $unit}] [expr {100 * $share}]]
