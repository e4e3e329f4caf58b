# After global placement, the bias cell that does not stand at a fixed cell's ends moves
# to the centre of the other cells that draw on VBIAS, in the free row nearest it, so that the
# route from it to the farthest tail stays short. The route uses the cells' 0.42 um Metal3
# rails as wire where they line up, at 2.4 times the resistance of its own 1 um wires, so a
# bias cell at one end of the block would feed the far end mostly through rails. Detailed
# placement then makes room around it. The row-end fill at each end of a row takes no row
# and keeps the bias cell off the row's ends.
proc bias_centre_fail {message} {
    error "bias_centre: $message"
}

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set row_end [[ord::get_db] findMaster gsk_fill_1]
if {$row_end eq "NULL"} {
    bias_centre_fail "no LEF defines gsk_fill_1, the row-end fill"
}
set row_end [$row_end getWidth]
set movable {}
set tails {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getName] eq "gsk_bias_1"} {
        if {![$inst isFixed]} {
            lappend movable $inst
        }
    } elseif {![$inst isFixed] && [$master findMTerm VBIAS] ne "NULL"} {
        lappend tails $inst
    }
}
if {[llength $movable] != 1} {
    bias_centre_fail "[llength $movable] bias cells are left to place, expected one"
}
if {![llength $tails]} {
    bias_centre_fail "no cell that the placer moves draws on VBIAS"
}

# Each cell weighs by the capacitance of its VBIAS pin in the Liberty, which grows with its
# tails as their base current does, so that gsk_drv_1's six tails pull the bias cell towards
# them. A cell whose VBIAS is an inout rail, such as gsk_term_1, draws nothing and weighs 0.
set sum_x 0.0
set sum_y 0.0
set sum 0.0
foreach inst $tails {
    set master [$inst getMaster]
    if {[[$master findMTerm VBIAS] getIoType] eq "INOUT"} continue
    set pins [get_lib_pins -quiet [$master getName]/VBIAS]
    if {![llength $pins]} {
        bias_centre_fail "no Liberty gives the VBIAS pin of [$master getName], the master of [$inst getName]"
    }
    set weight [get_property [lindex $pins 0] capacitance]
    if {![string is double -strict $weight] || $weight <= 0.0} {
        bias_centre_fail "the VBIAS pin of [$master getName] has a capacitance of '$weight' in the Liberty"
    }
    lassign [$inst getLocation] x y
    set sum_x [expr {$sum_x + $weight * ($x + [$master getWidth] / 2.0)}]
    set sum_y [expr {$sum_y + $weight * ($y + [$master getHeight] / 2.0)}]
    set sum [expr {$sum + $weight}]
}
if {$sum == 0.0} {
    bias_centre_fail "no cell that the placer moves draws on VBIAS"
}
set centre_x [expr {$sum_x / $sum}]
set centre_y [expr {$sum_y / $sum}]

# the row nearest the centre among those with no fixed cell
set best ""
foreach row [$block getRows] {
    lassign [$row getOrigin] rx ry
    set top [expr {$ry + [[$row getSite] getHeight]}]
    set taken 0
    foreach inst [$block getInsts] {
        lassign [$inst getLocation] ix iy
        if {[$inst isFixed] && $iy == $ry && [[$inst getMaster] getName] ne "gsk_fill_1"} {
            set taken 1
        }
    }
    if {$taken} continue
    set distance [expr {abs(($ry + $top) / 2.0 - $centre_y)}]
    if {$best eq "" || $distance < [lindex $best 0]} {
        set best [list $distance $row]
    }
}
if {$best eq ""} {
    bias_centre_fail "every row holds a fixed cell"
}
set row [lindex $best 1]
lassign [$row getOrigin] rx ry
set site [[$row getSite] getWidth]
set inst [lindex $movable 0]
set width [[$inst getMaster] getWidth]
set sites [expr {round(($centre_x - $width / 2.0 - $rx) / $site)}]
set sites [expr {max($row_end / $site, min($sites, [$row getSiteCount] - ($width + $row_end) / $site))}]
$inst setOrient [$row getOrient]
$inst setLocation [expr {int($rx + $sites * $site)}] $ry
$inst setPlacementStatus FIRM
puts [format "bias_centre: %s at (%.2f, %.2f) um, the weighted centre of %d cells at (%.2f, %.2f) um" [$inst getName] \
    [expr {($rx + $sites * $site) / $unit}] [expr {$ry / $unit}] [llength $tails] \
    [expr {$centre_x / $unit}] [expr {$centre_y / $unit}]]
