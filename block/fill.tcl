# After the last detailed placement, gsk_fill_1 fills every gap of four sites or more from its
# left end, so that the rails, the VBIAS rail and the ptap1 strips run on from the cell on the
# left. A gap of one to three sites stays open, where the PDN's followpins close the supply
# rails. OpenROAD's filler_placement stops at such a gap, since no filler is narrower.
proc fill_fail {message} {
    error "fill: $message"
}

set block [ord::get_db_block]
set unit [expr {double([$block getDbUnitsPerMicron])}]
set master [[ord::get_db] findMaster gsk_fill_1]
if {$master eq "NULL"} {
    fill_fail "no LEF defines gsk_fill_1"
}
set fill_width [$master getWidth]

# each row's instances by x
set by_row [dict create]
foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
        fill_fail "[$inst getName] is not placed"
    }
    lassign [$inst getLocation] x y
    dict lappend by_row $y [list $x [expr {$x + [[$inst getMaster] getWidth]}] [$inst getName]]
}

set placed 0
set gaps 0
set left_open 0
foreach row [$block getRows] {
    lassign [$row getOrigin] x0 y
    set site [[$row getSite] getWidth]
    set x1 [expr {$x0 + [$row getSiteCount] * $site}]
    set insts [expr {[dict exists $by_row $y] ? [lsort -integer -index 0 [dict get $by_row $y]] : {}}]
    set edge $x0
    set last "the row's left end"
    foreach entry [concat $insts [list [list $x1 $x1 "the row's right end"]]] {
        lassign $entry start end name
        if {$start < $edge} {
            fill_fail [format "%s overlaps %s at %.2f um in row %s" $name $last [expr {$start / $unit}] [$row getName]]
        }
        set count [expr {($start - $edge) / $fill_width}]
        if {$count} {
            incr gaps
        }
        for {set index 0} {$index < $count} {incr index} {
            set inst [odb::dbInst_create $block $master "fill_[$row getName]_[expr {($edge - $x0) / $site}]"]
            $inst setOrient [$row getOrient]
            $inst setLocation $edge $y
            $inst setPlacementStatus FIRM
            incr edge $fill_width
            incr placed
        }
        if {$start > $edge} {
            incr left_open
        }
        set edge [expr {max($edge, $end)}]
        set last $name
    }
}

# The database keeps the global connections of block/platform/keep_cells.tcl, so the new
# fills' supply pins join by those rules.
global_connect
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "gsk_fill_1"} continue
    foreach pin {VCC VEE} {
        if {[[$inst findITerm $pin] getNet] eq "NULL"} {
            fill_fail "$pin of [$inst getName] is on no net"
        }
    }
}
puts "fill: $placed gsk_fill_1 in $gaps gaps; $left_open gaps of one to three sites stay open"
