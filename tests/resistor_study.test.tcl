source gen/resistor_study.tcl

proc study_rows {cell {extracted ""}} {
    set model [resistors::model [resistors::models_folder]]
    rules::load_kit
    set pcell [resistors::pcell]
    set folder [file join $::root build tests resistor_study $cell]
    file delete -force $folder
    return [resistors::study_cell $cell $model $pcell $folder $extracted]
}

proc study_row {rows name} {
    foreach row $rows {
        if {[dict get $row resistor] eq $name} {
            return $row
        }
    }
    error "no row for $name"
}

# 260 ohm/sq over 3.2 um by 3.012 um, and 35e-6 ohm m at each head of a 3 um width
test resistors_model_value_by_hand {
    set model [resistors::model [resistors::models_folder]]
    expect_near 299.56 [resistors::hand [dict get $model rppd] 260.0 3.0 3.2] 0.01 "rppd 3 x 3.2 um"
    expect_near 5374.3 [resistors::hand [dict get $model rhigh] 1360.0 1.5 5.5] 0.1 "rhigh 1.5 x 5.5 um"
}

test resistors_verdict_just_past_tolerance_is_miss {
    expect_equal miss [resistors::verdict 300.0 303.04 300.0] "1.01 % above"
    expect_equal miss [resistors::verdict 300.0 296.96 300.0] "1.01 % below"
    expect_equal met [resistors::verdict 300.0 302.96 300.0] "0.99 % above"
}

test resistors_verdict_either_value_misses {
    expect_equal miss [resistors::verdict 303.5 300.0 300.0] "model value off"
    expect_equal miss [resistors::verdict 300.0 303.5 300.0] "simulated value off"
}

test resistors_verdict_garbled_value_fails {
    expect_error "*'nan' is not a resistance*" {resistors::verdict 300.0 nan 300.0}
}

test resistors_load_just_past_tolerance_is_miss {
    set rows [study_rows gsk_buf_1 [case_path resistors_buf_rl_past.spice]]
    expect_equal miss [dict get [study_row $rows rl2] verdict] "RL to Y at 3.24 um"
    expect_equal met [dict get [study_row $rows rl1] verdict] "RL to Y_N at 3.20 um"
}

test resistors_load_just_within_tolerance_is_met {
    set rows [study_rows gsk_buf_1 [case_path resistors_buf_rl_within.spice]]
    expect_equal met [dict get [study_row $rows rl2] verdict] "RL to Y at 3.23 um"
}

test resistors_missing_extracted_device_fails {
    expect_error "*gsk_bias_1: no extracted device for rref2*" \
        {study_rows gsk_bias_1 [case_path resistors_bias_without_segment.spice]}
}

test resistors_missing_extracted_netlist_fails {
    expect_error "*extracted netlist * is missing*" \
        {study_rows gsk_buf_1 [case_path resistors_no_such_netlist.spice]}
}

test resistors_garbled_length_fails {
    expect_error "*X1 l is '3.2x', not a length in um*" \
        {study_rows gsk_buf_1 [case_path resistors_buf_garbled.spice]}
}

test resistors_wrongly_joined_load_fails {
    expect_error "*gsk_buf_1: no extracted device for rl1*" \
        {study_rows gsk_buf_1 [case_path resistors_buf_two_loads_to_y.spice]}
}

test resistors_missing_model_folder_fails {
    expect_error "*resistor corner file * is missing*" {resistors::model [case_path nokit]}
}

test resistors_model_card_without_xw_fails {
    expect_error "*rppd subcircuit of resistors_mod.lib gives no weff, xw or rzspec*" \
        {resistors::model [case_path resistor_models_without_xw]}
}

# the same folder with the xw line put back gives the kit's offsets
test resistors_model_offsets_of_a_written_folder {
    set folder [file join $::root build tests resistor_models]
    file delete -force $folder
    file copy [case_path resistor_models_without_xw] $folder
    set path [file join $folder resistors_mod.lib]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {"+rsh=rsh_rppd\n" "+rsh=rsh_rppd\n+xw=0.006\n"} $text]
    close $handle
    set model [resistors::model $folder]
    expect_near 0.012 [dict get $model rppd offset] 1e-9 "rppd offset"
    expect_near -0.08 [dict get $model rhigh offset] 1e-9 "rhigh offset"
    expect_near 286.0 [dict get $model rppd res_wcs] 1e-9 "rppd worst case"
}

test resistors_built_cells_meet_targets {
    foreach cell $resistors::cells {
        foreach row [study_rows $cell] {
            if {[dict get $row verdict] ne "met"} {
                error "$cell [dict get $row resistor] is a miss: [dict get $row simulated] ohm for [dict get $row target]"
            }
        }
    }
}

test resistors_pcell_sentence_picks_furthest_in_either_order {
    set near [dict create cell a resistor rl type rppd size "3.0 x 3.20 um" pcell 300.5 simulated 300.0]
    set far [dict create cell b resistor rf type rhigh size "1.5 x 5.32 um" pcell 5060.0 simulated 5200.0]
    foreach rows [list [list $near $far] [list $far $near]] {
        expect_equal 1 [string match "*rf of b*-2.69 %*" [resistors::pcell_sentence $rows]] "sentence names rf of b"
    }
}
