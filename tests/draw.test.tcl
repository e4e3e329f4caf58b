source gen/rules.tcl
source gen/template.tcl
source gen/draw.tcl
rules::load

test draw_via_narrow_in_three_rows {
    expect_equal 0.22 [draw::via_space via2 3 10 0.9] "Via2 space, 3 x 10 in 0.9 um metal"
}

test draw_via_wide_in_four_by_four {
    expect_equal 0.29 [draw::via_space via2 4 4 1.0] "Via2 space, 4 x 4"
    expect_equal 0.29 [draw::via_space via3 4 4 1.0] "Via3 space, 4 x 4"
}

test draw_via_wide_in_wide_metal {
    expect_equal 0.29 [draw::via_space via1 1 5 1.52] "Via1 space in 1.52 um metal"
    expect_equal 0.22 [draw::via_space via1 1 5 1.515] "Via1 space in 1.515 um metal"
}

test draw_four_by_four_via2_array_takes_wide_space {
    draw::reset
    # 1.44 um holds 4 x 4 at 0.22 um; the wide space leaves 3 x 3
    set count [draw::cut_array via2 0 0 1.44 1.44 test 1.0]
    expect_equal 9 $count "Via2 cuts in 1.44 um"
    set xs [lsort -real -unique [lmap cut $draw::cuts {lindex $cut 1}]]
    expect_near 0.48 [expr {[lindex $xs 1] - [lindex $xs 0]}] 1e-9 "Via2 pitch"
}

test draw_three_rows_keep_narrow_space {
    draw::reset
    set count [draw::cut_array via1 0 0 4.0 1.05 test 1.05]
    expect_equal 30 $count "Via1 cuts, 3 rows of 10"
}

test draw_off_grid_box_fails {
    expect_error "*off the 5 nm grid*" {draw::box 0.001 0 1 1}
}

test draw_garbled_table_fails {
    expect_error "*table_garbled.tsv:1: garbled device line*" {draw::read_table [case_path table_garbled.tsv]}
}

test draw_unknown_table_line_fails {
    expect_error "*unknown line 'shape'*" {draw::read_table [case_path table_unknown_line.tsv]}
}

test draw_missing_table_fails {
    expect_error "*device table * is missing*" {draw::read_table [case_path no_such_table.tsv]}
}
