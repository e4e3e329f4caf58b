source bench/lib.tcl
source bench/hand.tcl

# the point of the DC hand checks, and of the speed checks
set hand_dc {3.15 27}
set hand_speed {3.0 27}

proc hand_folder {name} {
    return [file join $::root build tests hand $name]
}

proc hand_print {rows} {
    foreach row $rows {
        lassign $row name hand value ratio
        puts [format "      %-12s hand %10.4g  bench %10.4g  ratio %.3f" $name $hand $value $ratio]
    }
}

# one bench of the given root at the DC point, against its hand calculation
proc hand_bench {top script cell expected name} {
    lassign $::hand_dc vdd temperature
    set output [hand::run [file join $top bench $script] [hand_folder $name] $cell $vdd $temperature]
    return [hand::compare $expected [hand::figures $output] $hand::tolerance]
}

test hand_bias_figures_match {
    hand_print [hand_bench $root bias.tcl gsk_bias_1 [hand::bias [lindex $hand_dc 0]] bias]
}

test hand_buf_figures_match {
    hand_print [hand_bench $root buf.tcl gsk_buf_1 [hand::buf gsk_buf_1 [lindex $hand_dc 0]] buf]
}

test hand_buf2_figures_match {
    hand_print [hand_bench $root buf.tcl gsk_buf_2 [hand::buf gsk_buf_2 [lindex $hand_dc 0]] buf2]
}

test hand_dlat_figures_match {
    hand_print [hand_bench $root dlat.tcl gsk_dlat_1 [hand::cml2 gsk_dlat_1 [lindex $hand_dc 0]] dlat]
}

test hand_mux2_figures_match {
    hand_print [hand_bench $root cml2.tcl gsk_mux2_1 [hand::cml2 gsk_mux2_1 [lindex $hand_dc 0]] mux2]
}

test hand_xor2_figures_match {
    hand_print [hand_bench $root cml2.tcl gsk_xor2_1 [hand::cml2 gsk_xor2_1 [lindex $hand_dc 0]] xor2]
}

test hand_dff_figures_match {
    hand_print [hand_bench $root dff.tcl gsk_dff_1 [hand::dff gsk_dff_1 [lindex $hand_dc 0]] dff]
}

# the flip-flop's CK-to-Q delays against the latch's CK-to-Q delays of the dlat_speed bench,
# edge by edge: the slave is a gsk_dlat_1 whose data has settled when CK rises
test hand_dff_delays_match_the_latch {
    lassign $hand_speed vdd temperature
    set flop [dict get [hand::figures [hand::run [file join $root bench dff_speed.tcl] [hand_folder dff_speed] \
        gsk_dff_1 $vdd $temperature]] delay_ps]
    set latch [dict get [hand::figures [hand::run [file join $root bench dlat_speed.tcl] [hand_folder dlat_speed] \
        gsk_dlat_1 $vdd $temperature]] delay_ps]
    expect_equal 2 [llength $flop] "delays of the flip-flop"
    expect_equal 4 [llength $latch] "delays of the latch"
    set expected [dict create delay_rise [lindex $latch 0] delay_fall [lindex $latch 1]]
    set figures [dict create delay_rise [lindex $flop 0] delay_fall [lindex $flop 1]]
    hand_print [hand::compare $expected $figures $hand::flop_delay_tolerance]
}

# the buffer's delays against the second deck, and its toggle rate against one pole
test hand_buf_speed_matches_second_deck_and_single_pole {
    lassign $hand_speed vdd temperature
    set output [hand::run [file join $root bench buf_speed.tcl] [hand_folder buf_speed] gsk_buf_1 $vdd $temperature]
    set figures [hand::figures $output]
    set second [hand::second_delays [file join $root bench second buf_delay.sp] [hand_folder buf_delay_second] \
        $vdd $temperature]
    set rows [hand::compare_edges [dict get $figures delay_ps] $second $hand::delay_tolerance]
    set toggle [hand::single_pole_ghz $second]
    lappend rows {*}[hand::compare [dict create toggle_ghz $toggle] \
        [dict filter $figures key toggle_ghz] $hand::toggle_tolerance]
    hand_print $rows
}

# the planted bugs of tests/cases on copies of the benches
test hand_planted_buf_tail_sign_fails {
    set top [hand::planted [case_path hand_buf_tail_sign.patch] [hand_folder planted_buf]]
    expect_error "*tail_ma is -1.0*against 1.0*" {
        hand_bench $top buf.tcl gsk_buf_1 [hand::buf gsk_buf_1 [lindex $hand_dc 0]] planted_buf_run
    }
}

test hand_planted_cml2_power_sign_fails {
    set top [hand::planted [case_path hand_cml2_power_sign.patch] [hand_folder planted_cml2]]
    expect_error "*power_mw is -7.*against 7.*" {
        hand_bench $top cml2.tcl gsk_mux2_1 [hand::cml2 gsk_mux2_1 [lindex $hand_dc 0]] planted_cml2_run
    }
}

test hand_planted_dff_one_tail_fails {
    set top [hand::planted [case_path hand_dff_one_tail.patch] [hand_folder planted_dff]]
    expect_error "*tail_ma is 1.4*against 3.09*" {
        hand_bench $top dff.tcl gsk_dff_1 [hand::dff gsk_dff_1 [lindex $hand_dc 0]] planted_dff_run
    }
}

test hand_planted_ef_power_of_both_copies_fails {
    set top [hand::planted [case_path hand_ef_power_both_copies.patch] [hand_folder planted_ef]]
    expect_error "*power_mw is 5.5*against 2.7*" {
        hand_bench $top ef.tcl gsk_ef_1 [hand::ef gsk_ef_1 [lindex $hand_dc 0]] planted_ef_run
    }
}

test hand_dff_without_latch_fails {
    expect_error "*of gsk_dlat_1 names no latch*" {hand::dff gsk_dlat_1 3.15}
}

test hand_compare_just_past_tolerance_fails {
    expect_error "*tail_ma is 1.1001 against 1 from its hand calculation" {
        hand::compare {tail_ma 1.0} {tail_ma 1.1001} 0.10
    }
    expect_error "*tail_ma is 0.8999 against 1 from its hand calculation" {
        hand::compare {tail_ma 1.0} {tail_ma 0.8999} 0.10
    }
}

test hand_compare_just_within_tolerance_passes {
    expect_equal 2 [llength [hand::compare {tail_ma 1.0} {tail_ma {1.0999 0.9001}} 0.10]] "rows"
}

test hand_compare_negative_value_fails {
    expect_error "*power_mw is -3 against 3 from its hand calculation" {hand::compare {power_mw 3.0} {power_mw -3.0} 0.10}
}

test hand_compare_value_not_a_number_fails {
    expect_error "*power_mw is 'nan', no number*" {hand::compare {power_mw 3.0} {power_mw nan} 0.10}
    expect_error "*printed 'power_mw = nan', which is no figure*" {hand::figures "power_mw = nan"}
}

# a second value out of tolerance after one within, and the other way round
test hand_compare_checks_every_value_either_order {
    expect_error "*swing_mv is 200*" {hand::compare {swing_mv 300.0} {swing_mv {301.0 200.0}} 0.10}
    expect_error "*swing_mv is 200*" {hand::compare {swing_mv 300.0} {swing_mv {200.0 301.0}} 0.10}
}

test hand_compare_figure_without_hand_calculation_fails {
    expect_error "*gain_db has no hand calculation*" {hand::compare {tail_ma 1.0} {tail_ma 1.0 gain_db 3.0} 0.10}
}

test hand_compare_hand_calculation_not_printed_fails {
    expect_error "*vbias_v was not printed*" {hand::compare {tail_ma 1.0 vbias_v 1.1} {tail_ma 1.0} 0.10}
}

test hand_figures_garbled_line_fails {
    expect_error "*printed 'tail_ma = 1.0x', which is no figure*" {hand::figures "* comment\ntail_ma = 1.0x"}
    expect_error "*printed 'ngspice stopped', which is no figure*" {hand::figures "tail_ma = 1.0\nngspice stopped"}
}

test hand_figures_empty_output_fails {
    expect_error "*printed no figure*" {hand::figures "* largest VCE on x.XQ1\n"}
}

test hand_largest_and_least_either_order {
    expect_equal {tail 1.2} [hand::largest {tail 1.2 diode 0.9}] "largest first"
    expect_equal {tail 1.2} [hand::largest {diode 0.9 tail 1.2}] "largest last"
    expect_equal {diode 0.9} [hand::least {tail 1.2 diode 0.9}] "least last"
    expect_equal {diode 0.9} [hand::least {diode 0.9 tail 1.2}] "least first"
    expect_error "*no position*" {hand::largest {}}
}

test hand_edges_exchanged_fail {
    expect_equal 2 [llength [hand::compare_edges {3.5 3.3} {3.7 3.5} 0.10]] "rows"
    expect_error "*slower edge differs*" {hand::compare_edges {3.3 3.5} {3.7 3.5} 0.10}
    expect_error "*slower edge differs*" {hand::compare_edges {3.5 3.3} {3.5 3.7} 0.10}
    expect_error "*fall delay is 3.700 ps against 3.300 ps*" {hand::compare_edges {3.8 3.7} {3.7 3.3} 0.10}
}

test hand_edges_garbled_delay_fails {
    expect_error "*not two positive pairs*" {hand::compare_edges {3.5} {3.7 3.5} 0.10}
    expect_error "*not two positive pairs*" {hand::compare_edges {3.5 nan} {3.7 3.5} 0.10}
}

test hand_single_pole_at_the_page_point {
    # a mean delay of 3.43 ps gives tau = 4.95 ps and 46.0 GHz
    expect_near 46.0 [hand::single_pole_ghz {3.52 3.34}] 0.1 "toggle estimate"
    expect_error "*no delay*" {hand::single_pole_ghz {}}
}

test hand_vbe_without_current_fails {
    expect_error "*no VBE at 0 mA*" {hand::vbe 0 1}
    expect_near 0.875 [hand::vbe 2.0 2] 1e-12 "1 mA an emitter"
}

test hand_run_without_netlist_fails {
    expect_error "*buf.tcl gsk_none_1 failed*" {
        hand::run [file join $root bench buf.tcl] [hand_folder missing] gsk_none_1 3.15 27
    }
}

test hand_parameter_set_without_resistance_fails {
    expect_error "*no resistance for re*" {hand::ohm {re {type rppd w 3.0 l 2.85}} re}
    expect_error "*no emitter count for tail*" {hand::nx {pair {nx 1}} tail}
}

test hand_rmux2_figures_match {
    hand_print [hand_bench $root rmux2.tcl gsk_rmux2_1 [hand::rmux2 gsk_rmux2_1 [lindex $hand_dc 0]] rmux2]
}

test hand_rmux2_without_latch_fails {
    expect_error "*of gsk_dlat_1 names no latch*" {hand::rmux2 gsk_dlat_1 3.15}
}

# a bench's delays, in the order of arcs, each against the value that the second deck of
# tests/cases prints under the arc's name, at the speed point
proc hand_arcs {delays deck cells arcs} {
    lassign $::hand_speed vdd temperature
    expect_equal [llength $arcs] [llength $delays] "delays of $deck's arcs"
    set output [hand::second [case_path $deck.sp] [hand_folder $deck] $vdd $temperature $cells]
    set second [dict create]
    foreach arc $arcs value [hand::printed $output $arcs] {
        dict set second $arc [expr {$value * 1e12}]
    }
    set measured [dict create]
    foreach arc $arcs delay $delays {
        dict set measured $arc $delay
    }
    return [hand::compare $second $measured $hand::delay_tolerance]
}

# The retimed mux's CK-to-Y delays against the second delay deck, arc by arc, and its toggle
# rate against the swing that the second toggle deck finds at that rate. The arcs lie within
# 2 % of each other in either deck, so the test does not judge which edge is slower. A delay
# taken from the wrong edge of CK or of Y is off by half a clock period, 150 ps in the second
# deck.
test hand_rmux2_speed_matches_second_decks {
    lassign $hand_speed vdd temperature
    set cells {gsk_rmux2_1 gsk_buf_1 gsk_bias_1}
    set figures [hand::figures [hand::run [file join $root bench rmux2_speed.tcl] [hand_folder rmux2_speed] \
        gsk_rmux2_1 $vdd $temperature]]
    set rows [hand_arcs [dict get $figures delay_ps] rmux2_second_delay $cells \
        {rising_to_falling rising_to_rising falling_to_rising falling_to_falling}]
    set toggle [dict get $figures toggle_ghz]
    set output [hand::second [case_path rmux2_second_toggle.sp] [hand_folder rmux2_second_toggle] $vdd $temperature \
        $cells [list toggle_ghz $toggle]]
    set fraction [hand::printed $output swing_fraction]
    lappend rows {*}[hand::compare [dict create swing_fraction $hand::toggle_fraction] \
        [dict create swing_fraction $fraction] $hand::toggle_fraction_tolerance]
    hand_print $rows
}

# the order deck as the sign-off runs it, and on a copy whose retimed mux has A0 and A1
# exchanged
test hand_rmux2_order_deck_counts_the_bits {
    lassign $hand_speed vdd temperature
    set cells {gsk_rmux2_1 gsk_buf_1 gsk_bias_1}
    set output [hand::second [file join $root bench second rmux2_order.sp] [hand_folder rmux2_order] \
        $vdd $temperature $cells]
    expect_equal {0 32} [lmap value [hand::printed $output {order_mismatch_bits order_bits}] {expr {int($value)}}] \
        "mismatches and bits"
    set top [hand::planted [case_path rmux2_order_inputs_swapped.patch] [hand_folder planted_rmux2_order]]
    set output [hand::second [file join $top bench second rmux2_order.sp] [hand_folder planted_rmux2_order_run] \
        $vdd $temperature $cells]
    expect_equal {20 32} [lmap value [hand::printed $output {order_mismatch_bits order_bits}] {expr {int($value)}}] \
        "mismatches and bits with A0 and A1 exchanged"
}

test hand_second_deck_without_figure_fails {
    expect_error "*printed no order_bits*" {hand::printed "order_mismatch_bits = 0\norder_bits = x" {order_mismatch_bits order_bits}}
    expect_error "*printed no swing_fraction*" {hand::printed "top = 3.0" swing_fraction}
    expect_error "*printed no swing_fraction*" {hand::printed "swing_fraction = nan" swing_fraction}
    expect_equal {0.8 32} [hand::printed "swing_fraction = 0.8\norder_bits = 32 at=1e-9" {swing_fraction order_bits}] "values"
}

test hand_demux2_figures_match {
    hand_print [hand_bench $root demux2.tcl gsk_demux2_1 [hand::demux2 gsk_demux2_1 [lindex $hand_dc 0]] demux2]
}

test hand_demux2_without_latch_fails {
    expect_error "*of gsk_dlat_1 names no latch*" {hand::demux2 gsk_dlat_1 3.15}
}

# The demux's CK-to-Y0 and CK-to-Y1 delays against the second delay deck, arc by arc, and its
# toggle rate against the second toggle deck at that rate and 10 % above it. The second deck
# moves one output at each edge where the bench moves both at one of them. A delay taken
# from the wrong edge of CK is off by half a clock period, 100 ps in the second deck.
test hand_demux2_speed_matches_second_decks {
    lassign $hand_speed vdd temperature
    set cells {gsk_demux2_1 gsk_buf_1 gsk_bias_1}
    set figures [hand::figures [hand::run [file join $root bench demux2_speed.tcl] [hand_folder demux2_speed] \
        gsk_demux2_1 $vdd $temperature]]
    set rows [hand_arcs [dict get $figures delay_ps] demux2_second_delay $cells \
        {rising_to_y0_rising rising_to_y0_falling rising_to_y1_rising rising_to_y1_falling}]
    set toggle [dict get $figures toggle_ghz]
    set fractions {}
    foreach rate [list $toggle [expr {$toggle * $hand::demux_toggle_above}]] name {at above} {
        set output [hand::second [case_path demux2_second_toggle.sp] [hand_folder demux2_second_toggle_$name] \
            $vdd $temperature $cells [list toggle_ghz $rate]]
        lappend fractions [hand::printed $output swing_fraction]
    }
    lappend rows {*}[hand::straddle {*}$fractions $hand::toggle_fraction]
    hand_print $rows
    puts [format "      toggle_ghz %.3f, and %.3f above" $toggle [expr {$toggle * $hand::demux_toggle_above}]]
}

test hand_straddle_just_past_either_side_fails {
    expect_equal 2 [llength [hand::straddle 0.8 0.7999 0.8]] "rows just within both sides"
    expect_error "*0.800 of its levels at the bench's rate, under 0.800*" {hand::straddle 0.7999 0.7 0.8}
    expect_error "*still 0.800 of its levels above the bench's rate*" {hand::straddle 0.9 0.8 0.8}
    expect_error "*0.700 of its levels at the bench's rate*" {hand::straddle 0.7 0.9 0.8}
    expect_error "*not two numbers*" {hand::straddle 0.9 nan 0.8}
    expect_error "*not two numbers*" {hand::straddle {} 0.7 0.8}
}

# the split deck as the sign-off runs it, and on a copy whose deck takes Y1 for Y0
test hand_demux2_split_deck_counts_the_bits {
    lassign $hand_speed vdd temperature
    set cells {gsk_demux2_1 gsk_buf_1 gsk_bias_1}
    set output [hand::second [file join $root bench second demux2_split.sp] [hand_folder demux2_split] \
        $vdd $temperature $cells]
    expect_equal {0 32} [lmap value [hand::printed $output {split_mismatch_bits split_bits}] {expr {int($value)}}] \
        "mismatches and bits"
    set top [hand::planted [case_path demux2_split_outputs_swapped.patch] [hand_folder planted_demux2_split]]
    set output [hand::second [file join $top bench second demux2_split.sp] [hand_folder planted_demux2_split_run] \
        $vdd $temperature $cells]
    expect_equal {18 32} [lmap value [hand::printed $output {split_mismatch_bits split_bits}] {expr {int($value)}}] \
        "mismatches and bits with Y0 and Y1 exchanged"
}

test hand_ef_figures_match {
    hand_print [hand_bench $root ef.tcl gsk_ef_1 [hand::ef gsk_ef_1 [lindex $hand_dc 0]] ef]
}

# the typical Liberty's leakage of the level shifter against its two followers' current
test hand_ef_leakage_matches_liberty {
    set lib [file join $root lib goskein_tt.lib]
    hand_print [hand::compare [dict create leakage_mw [hand::ef_leakage gsk_ef_1 3.0]] \
        [dict create leakage_mw [hand::liberty_leakage $lib gsk_ef_1]] $hand::tolerance]
    expect_error "*gives no cell_leakage_power of gsk_nope_1*" {hand::liberty_leakage $lib gsk_nope_1}
    expect_error "*Liberty * is missing*" {hand::liberty_leakage [file join $root lib none.lib] gsk_ef_1}
}

# The level shifter's delays against the second delay deck, edge by edge, and its toggle rate
# against the second toggle deck at that rate and 10 % above it. The toggle rate is mostly
# the driver's, whose output pole is slower than the followers'.
test hand_ef_speed_matches_second_decks {
    lassign $hand_speed vdd temperature
    set cells {gsk_ef_1 gsk_buf_1 gsk_bias_1}
    set figures [hand::figures [hand::run [file join $root bench ef_speed.tcl] [hand_folder ef_speed] \
        gsk_ef_1 $vdd $temperature]]
    set output [hand::second [case_path ef_second_delay.sp] [hand_folder ef_second_delay] $vdd $temperature $cells]
    set second [lmap value [hand::printed $output {delay_rise delay_fall}] {expr {$value * 1e12}}]
    set rows [hand::compare_edges [dict get $figures delay_ps] $second $hand::delay_tolerance]
    set toggle [dict get $figures toggle_ghz]
    set fractions {}
    foreach rate [list $toggle [expr {$toggle * $hand::demux_toggle_above}]] name {at above} {
        set output [hand::second [case_path ef_second_toggle.sp] [hand_folder ef_second_toggle_$name] \
            $vdd $temperature $cells [list toggle_ghz $rate]]
        lappend fractions [hand::printed $output swing_fraction]
    }
    lappend rows {*}[hand::straddle {*}$fractions $hand::toggle_fraction]
    hand_print $rows
    puts [format "      toggle_ghz %.3f, and %.3f above" $toggle [expr {$toggle * $hand::demux_toggle_above}]]
}

test hand_term_figures_match {
    lassign $hand_dc vdd temperature
    set output [hand::run [file join $root bench term.tcl] [hand_folder term] gsk_term_1 $vdd $temperature]
    hand_print [hand::compare [hand::term gsk_term_1] [hand::figures $output] $hand::term_tolerance]
}

test hand_planted_term_to_vee_fails {
    lassign $hand_dc vdd temperature
    set top [hand::planted [case_path hand_term_to_vee.patch] [hand_folder planted_term]]
    set output [hand::run [file join $top bench term.tcl] [hand_folder planted_term_run] gsk_term_1 $vdd $temperature]
    expect_error "*r_ohm is 47*against 50.0*" {
        hand::compare [hand::term gsk_term_1] [hand::figures $output] $hand::term_tolerance
    }
}

test hand_term_without_resistor_fails {
    expect_error "*gives no resistor r with type, w and l*" {hand::term gsk_fill_1}
}

test hand_drv_figures_match {
    hand_print [hand_bench $root drv.tcl gsk_drv_1 [hand::drv gsk_drv_1 [lindex $hand_dc 0]] drv]
}

# The driver's delays against the second delay deck, edge by edge, and its toggle rate
# against the second toggle deck at that rate and 10 % above it, whose swing margin is the
# bench's floor. The second decks take ngspice's T element for the line, where the bench
# takes an LC ladder.
test hand_drv_speed_matches_second_decks {
    lassign $hand_speed vdd temperature
    set cells {gsk_drv_1 gsk_buf_2 gsk_term_1 gsk_bias_1}
    set figures [hand::figures [hand::run [file join $root bench drv_speed.tcl] [hand_folder drv_speed] \
        gsk_drv_1 $vdd $temperature]]
    set output [hand::second [case_path drv_second_delay.sp] [hand_folder drv_second_delay] $vdd $temperature $cells]
    set second [lmap value [hand::printed $output {delay_rise delay_fall}] {expr {$value * 1e12}}]
    set rows [hand::compare_edges [dict get $figures delay_ps] $second $hand::delay_tolerance]
    set toggle [dict get $figures toggle_ghz]
    set margins {}
    foreach rate [list $toggle [expr {$toggle * $hand::demux_toggle_above}]] name {at above} {
        set output [hand::second [case_path drv_second_toggle.sp] [hand_folder drv_second_toggle_$name] \
            $vdd $temperature $cells [list toggle_ghz $rate]]
        lappend margins [hand::printed $output swing_margin]
    }
    lappend rows {*}[hand::straddle {*}$margins 1.0]
    hand_print $rows
    puts [format "      toggle_ghz %.3f, and %.3f above" $toggle [expr {$toggle * $hand::demux_toggle_above}]]
}

# the termination returned to the deck's VCC, not the driver's, leaves half the tail out of
# the driver's power
test hand_planted_drv_termination_off_the_lead_fails {
    set top [hand::planted [case_path hand_drv_termination_off_the_lead.patch] [hand_folder planted_drv]]
    expect_error "*power_mw is 20.0*against 40.3*" {
        hand_bench $top drv.tcl gsk_drv_1 [hand::drv gsk_drv_1 [lindex $hand_dc 0]] planted_drv_run
    }
}

test hand_drv_without_tails_fails {
    expect_error "*of gsk_buf_1 gives no count of tails*" {hand::drv gsk_buf_1 3.15}
}
