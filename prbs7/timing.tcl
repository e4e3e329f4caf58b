# sta -no_init -no_splash -exit prbs7/timing.tcl
# PRBS7_RESULTS and PRBS7_LIBS name other folders for the routed result and the Liberty files.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block routed_design.tcl]
source [file join $root prbs7 clock_check.tcl]
set results [file join $root build prbs7 results ihp-sg13g2 gsk_prbs7 base]
if {[info exists ::env(PRBS7_RESULTS)]} {
    set results $::env(PRBS7_RESULTS)
}
set libs [file join $root build lib]
if {[info exists ::env(PRBS7_LIBS)]} {
    set libs $::env(PRBS7_LIBS)
}
set corners {tt ss}
set skew_limit 3e-12

# the shift register and its feedback through the XOR and the seed mux
set stages {stage1 stage2 stage3 stage4 stage5 stage6 stage7}
set paths {{stage1 stage2} {stage2 stage3} {stage3 stage4} {stage4 stage5} {stage5 stage6} {stage6 stage7}
    {stage6 stage1} {stage7 stage1}}

proc picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

read_routed_design $results $libs $corners gsk_prbs7

set registers [lsort [lmap cell [all_registers -edge_triggered] {get_full_name $cell}]]
foreach stage $stages {
    if {$stage ni $registers} {
        error "timing: the routed netlist holds no flip-flop $stage"
    }
}
foreach register $registers {
    if {$register ni $stages} {
        error "timing: the routed netlist holds a flip-flop $register outside the shift register"
    }
}

# The clock's arrival at a stage is the capture clock's delay of the paths to its D, the
# latest of the setup paths and the earliest of the hold paths.
set failures {}
foreach corner $corners {
    set arrivals [dict create]
    foreach stage $stages {
        set times {}
        foreach delay {min max} {
            set ends [find_timing_paths -path_delay $delay -corner $corner -to [get_pins $stage/D]]
            if {![llength $ends]} {
                error "timing: no [expr {$delay eq "max" ? "setup" : "hold"}] path reaches $stage/D at corner $corner"
            }
            lappend times [[lindex $ends 0] target_clk_delay]
        }
        dict set arrivals $stage $times
        puts [format "%-6s %-8s clock at CK %s ps to %s ps" $corner $stage [picoseconds [lindex $times 0]] \
            [picoseconds [lindex $times 1]]]
    }
    if {[catch {clock_skew $arrivals $skew_limit} found]} {
        lappend failures $found
        puts "$corner: $found"
    } else {
        lassign $found skew earliest latest
        puts "$corner: skew [picoseconds $skew] ps, from $earliest to $latest"
    }

    set slacks [dict create]
    foreach pair $paths {
        lassign $pair from to
        set row {}
        foreach delay {max min} {
            set ends [find_timing_paths -path_delay $delay -corner $corner -from [get_pins $from/CK] -to [get_pins $to/D]]
            if {![llength $ends]} {
                error "timing: no [expr {$delay eq "max" ? "setup" : "hold"}] path from $from to $to at corner $corner"
            }
            lappend row [[lindex $ends 0] slack]
        }
        dict set slacks "$from to $to" $row
        puts [format "%-6s %-18s setup %s ps, hold %s ps" $corner "$from to $to" [picoseconds [lindex $row 0]] \
            [picoseconds [lindex $row 1]]]
    }
    if {[catch {worst_slacks $slacks} found]} {
        lappend failures $found
        puts "$corner: $found"
    } else {
        lassign $found setup hold
        puts "$corner: worst setup slack [picoseconds [lindex $setup 1]] ps from [lindex $setup 0],\
            worst hold slack [picoseconds [lindex $hold 1]] ps from [lindex $hold 0]"
    }
}
if {[llength $failures]} {
    error [join $failures \n]
}
