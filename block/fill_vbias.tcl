# After detailed routing, each cell whose VBIAS pin is an inout rail, gsk_fill_1 or gsk_term_1,
# takes the net of a cell's rail that its own abuts, directly or through other such cells, as
# its rail does in the layout. They join only now, so that the router does not route to rails
# that abutment joins already. A rail cell between gaps keeps its rail apart.
proc fill_vbias_fail {message} {
    error "fill_vbias: $message"
}

set block [ord::get_db_block]

# runs of abutting instances in each row
set by_row [dict create]
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    dict lappend by_row $y [list $x [expr {$x + [[$inst getMaster] getWidth]}] $inst]
}
set runs {}
dict for {y entries} $by_row {
    set run {}
    set edge ""
    foreach entry [lsort -integer -index 0 $entries] {
        lassign $entry x0 x1 inst
        if {$edge ne "" && $x0 != $edge} {
            lappend runs $run
            set run {}
        }
        lappend run $inst
        set edge $x1
    }
    lappend runs $run
}

set joined 0
set apart 0
set names {}
foreach run $runs {
    set passing {}
    set nets {}
    foreach inst $run {
        set term [$inst findITerm VBIAS]
        if {$term eq "NULL"} continue
        if {[[$term getMTerm] getIoType] eq "INOUT"} {
            lappend passing $term
        } elseif {[$term getNet] ne "NULL"} {
            lappend nets [[$term getNet] getName]
        }
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] > 1} {
        fill_vbias_fail "the VBIAS rails of [[lindex $run 0] getName] to [[lindex $run end] getName] abut on nets [join $nets {, }]"
    }
    if {![llength $nets]} {
        incr apart [llength $passing]
        continue
    }
    set net [$block findNet [lindex $nets 0]]
    foreach term $passing {
        if {[$term getNet] ne "NULL"} {
            fill_vbias_fail "VBIAS of [[$term getInst] getName] is on net [[$term getNet] getName] already"
        }
        # the netlist's cells are untouchable, so the mark is lifted for the join and put back
        set inst [$term getInst]
        set kept [$inst isDoNotTouch]
        $inst setDoNotTouch 0
        $term connect $net
        $inst setDoNotTouch $kept
        incr joined
    }
    lappend names [lindex $nets 0]
}
puts "fill_vbias: $joined rail cells on net [join [lsort -unique $names] {, }], $apart apart"
