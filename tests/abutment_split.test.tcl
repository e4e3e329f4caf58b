source report/abutment_split.tcl

proc abutment_folder {name} {
    global root
    set folder [file join $root build tests abutment_split $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc abutment_case_script {args} {
    exec [abutment::python] [case_path abutment_cases.py] {*}$args 2>@1
}

# the edges that meet at each junction, the left cell's first, as CELL.EDGE
proc abutment_edges {groups} {
    set edges {}
    foreach items $groups {
        foreach left [lrange $items 0 end-1] right [lrange $items 1 end] {
            lassign $left cell orientation
            lassign $right other other_orientation
            lappend edges [list $cell.[expr {$orientation eq "N" ? "R" : "L"}] \
                $other.[expr {$other_orientation eq "N" ? "L" : "R"}]]
        }
    }
    return $edges
}

proc abutment_sizes {} {
    return [dict create pair {10.08 25.2} bias {4.8 25.2}]
}

test abutment_groups_put_each_edge_against_each_edge {
    set edges [abutment_edges [abutment::groups pair {bias pair}]]
    set expected {{pair.R pair.L} {pair.R pair.R} {pair.L pair.L}}
    lappend expected {bias.R pair.L} {pair.R bias.R} {bias.L pair.L} {pair.R bias.L}
    expect_equal $expected $edges "junctions"
}

test abutment_groups_take_the_neighbours_in_either_order {
    expect_equal [abutment::groups pair {bias pair}] [abutment::groups pair {pair bias}] "groups"
}

test abutment_upper_row_mirrors_the_lower_about_the_shared_rail {
    set instances [abutment::placements [abutment::groups pair {pair bias}] [abutment_sizes]]
    expect_equal 18 [llength $instances] "instances"
    expect_equal {pair N 0.000 0.000 0.000 10.080 lower 0} [lindex $instances 0] "first of the lower row"
    expect_equal {pair FN 30.240 0.000 20.160 30.240 lower 0} [lindex $instances 2] "flipped in the lower row"
    expect_equal {pair FS 0.000 50.400 0.000 10.080 upper 0} [lindex $instances 9] "first of the upper row"
    expect_equal {pair S 30.240 50.400 20.160 30.240 upper 0} [lindex $instances 11] "flipped in the upper row"
    expect_equal {bias N 50.400 0.000 50.400 55.200 lower 1} [lindex $instances 4] "after the gap"
}

test abutment_row_below_mirrors_the_lower_about_the_vee_rail {
    set instances [abutment::placements [abutment::groups pair {pair bias}] [abutment_sizes] {below lower upper}]
    expect_equal 27 [llength $instances] "instances"
    expect_equal {pair FS 0.000 0.000 0.000 10.080 below 0} [lindex $instances 0] "first of the row below"
    expect_equal {pair S 30.240 0.000 20.160 30.240 below 0} [lindex $instances 2] "flipped in the row below"
    expect_equal {pair N 0.000 0.000 0.000 10.080 lower 0} [lindex $instances 9] "first of the lower row"
    expect_equal {pair FS 0.000 50.400 0.000 10.080 upper 0} [lindex $instances 18] "first of the upper row"
}

test abutment_junctions_stay_inside_their_groups {
    set instances [abutment::placements [abutment::groups pair {pair bias}] [abutment_sizes]]
    set junctions [abutment::junctions $instances]
    expect_equal 14 [llength $junctions] "junctions"
    expect_equal {55.200 lower {bias N} {pair N}} [lindex $junctions 3] "first junction of the second group"
    expect_equal {{pair FS} {pair FS}} [lrange [lindex $junctions 7] 2 3] "first junction of the upper row"
}

test abutment_place_names_the_nearest_junction_in_either_order {
    set junctions {{10.0 lower {a N} {b N}} {12.0 lower {b N} {a FN}} {11.0 upper {a FS} {b FS}}}
    foreach order [list $junctions [lreverse $junctions]] {
        expect_equal "at 11.800, 3.000 um, lower row, 0.20 um from b N | a FN" \
            [abutment::place_of $order 25.2 11.8 3.0] "place"
        expect_equal "at 10.200, 30.000 um, upper row, 0.80 um from a FS | b FS" \
            [abutment::place_of $order 25.2 10.2 30.0] "place in the upper row"
    }
    set below {{10.0 below {a FS} {b FS}} {12.0 below {b FS} {a S}}}
    foreach order [list $below [lreverse $below]] {
        expect_equal "at 11.800, -3.000 um, below row, 0.20 um from b FS | a S" \
            [abutment::place_of $order 25.2 11.8 -3.0] "place in the row below"
    }
}

test abutment_row_cells_in_either_order {
    global root
    set lef [file join $root build lef]
    set forward [abutment::row_cells $lef {gsk_buf_1 gsk_dlat_1}]
    expect_equal $forward [abutment::row_cells $lef {gsk_dlat_1 gsk_buf_1}] "row cells"
    expect_equal {gsk_buf_1 gsk_dlat_1} [dict keys $forward] "order"
    expect_equal {57.600 25.200} [dict get $forward gsk_dlat_1] "size of the latch"
}

test abutment_cell_without_the_site_is_no_row_cell {
    global root
    set folder [abutment_folder lef]
    file copy [case_path abutment_no_site.lef] $folder
    file copy [file join $root build lef gsk_buf_1.lef] $folder
    expect_equal gsk_buf_1 [dict keys [abutment::row_cells $folder {abutment_no_site gsk_buf_1}]] "row cells"
    expect_error "*no cell's LEF names the site gsk_cml*" {abutment::row_cells $folder abutment_no_site}
}

test abutment_missing_lef_fails {
    expect_error "*the cell LEF * is missing*" {abutment::row_cells [file join $root tests cases] no_such_cell}
}

test abutment_emitters_past_the_limit_fail_in_either_order {
    expect_equal gsk_rmux2_1 [abutment::over_limit {gsk_rmux2_1 4001 gsk_buf_1 4000}] "over"
    expect_equal gsk_rmux2_1 [abutment::over_limit {gsk_buf_1 4000 gsk_rmux2_1 4001}] "over, other order"
    expect_equal {} [abutment::over_limit {gsk_buf_1 4000}] "at the limit"
    expect_error "*the emitter count 'many' is not a whole number*" {abutment::over_limit {gsk_buf_1 many}}
}

# an array of one-window cells, at the limit and one past it
test abutment_array_just_past_4000_emitters_fails {
    set folder [abutment_folder emitters]
    abutment_case_script emitter [file join $folder emitter.gds]
    foreach count {4000 4001} {
        set instances {}
        for {set index 0} {$index < $count} {incr index} {
            lappend instances [list emitter N [expr {$index * 0.5}] 0.0]
        }
        dict set counts array_$count [abutment::build $instances $folder [file join $folder array_$count] array_$count]
    }
    expect_equal {array_4000 4000 array_4001 4001} $counts "counts"
    expect_equal array_4001 [abutment::over_limit $counts] "over the limit"
}

test abutment_missing_gds_fails {
    global root
    set folder [abutment_folder missing]
    set results [abutment::check $folder [file join $root build lef] [file join $folder work] gsk_buf_1 gsk_buf_1]
    set failures [dict get $results gsk_buf_1 failures]
    expect_equal 1 [llength $failures] "failures"
    expect_error "*the layout * is missing*" {error [lindex $failures 0]}
    expect_equal {} [dict get $results gsk_buf_1 items] "deck runs"
}

test abutment_report_items_with_their_places {
    set items [abutment::report_items [case_path abutment_report_item.lyrdb] pair_array]
    expect_equal 2 [llength $items] "items"
    lassign [lindex $items 0] rule cell x y
    expect_equal {TM2.b pair_array} [list $rule $cell] "rule and cell"
    expect_near 36.48 $x 1e-9 "x"
    expect_near 12.0 $y 1e-9 "y"
    set lines [abutment::item_lines back $items pair_array {{36.48 lower {pair N} {pair FN}}} 25.2]
    expect_equal "back TM2.b at 36.480, 12.000 um, lower row, 0.00 um from pair N | pair FN" [lindex $lines 0] "top item"
    expect_equal "back M1.b in leaf\$1 at 1.050, 2.500 um of that cell" [lindex $lines 1] "item of a leaf"
}

test abutment_garbled_report_fails {
    expect_error "*cannot be read*" {abutment::report_items [case_path abutment_report_garbled.lyrdb] pair_array}
}

test abutment_report_of_another_array_fails {
    expect_error "*is not of the top cell pair_array*" {
        abutment::report_items [case_path abutment_report_other_top.lyrdb] pair_array
    }
}

test abutment_missing_report_fails {
    expect_error "*the report * is missing*" {abutment::report_items [case_path no_such.lyrdb] pair_array}
}

test abutment_wide_items_with_their_places {
    set items [abutment::wide_items [case_path abutment_wide_output.txt] pair_rows 1]
    expect_equal {{{M5.e 0.220 um} pair_rows 16.160 0.000} {{M5.e 0.230 um} pair_rows 2.500 25.200}} $items "items"
    set lines [abutment::item_lines wide $items pair_rows {{10.08 lower {pair N} {pair FN}}} 25.2]
    expect_equal "wide M5.e 0.220 um at 16.160, 0.000 um, lower row, 6.08 um from pair N | pair FN" [lindex $lines 0] "first item"
}

test abutment_wide_output_garbled_or_short_fails {
    expect_error "*has the line 'M5.e 0.220 um somewhere'*" {
        abutment::wide_items [case_path abutment_wide_garbled.txt] pair_rows 1
    }
    expect_error "*has no total for other_rows*" {
        abutment::wide_items [case_path abutment_wide_output.txt] other_rows 1
    }
    expect_error "*gives 2 items, lists 2 and exits 0*" {
        abutment::wide_items [case_path abutment_wide_output.txt] pair_rows 0
    }
    expect_error "*gives 3 items, lists 2*" {
        abutment::wide_items [case_path abutment_wide_short.txt] pair_rows 1
    }
    expect_error "*of the wide-line check is missing*" {
        abutment::wide_items [case_path no_such.txt] pair_rows 0
    }
}

test abutment_jobs_give_their_exit_codes {
    set folder [abutment_folder jobs]
    set jobs {}
    foreach {key command} {clean {sh -c {echo done}} failed {sh -c {exit 3}} killed {sh -c {kill -9 $$}}} {
        lappend jobs [list $key [file join $folder $key] $command]
    }
    set codes [abutment::run_jobs $jobs]
    expect_equal 0 [dict get $codes clean] "clean run"
    expect_equal 3 [dict get $codes failed] "failed run"
    expect_equal killed [dict get $codes killed] "killed run"
    set handle [open [file join $folder clean run.txt] r]
    set output [read $handle]
    close $handle
    expect_equal "done\n" $output "output of the clean run"
}

# A kit whose main deck crashes, whose maximal deck writes no report and which has no rule
# table: every run of the array fails.
test abutment_crashed_deck_and_missing_report_fail {
    global root
    set folder [abutment_folder crash]
    set decks [file join $folder kit ihp-sg13g2 libs.tech klayout tech drc]
    file mkdir [file join $decks rule_decks]
    file copy [case_path abutment_crash.drc] [file join $decks ihp-sg13g2.drc]
    file copy [case_path abutment_silent.drc] [file join $decks rule_decks sg13g2_maximal.drc]
    set kit $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder kit]
    set code [catch {abutment::check [file join $root build gds] [file join $root build lef] \
        [file join $folder work] gsk_bias_1 gsk_bias_1} results]
    set ::env(PDK_ROOT) $kit
    if {$code} {
        error $results
    }
    set failures [dict get $results gsk_bias_1 failures]
    expect_equal 4 [llength $failures] "failures"
    expect_error "the front deck ended with exit 1*" {error [lindex $failures 0]}
    expect_error "the back deck ended with exit 1*" {error [lindex $failures 1]}
    expect_error "*the report *extra.lyrdb is missing" {error [lindex $failures 2]}
    expect_error "the wide-line check ended with exit 2*" {error [lindex $failures 3]}
}

# The buffer with a TopMetal2 plate near its right side: clean alone, and too close to the
# plate of its flipped copy in both rows.
test abutment_planted_junction_fault_fails {
    global root
    set folder [abutment_folder planted]
    set width [dict get [lef::macros [list [file join $root build lef gsk_buf_1.lef]]] gsk_buf_1 width]
    abutment_case_script planted [file join $root build gds gsk_buf_1.gds] [file join $folder gsk_buf_1.gds] $width
    set results [abutment::check $folder [file join $root build lef] [file join $folder work] gsk_buf_1 gsk_buf_1]
    set failures [dict get $results gsk_buf_1 failures]
    set junction [format %.3f [expr {2 * $width}]]
    set spacing [lsearch -all -inline $failures "back TM2.b *"]
    expect_equal [list "back TM2.b at $junction, 12.000 um, lower row, 0.00 um from gsk_buf_1 N | gsk_buf_1 FN" \
        "back TM2.b at $junction, 38.400 um, upper row, 0.00 um from gsk_buf_1 FS | gsk_buf_1 S"] \
        [lsort $spacing] "spacing items"
    foreach failure $failures {
        if {![string match "* TM2.* at $junction, *" $failure]} {
            error "failure '$failure' is not of the planted plates"
        }
    }
}

# The buffer with the Metal5 pads of its VEE stacks grown to 0.11 um from its bottom edge:
# each faces its mirror image 0.22 um away in the row below, and only the wide-line check
# finds it.
test abutment_planted_pads_fail_across_the_vee_rail {
    global root
    set folder [abutment_folder pads]
    abutment_case_script pads [file join $root build gds gsk_buf_1.gds] [file join $folder gsk_buf_1.gds]
    set results [abutment::check $folder [file join $root build lef] [file join $folder work] gsk_buf_1 gsk_buf_1]
    set failures [dict get $results gsk_buf_1 failures]
    if {![llength $failures]} {
        error "the grown pads gave no failure"
    }
    foreach failure $failures {
        if {![string match "wide M5.e 0.220 um at *, 0.000 um, lower row, *" $failure]} {
            error "failure '$failure' is not of the grown pads"
        }
    }
}
