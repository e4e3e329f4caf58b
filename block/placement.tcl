# The retimed mux fills the lowest row between two bias cells, whose Metal3 rails feed its
# VBIAS rail by abutment at both ends, so that its six tails never hang on one access point
# of the route. The placer moves none of the three; block/bias_centre.tcl places the others.
proc placement_fail {message} {
    error "placement: $message"
}

set block [ord::get_db_block]
set retimed {}
set biases {}
foreach inst [$block getInsts] {
    switch -- [[$inst getMaster] getName] {
        gsk_rmux2_1 {lappend retimed $inst}
        gsk_bias_1 {lappend biases $inst}
    }
}
if {[llength $retimed] != 1} {
    placement_fail "the block places [llength $retimed] gsk_rmux2_1, expected one"
}
if {[llength $biases] < 2} {
    placement_fail "the block places [llength $biases] gsk_bias_1, expected two or more"
}
set biases [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $biases]

# rows from the lowest
set rows [lsort -integer -index 0 [lmap row [$block getRows] {list [lindex [$row getOrigin] 1] $row}]]
if {[llength $rows] < 2} {
    placement_fail "the core has [llength $rows] rows, expected two or more"
}
set lowest [lindex $rows 0 1]
lassign [$lowest getOrigin] x0 y0
set site [[$lowest getSite] getWidth]
set row_width [expr {[$lowest getSiteCount] * $site}]

# bias cell, retimed mux, bias cell from the core's left edge
set mux [lindex $retimed 0]
set run [list [lindex $biases 0] $mux [lindex $biases 1]]
set needed 0
foreach inst $run {
    incr needed [[$inst getMaster] getWidth]
}
if {$needed > $row_width} {
    placement_fail "a bias cell, [$mux getName] and a bias cell need [expr {$needed / $site}] sites,\
        and the lowest row has [$lowest getSiteCount]"
}
set x $x0
foreach inst $run {
    $inst setOrient [$lowest getOrient]
    $inst setLocation $x $y0
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
}

set unit [expr {double([$block getDbUnitsPerMicron])}]
foreach inst $run {
    lassign [$inst getLocation] ix iy
    puts [format "placement: %s at (%.2f, %.2f) um" [$inst getName] [expr {$ix / $unit}] [expr {$iy / $unit}]]
}
