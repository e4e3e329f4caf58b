source prbs7/clock_check.tcl

test prbs7_skew_at_limit_passes {
    lassign [clock_skew [dict create stage1 {20e-12 20e-12} stage2 {23e-12 23e-12}] 3e-12] skew earliest latest
    expect_near 3e-12 $skew 1e-18 skew
    expect_equal stage1 $earliest "earliest stage"
    expect_equal stage2 $latest "latest stage"
}

test prbs7_skew_just_past_limit_fails {
    expect_error "*skews by 3.001 ps from stage1 to stage2, over 3.000 ps" \
        {clock_skew [dict create stage1 {20e-12 20e-12} stage2 {23.001e-12 23.001e-12}] 3e-12}
}

# the same arrivals on the other stages, so that the worst is picked in both orders
test prbs7_skew_late_first {
    expect_error "*skews by 4.000 ps from stage2 to stage1*" \
        {clock_skew [dict create stage1 {24e-12 24e-12} stage2 {20e-12 20e-12} stage3 {22e-12 22e-12}] 3e-12}
}

test prbs7_skew_late_last {
    expect_error "*skews by 4.000 ps from stage1 to stage3*" \
        {clock_skew [dict create stage1 {20e-12 20e-12} stage2 {22e-12 22e-12} stage3 {24e-12 24e-12}] 3e-12}
}

# the early arrival of one stage against the late arrival of another
test prbs7_skew_early_against_late {
    expect_error "*skews by 3.500 ps from stage2 to stage1*" \
        {clock_skew [dict create stage1 {21e-12 23e-12} stage2 {19.5e-12 20e-12}] 3e-12}
}

test prbs7_skew_garbled_arrival_fails {
    expect_error "*arrival at stage2 is 'late', not a number" \
        {clock_skew [dict create stage1 {20e-12 20e-12} stage2 {20e-12 late}] 3e-12}
}

test prbs7_skew_one_stage_fails {
    expect_error "*reaches 1 flip-flops, expected two or more" {clock_skew [dict create stage1 {20e-12 20e-12}] 3e-12}
}

test prbs7_hold_just_negative_fails {
    expect_error "*path stage2 to stage3 misses its hold by 0.001 ps" \
        {worst_slacks [dict create "stage1 to stage2" {50e-12 2e-12} "stage2 to stage3" {60e-12 -0.001e-12}]}
}

test prbs7_worst_slacks_in_both_orders {
    foreach slacks [list [dict create a {50e-12 9e-12} b {40e-12 7e-12}] [dict create b {40e-12 7e-12} a {50e-12 9e-12}]] {
        lassign [worst_slacks $slacks] setup hold
        expect_equal {b 40e-12} $setup "worst setup"
        expect_equal {b 7e-12} $hold "worst hold"
    }
}

test prbs7_no_path_fails {
    expect_error "*no path between flip-flops" {worst_slacks [dict create]}
}

# the timing report on a results folder of a netlist case, the macro's SDC and a SPEF case
proc prbs7_timing {results {libs ""}} {
    global root
    if {$libs eq ""} {
        set libs [file join $root build lib]
    }
    exec env PRBS7_RESULTS=$results PRBS7_LIBS=$libs sta -no_init -no_splash -exit \
        [file join $root prbs7 timing.tcl] 2>@1
}

proc prbs7_case {name netlist {spef prbs7_empty.spef}} {
    global root
    set folder [file join $root build tests prbs7_timing $name]
    file delete -force $folder
    file mkdir $folder
    if {$netlist ne ""} {
        file copy [case_path $netlist] [file join $folder 6_final.v]
    }
    file copy [file join $root prbs7 constraint.sdc] [file join $folder 6_final.sdc]
    if {$spef ne ""} {
        file copy [case_path $spef] [file join $folder 6_final.spef]
    }
    return $folder
}

# A leaf for each stage without wires leaves the skew of four leaves on one root against three
# on another, 1.69 ps at tt and 2.17 ps at ss.
test prbs7_timing_seven_leaves_passes {
    set output [prbs7_timing [prbs7_case seven_leaves prbs7_seven_leaves.v]]
    foreach corner {tt ss} {
        if {![regexp "\n$corner: skew \[0-9.\]+ ps" $output]} {
            error "no skew line for $corner"
        }
        if {![regexp "\n$corner: worst setup slack -?\[0-9.\]+ ps from \[^\n\]*, worst hold slack \[0-9.\]+ ps" $output]} {
            error "no slack line for $corner"
        }
    }
    if {[regexp -all -line {^(tt|ss) +stage[1-7] +clock at CK} $output] != 14} {
        error "not every stage has its clock's arrival at both corners"
    }
}

test prbs7_timing_planted_long_leaf_fails {
    set folder [prbs7_case long_leaf prbs7_seven_leaves.v]
    if {[catch {exec patch -s [file join $folder 6_final.spef] < [case_path prbs7_long_leaf.patch]} message]} {
        error "the patch does not apply: $message"
    }
    expect_error "*tt: timing: the clock skews by * ps from stage* to stage7, over 3.000 ps*" {prbs7_timing $folder}
}

test prbs7_timing_without_spef_fails {
    expect_error "*routed SPEF * is missing*" {prbs7_timing [prbs7_case no_spef prbs7_seven_leaves.v ""]}
}

test prbs7_timing_garbled_spef_fails {
    set folder [prbs7_case garbled_spef prbs7_seven_leaves.v]
    set handle [open [file join $folder 6_final.spef] a]
    puts $handle "*D_NET leaf\[7\] garbled"
    close $handle
    expect_error "*syntax error*" {prbs7_timing $folder}
}

test prbs7_timing_without_netlist_fails {
    expect_error "*routed netlist * is missing*" {prbs7_timing [prbs7_case no_netlist ""]}
}

test prbs7_timing_without_liberty_fails {
    set empty [file join $root build tests prbs7_timing empty_libs]
    file mkdir $empty
    expect_error "*Liberty of corner tt * is missing*" {prbs7_timing [prbs7_case no_libs prbs7_seven_leaves.v] $empty}
}

test prbs7_timing_without_stage7_fails {
    expect_error "*routed netlist holds no flip-flop stage7*" \
        {prbs7_timing [prbs7_case buffer_for_stage7 prbs7_buffer_for_stage7.v]}
}

test prbs7_timing_routed_macro_reports_both_corners {
    set results [file join $root build prbs7 results ihp-sg13g2 gsk_prbs7 base]
    catch {prbs7_timing $results} output
    foreach corner {tt ss} {
        if {![regexp "\n$corner: (skew|timing: the clock skews by) \[0-9.\]+ ps" $output]} {
            error "no skew line for $corner in\n$output"
        }
    }
}
