proc need {path what} {
    if {![file readable $path]} {
        error "timing: the $what $path is missing"
    }
    return $path
}

# the routed netlist of top in results, its SDC and SPEF, with the Liberty of each corner from
# libs and the clock propagated
proc read_routed_design {results libs corners top} {
    define_corners {*}$corners
    foreach corner $corners {
        read_liberty -corner $corner [need [file join $libs goskein_$corner.lib] "Liberty of corner $corner"]
    }
    read_verilog [need [file join $results 6_final.v] "routed netlist"]
    link_design $top
    read_sdc [need [file join $results 6_final.sdc] "routed SDC"]
    if {![llength [all_clocks]]} {
        error "timing: the routed SDC defines no clock"
    }
    set_propagated_clock [all_clocks]
    set spef [need [file join $results 6_final.spef] "routed SPEF"]
    foreach corner $corners {
        read_spef -corner $corner $spef
    }
}
