source report/lvs_klayout.tcl

proc read_case {name} {
    set handle [open [case_path $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test lvs_outcome_match {
    expect_equal match [lvs::outcome [read_case lvs_report_match.txt]] outcome
}

test lvs_outcome_mismatch {
    expect_equal mismatch [lvs::outcome [read_case lvs_report_mismatch.txt]] outcome
}

test lvs_report_without_outcome_fails {
    expect_error "*found 0 outcome lines*" {lvs::outcome [read_case lvs_report_no_outcome.txt]}
}

test lvs_report_with_two_outcomes_fails {
    expect_error "*found 2 outcome lines*" {lvs::outcome [read_case lvs_report_two_outcomes.txt]}
}

test lvs_unknown_outcome_fails {
    expect_error "*cannot read the outcome 'SKIPPED*" {lvs::outcome [read_case lvs_report_unknown.txt]}
}

test lvs_pending_row_needs_tool_reason {
    expect_error "*does not start its reason with 'tool:'*" {lvs::listed [case_path lvs_pending_without_tool.txt]}
}

test lvs_stand_in_writes_nx {
    set text "QQ1 c b e sub npn13G2 le=900e-9 we=70.0n m=2\nRR1 a b 300 \$SUB=sub \$\[rppd\] w=3e-6 l=3e-6 b=0 m=1"
    set lines [split [lvs::emitter_count_as_nx $text] \n]
    expect_equal "QQ1 c b e sub npn13G2 le=900e-9 we=70.0n Nx=2 m=1" [lindex $lines 0] "npn line"
    expect_equal "RR1 a b 300 \$SUB=sub \$\[rppd\] w=3e-6 l=3e-6 b=0 m=1" [lindex $lines 1] "rppd line"
}

# the built buffer matches, and the same netlist with two nets exchanged does not
test lvs_exchanged_nets_fail {
    set out [file join $root build tests lvs]
    file delete -force $out
    exec tclsh [file join $root gen build.tcl] --out $out gsk_buf_1
    set netlist [file join $out netlist gsk_buf_1.spice]
    expect_equal match [lvs::compare gsk_buf_1 [file join $out gds gsk_buf_1.gds] $netlist \
        [file join $out lvs_klayout plain]] "built netlist"
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set swapped [regsub {(QQqt) tail VBIAS emitter } $text {\1 emitter VBIAS tail }]
    if {$swapped eq $text} {
        error "the tail's line was not found in the netlist"
    }
    set path [file join $out netlist swapped.spice]
    set handle [open $path w]
    puts $handle $swapped
    close $handle
    expect_equal mismatch [lvs::compare gsk_buf_1 [file join $out gds gsk_buf_1.gds] $path \
        [file join $out lvs_klayout swapped]] "exchanged netlist"
}

test lvs_missing_gds_fails {
    expect_error "*the layout * is missing*" {
        lvs::compare gsk_buf_1 [file join $root build tests no_such.gds] [case_path lvs_report_match.txt] \
            [file join $root build tests lvs_missing]
    }
}

test lvs_stand_in_puts_the_strips_at_the_top {
    set lines [split [lvs::strips_at_top [read_case lvs_leaves.spice] pair 115.2] \n]
    expect_equal "xfirst A m VBIAS VCC VEE sub leaf" [lsearch -inline $lines xfirst*] "first leaf"
    expect_equal "xsecond m Y VBIAS VCC VEE sub leaf" [lsearch -inline $lines xsecond*] "second leaf"
    expect_equal ".subckt leaf A Y VBIAS VCC VEE sub" [lsearch -inline $lines ".subckt leaf*"] "leaf header"
    expect_equal 2 [llength [lsearch -all $lines "* ptap1 *"]] "strips"
    expect_equal "Rstrip_bottom VEE sub ptap1 A=57.6e-12 P=231.4e-6" [lsearch -inline $lines Rstrip_bottom*] "strip of 115.2 um"
    expect_equal ".ends" [lindex $lines [expr {[lsearch $lines Rstrip_middle*] + 1}]] "the strips close the top cell"
}

test lvs_stand_in_without_leaf_fails {
    expect_error "*holds no leaf*" {lvs::strips_at_top ".subckt pair A Y\nQ1 Y A 0 sub npn13G2\n.ends" pair 10.0}
}

test lvs_lef_without_size_fails {
    expect_error "*gives no SIZE*" {lvs::lef_width [case_path lvs_leaves.spice]}
    expect_error "*is missing*" {lvs::lef_width [case_path no_such.lef]}
}

# a leaf inside a leaf passes the substrate on, and a leaf's emitter count becomes Nx
test lvs_stand_in_of_nested_leaves {
    lassign [lvs::stand_in ring [read_case lvs_nested_leaves.spice] 172.8 1] what text mode
    set lines [split $text \n]
    expect_equal deep $mode "mode"
    expect_equal "xpair A m VBIAS VCC VEE sub pair" [lsearch -inline $lines xpair*] "leaf of the top"
    expect_equal "xfirst A n VBIAS VCC VEE sub leaf" [lsearch -inline $lines xfirst*] "leaf inside a leaf"
    expect_equal ".subckt pair A Y VBIAS VCC VEE sub" [lsearch -inline $lines ".subckt pair*"] "middle header"
    expect_equal "QQ1 Y A VEE sub npn13G2 le=900e-9 we=70.0n Nx=2 m=1" [lsearch -inline $lines "*Nx=2*"] "two emitters"
    expect_equal 2 [llength [lsearch -all $lines "* ptap1 *"]] "strips"
    expect_equal {Rstrip_bottom Rstrip_middle .ends} [lmap line [lrange $lines 4 6] {lindex $line 0}] \
        "the strips close the top cell"
}

test lvs_stand_in_of_a_flat_cell {
    lassign [lvs::stand_in leaf [read_case lvs_nested_leaves.spice] 57.6 0] what text mode
    expect_equal flat $mode "mode"
    expect_equal 4 [llength [lsearch -all [split $text \n] "* ptap1 *"]] "strips left in place"
}

test lvs_stand_in_without_its_top_fails {
    expect_error "*defines it 0 times*" {lvs::strips_at_top [read_case lvs_leaves.spice] other 57.6}
}

# The built retimed mux: its stand-in matches, and with the select's two data inputs
# exchanged it does not.
test lvs_stand_in_of_built_retimed_mux {
    set cell gsk_rmux2_1
    set out [file join $root build tests lvs_rmux2]
    file delete -force $out
    file mkdir $out
    set handle [open [file join $root build netlist $cell.spice] r]
    set text [read $handle]
    close $handle
    lassign [lvs::stand_in $cell $text [lvs::lef_width [file join $root build lef $cell.lef]] \
        [dict exists [params::interface $cell] leaves]] what stand_in mode
    set exchanged [regsub {(?n)^(xselect) a0l a0l_n a1s a1s_n } $stand_in {\1 a1s a1s_n a0l a0l_n }]
    if {$exchanged eq $stand_in} {
        error "the select's line was not found in the netlist"
    }
    set gds [file join $root build gds $cell.gds]
    foreach name {stand_in exchanged} {
        set path [file join $out $name.spice]
        set handle [open $path w]
        puts $handle [set $name]
        close $handle
    }
    expect_equal match [lvs::compare $cell $gds [file join $out stand_in.spice] [file join $out stand_in] $mode] "stand-in"
    expect_equal mismatch [lvs::compare $cell $gds [file join $out exchanged.spice] [file join $out exchanged] $mode] \
        "stand-in with A0 and A1 exchanged"
}

# the spacer matches with its two strips, and not with the middle strip left out
test lvs_spacer_matches_its_strips {
    set netlist [file join $root build netlist gsk_fill_1.spice]
    set gds [file join $root build gds gsk_fill_1.gds]
    set out [file join $root build tests lvs_fill]
    expect_equal match [lvs::compare gsk_fill_1 $gds $netlist [file join $out plain]] "built netlist"
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set cut [regsub -line {^RRstrip_middle .*\n} $text ""]
    if {$cut eq $text} {
        error "the middle strip's line was not found in the netlist"
    }
    file mkdir $out
    set path [file join $out one_strip.spice]
    set handle [open $path w]
    puts -nonewline $handle $cut
    close $handle
    expect_equal mismatch [lvs::compare gsk_fill_1 $gds $path [file join $out one_strip]] "netlist of one strip"
    if {"gsk_fill_1" ni [params::library]} {
        error "make lvs-klayout's default cells leave out gsk_fill_1"
    }
}
