source report/current_density.tcl

proc density_paths {cell args} {
    global root
    return [dict merge [dict create table [file join $root build hot $cell.conductors] \
        extracted [file join $root build extracted $cell.spice] \
        bias [file join $root build extracted gsk_bias_1.spice]] [dict create {*}$args]]
}

# the device contact table of the built devices, written once into the tests' folder
proc density_contacts {} {
    global root
    set path [file join $root build tests current_density contacts.tsv]
    if {![file exists $path]} {
        file mkdir [file dirname $path]
        set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
        exec $python [file join $root report device_contacts.py] [file join $root build devices devices.gds] $path
    }
    rules::load
    return [density::read_contacts $path]
}

proc density_study {cell args} {
    global root
    set folder [file join $root build tests current_density $cell]
    return [density::study $cell $folder [density_paths $cell {*}$args] [density_contacts] 28.8]
}

proc density_find {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named '$name'"
}

# one state in which a terminal carries each current given
proc density_states {args} {
    set currents [dict create]
    set index 0
    foreach current $args {
        dict set currents s$index [dict create {q1 C} $current {q1 E} $current]
        incr index
    }
    return $currents
}

test density_cut_just_past_budget_is_miss {
    set table [dict create conductors {{{tail collector Via1} {via 2} {q1 C}}} stacks {} taps {}]
    set past [lindex [density::table_rows test $table [density_states 0.401]] 0]
    expect_equal miss [density::verdict $past] "0.401 mA through two Via1 cuts"
    set within [lindex [density::table_rows test $table [density_states 0.399]] 0]
    expect_equal met [density::verdict $within] "0.399 mA through two Via1 cuts"
    expect_near 0.4 [dict get $within capacity] 1e-12 "capacity of two cuts"
}

test density_metal_just_past_budget_is_miss {
    set table [dict create conductors {{{tail bus} {metal3 1.34} {q1 C}}} stacks {} taps {}]
    expect_equal miss [density::verdict [lindex [density::table_rows test $table [density_states 1.341]] 0]] "1.341 mA"
    expect_equal met [density::verdict [lindex [density::table_rows test $table [density_states 1.339]] 0]] "1.339 mA"
}

# a 3 um rppd carries 1.8 mA at 0.6 mA/um, and each head's 2.86 um bar eight contacts
test density_resistor_just_past_budget_is_miss {
    rules::load
    set schematic {{re rppd {w 3.0 l 2.85} {P emitter M VEE}}}
    set matched {re {X0 rppd {P 0 M 1} {w 3.0 l 2.85}}}
    set contacts [dict create rppd_w3p000_l2p850 [dict create A {cont 8} B {cont 8}]]
    foreach current {1.801 1.799} verdict {miss met} {
        set currents [dict create s0 [dict create {re P} $current {re M} $current]]
        set rows [density::device_rows test $schematic $matched $currents $contacts]
        expect_equal $verdict [density::verdict [density_find $rows "re, 3.000 um wide"]] "$current mA in 3 um"
    }
    set rows [density::device_rows test $schematic $matched [dict create s0 {{re P} 1.199 {re M} 1.199}] $contacts]
    expect_equal met [density::verdict [density_find $rows "re head A, 8 contacts"]] "1.199 mA through eight contacts"
    set rows [density::device_rows test $schematic $matched [dict create s0 {{re P} 1.201 {re M} 1.201}] $contacts]
    expect_equal miss [density::verdict [density_find $rows "re head B, 8 contacts"]] "1.201 mA through eight contacts"
}

test density_bar_counts_the_contacts_along_it {
    rules::load
    expect_equal 5 [density::contacts -0.825 1.050 0.825 1.210 [rules::get Cnt_a] [rules::get Cnt_b]] "1.65 um bar"
    expect_equal 8 [density::contacts 0.070 -0.360 2.930 -0.200 [rules::get Cnt_a] [rules::get Cnt_b]] "2.86 um bar"
    expect_equal 1 [density::contacts -0.300 0.510 -0.110 0.700 [rules::get V1_a] [rules::get V1_b]] "Via1 cut"
}

test density_worst_state_in_either_order {
    foreach order {{1.0 1.2} {1.2 1.0}} {
        expect_near 2.4 [density::carried [density_states {*}$order] {q1 C q1 E}] 1e-12 "sum of two terminals in the worse state, $order"
    }
    expect_error "*no current for q9 C*" {density::carried [density_states 1.0] {q9 C}}
}

test density_worst_rows_in_either_order {
    set low [density::row a Cont low 0.5 0.75]
    set high [density::row b Cont high 0.7 0.75]
    set other [density::row c rppd other 1.0 1.8]
    foreach rows [list [list $low $high $other] [list $other $high $low]] {
        expect_equal high [dict get [lindex [density::ranked $rows] 0] name] "first of the ranked rows"
        expect_equal {high other} [lmap row [density::worst_of_kinds $rows] {dict get $row name}] "worst of each kind"
    }
    set past [density::row a Cont past 0.8 0.75]
    set further [density::row a Cont further 0.9 0.75]
    foreach misses [list [list $past $further] [list $further $past]] {
        lassign [lindex [density::group_misses $misses] 0] cell kind count row
        expect_equal {a Cont 2 further} [list $cell $kind $count [dict get $row name]] "misses of a cell and kind"
    }
}

# taps at 0 to 2 and 10 to 12 um on both sides of a stack at 5 to 7 um
test density_rail_run_worst_in_either_order {
    foreach {first second} {1.0 1.5 1.5 1.0} {
        set table [dict create conductors {} taps [list {VCC 0 2 {a P}} {VCC 10 12 {b P}}] \
            stacks [list {VCC 6 5 7 8 2 {a P b P}}]]
        set currents [dict create s0 [dict create {a P} $first {b P} $second]]
        lassign [density::rail_runs test $table $currents VCC] current x0 x1
        expect_near 1.5 $current 1e-12 "worse run, $first then $second"
        expect_equal [expr {$first > $second ? "2 5" : "7 10"}] [format "%g %g" $x0 $x1] "span of the worse run"
    }
    set over [dict create conductors {} taps {{VCC 4 8 {a P}}} stacks {{VCC 6 5 7 8 2 {a P}}}]
    expect_equal {0.0 0.0 0.0} [density::rail_runs test $over [dict create s0 {{a P} 1.0}] VCC] "tap over its stack"
    set lost [dict create conductors {} taps {{VCC 0 2 {a P}}} stacks {{VCC 6 5 7 8 2 {b P}}}]
    expect_error "*the VCC tap of a P reaches no VCC stack that carries it*" {
        density::rail_runs test $lost [dict create s0 {{a P} 1.0 {b P} 1.0}] VCC
    }
}

# stacks of 1 and 3 mA 10 um apart in a 40 um cell: a 14.4 um window holds both
test density_rail_window_in_either_order {
    foreach order {{1.0 3.0} {3.0 1.0}} {
        lassign $order first second
        set table [dict create conductors {} taps {} \
            stacks [list [list VCC 5 4 6 4 2 {a P}] [list VCC 15 14 16 4 2 {b P}]]]
        set currents [dict create s0 [dict create {a P} $first {b P} $second]]
        expect_near 4.0 [density::rail_window $table $currents VCC 40.0 28.8] 1e-12 "window, $order"
        expect_near 3.0 [density::rail_window $table $currents VCC 40.0 10.0] 1e-12 "5 um window, $order"
    }
}

proc density_of_cell {rows cell kind} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row kind] eq $kind} {
            return $row
        }
    }
    error "no $kind row of $cell"
}

# each shared rail takes the worst run and the worst window of any cell as its other row
test density_shared_rail_takes_the_worst_other_row {
    set small [dict create cell small rails {VCC {{0.2 1 2} 1.0} VEE {{0.0 0 0} 0.0}}]
    set large [dict create cell large rails {VCC {{0.5 1 2} 2.0} VEE {{0.0 0 0} 0.0}}]
    foreach studies [list [list $small $large] [list $large $small]] {
        set rows [density::shared_rail_rows $studies]
        expect_near 0.7 [dict get [density_of_cell $rows small "Metal1 rail"] current] 1e-12 "small's run with large's"
        expect_near 1.0 [dict get [density_of_cell $rows large "Metal1 rail"] current] 1e-12 "large's run twice"
        expect_near 3.0 [dict get [density_of_cell $rows small "TopMetal1 rail"] current] 1e-12 "small's window with large's"
    }
    set past [dict create cell past rails {VCC {{0.421 1 2} 0.0} VEE {{0.0 0 0} 0.0}}]
    expect_equal miss [density::verdict [density_of_cell [density::shared_rail_rows [list $past]] past "Metal1 rail"]] \
        "0.842 mA on 1.68 um of Metal1"
    set within [dict create cell within rails {VCC {{0.419 1 2} 0.0} VEE {{0.0 0 0} 0.0}}]
    expect_equal met [density::verdict [density_of_cell [density::shared_rail_rows [list $within]] within "Metal1 rail"]] \
        "0.838 mA on 1.68 um of Metal1"
}

# a 1.25 um strap carries 10 mA at 8 mA/um
test density_strap_just_past_budget_is_miss {
    set def [layout::read_def [case_path density_strap.def]]
    set macros [lef::macros [list [case_path rails_cells.lef]]]
    foreach folder {density_strap_past density_strap_within} verdict {miss met} {
        set rows [density::block_rows $def {} $macros [case_path $folder]]
        set strap [density_find $rows "VCC strap at x 40.00 um, 1.25 um wide"]
        expect_equal $verdict [density::verdict $strap] "strap of $folder"
        expect_near 10.0 [dict get $strap capacity] 1e-9 "strap capacity"
    }
}

test density_missing_table_fails {
    expect_error "*conductor table * is missing*" {density::read_table [case_path no_such.conductors]}
}

test density_garbled_table_fails {
    expect_error "*line 3 of * reads 'conductor {tail bus} {metal9 1.340} {qt C}'*" {
        density::read_table [case_path density_garbled.conductors]
    }
}

test density_unparsed_extracted_line_fails {
    expect_error "*gsk_buf_1: the extracted line 'L1 Y_N VEE 1n' can't be read*" {
        density::extracted [case_path density_buf_garbled.spice] gsk_buf_1
    }
    expect_error "*holds no complete subcircuit gsk_buf_1*" {
        density::extracted [case_path density_buf_unended.spice] gsk_buf_1
    }
    expect_error "*extracted netlist * is missing*" {
        density::extracted [case_path no_such.spice] gsk_buf_1
    }
}

test density_resistor_matching_none_or_two_fails {
    set schematic [density::schematic gsk_buf_1]
    expect_error "*no extracted resistor matches rl2 (rppd 3.020 x 3.225 um between VCC and Y)*" {
        density::match gsk_buf_1 $schematic [density::extracted [case_path density_buf_longer_load.spice] gsk_buf_1]
    }
    expect_error "*rl1 matches 2 extracted resistors: X2, X3*" {
        density::match gsk_buf_1 $schematic [density::extracted [case_path density_buf_two_loads.spice] gsk_buf_1]
    }
}

# The extraction leaves the driver's six tail units unnamed, with their emitter nets, since
# they are interchangeable. Each unit takes its own extracted npn13G2 and its RE the resistor
# on that npn13G2's emitter.
test density_interchangeable_tail_units_matched {
    global root
    set extracted [density::extracted [file join $root build extracted gsk_drv_1.spice] gsk_drv_1]
    set matched [density::match gsk_drv_1 [density::schematic gsk_drv_1] $extracted]
    set devices [dict get $extracted devices]
    set tails {}
    foreach unit {1 2 3 4 5 6} {
        set npn [lindex [dict get $matched qt$unit] 0]
        set resistor [lindex [dict get $matched re$unit] 0]
        lappend tails $npn
        set emitter [lindex [lsearch -inline -exact -index 0 $devices $npn] 2 2]
        set head [lsearch -inline -exact -index 0 $devices $resistor]
        set position [dict get [lindex [dict get $matched re$unit] 2] P]
        expect_equal $emitter [lindex $head 2 $position] "emitter net of qt$unit and the head of re$unit"
    }
    expect_equal 6 [llength [lsort -unique $tails]] "distinct tail units"
    expect_equal XQQq1 [lindex [dict get $matched q1] 0] "the pair's q1 by name"
}

# an unnamed npn13G2 on other nets than the schematic's fails
test density_unnamed_npn_on_other_nets_fails {
    set schematic [density::schematic gsk_buf_1]
    expect_error "*has no XQQqt for qt, and no unnamed npn13G2 with Nx=1 on its nets*" {
        density::match gsk_buf_1 $schematic [density::extracted [case_path density_buf_unnamed_tail.spice] gsk_buf_1]
    }
}

# each copy is driven as at the hot point: the termination through its own drive, and the
# driver's outputs into the line's termination
test density_decks_drive_as_the_hot_point {
    global root
    set bias [density::extracted [file join $root build extracted gsk_bias_1.spice] gsk_bias_1]
    set term [density::extracted [file join $root build extracted gsk_term_1.spice] gsk_term_1]
    lassign [density::deck gsk_term_1 $term $bias] lines copies
    expect_equal {s0 s1} $copies "termination's copies"
    if {[lsearch -glob $lines "Fs0_line s0_a vee Vs0_line_sense *"] < 0} {
        error "the termination's deck lacks the line's tail into A"
    }
    set drv [density::extracted [file join $root build extracted gsk_drv_1.spice] gsk_drv_1]
    lassign [density::deck gsk_drv_1 $drv $bias] lines copies
    expect_equal {s0 s1} $copies "driver's copies"
    foreach line {"Rs0_Y s0_y vcc 50" "Rs1_Y_N s1_y_n vcc 50" "Vs0_A s0_a 0 2.85"} {
        if {$line ni $lines} {
            error "the driver's deck lacks '$line'"
        }
    }
}

test density_garbled_contacts_fail {
    rules::load
    expect_error "*line 3 of * reads*" {density::read_contacts [case_path density_contacts_garbled.tsv]}
    expect_error "*device contact table * is missing*" {density::read_contacts [case_path no_such.tsv]}
}

test density_pdn_without_pitch_fails {
    expect_error "*gives no pitch of the TopMetal2 straps*" {density::strap_pitch [case_path density_pdn_without_pitch.tcl]}
    expect_near 30.0 [density::strap_pitch block/platform/pdn.tcl] 1e-9 "the block's pitch"
}

test density_missing_run_fails {
    global root
    set folder [file join $root build tests current_density unrun]
    set prepared [density::prepare gsk_buf_1 $folder [density_paths gsk_buf_1]]
    expect_error "*no log*" {density::study_cell $prepared [density_contacts] 28.8}
}

test density_uncarried_supply_terminal_fails {
    set table [dict create conductors {} taps {} stacks {{VCC 6 5 7 8 2 {rl1 P}} {VEE 16 15 17 8 2 {re P}}}]
    expect_error "*gsk_buf_1: rl2 P on VCC reaches no VCC stack that carries it*" {
        density::check_supplies gsk_buf_1 [density::schematic gsk_buf_1] $table
    }
}

# The reference current by hand, as in the hot-point test: the low corner's rppd sheet of
# 234 ohm/sq against the typical 260, raised by TC1 170 ppm/K over 98 K, and VBE at 125 C. RREF's
# density is that current over its extracted width; a factor of 2 lies far outside the 3 %.
test density_reference_resistor_by_hand {
    set study [density_study gsk_bias_1]
    set set [dict get [params::interface gsk_bias_1] set]
    set ohms [expr {[dict get $set rref ohm] + [dict get $set reref ohm]}]
    set hand [expr {(3.15 - 0.795) / ($ohms * 234.0 / 260.0 * (1 + 170e-6 * 98)) * 1000.0}]
    set w [dict get $set rref w]
    set row [density_find [dict get $study rows] "rref1, [format %.3f $w] um wide"]
    expect_near [expr {$hand / $w}] [expr {[dict get $row current] / $w}] [expr {0.03 * $hand / $w}] "RREF density, mA/um"
    expect_near [expr {0.6 * $w}] [dict get $row capacity] 1e-9 "RREF capacity"
}

test density_buffer_from_its_extracted_run {
    set study [density_study gsk_buf_1]
    set rows [dict get $study rows]
    set tail [dict get [density_find $rows "qt collector, 5 contacts"] current]
    foreach name {"rl1, 3.020 um wide" "rl2, 3.020 um wide" "re, 3.020 um wide"} {
        expect_near $tail [dict get [density_find $rows $name] current] [expr {0.01 * $tail}] $name
    }

    # a stack over each load, each carrying the whole tail and no run along the rail
    set stacks [lsearch -all -inline -glob [lmap row $rows {
        expr {[dict get $row kind] eq "Via1 to Via4" ? [dict get $row name] : ""}}] "VCC stack at *"]
    expect_equal 2 [llength $stacks] "VCC stacks"
    foreach name $stacks {
        expect_near $tail [dict get [density_find $rows $name] current] [expr {0.01 * $tail}] $name
    }
    expect_equal 2 [dict get $study states] "states"
    lassign [dict get $study rails VCC] run
    expect_equal 0.0 [lindex $run 0] "VCC rail run"
}

proc density_group {cell kind} {
    return [list $cell $kind 1 [dict create name conductor current 1.0 capacity 0.5]]
}

test density_listed_misses_pass_and_others_fail {
    set listed [density::listed [case_path density_pending]]
    lassign [density::judge [list [density_group gsk_dlat_1 "npn13G2 Cont"] [density_group gsk_buf_1 "Metal1 rail"] \
        [density_group gsk_buf_2 "Metal1 rail"]] $listed] on_list off_list stale
    expect_equal {gsk_*/npn13g2_cont gsk_buf_1/metal1_rail} [lmap group $on_list {lindex $group end}] "listed rows"
    expect_equal {gsk_buf_2 {Metal1 rail}} [lrange [lindex $off_list 0] 0 1] "unlisted miss"
    expect_equal {} $stale "stale rows"
}

test density_row_without_its_miss_is_stale {
    set listed [density::listed [case_path density_pending]]
    lassign [density::judge [list [density_group gsk_mux2_1 "npn13G2 Cont"]] $listed] on_list off_list stale
    expect_equal {} $off_list "unlisted misses"
    expect_equal {gsk_buf_1/metal1_rail} $stale "stale rows"
}

test density_pending_row_without_reason_or_kind_fails {
    expect_error "*does not start its reason with 'missed:'*" {density::listed [case_path density_pending_reason]}
    expect_error "*names no CELL/KIND*" {density::listed [case_path density_pending_unnamed]}
    expect_error "*pending list * is missing*" {density::listed [case_path no_such_pending]}
}
