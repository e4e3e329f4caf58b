source report/resistor_study.tcl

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
    foreach cell [params::drawn] {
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

# rhigh's 0.3 mA/um over 2.8 um is 0.84 mA
test resistors_density_just_past_budget_is_miss {
    set set {rf {type rhigh w 2.8 l 5.085 segments 2 ohm 5200}}
    set table {{rf1_1 P} 0.845 {rf1_2 P} 0.845 {rf2_1 P} 0.835 {rf2_2 P} 0.835}
    set rows [resistors::density_cell gsk_dlat_1 $set $table]
    expect_equal {rf1 miss rf2 met} [concat {*}[lmap row $rows {list [dict get $row resistor] [dict get $row verdict]}]] \
        "verdicts at 0.845 and 0.835 mA"
}

test resistors_density_of_a_segmented_key_without_numbers {
    set set {rref {type rppd w 6.0 l 10.44 segments 2 ohm 930}}
    set rows [resistors::density_cell gsk_bias_1 $set {{rref1 P} 3.59 {rref2 P} 3.61}]
    expect_equal 1 [llength $rows] "rows of rref"
    expect_equal miss [dict get [lindex $rows 0] verdict] "3.61 mA over 6 um"
}

test resistors_density_garbled_current_fails {
    expect_error "*hot current of re is 'nan'*" {
        resistors::density_cell gsk_buf_1 {re {type rppd w 3.0 l 2.85 ohm 270}} {{re P} nan}
    }
}

test resistors_density_missing_segment_fails {
    expect_error "*rf has 2 segments and the schematic 1 in rf1*" {
        resistors::density_cell gsk_dlat_1 {rf {type rhigh w 2.8 l 5.085 segments 2 ohm 5200}} {{rf1_1 P} 0.5}
    }
}

test resistors_largest_share_in_either_order {
    set rppd [dict create cell a resistor re density 0.50 budget 0.6]
    set rhigh [dict create cell b resistor rf1 density 0.27 budget 0.3]
    foreach rows [list [list $rppd $rhigh] [list $rhigh $rppd]] {
        set worst [lindex [lsort -decreasing -command resistors::by_share $rows] 0]
        expect_equal rf1 [dict get $worst resistor] "largest share"
    }
}

# The emitter resistors of a split tail sit on emitter nets that the extraction leaves
# unnamed, so each matches every unit's resistor. As many alike as their candidates are
# taken in order, and a candidate over their number fails.
test resistors_interchangeable_units_matched_in_order {
    set drawn {{re1 rppd {emitter1 VEE}} {re2 rppd {emitter2 VEE}}}
    set devices {{X1 rppd {a_1 VEE} {}} {X2 rppd {a_2 VEE} {}}}
    set pairs [resistors::match gsk_drv_1 $drawn $devices]
    expect_equal {re1 X1 re2 X2} [list re1 [lindex [dict get $pairs re1] 0] re2 [lindex [dict get $pairs re2] 0]] "pairs"
    set pairs [resistors::match gsk_drv_1 $drawn [lreverse $devices]]
    expect_equal {re1 X2 re2 X1} [list re1 [lindex [dict get $pairs re1] 0] re2 [lindex [dict get $pairs re2] 0]] \
        "pairs with the devices in the other order"
    expect_error "*re1 matches 3 extracted devices: X1, X2, X3*" {
        resistors::match gsk_drv_1 $drawn [concat $devices {{X3 rppd {a_3 VEE} {}}}]
    }
}
