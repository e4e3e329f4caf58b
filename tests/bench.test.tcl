source bench/lib.tcl
source bench/buf_speed.tcl
source bench/bias.tcl
source bench/dff_speed.tcl
source bench/div2.tcl
source bench/rmux2_speed.tcl
source bench/demux2_speed.tcl

proc two_cells {} {
    return [bench::subcircuits [bench::read_file [case_path bench_two_npn.spice] netlist]]
}

test bench_finds_every_npn {
    set found [bench::npns [two_cells] two]
    expect_equal 2 [llength $found] "npn13G2 count"
    expect_equal {XQQb inner A VEE} [lindex $found 1] "continued line"
}

test bench_netlist_without_npn_fails {
    expect_error "*none holds no npn13G2*" {bench::npns [two_cells] none}
}

test bench_missing_netlist_fails {
    expect_error "*netlist * is missing*" {bench::read_file [case_path no_such.spice] netlist}
}

test bench_vce_picks_the_worse_device_either_order {
    set pins {a y vcc vee}
    # XQQa sees y - inner, XQQb sees inner - vee
    set first [dict create a 1.8 y 2.0 x1.inner 0.9 vee 0.0]
    lassign [bench::vce_max [two_cells] two [list x1 $pins] $first] vce device
    expect_near 1.1 $vce 1e-9 "VCE, first device worse"
    expect_equal x1.XQQa $device device
    set second [dict create a 2.2 y 2.0 x1.inner 1.3 vee 0.0]
    lassign [bench::vce_max [two_cells] two [list x1 $pins] $second] vce device
    expect_near 1.3 $vce 1e-9 "VCE, second device worse"
    expect_equal x1.XQQb $device device
}

test bench_vce_missing_voltage_fails {
    expect_error "*no voltage for x1.inner*" {
        bench::vce_max [two_cells] two {x1 {a y vcc vee}} [dict create a 1.0 y 2.0 vee 0.0]
    }
}

test bench_garbled_value_fails {
    expect_error "*no number*" {bench::values "v(y) = 2.9e+00\nv(yn) = nan(ind)x"}
    expect_error "*'v(yn) = nan', which is no number*" {bench::values "v(y) = 2.9e+00\nv(yn) = nan"}
    expect_error "*'v(yn) = -inf', which is no number*" {bench::values "v(yn) = -inf"}
    expect_error "*'v(yn) = 1e400', which is no number*" {bench::values "v(yn) = 1e400"}
    expect_equal {v(yn) -1e300} [bench::values "v(yn) = -1e300"] "a large finite value"
}

test bench_ngspice_error_fails {
    set folder [file join $root build tests bench_bad_model]
    set lines [split [string trimright [bench::read_file [case_path bench_bad_model.sp] deck] \n] \n]
    expect_error "*ngspice failed*" {bench::ngspice $folder bad $lines}
}

# a cell whose swing falls from 300 mV at 5 GHz to nothing at 200 GHz, past 40 GHz
proc fake_swing {ghz} {
    return [expr {$ghz < 40.0 ? 0.300 : 0.0}]
}

proc fake_passes {dc ghz} {
    return [expr {[fake_swing $ghz] >= max(0.8 * $dc, 0.240)}]
}

test bench_toggle_search_converges_below_the_edge {
    set found [speed::bisect {fake_passes 0.300} 5.0 200.0 8]
    if {$found >= 40.0 || $found < 40.0 * (200.0 / 5.0) ** (-1.0 / 256) * 0.99} {
        error "search gave $found GHz for an edge at 40 GHz"
    }
}

# speed::passes with the simulation replaced by a fixed swing
proc with_swing {volts body} {
    rename speed::swing_at speed::simulated_swing_at
    proc speed::swing_at {cell folder ghz} [list return $volts]
    set code [catch {uplevel 1 $body} result]
    rename speed::swing_at {}
    rename speed::simulated_swing_at speed::swing_at
    return -code $code $result
}

test bench_toggle_zero_swing_fails {
    # a cell with no swing passes 0 >= 0.8 x 0, but not the 240 mV floor
    with_swing 0.0 {
        expect_error "*fails already at its low end*" {speed::bisect {speed::passes cell folder 0.0} 5.0 200.0 8}
    }
}

test bench_toggle_floor_is_240_mv {
    with_swing 0.235 {
        expect_equal 0 [speed::passes cell folder 0.250 10.0] "235 mV against a 250 mV DC swing"
    }
    with_swing 0.245 {
        expect_equal 1 [speed::passes cell folder 0.250 10.0] "245 mV against a 250 mV DC swing"
    }
    with_swing 0.239 {
        expect_equal 0 [speed::passes cell folder 0.290 10.0] "239 mV against 80 % of 290 mV"
    }
}

test bench_settle_takes_the_slowest_tail_either_order {
    set rows {{0 0.0 0.0} {1e-9 0.5 0.99} {2e-9 0.97 1.0} {3e-9 1.0 1.0} {4e-9 1.0 1.0} {5e-9 1.0 1.0}
        {6e-9 1.0 1.0} {7e-9 1.0 1.0} {8e-9 1.0 1.0} {9e-9 1.0 1.0} {10e-9 1.0 1.0}}
    expect_near 2e-9 [bias::settle $rows {1.0 1.0} 0.02] 1e-15 "slow tail first"
    set swapped [lmap row $rows {list [lindex $row 0] [lindex $row 2] [lindex $row 1]}]
    expect_near 2e-9 [bias::settle $swapped {1.0 1.0} 0.02] 1e-15 "slow tail last"
}

test bench_settle_fails_when_a_tail_never_settles {
    set rows {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend rows [list [expr {$step * 1e-9}] 1.0 [expr {$step == 10 ? 0.9 : 1.0}]]
    }
    expect_error "*tail 2 is still outside the band*" {bias::settle $rows {1.0 1.0} 0.02}
}

test bench_settle_fails_on_a_count_mismatch {
    expect_error "*1 DC currents for 2 tails*" {bias::settle {{0 1.0 1.0} {1 1.0 1.0}} {1.0} 0.02}
}

test bench_least_vce_picks_the_lower_device_either_order {
    set pins {a y vcc vee}
    set first [dict create a 0.9 y 2.0 x1.inner 0.1 vee 0.0]
    lassign [bench::vce_min [two_cells] two [list x1 $pins] $first] vce device
    expect_near 0.1 $vce 1e-9 "least VCE, second device lower"
    expect_equal x1.XQQb $device device
    set second [dict create a 0.9 y 0.15 x1.inner 0.1 vee 0.0]
    lassign [bench::vce_min [two_cells] two [list x1 $pins] $second] vce device
    expect_near 0.05 $vce 1e-9 "least VCE, first device lower"
    expect_equal x1.XQQa $device device
}

# XQQa's VBE lies 0.11 V and then 0.13 V below XQQb's
test bench_least_vce_leaves_out_a_device_just_past_conducting {
    set pins {a y vcc vee}
    set within [dict create a 0.9 y 0.15 x1.inner 0.11 vee 0.0]
    lassign [bench::vce_min [two_cells] two [list x1 $pins] $within] vce device
    expect_equal x1.XQQa $device "device 0.11 V below"
    set past [dict create a 0.9 y 0.15 x1.inner 0.13 vee 0.0]
    lassign [bench::vce_min [two_cells] two [list x1 $pins] $past] vce device
    expect_equal x1.XQQb $device "device 0.13 V below"
    expect_near 0.13 $vce 1e-9 "least VCE of the conducting device"
}

test bench_least_vce_missing_base_voltage_fails {
    expect_error "*no voltage for a*" {
        bench::vce_min [two_cells] two {x1 {a y vcc vee}} [dict create y 2.0 x1.inner 0.5 vee 0.0]
    }
}

test bench_toggle_unbracketed_range_fails {
    # the edge at 40 GHz lies above a range of 5 to 30 GHz and below one of 50 to 200 GHz
    expect_error "*passes at its high end, 30.0 GHz*" {speed::bisect {fake_passes 0.300} 5.0 30.0 8}
    expect_error "*fails already at its low end, 50.0 GHz*" {speed::bisect {fake_passes 0.300} 50.0 200.0 8}
}

# a deck of tests/cases after its title line
proc fanout_case {name} {
    return [lrange [split [string trimright [bench::read_file [case_path $name] deck] \n] \n] 1 end]
}

test bench_fanout_deck_of_15_ma_fails {
    expect_error "*add to 15 mA on its bias cell, not 16 mA*" {fanout::check [fanout_case fanout_dlat_15ma.sp]}
}

test bench_fanout_deck_of_16_ma_passes {
    expect_near 16.0 [fanout::check [fanout_case fanout_dlat_16ma.sp]] 1e-9 "latch deck"
    expect_near 16.0 [fanout::check [fanout_case fanout_mux_16ma.sp]] 1e-9 "mux deck with a 0.5 mA dummy"
}

test bench_fanout_deck_of_16_5_ma_fails {
    expect_error "*add to 16.5 mA on its bias cell, not 16 mA*" {fanout::check [fanout_case fanout_mux_16p5ma.sp]}
}

test bench_fanout_cell_without_parameter_set_fails {
    expect_error "*names gsk_nope_1*has no parameter set*" {fanout::check [fanout_case fanout_no_parameter_set.sp]}
}

test bench_fanout_garbled_instance_fails {
    expect_error "*has 5 nodes for the 7 ports of gsk_buf_1*" {fanout::check [fanout_case fanout_garbled_instance.sp]}
}

test bench_fanout_deck_without_bias_cell_fails {
    set lines [lsearch -all -inline -not -glob [fanout_case fanout_dlat_16ma.sp] XBIAS*]
    expect_error "*holds 0 bias cells, not one*" {fanout::check $lines}
}

test bench_fanout_dummy_resistor_without_length_fails {
    set lines [string map {"w=3e-6 l=2.85e-6" "w=3e-6"} [fanout_case fanout_dlat_16ma.sp]]
    expect_error "*has no number for l*" {fanout::check $lines}
}

# the fixture from the cells of each case deck gives back that deck's dummies
test bench_fixture_brings_the_cells_to_16_ma {
    foreach name {fanout_dlat_16ma.sp fanout_mux_16ma.sp} count {11 14} {
        set cells [lsearch -all -inline -regexp [fanout_case $name] {^X.* gsk_(?!bias)\w+$}]
        set fixture [fanout::fixture $cells]
        expect_equal $count [llength [lsearch -all $fixture XQDUMMY*]] "dummies of $name"
        expect_near 16.0 [fanout::check [concat $cells $fixture]] 1e-9 "total of $name"
    }
    expect_equal "XRDUMMY14 dummy_e14 vee vee rppd w=1.5e-6 l=2.85e-6" [lindex $fixture end] "the 0.5 mA dummy"
}

test bench_fixture_over_16_ma_fails {
    set cells [lrepeat 9 "XDUT a an y yn vbias vcc vee gsk_buf_2"]
    expect_error "*draw 18 mA, more than the 16 mA*" {fanout::fixture $cells}
}

test bench_fixture_fraction_below_the_kit_width_fails {
    expect_near 1.5 [fanout::fraction_width 0.5] 1e-9 "width of a 0.5 mA dummy"
    expect_error "*below the kit's least width*" {fanout::fraction_width 0.1}
}

# the decks written apart from the benches and the characteriser load their bias cell as these do
test bench_second_decks_carry_16_ma {
    foreach path [list [file join $root bench second buf_delay.sp] [file join $root bench second rmux2_order.sp] \
        [case_path char_second_delay.sp] [case_path char_second_setup.sp] [case_path rmux2_second_delay.sp] \
        [case_path rmux2_second_toggle.sp] [file join $root bench second demux2_split.sp] \
        [case_path demux2_second_delay.sp] [case_path demux2_second_toggle.sp] \
        [case_path ef_second_delay.sp] [case_path ef_second_toggle.sp] [case_path char_second_ef_delay.sp] \
        [case_path drv_second_delay.sp] [case_path drv_second_toggle.sp]] {
        set lines [lrange [split [string trimright [bench::read_file $path deck] \n] \n] 1 end]
        expect_near 16.0 [fanout::check $lines] 1e-9 [file tail $path]
    }
}

# A level-2 output takes the lower pair of a two-level cell as its load, whose 1.5 mA tail
# counts beside the driver's 1 mA; a cell without a tail adds none.
test bench_fixture_loads_a_level2_output {
    set cells {"XDRIVE d dn a an vbias vcc vee gsk_buf_1" "XDUT a an y yn vcc vee gsk_ef_1"}
    set fixture [fanout::fixture $cells]
    expect_equal {XXDUT_LOADQ1 xdut_load_c1 y xdut_load_tail vee npn13G2 Nx=1} \
        [lsearch -inline $fixture XXDUT_LOADQ1*] "load on Y"
    expect_equal {XXDUT_LOADQ2 xdut_load_c2 yn xdut_load_tail vee npn13G2 Nx=1} \
        [lsearch -inline $fixture XXDUT_LOADQ2*] "load on Y_N"
    expect_equal 14 [llength [lsearch -all $fixture XQDUMMY*]] "dummies of 13.5 mA"
    expect_near 16.0 [fanout::check [concat $cells $fixture]] 1e-9 "total"
}

test bench_fanout_level2_output_without_its_load_fails {
    set cells {"XDUT a an y yn vcc vee gsk_ef_1"}
    set fixture [lsearch -all -inline -not -glob [fanout::fixture $cells] XXDUT_LOAD*]
    lappend fixture "XQEXTRA dummy_c vbias dummy_extra vee npn13G2 Nx=1" \
        "XREXTRA dummy_extra vee vee rppd w=4.5e-6 l=2.85e-6"
    expect_error "*XDUT's level-2 output Y drives no npn13G2 base*" {fanout::check [concat $cells $fixture]}
}

# A driver's outputs take a lossless line into gsk_term_1 as their load, and its 12 mA
# tail counts beside its gsk_buf_2's 2 mA. The line's 20 sections of 50 pH and 20 fF are
# 50 ohm and 1 ps each.
test bench_fixture_terminates_a_driver_line {
    set cells {"XDRIVE d dn a an vbias vcc vee gsk_buf_2" "XDUT a an y yn vbias vcc vee gsk_drv_1"}
    set fixture [fanout::fixture $cells]
    expect_equal {CXDUT_LINE1_0 y vee 10f} [lsearch -inline $fixture CXDUT_LINE1_0*] "half a section's C on Y"
    expect_equal {LXDUT_LINE1_1 y xdut_line1_1 50p} [lsearch -inline $fixture {LXDUT_LINE1_1 *}] "first L of Y"
    expect_equal {CXDUT_LINE1_1 xdut_line1_1 vee 20f} [lsearch -inline $fixture {CXDUT_LINE1_1 *}] "first C of Y"
    expect_equal {CXDUT_LINE1_20 xdut_line1_20 vee 10f} [lsearch -inline $fixture CXDUT_LINE1_20*] "last C of Y"
    expect_equal {XXDUT_TERM xdut_line1_20 xdut_line2_20 vcc vee vbias gsk_term_1} [lsearch -inline $fixture XXDUT_TERM*] "termination"
    expect_equal {LXDUT_LINE2_1 yn xdut_line2_1 50p} [lsearch -inline $fixture {LXDUT_LINE2_1 *}] "first L of Y_N"
    expect_equal 20 [llength [lsearch -all $fixture LXDUT_LINE1_*]] "sections"
    expect_equal 2 [llength [lsearch -all $fixture XQDUMMY*]] "dummies of 14 mA"
    expect_near 16.0 [fanout::check [concat $cells $fixture]] 1e-9 "total"
}

test bench_fanout_driver_without_its_line_fails {
    set cells {"XDUT a an y yn vbias vcc vee gsk_drv_1"}
    set fixture [fanout::fixture $cells]
    set without [lsearch -all -inline -not -glob $fixture {LXDUT_LINE2_1 *}]
    expect_error "*XDUT's output Y_N drives no line*" {fanout::check [concat $cells $without]}
    expect_error "*no two nodes and a value*" {fanout::check [concat $cells $fixture [list "LBAD y"]]}

    # a T element on the output is a line too, and one elsewhere is none
    set line_free [lsearch -all -inline -not -glob $fixture {LXDUT_LINE1_1 *}]
    expect_near 16.0 [fanout::check [concat $cells $line_free [list "TLINE y 0 far 0 Z0=50 TD=20p"]]] 1e-9 "T element"
    expect_error "*XDUT's output Y drives no line*" {
        fanout::check [concat $cells $line_free [list "TLINE near 0 far 0 Z0=50 TD=20p"]]
    }
    expect_error "*has fewer than four nodes*" {fanout::check [concat $cells $fixture [list "TBAD y 0 far"]]}
}

test bench_fanout_resistor_deck_loads_no_bias_cell {
    expect_equal "" [fanout::check {"V1 end1 0 0.1" "X1 end1 0 0 rppd w=3e-6 l=2.85e-6"}] "resistor study deck"
}

proc nested_cells {} {
    return [bench::subcircuits [bench::read_file [case_path bench_two_in_one.spice] netlist]]
}

test bench_leaves_follow_the_subcircuits {
    set leaves [bench::leaves [nested_cells] both x1 {a y vcc vee}]
    expect_equal {{two x1.xfirst {a x1.mid vcc vee}} {two x1.xsecond {x1.mid y vcc vee}}} $leaves "leaves"
    expect_equal {{two x1 {a y vcc vee}}} [bench::leaves [nested_cells] two x1 {a y vcc vee}] "a flat cell"
}

test bench_leaves_without_npn_or_with_a_short_instance_fail {
    expect_error "*empty holds no npn13G2, nor a subcircuit that does*" {bench::leaves [nested_cells] empty x1 {a y}}
    expect_error "*has 3 nodes for the 4 ports of two*" {bench::leaves [nested_cells] short x1 {a y vcc vee}}
}

# XQQa of each leaf sees its output less inner, XQQb inner less VEE
test bench_vce_over_leaves_picks_the_worse_leaf_either_order {
    set leaves [bench::leaves [nested_cells] both x1 {a y vcc vee}]
    set voltages [dict create a 2.0 x1.mid 1.9 y 1.9 x1.xfirst.inner 0.5 x1.xsecond.inner 0.9 vee 0.0]
    expect_equal {1.4 x1.xfirst.XQQa} [bench::vce_max_over [nested_cells] $leaves $voltages] "largest in the first"
    expect_equal {0.5 x1.xfirst.XQQb} [bench::vce_min_over [nested_cells] $leaves $voltages] "least in the first"
    dict set voltages x1.xfirst.inner 0.9
    dict set voltages x1.xsecond.inner 0.5
    expect_equal {1.4 x1.xsecond.XQQa} [bench::vce_max_over [nested_cells] $leaves $voltages] "largest in the second"
    expect_equal {0.5 x1.xsecond.XQQb} [bench::vce_min_over [nested_cells] $leaves $voltages] "least in the second"
}

test bench_vce_over_leaves_missing_inner_voltage_fails {
    set leaves [bench::leaves [nested_cells] both x1 {a y vcc vee}]
    set voltages [dict create a 2.0 x1.mid 1.9 y 1.9 x1.xfirst.inner 0.5 vee 0.0]
    expect_error "*no voltage for x1.xsecond.inner*" {bench::vce_max_over [nested_cells] $leaves $voltages}
}

test bench_last_values_keep_nodes_and_other_vectors {
    set values [bench::last_values "v(q1)\[last\] = 3.1e+00\nvcc1#branch\[last\] = -2.3e-03\nv(q1) = 2.0"]
    expect_equal {q1 3.1e+00 vcc1#branch -2.3e-03} $values "last values"
    expect_error "*no number*" {bench::last_values "vcc1#branch\[last\] = nan(x)"}
}

test bench_state_nodes_are_the_cross_coupled_outputs {
    set cells [bench::subcircuits [bench::read_file [case_path bench_cross_pair.spice] netlist]]
    expect_equal {q1 q2 x1.inner_n x2.inner_n} \
        [bench::state_nodes $cells pair {x1 {q1 qn1 vbias vcc vee} x2 {q2 qn2 vbias vcc vee}}] "state nodes"
    expect_equal {} [bench::state_nodes [two_cells] two {x1 {a y vcc vee}}] "a cell without a pair"
}

# dff_speed::passes with the simulation replaced by a swing and Q - Q_N at the ends of
# cycles 9 to 12
proc with_toggle {swing held body} {
    rename dff_speed::toggle_at dff_speed::simulated_toggle_at
    proc dff_speed::toggle_at {cell folder ghz} [list return [list $swing $held]]
    set code [catch {uplevel 1 $body} result]
    rename dff_speed::toggle_at {}
    rename dff_speed::simulated_toggle_at dff_speed::toggle_at
    return -code $code $result
}

test bench_dff_toggle_takes_alternating_data {
    with_toggle 0.290 {-0.2 0.2 -0.2 0.2} {
        expect_equal 1 [dff_speed::passes cell folder 0.300 40.0] "0 then 1 at the ends of cycles 9 to 12"
    }
    with_toggle 0.290 {0.2 -0.2 0.2 -0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.300 40.0] "data a cycle late"
    }
    with_toggle 0.290 {-0.2 0.2 0.2 0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.300 40.0] "a missed 0 in cycle 11"
    }
    with_toggle 0.290 {-0.2 0.2 -0.2 -0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.300 40.0] "a missed 1 in cycle 12"
    }
}

test bench_dff_toggle_swing_just_past_its_floors {
    with_toggle 0.2401 {-0.2 0.2 -0.2 0.2} {
        expect_equal 1 [dff_speed::passes cell folder 0.300 40.0] "240.1 mV against 80 % of 300 mV"
    }
    with_toggle 0.2399 {-0.2 0.2 -0.2 0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.300 40.0] "239.9 mV against 80 % of 300 mV"
    }
    with_toggle 0.2399 {-0.2 0.2 -0.2 0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.270 40.0] "239.9 mV against the 240 mV floor"
    }
    with_toggle 0.2641 {-0.2 0.2 -0.2 0.2} {
        expect_equal 1 [dff_speed::passes cell folder 0.330 40.0] "264.1 mV against 80 % of 330 mV"
    }
    with_toggle 0.2639 {-0.2 0.2 -0.2 0.2} {
        expect_equal 0 [dff_speed::passes cell folder 0.330 40.0] "263.9 mV against 80 % of 330 mV"
    }
}

# a difference as {time value} pairs, 1 ps apart
proc difference {values} {
    set points {}
    set time 0.0
    foreach value $values {
        lappend points [list [expr {$time * 1e-12}] $value]
        set time [expr {$time + 1.0}]
    }
    return $points
}

test bench_divider_counts_a_crossing_once_past_the_band {
    # ripple within the band between two exits counts nothing
    set points [difference {-0.1 -0.01 0.01 -0.01 0.019 0.021 0.1 0.019 -0.019 -0.021}]
    expect_equal 2 [divider::crossings $points 0.0 1e-9] "exits at 5 ps and 9 ps"
    set points [difference {-0.1 0.0 0.019 0.0 -0.1}]
    expect_equal 0 [divider::crossings $points 0.0 1e-9] "ripple up to 19 mV"
}

test bench_divider_counts_exits_within_the_window {
    set points [difference {0.1 -0.1 0.1 -0.1 0.1}]
    expect_equal 3 [divider::crossings $points 1e-12 4e-12] "exits at 1, 2 and 3 ps, of 1 to 4 ps"
    expect_equal 2 [divider::crossings $points 1.5e-12 4e-12] "the exit at 1 ps falls before"
    expect_equal 2 [divider::crossings $points 1e-12 3e-12] "the exit at 3 ps falls at the end"
    # the side before the window counts, so a crossing whose exit falls just inside is counted
    expect_equal 1 [divider::crossings [difference {0.1 0.0 -0.1 -0.1}] 2e-12 4e-12] "exit at 2 ps"
}

test bench_divider_swing_takes_the_window_either_order {
    set points [difference {3.0 2.7 3.05 2.72 2.6}]
    expect_near 0.35 [divider::swing $points 0.0 4e-12] 1e-9 "high first"
    expect_near 0.45 [divider::swing [difference {2.6 2.72 3.05 2.7 3.0}] 0.0 5e-12] 1e-9 "low first"
    expect_error "*no point between*" {divider::swing $points 5e-12 6e-12}
}

# divider::divides with the simulation replaced by counts and a swing
proc with_division {inputs outputs swing body} {
    rename divider::run_at divider::simulated_run_at
    proc divider::run_at {cell folder ghz} [list return [list $inputs $outputs $swing]]
    set code [catch {uplevel 1 $body} result]
    rename divider::run_at {}
    rename divider::simulated_run_at divider::run_at
    return -code $code $result
}

test bench_divider_needs_exactly_one_output_crossing_a_cycle {
    with_division 32 16 0.29 {expect_equal 1 [divider::divides cell folder 0.3 40.0] "16 crossings"}
    with_division 32 15 0.29 {expect_equal 0 [divider::divides cell folder 0.3 40.0] "15 crossings"}
    with_division 32 17 0.29 {expect_equal 0 [divider::divides cell folder 0.3 40.0] "17 crossings"}
    with_division 32 32 0.29 {expect_equal 0 [divider::divides cell folder 0.3 40.0] "no division"}
    with_division 31 16 0.29 {expect_error "*clock crossed zero 31 times in 16 cycles*" {divider::divides cell folder 0.3 40.0}}
}

test bench_divider_swing_just_past_its_floors {
    with_division 32 16 0.2401 {expect_equal 1 [divider::divides cell folder 0.3 40.0] "240.1 mV of 300 mV"}
    with_division 32 16 0.2399 {expect_equal 0 [divider::divides cell folder 0.3 40.0] "239.9 mV of 300 mV"}
    with_division 32 16 0.2399 {expect_equal 0 [divider::divides cell folder 0.27 40.0] "239.9 mV, the floor"}
    with_division 32 16 0.2641 {expect_equal 1 [divider::divides cell folder 0.33 40.0] "264.1 mV of 330 mV"}
    with_division 32 16 0.2639 {expect_equal 0 [divider::divides cell folder 0.33 40.0] "263.9 mV of 330 mV"}
}

# a divider that divides below 50 GHz
proc fake_divides {ghz} {
    return [expr {$ghz < 50.0}]
}

test bench_divider_search_converges_below_the_edge {
    set found [divider::search fake_divides 10.0 170.0 8]
    if {$found >= 50.0 || $found < 50.0 - 160.0 / 256} {
        error "search gave $found GHz for an edge at 50 GHz"
    }
}

test bench_divider_search_unbracketed_range_fails {
    expect_error "*fails already at 60.0 GHz*" {divider::search fake_divides 60.0 170.0 8}
    expect_error "*still divides at 40.0 GHz*does not bracket*" {divider::search fake_divides 10.0 40.0 8}
}

test bench_divider_waveform_garbled_or_empty_fails {
    set folder [file join $root build tests bench_divider]
    file mkdir $folder
    set path [file join $folder wave.txt]
    set handle [open $path w]
    puts $handle " 0.0 3.0 0.0 2.9\n 1e-12 3.0 1e-12"
    close $handle
    expect_error "*has the line*not 4 numbers*" {divider::columns $path 2}
    set handle [open $path w]
    puts $handle " 0.0 3.0 0.0 2.9\n 1e-12 3.0 1e-12 nan"
    close $handle
    expect_error "*'nan', which is no number*" {divider::columns $path 2}
    set handle [open $path w]
    close $handle
    expect_error "*is empty*" {divider::columns $path 2}
    expect_error "*waveform * is missing*" {divider::columns [file join $folder none.txt] 2}
}

# rmux2_speed::passes with the simulation replaced by a swing and Y - Y_N in the middle of
# the halves of cycles 9 to 12, the high half of CK first
proc with_rmux2_toggle {swing samples body} {
    rename rmux2_speed::toggle_at rmux2_speed::simulated_toggle_at
    proc rmux2_speed::toggle_at {cell folder delay ghz} [list return [list $swing $samples]]
    set code [catch {uplevel 1 $body} result]
    rename rmux2_speed::toggle_at {}
    rename rmux2_speed::simulated_toggle_at rmux2_speed::toggle_at
    return -code $code $result
}

test bench_rmux2_toggle_takes_the_pattern {
    with_rmux2_toggle 0.290 {-0.2 0.3 -0.2 0.3 -0.2 0.3 -0.2 0.3} {
        expect_equal 1 [rmux2_speed::passes cell folder 0.300 8.0 30.0] "0 while CK is high, 1 while it is low"
    }
    with_rmux2_toggle 0.290 {0.3 -0.2 0.3 -0.2 0.3 -0.2 0.3 -0.2} {
        expect_equal 0 [rmux2_speed::passes cell folder 0.300 8.0 30.0] "every bit half a period late"
    }
    with_rmux2_toggle 0.290 {-0.2 0.3 -0.2 0.3 0.2 0.3 -0.2 0.3} {
        expect_equal 0 [rmux2_speed::passes cell folder 0.300 8.0 30.0] "a missed 0 in cycle 11"
    }
    with_rmux2_toggle 0.290 {-0.2 0.3 -0.2 0.3 -0.2 0.3 -0.2 -0.01} {
        expect_equal 0 [rmux2_speed::passes cell folder 0.300 8.0 30.0] "a missed 1 in cycle 12"
    }
    with_rmux2_toggle 0.290 {-0.2 0.3 -0.2 0.0 -0.2 0.3 -0.2 0.3} {
        expect_equal 0 [rmux2_speed::passes cell folder 0.300 8.0 30.0] "Y at zero in cycle 10"
    }
}

test bench_rmux2_toggle_swing_just_past_its_floors {
    set samples {-0.2 0.3 -0.2 0.3 -0.2 0.3 -0.2 0.3}
    foreach {swing dc passes what} {
        0.2401 0.300 1 "240.1 mV against 80 % of 300 mV"
        0.2399 0.300 0 "239.9 mV against 80 % of 300 mV"
        0.2399 0.270 0 "239.9 mV against the 240 mV floor"
        0.2401 0.270 1 "240.1 mV against the 240 mV floor"
        0.2641 0.330 1 "264.1 mV against 80 % of 330 mV"
        0.2639 0.330 0 "263.9 mV against 80 % of 330 mV"
    } {
        expect_equal $passes [rmux2_speed::judge $swing $samples $dc] $what
    }
}

test bench_rmux2_toggle_sample_count_mismatch_fails {
    expect_error "*7 samples of Y for the 4 checked cycles*" {rmux2_speed::judge 0.29 {-0.2 0.3 -0.2 0.3 -0.2 0.3 -0.2} 0.3}
    expect_error "*0 samples of Y*" {rmux2_speed::judge 0.29 {} 0.3}
}

# the sample times at 20 GHz with a mean delay of 8 ps: a period of 50 ps, ramps of 10 ps,
# so Y's halves start 13 ps after CK's
test bench_rmux2_toggle_reads_y_in_the_middle_of_its_halves {
    rename speed::deck speed::simulated_deck
    rename speed::sampled speed::simulated_sampled
    proc speed::deck {cell sources} {return {}}
    proc speed::sampled {folder name lines step stop from to times} {
        return [list $from $to $stop $times [lsearch -all -inline $lines .ic*]]
    }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) 3.0
    set ::env(SIGNOFF_NETLIST) [case_path rmux2_start_nets.spice]
    set code [catch {rmux2_speed::toggle_at gsk_rmux2_1 folder 8.0 20.0} result]
    unset ::env(SIGNOFF_VDD) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    rename speed::deck {}
    rename speed::sampled {}
    rename speed::simulated_deck speed::deck
    rename speed::simulated_sampled speed::sampled
    if {$code} {
        error $result
    }
    lassign $result from to stop times start
    expect_near 413.0 $from 1e-9 "start of the swing window"
    expect_near 613.0 $to 1e-9 "end of the swing window"
    expect_equal {425.5 450.5 475.5 500.5 525.5 550.5 575.5 600.5} [lmap time $times {format %.1f $time}] "sample times"
    if {![string match "*v(xdut.a1s)=2.7*" $start] || ![string match "*v(yn)=3.0*" $start]} {
        error "the start state is '$start'"
    }
}

test bench_rmux2_delays_in_order {
    set values [bench::values "clock_a = 4.05e-10\nout_a = 4.136e-10\nclock_b = 6.05e-10\nout_b = 6.128e-10"]
    set delays [rmux2_speed::arc_delays $values {b a}]
    expect_near 7.8 [lindex $delays 0] 1e-6 "first arc"
    expect_near 8.6 [lindex $delays 1] 1e-6 "second arc"
}

test bench_rmux2_delays_missing_late_or_garbled_fail {
    expect_error "*gave no out_a*" {rmux2_speed::arc_delays {clock_a 4.05e-10} a}
    expect_error "*gave no clock_a*" {rmux2_speed::arc_delays {out_a 4.1e-10} a}
    expect_error "*-5.00 ps after CK on the arc a*" {rmux2_speed::arc_delays {clock_a 4.05e-10 out_a 4.0e-10} a}
    expect_error "*100.01 ps after CK on the arc a*" {rmux2_speed::arc_delays {clock_a 4.0e-10 out_a 5.0001e-10} a}
    expect_error "*printed 'out_a = 4.1e-10ps', which is no number*" {bench::values "clock_a = 4.0e-10\nout_a = 4.1e-10ps"}
}

test bench_rmux2_expected_states {
    expect_equal {a0m 0 a0s 0 a0l 1 a1m 0 a1s 0 y 1} [rmux2::expected {1 {1 0 1} {0 0 1}}] "CK high, the late latch's 1"
    expect_equal {a0m 1 a0s 0 a0l 0 a1m 0 a1s 1 y 1} [rmux2::expected {0 {0 0 1} {1 1 0}}] "CK low, A1's 1"
}

# Y holds a 1 and a0m a 0; differences just past the 100 mV that makes a bit
test bench_rmux2_state_check_just_past_its_bit {
    set values [dict create y 3.0 yn 2.8999 xdut.a0m 2.9 xdut.a0m_n 3.0001]
    rmux2::check high2 {y 1 a0m 0} $values
    dict set values yn 2.9001
    expect_error "*state high2, y lies 100 mV from its complement where it should hold a 1*" {rmux2::check high2 {y 1 a0m 0} $values}
    set values [dict create y 3.0 yn 2.8 xdut.a0m 2.9 xdut.a0m_n 2.9999]
    expect_error "*a0m lies -100 mV*should hold a 0*" {rmux2::check high2 {y 1 a0m 0} $values}
    set values [dict create y 2.7 yn 3.0 xdut.a0m 2.7 xdut.a0m_n 3.0]
    expect_error "*y lies -300 mV*should hold a 1*" {rmux2::check high2 {y 1 a0m 0} $values}
}

test bench_rmux2_state_check_missing_node_fails {
    expect_error "*no value for xdut.a0m_n in state low1*" {rmux2::check low1 {y 0 a0m 0} {y 2.7 yn 3.0 xdut.a0m 2.7}}
}

test bench_rmux2_swing_range_either_order {
    expect_equal {0.20 0.30} [lmap value [rmux2::swing_range {3.0 2.98} {2.7 2.78}] {format %.2f $value}] "high first"
    expect_equal {0.20 0.30} [lmap value [rmux2::swing_range {2.98 3.0} {2.78 2.7}] {format %.2f $value}] "high last"
    expect_error "*needs high and low levels*" {rmux2::swing_range {3.0} {}}
}

test bench_rmux2_extreme_either_order {
    expect_equal {1.2 x.Q2 low1} [rmux2::extreme largest {{1.1 x.Q1 high1} {1.2 x.Q2 low1}}] "largest last"
    expect_equal {1.2 x.Q2 low1} [rmux2::extreme largest {{1.2 x.Q2 low1} {1.1 x.Q1 high1}}] "largest first"
    expect_equal {0.5 x.Q1 high1} [rmux2::extreme least {{0.6 x.Q2 low1} {0.5 x.Q1 high1}}] "least last"
    expect_equal {0.5 x.Q1 high1} [rmux2::extreme least {{0.5 x.Q1 high1} {0.6 x.Q2 low1}}] "least first"
    expect_error "*no value to choose the largest from*" {rmux2::extreme largest {}}
}

# bench::settle with ngspice replaced by the given outputs of the load and the state decks;
# returns the result and the state deck that ngspice was given
proc with_settle {loaded held} {
    set cells [bench::subcircuits [bench::read_file [case_path bench_held_pair.spice] netlist]]
    rename bench::ngspice bench::simulated_ngspice
    proc bench::ngspice {folder name lines} [string map [list LOADED [list $loaded] HELD [list $held]] {
        if {[string match *_load $name]} {
            return LOADED
        }
        set ::settled_deck $lines
        return HELD
    }]
    set code [catch {bench::settle folder held held $cells {title} {title} {x1 {q1 qn1 vbias vcc vee}} 2500.0 {vcc1#branch}} result]
    rename bench::ngspice {}
    rename bench::simulated_ngspice bench::ngspice
    return -code $code $result
}

test bench_settle_clamps_the_loaded_state {
    set held "v(q1)\[last\] = 3.0\nv(qn1)\[last\] = 2.7\nn.x1.xre.nr1#flow(b_re1)\[last\] = 1.5e-3"
    lassign [with_settle "v(q1)\[last\] = 2.99\nv(qn1)\[last\] = 2.71" $held] leaves values
    expect_equal {{{held x1 {q1 qn1 vbias vcc vee}}}} $leaves "leaves"
    expect_equal 3.0 [dict get $values q1] "Q at the last point"
    expect_equal {.ic v(q1)=2.99} [lsearch -inline $::settled_deck ".ic v(q1)*"] "clamp of Q"
    expect_equal {.ic v(qn1)=2.71} [lsearch -inline $::settled_deck ".ic v(qn1)*"] "clamp of Q_N"
    if {[lsearch $::settled_deck "print n.x1.xre.nr1#flow(b_re1)\\\[last\\\]"] < 0 || [lsearch $::settled_deck "print vcc1#branch\\\[last\\\]"] < 0} {
        error "the state deck reads no tail or lead current"
    }
}

test bench_settle_missing_or_garbled_state_fails {
    expect_error "*ngspice gave no value for qn1*" {with_settle "v(q1)\[last\] = 2.99" ""}
    expect_error "*printed 'v(qn1)?last? = 2.71V', which is no number*" {with_settle "v(q1)\[last\] = 2.99\nv(qn1)\[last\] = 2.71V" ""}
    expect_error "*printed 'v(q1)?last? = nan', which is no number*" {with_settle "v(q1)\[last\] = 2.99\nv(qn1)\[last\] = 2.71" "v(q1)\[last\] = nan"}
}

test bench_demux2_expected_states {
    expect_equal {y0m 0 y0 0 y1f 1 y1s 1 y1 1} [demux2::expected {1 {1 0 1 1}}] "CK high, D of the first falling edge in Y1"
    expect_equal {y0m 1 y0 0 y1f 0 y1s 0 y1 1} [demux2::expected {0 {1 0 0 1}}] "CK low, D of the second falling edge in y1f"
}

# Each latch that holds at the end of a state, with the bit that it holds and the level of
# its input, and each latch that follows, with its bit. The latches that hold with CK high
# are Y0's master and Y1's second, and with CK low Y0's slave and Y1's first and third.
proc demux2_latches {state} {
    set nets [demux2::expected $state]
    set last [lindex $state 1 end]
    dict with nets {
        if {[lindex $state 0]} {
            return [list [list master $y0m $last second $y1s $y1f] [list slave $y0 first $y1f third $y1]]
        }
        return [list [list slave $y0 $y0m first $y1f $last third $y1 $y1s] [list master $y0m second $y1s]]
    }
}

test bench_demux2_states_hold_either_bit_at_either_input {
    set holding [dict create]
    set following [dict create]
    dict for {name state} $demux2::states {
        lassign [demux2_latches $state] held followed
        foreach {latch bit input} $held {
            dict lappend holding $latch $bit$input
        }
        foreach {latch bit} $followed {
            dict lappend following $latch $bit
        }
    }
    dict for {latch pairs} $holding {
        expect_equal {00 01 10 11} [lsort -unique $pairs] "bits and inputs of $latch while it holds"
    }
    dict for {latch bits} $following {
        expect_equal {0 1} [lsort -unique $bits] "bits of $latch while it follows"
    }
    expect_equal {first master second slave third} [lsort [dict keys $holding]] "latches that hold"
}

# Y1 holds a 1 and y0m a 0; differences just past the 100 mV that makes a bit
test bench_demux2_state_check_just_past_its_bit {
    set values [dict create y1 3.0 y1n 2.8999 xdut.y0m 2.9 xdut.y0m_n 3.0001]
    demux2::check low3 {y1 1 y0m 0} $values
    dict set values y1n 2.9001
    expect_error "*state low3, y1 lies 100 mV from its complement where it should hold a 1*" {demux2::check low3 {y1 1 y0m 0} $values}
    set values [dict create y1 3.0 y1n 2.8 xdut.y0m 2.9 xdut.y0m_n 2.9999]
    expect_error "*y0m lies -100 mV*should hold a 0*" {demux2::check low3 {y1 1 y0m 0} $values}
    set values [dict create y0 3.0 y0n 2.7 y1 3.0 y1n 2.7]
    expect_error "*y0 lies 300 mV*should hold a 0*" {demux2::check high3 {y1 1 y0 0} $values}
}

test bench_demux2_state_check_missing_node_fails {
    expect_error "*no value for y0n in state high1*" {demux2::check high1 {y0 0} {y0 2.7 y1 2.7 y1n 3.0}}
    expect_error "*no value for xdut.y1s_n in state high1*" {demux2::check high1 {y1s 0} {xdut.y1s 2.7}}
}

# the inner nets of the interface's start state from a netlist that holds them, or lacks one
proc demux2_start {lines} {
    return [bench::start_state gsk_demux2_1 3.0 [dict create gsk_demux2_1 [dict create ports {} lines $lines]] \
        {Y0 Y0_N Y1 Y1_N}]
}

test bench_demux2_start_state_names_the_nets {
    set start [demux2_start {{X1 y0m y0m_n y1f y1f_n} {X2 y1s y1s_n VEE rppd}}]
    foreach level {v(y0)=2.7 v(y0n)=3.0 v(y1)=2.7 v(y1n)=3.0 v(xdut.y1s)=2.7 v(xdut.y1s_n)=3.0} {
        if {[lsearch -exact $start $level] < 0} {
            error "the start state '$start' lacks $level"
        }
    }
    expect_error "*start state names y1s_n, which the netlist of gsk_demux2_1 does not hold*" {
        demux2_start {{X1 y0m y0m_n y1f y1f_n} {X2 y1s VEE VEE rppd}}
    }
}

test bench_rmux2_start_state_names_the_nets {
    set lines {{X1 a1m a1m_n a1s a1s_n a0m a0m_n} {X2 a0s a0s_n a0l a0l_n VEE rppd}}
    set cells [dict create gsk_rmux2_1 [dict create ports {} lines $lines]]
    set start [bench::start_state gsk_rmux2_1 3.0 $cells {Y Y_N}]
    foreach level {v(y)=2.7 v(yn)=3.0 v(xdut.a0l)=2.7 v(xdut.a0l_n)=3.0} {
        if {[lsearch -exact $start $level] < 0} {
            error "the start state '$start' lacks $level"
        }
    }
    set cells [dict create gsk_rmux2_1 [dict create ports {} lines [lreplace $lines 1 1 {X2 a0s a0s_n a0l VEE rppd}]]]
    expect_error "*start state names a0l_n, which the netlist of gsk_rmux2_1 does not hold*" {
        bench::start_state gsk_rmux2_1 3.0 $cells {Y Y_N}
    }
    expect_error "*the netlist holds no subcircuit gsk_rmux2_1*" {bench::start_state gsk_rmux2_1 3.0 {} {Y Y_N}}
}

# demux2_speed::passes with the simulation replaced by the swings of Y0 and Y1 and their
# differences in the middle of cycles 8 to 11, Y0 before Y1 in each
proc with_demux2_toggle {swings samples body} {
    rename demux2_speed::toggle_at demux2_speed::simulated_toggle_at
    proc demux2_speed::toggle_at {cell folder delay ghz} [list return [list $swings $samples]]
    set code [catch {uplevel 1 $body} result]
    rename demux2_speed::toggle_at {}
    rename demux2_speed::simulated_toggle_at demux2_speed::toggle_at
    return -code $code $result
}

test bench_demux2_toggle_takes_the_halves {
    set good {-0.3 0.3 0.3 -0.3 -0.3 0.3 0.3 -0.3}
    with_demux2_toggle {0.29 0.29} $good {
        expect_equal 1 [demux2_speed::passes cell folder {0.3 0.3} 8.0 40.0] "Y0 1 after odd edges, Y1 after even"
    }
    foreach {samples what} {
        {0.3 -0.3 -0.3 0.3 0.3 -0.3 -0.3 0.3} "Y0 and Y1 exchanged"
        {-0.3 -0.3 0.3 0.3 -0.3 -0.3 0.3 0.3} "Y1 a cycle late"
        {-0.3 0.3 0.3 -0.3 0.2 0.3 0.3 -0.3} "a missed 0 of Y0 in cycle 10"
        {-0.3 0.3 0.3 -0.3 -0.3 0.3 0.3 0.01} "a missed 0 of Y1 in cycle 11"
        {-0.3 0.3 0.0 -0.3 -0.3 0.3 0.3 -0.3} "Y0 at zero in cycle 9"
    } {
        with_demux2_toggle {0.29 0.29} $samples {
            expect_equal 0 [demux2_speed::passes cell folder {0.3 0.3} 8.0 40.0] $what
        }
    }
}

test bench_demux2_toggle_swing_just_past_its_floors_either_output {
    set samples {-0.3 0.3 0.3 -0.3 -0.3 0.3 0.3 -0.3}
    foreach {swings dcs passes what} {
        {0.2401 0.29} {0.300 0.300} 1 "Y0 240.1 mV against 80 % of 300 mV"
        {0.2399 0.29} {0.300 0.300} 0 "Y0 239.9 mV against 80 % of 300 mV"
        {0.29 0.2399} {0.300 0.300} 0 "Y1 239.9 mV against 80 % of 300 mV"
        {0.29 0.2401} {0.300 0.300} 1 "Y1 240.1 mV against 80 % of 300 mV"
        {0.2399 0.29} {0.270 0.270} 0 "Y0 239.9 mV against the 240 mV floor"
        {0.29 0.2399} {0.270 0.270} 0 "Y1 239.9 mV against the 240 mV floor"
        {0.2641 0.2641} {0.330 0.330} 1 "264.1 mV against 80 % of 330 mV"
        {0.2641 0.2639} {0.300 0.330} 0 "Y1 263.9 mV against 80 % of its own 330 mV"
        {0.2639 0.2641} {0.330 0.300} 0 "Y0 263.9 mV against 80 % of its own 330 mV"
    } {
        expect_equal $passes [demux2_speed::judge $swings $samples $dcs] $what
    }
}

test bench_demux2_toggle_garbled_counts_fail {
    expect_error "*7 samples of Y0 and Y1 for the 4 checked cycles*" {
        demux2_speed::judge {0.29 0.29} {-0.3 0.3 0.3 -0.3 -0.3 0.3 0.3} {0.3 0.3}
    }
    expect_error "*0 samples of Y0 and Y1*" {demux2_speed::judge {0.29 0.29} {} {0.3 0.3}}
    expect_error "*swings {0.29} and DC swings {0.3 0.3} are not one of each output*" {
        demux2_speed::judge {0.29} {-0.3 0.3 0.3 -0.3 -0.3 0.3 0.3 -0.3} {0.3 0.3}
    }
}

# the sample times at 20 GHz with a mean delay of 8 ps: a period of 50 ps, ramps of 10 ps,
# so the outputs' bits start 13 ps after the cycles
test bench_demux2_toggle_reads_the_outputs_in_the_middle_of_their_bits {
    rename demux2_speed::deck demux2_speed::simulated_deck
    rename demux2_speed::sampled demux2_speed::simulated_sampled
    proc demux2_speed::deck {cell sources} {return $sources}
    proc demux2_speed::sampled {folder name lines step stop from to times} {
        return [list $from $to $stop $step $times [lsearch -inline $lines VD*]]
    }
    set saved [array get ::env SIGNOFF_VDD]
    set ::env(SIGNOFF_VDD) 3.0
    set code [catch {demux2_speed::toggle_at gsk_demux2_1 folder 8.0 20.0} result]
    unset ::env(SIGNOFF_VDD)
    array set ::env $saved
    rename demux2_speed::deck {}
    rename demux2_speed::sampled {}
    rename demux2_speed::simulated_deck demux2_speed::deck
    rename demux2_speed::simulated_sampled demux2_speed::sampled
    if {$code} {
        error $result
    }
    lassign $result from to stop step times data
    expect_near 413.0 $from 1e-9 "start of the swing window"
    expect_near 613.0 $to 1e-9 "end of the swing window"
    expect_near 0.5 $step 1e-9 "step"
    expect_equal {438.0 488.0 538.0 588.0} [lmap time $times {format %.1f $time}] "sample times"
    expect_equal "VD d 0 PULSE(2.7 3.0 37.5p 10p 10p 40p 100p)" $data "D, crossing 12.5 ps after the falling crossing of CK at 30 ps"
}

test bench_demux2_toggle_missing_sample_fails {
    rename bench::ngspice bench::simulated_ngspice
    proc bench::ngspice {folder name lines} {
        return "top_y0 = 3.0\nbottom_y0 = 2.7\ntop_y1 = 3.0\nbottom_y1 = 2.7\nsample_y0_1 = -0.3"
    }
    set code [catch {demux2_speed::sampled folder toggle {} 0.5 600 400 600 {450}} result]
    rename bench::ngspice {}
    rename bench::simulated_ngspice bench::ngspice
    expect_equal 1 $code "a run without Y1's sample"
    expect_equal "bench: ngspice gave no sample_y1_1 in toggle" $result "message"
}
