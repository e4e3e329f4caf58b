# Each retimed mux and each demux fills a row of its own, every other row from the lowest,
# between two bias cells whose Metal3 rails feed its VBIAS rail by abutment at both ends, so
# that its tails never hang on one access point of the route. The row above each stays free
# for the cell's clock driver, which block/clock_drivers.tcl moves there. The placer moves
# none of these cells; block/bias_centre.tcl places the bias cell left over. The run starts
# one gsk_fill_1 in from the core's left edge, where the platform's tapcell step places the
# row-end fill after this script.
proc placement_fail {message} {
    error "placement: $message"
}

proc by_name {insts} {
    return [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $insts]
}

set block [ord::get_db_block]
set row_end [[ord::get_db] findMaster gsk_fill_1]
if {$row_end eq "NULL"} {
    placement_fail "no LEF defines gsk_fill_1, the row-end fill"
}
set row_end [$row_end getWidth]
set framed_masters {gsk_rmux2_1 gsk_demux2_1}
set framed {}
foreach master $framed_masters {
    set found {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq $master} {
            lappend found $inst
        }
    }
    lappend framed {*}[by_name $found]
}
set biases [by_name [lmap inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "gsk_bias_1"} continue
    set inst
}]]
if {![llength $framed]} {
    placement_fail "the block places no [join $framed_masters { or }]"
}
if {[llength $biases] < 2 * [llength $framed]} {
    placement_fail "the block places [llength $biases] gsk_bias_1, and its [llength $framed] retimed muxes and\
        demuxes need [expr {2 * [llength $framed]}]"
}

# rows from the lowest
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
if {[llength $rows] < 2 * [llength $framed]} {
    placement_fail "the core has [llength $rows] rows, expected [expr {2 * [llength $framed]}] or more"
}

# bias cell, framed cell, bias cell from the core's left edge
set runs {}
set index 0
foreach inst $framed {
    set row [lindex $rows [expr {2 * $index}] 1]
    lassign [$row getOrigin] x0 y0
    set site [[$row getSite] getWidth]
    set run [list [lindex $biases [expr {2 * $index}]] $inst [lindex $biases [expr {2 * $index + 1}]]]
    set needed [expr {2 * $row_end}]
    foreach member $run {
        incr needed [[$member getMaster] getWidth]
    }
    if {$needed > [$row getSiteCount] * $site} {
        placement_fail "a bias cell, [$inst getName] and a bias cell with a row-end fill at each end need\
            [expr {$needed / $site}] sites, and row [expr {2 * $index}] from the lowest has [$row getSiteCount]"
    }
    set x [expr {$x0 + $row_end}]
    foreach member $run {
        $member setOrient [$row getOrient]
        $member setLocation $x $y0
        $member setPlacementStatus FIRM
        incr x [[$member getMaster] getWidth]
    }
    lappend runs {*}$run
    incr index
}

set unit [expr {double([$block getDbUnitsPerMicron])}]
foreach inst $runs {
    lassign [$inst getLocation] ix iy
    puts [format "placement: %s at (%.2f, %.2f) um" [$inst getName] [expr {$ix / $unit}] [expr {$iy / $unit}]]
}
