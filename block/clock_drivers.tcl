# After global placement, the cell that drives the clock of a retimed mux or a demux moves to
# the row above it, centred over the clock ports in the middle of the cell, so that the clock
# reaches the cell's trunks with the least wire. Global placement pulls the driver towards
# the clock port on the die's edge instead. Detailed placement then makes room around it. The
# driver keeps off the row-end fill at each end of the row.
proc clock_drivers_fail {message} {
    error "clock_drivers: $message"
}

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set framed_masters {gsk_rmux2_1 gsk_demux2_1}
set row_end [[ord::get_db] findMaster gsk_fill_1]
if {$row_end eq "NULL"} {
    clock_drivers_fail "no LEF defines gsk_fill_1, the row-end fill"
}
set row_end [$row_end getWidth]
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]

set framed [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [lmap inst [$block getInsts] {
    if {[[$inst getMaster] getName] ni $framed_masters} continue
    set inst
}]]
if {![llength $framed]} {
    clock_drivers_fail "the block places no [join $framed_masters { or }]"
}

set moved {}
foreach inst $framed {
    set name [$inst getName]
    set clock [$inst findITerm CK]
    if {$clock eq "NULL" || [$clock getNet] eq "NULL"} {
        clock_drivers_fail "the clock pin CK of $name is on no net"
    }
    set net [$clock getNet]
    if {[llength [$net getBTerms]]} {
        clock_drivers_fail "the clock of $name comes from a port, not a cell"
    }
    set drivers [lmap term [$net getITerms] {
        if {[$term getIoType] ne "OUTPUT"} continue
        $term getInst
    }]
    if {[llength $drivers] != 1} {
        clock_drivers_fail "the clock of $name has [llength $drivers] drivers, expected one"
    }
    set driver [lindex $drivers 0]
    if {[$driver getName] in $moved} {
        clock_drivers_fail "[$driver getName] drives the clock of more than one retimed mux or demux"
    }
    if {[$driver isFixed]} {
        clock_drivers_fail "[$driver getName], the clock driver of $name, is fixed"
    }

    # the row above the framed cell's
    lassign [$inst getLocation] - y
    set index [lsearch -exact -integer -index 0 $rows $y]
    if {$index < 0 || $index + 1 >= [llength $rows]} {
        clock_drivers_fail "$name stands in no row with a row above it"
    }
    set row [lindex $rows [expr {$index + 1}] 1]
    lassign [$row getOrigin] rx ry
    set site [[$row getSite] getWidth]

    # centred over the clock port
    set box [$clock getBBox]
    set centre [expr {([$box xMin] + [$box xMax]) / 2.0}]
    set width [[$driver getMaster] getWidth]
    set sites [expr {round(($centre - $width / 2.0 - $rx) / $site)}]
    set sites [expr {max($row_end / $site, min($sites, [$row getSiteCount] - ($width + $row_end) / $site))}]
    $driver setOrient [$row getOrient]
    $driver setLocation [expr {int($rx + $sites * $site)}] $ry
    $driver setPlacementStatus PLACED
    lappend moved [$driver getName]
    puts [format "clock_drivers: %s at (%.2f, %.2f) um, over the clock of %s at %.2f um" [$driver getName] \
        [expr {($rx + $sites * $site) / $unit}] [expr {$ry / $unit}] $name [expr {$centre / $unit}]]
}
