source report/clock_skew.tcl

proc skew_ladder {} {
    return [dict create xs {0.0 50.0 100.0} resistances {10.0 20.0} shares {0.25 0.5 0.25}]
}

test skew_wires_read_places_rects_and_cuts {
    set wires [skew::read_wires [case_path skew_wires.tsv]]
    expect_equal {{left gsk_dlat_1 0.0 0}} [dict get $wires places] "places"
    expect_equal 2 [llength [dict get $wires rects]] "rects"
    expect_equal {{metal5 10.0 110.0 1.0}} [skew::runs $wires CK] "the trunk alone is a run"
}

test skew_wires_garbled_missing_or_without_run_fail {
    expect_error "*can't be read*" {skew::read_wires [case_path skew_wires_garbled.tsv]}
    expect_error "*are missing*" {skew::read_wires [case_path skew_no_such_wires.tsv]}
    expect_error "*CK_N has no run*" {skew::runs [skew::read_wires [case_path skew_wires.tsv]] CK_N}
}

# 100 um of a 1 um Metal5 run at 0.088 ohm per square, 0.98 um wide after the delta, at 25 C
test skew_segment_takes_sheet_width_delta_and_temperature {
    set runs {{metal5 0.0 100.0 1.0}}
    expect_near [expr {0.088 * 100.0 / 0.98}] [skew::segment $runs 0.0 100.0 typ 25.0] 1e-9 "at 25 C"
    expect_near [expr {0.088 * 1.35 * 100.0 / 0.98}] [skew::segment $runs 0.0 100.0 typ 125.0] 1e-9 "at 125 C"
    expect_near [expr {0.103 * 100.0 / 0.95}] [skew::segment $runs 100.0 0.0 max 25.0] 1e-9 "largest, either order"
}

test skew_segment_runs_in_parallel_and_a_gap_fails {
    set runs {{metal5 0.0 100.0 1.0} {metal4 0.0 100.0 1.016}}
    expect_near [expr {0.088 * 100.0 / 1.98}] [skew::segment $runs 0.0 100.0 typ 25.0] 1e-9 "two runs"
    expect_error "*no run spans*" {skew::segment {{metal5 0.0 50.0 1.0}} 0.0 100.0 typ 25.0}
}

test skew_ladder_shares_length_over_its_nodes {
    set ladder [skew::ladder {{metal5 0.0 100.0 1.0}} {100.0 0.0 25.0} typ 25.0]
    expect_equal {0.0 25.0 100.0} [dict get $ladder xs] "nodes in order"
    expect_equal {0.125 0.5 0.375} [dict get $ladder shares] "shares"
    expect_error "*lie at one x*" {skew::ladder {{metal5 0.0 100.0 1.0}} {5.0 5.0} typ 25.0}
}

# the port at 0 um, leaves at 50 and 100 um: 10 ohm x 3 pF, then 20 ohm x 1 pF more to the end
test skew_elmore_sums_downstream_capacitance {
    set pins {{CK port 0.0} {CK near 50.0} {CK far 100.0}}
    set delays [skew::elmore [skew_ladder] $pins CK 4e-12 0.0]
    expect_near [expr {10.0 * 3e-12}] [dict get $delays near] 1e-18 "near"
    expect_near [expr {10.0 * 3e-12 + 20.0 * 1e-12}] [dict get $delays far] 1e-18 "far"
    set pins {{CK port 100.0} {CK near 50.0} {CK far 0.0}}
    set delays [skew::elmore [skew_ladder] $pins CK 4e-12 0.0]
    expect_near [expr {20.0 * 3e-12}] [dict get $delays near] 1e-18 "from the other end"
}

test skew_spread_picks_latest_and_earliest_either_order {
    expect_equal {2.5 b a} [skew::spread_of {a 10.0 b 12.5 c 11.0}] "late last"
    expect_equal {2.5 b a} [skew::spread_of {b 12.5 c 11.0 a 10.0}] "late first"
    expect_error "*fewer than two*" {skew::spread_of {a 1.0}}
    expect_error "*is 'failed'*" {skew::spread_of {a 1.0 b failed}}
}

test skew_spread_moves_bases_and_shares_capacitance {
    set text [skew::read_netlist [case_path skew_extracted.spice]]
    set pins {{CK port 50.0} {CK left 0.0} {CK right 100.0} {CK_N port 51.0} {CK_N left 1.0} {CK_N right 101.0}}
    set ladders [dict create CK [skew_ladder] CK_N [skew_ladder]]
    set spread [skew::spread $text pair $pins $ladders 9.0]
    foreach line {"Xleft_QQf2 VCC ck_left xleft_level VEE npn13g2 nx=1" "Xright_QQf2 VCC ck_n_right xright_level VEE npn13g2 nx=1"
        "Cw0_1 ck__t1 ck_n__t1 5e-15" "Cw2_0 ck_n__t0 VEE 7.5e-15" "RSKEW_CK_1 ck__t1 ck__t2 20" "RSTACK_CK_right ck_right ck__t2 27"
        "RSTACK_CK_port CK ck__t1 27"} {
        if {[lsearch -exact [split $spread \n] $line] < 0} {
            error "the spread netlist has no line '$line'"
        }
    }
}

test skew_spread_without_clock_devices_or_from_no_leaf_fails {
    set text [skew::read_netlist [case_path skew_extracted.spice]]
    set ladders [dict create CK [skew_ladder] CK_N [skew_ladder]]
    expect_error "*belongs to no leaf*" {skew::spread $text pair {{CK port 50.0} {CK left 0.0}} $ladders 9.0}
    expect_error "*no device of other*" {skew::spread ".subckt other A\nR1 A 0 1\n.ends" other {{CK port 0.0}} $ladders 9.0}
}

proc skew_results {skew margin elmore} {
    return [dict create "tt 27" [dict create edges [list [list $skew a b {}] [list 0.1 a b {}]] elmore $elmore \
        paths [list [dict create launch a capture b net n margin $margin]]]]
}

test skew_just_past_the_budget_or_the_hold_fails {
    expect_equal {} [skew::failures [skew_results 2.99 0.01 2.99]] "just within"
    expect_error "*3.01 ps of skew*" {error [join [skew::failures [skew_results 3.01 0.01 3.01]]]}
    expect_error "*misses its hold by 0.01 ps*" {error [join [skew::failures [skew_results 1.0 -0.01 1.0]]]}
}

test skew_elmore_ratio_just_outside_either_end_fails {
    expect_equal {} [skew::failures [skew_results 1.59 1.0 1.0]] "1.59"
    expect_equal {} [skew::failures [skew_results 0.61 1.0 1.0]] "0.61"
    expect_error "*1.62 times*" {error [join [skew::failures [skew_results 1.62 1.0 1.0]]]}
    expect_error "*0.58 times*" {error [join [skew::failures [skew_results 0.58 1.0 1.0]]]}
}

test skew_liberty_hold_takes_the_largest_and_garbled_fails {
    set hold [skew::liberty_largest [file join $root lib goskein_tt.lib] gsk_dlat_1 D CK hold_falling]
    if {$hold <= 0 || $hold > 0.02} {
        error "the latch's hold is $hold ns"
    }
    expect_error "*no hold_rising table*" {skew::liberty_largest [file join $root lib goskein_tt.lib] gsk_dlat_1 D CK hold_rising}
    expect_error "*is missing*" {skew::liberty_largest [case_path no_such.lib] gsk_dlat_1 D CK hold_falling}
}

test skew_values_missing_or_failed_measure_fails {
    expect_equal {a 1e-12} [skew::values "a = 1e-12\nb = 2" {a}] "one value"
    expect_error "*no value for b*" {skew::values "a = 1e-12\nb = failed" {a b}}
}

test skew_paths_follow_the_leaves_and_edges {
    set entries {{first gsk_dlat_1 {D A Q m Q_N m_n CK CK_N CK_N CK}} {second gsk_dlat_1 {D m D_N m_n Q Q CK CK CK_N CK_N}}}
    expect_equal {{first second m D}} [skew::paths $entries {CK CK_N}] "master to slave"
    expect_equal 1 [skew::edge_before 310.0] "after the first fall"
    expect_error "*before the first edge*" {skew::edge_before 50.0}
}

# CK's ladder has three nodes and CK_N's two, so each share of their capacitance lands on
# the node of the other nearest in x
test skew_spread_pairs_unequal_ladders_by_position {
    set text [skew::read_netlist [case_path skew_extracted.spice]]
    set pins {{CK port 50.0} {CK left 0.0} {CK right 100.0} {CK_N port 1.0} {CK_N left 1.0} {CK_N right 101.0}}
    set ladders [dict create CK [skew_ladder] CK_N [dict create xs {1.0 101.0} resistances {5.0} shares {0.5 0.5}]]
    set spread [split [skew::spread $text pair $pins $ladders 9.0] \n]
    foreach line {"Cw0_0 ck__t0 ck_n__t0 2.5e-15" "Cw0_1 ck__t1 ck_n__t0 5e-15" "Cw0_2 ck__t2 ck_n__t1 2.5e-15"} {
        if {[lsearch -exact $spread $line] < 0} {
            error "the spread netlist has no line '$line'"
        }
    }
    if {[llength [lsearch -all -glob $spread "* ck_n__t2 *"]]} {
        error "a capacitance lands on ck_n__t2, which CK_N's ladder does not have"
    }
}

# a demux's leaves: the master open while CK is low, the first latch of the other chain while
# it is high, both reading D
proc skew_demux_entries {} {
    return {{master gsk_dlat_1 {D D D_N D_N Q m Q_N m_n CK CK_N CK_N CK}}
        {first gsk_dlat_1 {D D D_N D_N Q f Q_N f_n CK CK CK_N CK_N}}}
}

proc skew_demux_info {} {
    return [dict create name demux pairs {{D D_N} {CK CK_N}} deserialiser {clock CK} ports {
        D {direction input level 1} D_N {direction input level 1} CK {direction input level 1}
        CK_N {direction input level 1} VBIAS {direction input}}]
}

test skew_openings_follow_the_clock_pin {
    expect_equal {master falling first rising} [skew::openings [skew_demux_entries] {CK CK_N}] "both phases"
    expect_error "*neither net of the clock pair*" {skew::openings {{odd gsk_dlat_1 {CK other}}} {CK CK_N}}
}

test skew_first_opening_after_the_data_step {
    expect_equal 500.0 [skew::first_opening rising] "rising"
    expect_equal 300.0 [skew::first_opening falling] "falling"
    expect_error "*no sideways edge*" {skew::first_opening sideways}
}

test skew_input_of_both_phases_is_pulsed {
    set entries [skew_demux_entries]
    expect_equal {D} [skew::pulsed [skew_demux_info] $entries [skew::openings $entries {CK CK_N}]] "demux"
    set entries [lrange $entries 0 0]
    expect_equal {} [skew::pulsed [skew_demux_info] $entries [skew::openings $entries {CK CK_N}]] "one phase"
}
