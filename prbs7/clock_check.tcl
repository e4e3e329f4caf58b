# arrivals: a dict of flip-flop to {early late} in seconds; returns {skew earliest latest}
proc clock_skew {arrivals limit} {
    if {[dict size $arrivals] < 2} {
        error "timing: the clock reaches [dict size $arrivals] flip-flops, expected two or more"
    }
    set earliest ""
    set latest ""
    dict for {flop pair} $arrivals {
        if {[llength $pair] != 2} {
            error "timing: the arrival at $flop is '$pair', expected an early and a late time"
        }
        lassign $pair early late
        foreach time $pair {
            if {![string is double -strict $time]} {
                error "timing: the arrival at $flop is '$time', not a number"
            }
        }
        if {$earliest eq "" || $early < [lindex $earliest 1]} {
            set earliest [list $flop $early]
        }
        if {$latest eq "" || $late > [lindex $latest 1]} {
            set latest [list $flop $late]
        }
    }
    set skew [expr {[lindex $latest 1] - [lindex $earliest 1]}]
    # to the femtosecond, so that round-off does not fail a skew at the limit
    if {round($skew * 1e15) > round($limit * 1e15)} {
        error [format "timing: the clock skews by %.3f ps from %s to %s, over %.3f ps" [expr {$skew * 1e12}] \
            [lindex $earliest 0] [lindex $latest 0] [expr {$limit * 1e12}]]
    }
    return [list $skew [lindex $earliest 0] [lindex $latest 0]]
}

# slacks: a dict of path to {setup hold} in seconds; returns the worst of each with its path
proc worst_slacks {slacks} {
    if {![dict size $slacks]} {
        error "timing: no path between flip-flops"
    }
    set setup ""
    set hold ""
    dict for {path pair} $slacks {
        lassign $pair up down
        foreach slack [list $up $down] {
            if {![string is double -strict $slack]} {
                error "timing: the slack of $path is '$slack', not a number"
            }
        }
        if {$setup eq "" || $up < [lindex $setup 1]} {
            set setup [list $path $up]
        }
        if {$hold eq "" || $down < [lindex $hold 1]} {
            set hold [list $path $down]
        }
    }
    if {[lindex $hold 1] < 0} {
        error [format "timing: the path %s misses its hold by %.3f ps" [lindex $hold 0] [expr {-[lindex $hold 1] * 1e12}]]
    }
    return [list $setup $hold]
}
