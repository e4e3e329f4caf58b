source char/measure.tcl
source char/pool.tcl
source char/verilog.tcl
source char/characterise.tcl

test char_slowest_either_order {
    expect_equal 4.2 [measure::slowest {3.1 4.2}] "slowest, worse last"
    expect_equal 4.2 [measure::slowest {4.2 3.1}] "slowest, worse first"
}

test char_slowest_of_nothing_fails {
    expect_error "*no value*" {measure::slowest {}}
}

test char_missing_netlist_fails {
    expect_error "*netlist * is missing*" {measure::netlist no_such_cell}
}

test char_crossing_interpolates {
    expect_near 1.5 [measure::crossing {0 1 2 3} {0 0 1 1} 0.5 1] 1e-12 "rising crossing"
    expect_error "*never crosses*" {measure::crossing {0 1 2 3} {0 0 1 1} 0.5 -1}
}

test char_garbled_wave_fails {
    set path [file join $root build tests char_garbled.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    for {set row 0} {$row < 20} {incr row} {
        puts $handle [expr {$row == 7 ? "$row 1.0" : "$row 1.0 2.0"}]
    }
    close $handle
    expect_error "*a row of 2 columns, expected 3*" {measure::read_columns $path 2}
}

test char_failed_ngspice_run_fails {
    set folder [file join $root build tests char_failed_run]
    pool::prepare $folder bad [list "broken deck" "XQ1 c b e 0 no_such_model" "V1 c 0 1" ".op"]
    expect_error "*ngspice failed*" {pool::run [dict create bad [list $folder bad]]}
}

test char_unparsed_liberty_delay_fails {
    set path [file join $root build tests char_garbled.lib]
    set handle [open $path w]
    puts $handle "library (x) \{\n cell (c) \{\n pin (Y) \{\n direction : output;\n function : \"A\";\n timing () \{\n related_pin : \"A\";\n cell_rise (t) \{\n values ( \\\n \"abc, 1\" \\\n );\n \}\n \}\n \}\n \}\n\}"
    close $handle
    expect_error "*starts with 'abc'*" {verilog::read_lib $path}
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench_case {name} {
    set handle [open [case_path $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# one entry of a table of the Liberty, row by slew and column by load
proc liberty_entry {path cell pin kind row column} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    set start [string first "pin ($pin)" $text $start]
    set start [string first "$kind (" $text $start]
    if {$start < 0} {
        error "$path has no $kind of $cell $pin"
    }
    set rows [regexp -all -inline {"[^"]+"} [string range $text $start [string first ");" $text $start]]]
    set values [split [string trim [lindex $rows $row] \"] ,]
    return [string trim [lindex $values $column]]
}

# a deck of tests/cases at the typical corner with the cell's and the bias cell's extracted
# netlists, run in its own folder; returns its log
proc second_deck {cell case name} {
    global root
    set lines [split [string trimright [bench_case $case] \n] \n]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [list ".lib $models/cornerRES.lib res_typ" ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerHBT.lib hbt_typ"]
    foreach netlist [list $cell gsk_bias_1] {
        lappend header ".include [file join $root build extracted $netlist.spice]"
    }
    set deck [concat [lrange $lines 0 0] $header [lrange $lines 1 end-1]]
    set folder [file join $root build tests $name]
    pool::prepare $folder second $deck
    pool::run [dict create second [list $folder second]]
    return [pool::check_log [file join $folder second.log]]
}

# one delay of the committed Liberty against a deck written apart from the characteriser
test char_delay_matches_second_deck {
    set text [second_deck gsk_buf_1 char_second_delay.sp char_second]
    if {![regexp {second_rise_delay\s*=\s*(\S+)} $text -> second]} {
        error "the second deck printed no delay"
    }
    set lib [liberty_entry [file join $root lib goskein_tt.lib] gsk_buf_1 Y cell_rise 0 1]
    set ratio [expr {$lib / ($second * 1e9)}]
    if {$ratio < 0.9 || $ratio > 1.1} {
        error "Liberty gives [format %.3f [expr {$lib * 1000}]] ps, the second deck [format %.3f [expr {$second * 1e12}]] ps"
    }
}


# Both delays from A to Y of gsk_ef_1 in the committed Liberty against a deck written apart
# from the characteriser. The falling delay, which the pull-down sets, is about twice the
# rising one, so that swapped edges fall outside the band.
test char_ef_delays_match_second_deck {
    global root
    set text [second_deck gsk_ef_1 char_second_ef_delay.sp char_second_ef]
    set lib [file join $root lib goskein_tt.lib]
    set wrong {}
    foreach {name kind} {second_rise_delay cell_rise second_fall_delay cell_fall} {
        if {![regexp "$name\\s*=\\s*(\\S+)" $text -> second] || ![string is double -strict $second]} {
            error "the second deck printed no $name"
        }
        set table [liberty_entry $lib gsk_ef_1 Y $kind 0 1]
        set ratio [expr {$table / ($second * 1e9)}]
        if {$ratio < 0.9 || $ratio > 1.1} {
            lappend wrong "$kind [format %.3f [expr {$table * 1000}]] ps against [format %.3f [expr {$second * 1e12}]] ps"
        }
    }
    if {[llength $wrong]} {
        error "Liberty against the second deck: [join $wrong {, }]"
    }
}

test char_functions_evaluate {
    expect_equal 1 [char::evaluate "A^B" {A 1 B 0}] "xor of 1 and 0"
    expect_equal 0 [char::evaluate "!(A^B)" {A 1 B 0}] "xnor of 1 and 0"
    expect_equal 1 [char::evaluate "(A1&S)|(A0&!S)" {A0 1 A1 0 S 0}] "mux picks A0 while S is low"
    expect_equal 0 [char::evaluate "(A1&S)|(A0&!S)" {A0 1 A1 0 S 1}] "mux picks A1 while S is high"
}

test char_function_of_unknown_pin_fails {
    expect_error "*names C, which is no input*" {char::evaluate "A&C" {A 1 B 0}}
}

test char_garbled_function_fails {
    expect_error "*can't be read*" {char::evaluate "A&|B" {A 1 B 0}}
}

test char_sense_of_unequal_states_either_order {
    expect_equal non_unate [char::timing_sense {1 0}] "rising first"
    expect_equal non_unate [char::timing_sense {0 1}] "falling first"
    expect_equal positive_unate [char::timing_sense {1 1}] "both in phase"
    expect_equal negative_unate [char::timing_sense {0 0}] "both inverted"
    expect_error "*no side state*" {char::timing_sense {}}
}

# a trial that passes from a threshold on, standing in for ngspice
proc fake_trials {thresholds round} {
    return [dict map {key gap} $round {expr {$gap >= [dict get $thresholds [lindex $key 0]]}}]
}

test char_bisection_finds_each_threshold {
    set found [latch::bisect {a {-30e-12 60e-12} b {-30e-12 60e-12}} 10 \
        [list fake_trials {a -2.2e-12 b 3.1e-12}]]
    expect_near -2.2e-12 [dict get $found a] 0.1e-12 "first search"
    expect_near 3.1e-12 [dict get $found b] 0.1e-12 "second search"
    if {[dict get $found a] < -2.2e-12 || [dict get $found b] < 3.1e-12} {
        error "a search ended on the failing side"
    }
}

test char_bisection_without_bracket_fails {
    expect_error "*does not bracket the a search*" {latch::bisect {a {-30e-12 60e-12}} 10 \
        [list fake_trials {a 70e-12}]}
    expect_error "*does not bracket the a search*" {latch::bisect {a {-30e-12 60e-12}} 10 \
        [list fake_trials {a -40e-12}]}
}

test char_stricter_constraint_either_order {
    expect_equal 3.1 [verilog::stricter 2.2 3.1] "larger last"
    expect_equal 3.1 [verilog::stricter 3.1 2.2] "larger first"
    expect_equal -2.1 [verilog::stricter -2.1 -2.2] "negative setups"
}

test char_latch_trial_without_value_fails {
    set folder [file join $root build tests char_trial_empty]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder trial.log] w]
    puts $handle "held_d = not_a_number"
    puts $handle "held_a0 = 0.3"
    close $handle
    expect_error "*no held_d value*" {latch::trial_passed $folder D 1}
    expect_error "*no held_a1 value*" {latch::trial_passed $folder A1 1}
}

# one entry of the table of a pin's timing group of the given type, row by slew and column
# by load
proc liberty_edge_entry {path cell pin type kind row column} {
    set text [read_text $path]
    set start 0
    foreach step [list "cell ($cell)" "pin ($pin)" "timing_type : $type;" "$kind ("] {
        set start [string first $step $text $start]
        if {$start < 0} {
            error "$path has no $kind of the $type arc to $cell $pin"
        }
    }
    set rows [regexp -all -inline {"[^"]+"} [string range $text $start [string first ");" $text $start]]]
    return [string trim [lindex [split [string trim [lindex $rows $row] \"] ,] $column]]
}

# One setup time of the committed Liberty, of a rising data input against the edge of type,
# against a scan of 13 trials written apart from the characteriser. The Liberty value must lie
# between the scan's last failing and first passing trial.
proc setup_matches_scan {cell pin type case name} {
    global root
    set text [second_deck $cell $case $name]
    set trials [regexp -all -inline -line {^second_trial (\S+) (\S+)$} $text]
    if {[llength $trials] != 39} {
        error "the second deck printed [expr {[llength $trials] / 3}] trials, expected 13"
    }
    set first ""
    set previous ""
    foreach {line gap held} $trials {
        if {$held > 0} {
            set first $gap
            break
        }
        set previous $gap
    }
    if {$first eq "" || $previous eq ""} {
        error "the second deck's scan does not bracket the setup"
    }
    set lib [expr {[liberty_edge_entry [file join $root lib goskein_tt.lib] $cell $pin $type rise_constraint 0 0] * 1e-9}]
    if {$lib <= $previous || $lib > $first} {
        error "Liberty gives [format %.3f [expr {$lib * 1e12}]] ps, the second deck's scan passes from [format %.1f [expr {$first * 1e12}]] ps and fails at [format %.1f [expr {$previous * 1e12}]] ps"
    }
}

test char_setup_matches_second_deck {
    setup_matches_scan gsk_dlat_1 D setup_falling char_second_setup.sp char_second_setup
}

# the serialiser's second input, which Y shows only after CK rises again
test char_rmux2_setup_matches_second_deck {
    setup_matches_scan gsk_rmux2_1 A0 setup_rising char_second_rmux2_setup.sp char_second_rmux2_setup
}

# the demux's data against the falling edge, which Y1 shows only after CK rises again
test char_demux2_setup_matches_second_deck {
    setup_matches_scan gsk_demux2_1 D setup_falling char_second_demux2_setup.sp char_second_demux2_setup
}

# the interface of a flip-flop or a latch as params::interface gives it, without a parameter set
proc storage_interface {kind {pairs {{D D_N} {CK CK_N}}}} {
    set ports {
        D {direction input} D_N {direction input} CK {direction input} CK_N {direction input}
        Q {direction output} Q_N {direction output} VBIAS {direction input}
        VCC {direction inout} VEE {direction inout}
    }
    set info [dict create name gsk_test_$kind ports $ports pairs $pairs functions {}]
    if {$kind eq "flop"} {
        dict set info flop {data D clock CK}
        dict set info start {Q 0 Q_N 1 m 0 m_n 1}
    } else {
        dict set info latch {data D enable CK}
    }
    return $info
}

test char_flop_storage {
    set cell [char::storage [storage_interface flop]]
    expect_equal {Q D Q_N !D} [dict get $cell functions] "functions"
    expect_equal {Q IQ Q_N IQN} [dict get $cell liberty_functions] "Liberty functions"
    expect_equal {data D clock CK capture rising power_up 0 checks {{D rising 0 Q}}} [dict get $cell storage] "storage"
    expect_equal {{ff {IQ IQN} {clocked_on CK next_state D}}} [dict get $cell liberty_storage] "flip-flop's state"
    set latch [char::storage [storage_interface latch]]
    expect_equal {data D clock CK capture falling power_up {} checks {{D falling 0 Q}}} [dict get $latch storage] "latch storage"
    expect_equal {{latch {IQ IQN} {enable CK data_in D}}} [dict get $latch liberty_storage] "latch's state"
}

test char_flop_without_start_fails {
    set info [storage_interface flop]
    dict unset info start
    expect_error "*gsk_test_flop has no start*" {char::storage $info}
}

test char_flop_storage_on_other_pairs_fails {
    expect_error "*stores D on CK, but its pairs are CK, D*" {char::storage [storage_interface flop {{CK CK_N} {D D_N}}]}
    expect_error "*stores D on CK, but its pairs are D, CLK*" {char::storage [storage_interface flop {{D D_N} {CLK CLK_N}}]}
    expect_error "*stores D on CK, but its pairs are D*" {char::storage [storage_interface flop {{D D_N}}]}
}

test char_flop_of_one_output_fails {
    set info [storage_interface flop]
    dict unset info ports Q_N
    expect_error "*has 1 outputs*" {char::storage $info}
}

test char_flop_has_no_combinational_arcs {
    expect_equal {} [char::arc_plan [char::storage [storage_interface flop]]] "flip-flop's plan"
    expect_equal {0 1} [char::arc_plan [char::storage [storage_interface latch]]] "latch's plan"
}

test char_flop_clock_rests_low {
    set flop [char::storage [storage_interface flop]]
    expect_equal {high {1 0} low {0 0}} [dict get $flop leakage] "flip-flop's leakage states"
    expect_equal 1 [char::resting $flop D 1] "flip-flop's data"
    expect_equal 0 [char::resting $flop CK 1] "flip-flop's clock"
    set latch [char::storage [storage_interface latch]]
    expect_equal {high {1 1} low {0 0}} [dict get $latch leakage] "latch's leakage states"
    expect_equal 1 [char::resting $latch CK 1] "latch's clock"
    dict set flop storage capture falling
    expect_equal 1 [char::resting $flop CK 0] "clock of a flip-flop on the falling edge"
}

test char_flop_garbled_capture_fails {
    set flop [char::storage [storage_interface flop]]
    dict set flop storage capture both
    expect_error "*captures on 'both'*" {char::resting $flop CK 1}
}

test char_state_lines {
    set flop [char::storage [storage_interface flop]]
    set corner {vdd 3.0}
    expect_equal [list ".nodeset v(q)=2.7 v(q_n)=3.0 v(xdut.m)=2.7 v(xdut.m_n)=3.0" \
        ".ic v(q)=2.7 v(q_n)=3.0 v(xdut.m)=2.7 v(xdut.m_n)=3.0"] \
        [char::state_lines $flop $corner 0] "state 0"
    expect_equal [list ".nodeset v(q1)=3.0 v(q_n1)=2.7 v(xdut1.m)=3.0 v(xdut1.m_n)=2.7" \
        ".ic v(q1)=3.0 v(q_n1)=2.7 v(xdut1.m)=3.0 v(xdut1.m_n)=2.7"] \
        [char::state_lines $flop $corner 1 1] "state 1 of instance 1"
    expect_equal {} [char::state_lines $flop $corner ""] "no state"
    expect_error "*stored state is '2'*" {char::state_lines $flop $corner 2}
}

test char_clock_plan_of_each_storage {
    set latch [latch::clock_plan [char::storage [storage_interface latch]]]
    expect_equal {1 {100e-12 250e-12 400e-12 550e-12}} [dict get $latch clock] "latch's clock"
    set flop [latch::clock_plan [char::storage [storage_interface flop]]]
    expect_equal {0 {250e-12 400e-12 550e-12}} [dict get $flop clock] "flip-flop's clock"
    expect_equal {D {0 {150e-12 450e-12}}} [dict get $flop data] "flip-flop's data"
    expect_equal {{rising_edge rise 250e-12} {rising_edge fall 550e-12}} [dict get $flop events] "flip-flop's events"
}

test char_trial_waves_of_each_edge {
    lassign [latch::trial_waves rising setup 1 10e-12 20e-12 5e-12 0] data clock
    expect_equal 0 [lindex $clock 1] "clock before a rising edge"
    expect_near 145e-12 [lindex $clock 2 0] 1e-18 "clock's ramp"
    expect_equal 0 [lindex $data 1] "data before a rising setup"
    expect_near 135e-12 [lindex $data 2 0] 1e-18 "data's ramp before the edge"
    lassign [latch::trial_waves falling hold 0 10e-12 20e-12 5e-12 0] data clock
    expect_equal 1 [lindex $clock 1] "clock before a falling edge"
    expect_equal 0 [lindex $data 1] "data before a falling hold"
    expect_near 145e-12 [lindex $data 2 0] 1e-18 "data's ramp after the edge"
}

test char_trial_waves_of_garbled_edge_fails {
    expect_error "*capture edge is 'up'*" {latch::trial_waves up setup 1 10e-12 20e-12 5e-12 0}
    expect_error "*trial of 'recovery'*" {latch::trial_waves rising recovery 1 10e-12 20e-12 5e-12 0}
}

# a supply current of 1 mA, with 1 mA more from start to end, sampled each picosecond to 750 ps
proc pulse_current {start end} {
    set times {}
    set current {}
    for {set step 0} {$step <= 750} {incr step} {
        lappend times [expr {$step * 1e-12}]
        lappend current [expr {$step >= $start && $step <= $end ? -2e-3 : -1e-3}]
    }
    return [list $times $current]
}

test char_clock_energy_windows {
    lassign [pulse_current 0 -1] times current
    expect_equal {0.0 0.0} [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] "steady current"

    # 3 V times 1 mA over 4 ps, with half a picosecond of ramp at each end
    lassign [pulse_current 246 250] times current
    lassign [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] first second
    expect_near 15e-15 $first 1e-18 "pulse just inside the first window"
    expect_near 0 $second 1e-21 "second window"
    lassign [pulse_current 239 244] times current
    expect_near 0 [lindex [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] 0] 1e-21 "pulse just before the first window"
    lassign [pulse_current 396 400] times current
    expect_near 0 [lindex [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] 0] 1e-21 "pulse just after the first window"
    lassign [pulse_current 546 550] times current
    expect_near 15e-15 [lindex [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] 1] 1e-18 "pulse just inside the second window"
    lassign [pulse_current 696 700] times current
    expect_near 0 [lindex [latch::clock_energy $times $current 3.0 {250e-12 550e-12}] 1] 1e-21 "pulse just after the second window"
}

# a flip-flop's entry as char::run hands it to the Liberty writer, with made-up figures: each
# delay table entry is its index in ps, and setup and hold are unequal in both orders
proc flop_entry {} {
    set cell [char::storage [storage_interface flop]]
    dict set cell area 2903.0400
    dict set cell static {high 12.9e-3 low 12.8e-3 vbias_capacitance 26e-15}
    dict set cell capacitance {D {9.1e-15 9.5e-15} D_N {9.0e-15 8.9e-15} CK {10.6e-15 10.5e-15} CK_N {10.5e-15 10.6e-15}}
    set values {}
    for {set index 1} {$index <= 9} {incr index} {
        lappend values [expr {$index * 1e-12}]
    }
    set timing [dict create]
    foreach pin {Q Q_N} {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set timing [list CK $pin rising_edge] $kind $values
        }
        foreach kind {rise_power fall_power} {
            dict set timing [list CK $pin rising_edge] $kind [lrepeat 9 [expr {$pin eq "Q" ? 3e-15 : 0.0}]]
        }
    }
    dict set cell timing $timing
    dict set cell constraints D rising [dict create "setup rise" {2e-12 0 0 0} "setup fall" {3e-12 0 0 0} \
        "hold rise" {1.5e-12 0 0 0} "hold fall" {1e-12 0 0 0}]
    return $cell
}

proc flop_lib {name} {
    global root
    set path [file join $root build tests $name.lib]
    file mkdir [file dirname $path]
    liberty::write $path {name tt vdd 3.0 temp 27} [list [flop_entry]] $char::slews $char::loads
    return $path
}

test char_flop_liberty {
    set text [read_text [flop_lib char_flop]]
    foreach line {
        {        ff (IQ, IQN) { clocked_on : "CK"; next_state : "D"; }}
        {        leakage_power () { value : 1.29e+07; when : "D&!D_N&!CK&CK_N"; }}
        {        leakage_power () { value : 1.28e+07; when : "!D&D_N&!CK&CK_N"; }}
        {                timing_type : setup_rising;}
        {                timing_type : hold_rising;}
        {            function : "IQ";}
        {            function : "IQN";}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the Liberty has no line '[string trim $line]'"
        }
    }
    if {[regexp -all {clock : true;} $text] != 1 || ![regexp {pin \(CK\) \{[^\}]*clock : true;} $text]} {
        error "the Liberty does not mark CK alone as the clock"
    }
    if {[regexp -all {timing_type : rising_edge;} $text] != 2 || [regexp -all {related_pin : "CK";\n                rise_power} $text] != 2} {
        error "the Liberty does not give both outputs an edge and an energy from CK"
    }
    if {[regexp {latch \(|combinational} $text]} {
        error "the Liberty gives the flip-flop a latch or a combinational arc"
    }
}

test char_flop_liberty_reads_in_opensta_and_yosys {
    global root
    set path [flop_lib char_flop_tools]
    set script [file join $root build tests char_flop_tools.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path"
    close $handle
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "OpenSTA: $log"
    }
    set log [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "Yosys: $log"
    }
}

test char_flop_verilog {
    set lib [flop_lib char_flop_verilog]
    set text [verilog::module gsk_test_flop [dict get [verilog::read_lib $lib] gsk_test_flop] char_flop_verilog.lib]
    foreach line {
        {    initial}
        {        state = 1'b0;}
        {    always @(posedge CK)}
        {        state <= D;}
        {    assign Q = state;}
        {    assign Q_N = ~state;}
        {        (posedge CK => (Q +: D)) = (1.000, 1.000);}
        {        (posedge CK => (Q_N -: D)) = (1.000, 1.000);}
        {        $setuphold(posedge CK, D, 3.000, 1.500);}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the model has no line '[string trim $line]'"
        }
    }
}

# the model of char_flop_verilog under Icarus Verilog: Q low and Q_N high from the start,
# and D taken at the rising edge of CK only
test char_flop_verilog_powers_up_at_0 {
    global root
    set lib [flop_lib char_flop_sim]
    set folder [file join $root build tests char_flop_sim]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder gsk_test_flop.v] w]
    puts $handle [verilog::module gsk_test_flop [dict get [verilog::read_lib $lib] gsk_test_flop] char_flop_sim.lib]
    close $handle
    set handle [open [file join $folder bench.v] w]
    puts $handle [join {
        "`timescale 1ps/1fs"
        "module bench;"
        "    reg d = 1'b1, ck = 1'b0;"
        "    wire q, q_n;"
        "    gsk_test_flop dut (.D(d), .D_N(~d), .CK(ck), .CK_N(~ck), .Q(q), .Q_N(q_n));"
        "    initial begin"
        "        #50 $display(\"start %b %b\", q, q_n);"
        "        #50 ck = 1'b1;"
        "        #50 $display(\"rise %b %b\", q, q_n);"
        "        d = 1'b0;"
        "        #50 ck = 1'b0;"
        "        #50 $display(\"fall %b %b\", q, q_n);"
        "        $finish;"
        "    end"
        "endmodule"
    } \n]
    close $handle
    exec iverilog -o [file join $folder bench.vvp] [file join $folder bench.v] [file join $folder gsk_test_flop.v] 2>@1
    set log [exec vvp -n [file join $folder bench.vvp] 2>@1]
    set lines [regexp -all -inline -line {^(?:start|rise|fall) .*$} $log]
    expect_equal {{start 0 1} {rise 1 0} {fall 1 0}} $lines "the model's outputs"
}

test char_verilog_garbled_ff_fails {
    set path [flop_lib char_flop_garbled]
    set text [string map {{ next_state : "D";} {}} [read_text $path]]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    expect_error "*the line 'ff (IQ, IQN) \{ clocked_on : \"CK\"; \}' of gsk_test_flop can't be read*" {verilog::read_lib $path}
}

test char_verilog_flop_without_ff_fails {
    set path [flop_lib char_flop_without_ff]
    set text [regsub {\n *ff \([^\n]*} [read_text $path] {}]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set info [dict get [verilog::read_lib $path] gsk_test_flop]
    expect_error "*Q gives IQ, and x.lib has no pin, latch or ff of IQ*" {verilog::module gsk_test_flop $info x.lib}
    dict set info pins Q function D
    expect_error "*has an edge to Q, whose function 'D' is no state*" {verilog::module gsk_test_flop $info x.lib}
}

test char_verilog_constraint_without_storage_fails {
    set info [dict create pins {A {direction input} Y {direction output function A}} \
        storage {} arcs {{A Y combinational} {cell_rise 0.001 cell_fall 0.001}} \
        constraints {{CK A} {setup_rising {rise_constraint 0.001 fall_constraint 0.001}}}]
    expect_error "*constrains A, but has no latch or ff*" {verilog::module gsk_test_buf $info x.lib}
}

test char_verilog_tailed_cell_declares_vbias {
    set info [dict create pins {A {direction input} Y {direction output function A} VBIAS {direction input}} \
        storage {} arcs {{A Y combinational} {cell_rise 0.002 cell_fall 0.003}} constraints {}]
    set text [verilog::module gsk_test_buf $info x.lib]
    foreach line {
        {module gsk_test_buf (A, Y, VBIAS);}
        {    input VBIAS;}
        {    buf (Y, A);}
        {        (A => Y) = (2.000, 3.000);}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the model has no line '[string trim $line]'"
        }
    }
}

test char_verilog_cell_without_function_has_ports_alone {
    set info [dict create pins {A {direction input} A_N {direction input} VBIAS {direction inout}} \
        storage {} arcs {} constraints {}]
    expect_equal [join {
        "// generated by char/verilog.tcl from x.lib"
        "`timescale 1ps/1fs"
        "module gsk_test_term (A, A_N, VBIAS);"
        "    input A;"
        "    input A_N;"
        "    inout VBIAS;"
        "endmodule"
    } \n] [verilog::module gsk_test_term $info x.lib] "the model"
    set info [dict create pins {VBIAS {direction output}} storage {} arcs {} constraints {}]
    expect_equal "module gsk_test_bias (VBIAS);\n    output VBIAS;\nendmodule" \
        [join [lrange [split [verilog::module gsk_test_bias $info x.lib] \n] 2 end] \n] "the model"
}

test char_verilog_pin_without_direction_fails {
    set info [dict create pins {A {direction input} VBIAS {direction ""}} storage {} arcs {} constraints {}]
    expect_error "*gsk_test_term: x.lib gives VBIAS the direction ''" {verilog::module gsk_test_term $info x.lib}
    dict set info pins VBIAS direction internal
    expect_error "*gives VBIAS the direction 'internal'" {verilog::module gsk_test_term $info x.lib}
}

test char_verilog_flop_without_constraint_fails {
    set info [dict get [verilog::read_lib [flop_lib char_flop_constraints]] gsk_test_flop]
    set hold [dict get $info constraints "CK D" hold_rising]
    dict set info constraints "CK D" hold_falling $hold
    dict unset info constraints "CK D" hold_rising
    expect_error "*has no hold_rising of D*" {verilog::module gsk_test_flop $info x.lib}
    dict set info constraints {}
    expect_error "*has no setup or hold of D*" {verilog::module gsk_test_flop $info x.lib}
}

# the level at time of a piecewise linear wave of time and level pairs
proc pwl_level {time points} {
    set level [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
        set level $v1
    }
    return $level
}

# The wave file of a clock deck: CK rises over 250 ps to 260 ps and 550 ps to 560 ps, Q rises
# over 262 ps to 272 ps and falls over 565 ps to 575 ps, Q_N does the opposite, and the supply
# draws 1 mA more from 300 ps to 302 ps and from 600 ps to 603 ps.
proc clock_wave_file {path} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    for {set step 0} {$step <= 1500} {incr step} {
        set time [expr {$step * 0.5}]
        set ck [pwl_level $time {0 2.7 250 2.7 260 3.0 400 3.0 410 2.7 550 2.7 560 3.0}]
        set q [pwl_level $time {0 2.7 262 2.7 272 3.0 565 3.0 575 2.7}]
        set q_n [expr {5.7 - $q}]
        set current [expr {($time >= 300 && $time <= 302) || ($time >= 600 && $time <= 603) ? -2e-3 : -1e-3}]
        puts $handle [format "%.6e %.6f %.6f %.6f %.6e" [expr {$time * 1e-12}] $ck $q $q_n $current]
    }
    close $handle
}

test char_clock_measure_of_a_flop {
    global root
    set out [file join $root build tests char_clock_measure]
    set cell [char::storage [storage_interface flop]]
    set corner {name tt vdd 3.0}
    clock_wave_file [file join [char::folder $out $corner $cell clock_test] wave.txt]
    set result [latch::clock_measure $out $corner $cell clock_test]
    expect_near 12e-12 [dict get $result "Q rising_edge cell_rise"] 0.01e-12 "Q's delay after the first edge"
    expect_near 15e-12 [dict get $result "Q rising_edge cell_fall"] 0.01e-12 "Q's delay after the second edge"
    expect_near 15e-12 [dict get $result "Q_N rising_edge cell_rise"] 0.01e-12 "Q_N's delay after the second edge"
    expect_near 6e-12 [dict get $result "Q rising_edge rise_transition"] 0.01e-12 "Q's rising slew"

    # half a sample of ramp at each end of a pulse adds 0.5 ps
    expect_near 7.5e-15 [dict get $result "Q rise_power"] 1e-19 "energy of the first edge"
    expect_near 10.5e-15 [dict get $result "Q fall_power"] 1e-19 "energy of the second edge"
    expect_equal 0.0 [dict get $result "Q_N rise_power"] "complement's rising energy"
    expect_equal 0.0 [dict get $result "Q_N fall_power"] "complement's falling energy"
}

test char_clock_tables_give_energy_where_no_data_arc {
    global root
    set out [file join $root build tests char_clock_tables]
    set corner {name tt vdd 3.0}
    set tables [dict create]
    foreach kind {flop latch} {
        set cell [char::storage [storage_interface $kind]]
        foreach slew $char::slews {
            foreach load $char::loads {
                clock_wave_file [file join [char::folder $out $corner $cell [latch::clock_job $slew $load]] wave.txt]
            }
        }
        dict set tables $kind [char::clock_tables $out $corner $cell]
    }
    set flop [dict get $tables flop]
    set latch [dict get $tables latch]
    expect_equal [lrepeat 9 7.5e-15] [lmap value [dict get $flop {CK Q rising_edge} rise_power] {format %.2g $value}] "flip-flop's energy"
    expect_equal {{CK Q rising_edge} {CK Q_N rising_edge}} [dict keys $flop] "flip-flop's arcs"
    if {[dict exists $latch {CK Q rising_edge} rise_power]} {
        error "the latch's arcs from CK carry the energy of its arcs from D"
    }
    expect_equal 9 [llength [dict get $latch {CK Q rising_edge} cell_rise]] "latch's delays"
}

test char_power_up_of_each_cell {
    expect_equal 0 [char::power_up [char::storage [storage_interface flop]]] "flip-flop"
    expect_equal "" [char::power_up [char::storage [storage_interface latch]]] "latch"
    expect_equal "" [char::power_up {name gsk_test_buf pairs {{A A_N}}}] "buffer"
}

# the hold trial of a new high level moves D low after the clock, which Liberty calls a fall
test char_constraint_names_the_edge_of_d {
    expect_equal rise [latch::data_edge setup 1] "setup of a high level"
    expect_equal fall [latch::data_edge setup 0] "setup of a low level"
    expect_equal fall [latch::data_edge hold 1] "hold of a high level"
    expect_equal rise [latch::data_edge hold 0] "hold of a low level"
    lassign [latch::trial_waves rising hold 1 10e-12 10e-12 2e-12 0] data
    expect_equal 1 [lindex $data 1] "D starts at the new high level in a hold trial"
}

# the interface of a retimed mux as params::interface gives it, without a parameter set
proc serialiser_interface {{serialiser {first A1 second A0 clock CK}}} {
    set ports {
        A0 {direction input} A0_N {direction input} A1 {direction input} A1_N {direction input}
        CK {direction input} CK_N {direction input} Y {direction output} Y_N {direction output}
        VBIAS {direction input} VCC {direction inout} VEE {direction inout}
    }
    set start {Y 0 Y_N 1}
    foreach net {a1m a1s a0m a0s a0l} {
        lappend start $net 0 ${net}_n 1
    }
    return [dict create name gsk_test_serialiser ports $ports pairs {{A0 A0_N} {A1 A1_N} {CK CK_N}} \
        functions {} serialiser $serialiser start $start]
}

test char_serialiser_storage {
    set cell [char::storage [serialiser_interface]]
    expect_equal {data {A0 A1} clock CK capture rising power_up 0 checks {{A0 rising 2 Y} {A1 rising 1 Y}}} [dict get $cell storage] "storage"
    expect_equal [list {ff {IQ1 IQN1} {clocked_on CK next_state A1}} {ff {IQ0 IQN0} {clocked_on CK next_state A0}} \
        {latch {IL ILN} {enable !CK data_in IQ0}}] [dict get $cell liberty_storage] "Liberty's state"
    expect_equal {Y (CK&IL)|(!CK&IQ1) Y_N (CK&ILN)|(!CK&IQN1)} [dict get $cell liberty_functions] "Liberty's functions"
    expect_equal {Y A1 Y_N !A1} [dict get $cell functions] "the outputs' sense"
    expect_equal {} [char::arc_plan $cell] "arcs from the data"
    expect_equal {high {1 1 0} low {0 0 0}} [dict get $cell leakage] "leakage states with CK low"
}

test char_serialiser_of_other_pins_fails {
    expect_error "*stores A0 on CK, but its pairs are A0, A1, CK*" {char::storage [serialiser_interface {first A2 second A0 clock CK}]}
    expect_error "*stores A0 and A1 on CLK, but its pairs are A0, A1, CK*" {char::storage [serialiser_interface {first A1 second A0 clock CLK}]}
    expect_error "*serialiser names no second*" {char::storage [serialiser_interface {first A1 clock CK}]}
    set info [serialiser_interface]
    dict unset info start
    expect_error "*has no start*" {char::storage $info}
}

# The Liberty state of the serialiser stepped through a pattern as Liberty reads its groups: at
# a clock edge every flip-flop takes its next_state as it stood before the edge, then every
# latch whose enable holds takes its data_in. Y must carry A1 and then A0 in each period
# counted from a falling edge of CK, where A1 and A0 are taken at the rising edge.
test char_serialiser_function_follows_its_sequence {
    set cell [char::storage [serialiser_interface]]
    set functions [dict get $cell liberty_functions]
    set states {IQ1 0 IQN1 1 IQ0 0 IQN0 1 IL 0 ILN 1}
    set pattern {{1 0} {0 1} {1 1} {0 0} {1 0} {1 1} {0 1} {0 0}}
    set shown {}
    set wanted {}
    set taken {}
    foreach inputs $pattern {
        lassign $inputs a1 a0
        foreach ck {1 0} {
            set levels [dict merge $states [dict create A1 $a1 A0 $a0 CK $ck]]
            set next $states
            foreach group [dict get $cell liberty_storage] {
                lassign $group kind names controls
                lassign $names true complement
                if {$kind eq "ff" && $ck} {
                    set value [char::evaluate [dict get $controls next_state] $levels]
                } elseif {$kind eq "latch"} {
                    continue
                } else {
                    set value [dict get $states $true]
                }
                dict set next $true $value
                dict set next $complement [expr {!$value}]
            }
            set levels [dict merge $next [dict create A1 $a1 A0 $a0 CK $ck]]
            foreach group [dict get $cell liberty_storage] {
                lassign $group kind names controls
                lassign $names true complement
                if {$kind eq "latch" && [char::evaluate [dict get $controls enable] $levels]} {
                    set value [char::evaluate [dict get $controls data_in] $levels]
                    dict set next $true $value
                    dict set next $complement [expr {!$value}]
                }
            }
            set states $next
            set levels [dict merge $states [dict create A1 $a1 A0 $a0 CK $ck]]
            lappend shown [list [char::evaluate [dict get $functions Y] $levels] [char::evaluate [dict get $functions Y_N] $levels]]
            if {$ck} {
                lappend taken $inputs
                set before [lindex $taken end-1]
                set y [expr {[llength $taken] > 1 ? [lindex $before 1] : 0}]
            } else {
                set y [lindex $taken end 0]
            }
            lappend wanted [list $y [expr {!$y}]]
        }
    }
    expect_equal $wanted $shown "Y and Y_N after each edge"
}

# the serialiser's entry as char::run hands it to the Liberty writer, with made-up figures:
# each delay entry of the rising edge is its index in ps and of the falling edge twice that,
# and each input's setup and hold are unequal in both orders
proc serialiser_entry {} {
    set cell [char::storage [serialiser_interface]]
    dict set cell area 8709.1200
    dict set cell static {high 38.7e-3 low 38.6e-3 vbias_capacitance 80e-15}
    dict set cell capacitance {A0 {9.1e-15 9.5e-15} A0_N {9.0e-15 8.9e-15} A1 {9.2e-15 9.4e-15} \
        A1_N {9.3e-15 9.0e-15} CK {40.6e-15 40.5e-15} CK_N {40.5e-15 40.6e-15}}
    set timing [dict create]
    foreach pin {Y Y_N} {
        foreach type {rising_edge falling_edge} scale {1 2} {
            set values {}
            for {set index 1} {$index <= 9} {incr index} {
                lappend values [expr {$scale * $index * 1e-12}]
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                dict set timing [list CK $pin $type] $kind $values
            }
        }
        foreach kind {rise_power fall_power} {
            dict set timing [list CK $pin rising_edge] $kind [lrepeat 9 [expr {$pin eq "Y" ? 3e-15 : 0.0}]]
        }
    }
    dict set cell timing $timing
    dict set cell constraints A0 rising [dict create "setup rise" {2e-12 0 0 0} "setup fall" {3e-12 0 0 0} \
        "hold rise" {1.5e-12 0 0 0} "hold fall" {1e-12 0 0 0}]
    dict set cell constraints A1 rising [dict create "setup rise" {4e-12 0 0 0} "setup fall" {3.5e-12 0 0 0} \
        "hold rise" {0.5e-12 0 0 0} "hold fall" {2.5e-12 0 0 0}]
    return $cell
}

proc serialiser_lib {name} {
    global root
    set path [file join $root build tests $name.lib]
    file mkdir [file dirname $path]
    liberty::write $path {name tt vdd 3.0 temp 27} [list [serialiser_entry]] $char::slews $char::loads
    return $path
}

test char_serialiser_liberty {
    set text [read_text [serialiser_lib char_serialiser]]
    foreach line {
        {        ff (IQ1, IQN1) { clocked_on : "CK"; next_state : "A1"; }}
        {        ff (IQ0, IQN0) { clocked_on : "CK"; next_state : "A0"; }}
        {        latch (IL, ILN) { enable : "!CK"; data_in : "IQ0"; }}
        {            function : "(CK&IL)|(!CK&IQ1)";}
        {            function : "(CK&ILN)|(!CK&IQN1)";}
        {        leakage_power () { value : 3.87e+07; when : "A0&!A0_N&A1&!A1_N&!CK&CK_N"; }}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the Liberty has no line '[string trim $line]'"
        }
    }
    foreach {pattern count what} {
        {timing_type : rising_edge;} 2 "arcs on the rising edge"
        {timing_type : falling_edge;} 2 "arcs on the falling edge"
        {timing_type : setup_rising;} 2 "setups"
        {timing_type : hold_rising;} 2 "holds"
        {internal_power \(\)} 2 "energy tables"
        {clock : true;} 1 "clocks"
    } {
        expect_equal $count [regexp -all $pattern $text] $what
    }
    if {[regexp {combinational|timing_sense} $text]} {
        error "the Liberty gives the serialiser a combinational arc"
    }
}

test char_serialiser_liberty_reads_in_opensta_and_yosys {
    global root
    set path [serialiser_lib char_serialiser_tools]
    set script [file join $root build tests char_serialiser_tools.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path"
    close $handle
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "OpenSTA: $log"
    }
    set log [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "Yosys: $log"
    }
}

test char_serialiser_verilog {
    set lib [serialiser_lib char_serialiser_verilog]
    set text [verilog::module gsk_test_serialiser [dict get [verilog::read_lib $lib] gsk_test_serialiser] char_serialiser_verilog.lib]
    foreach line {
        {    reg IQ1, IQ0, IL;}
        {        IL = 1'b0;}
        {    always @(posedge CK)}
        {        IQ1 <= A1;}
        {        IQ0 <= A0;}
        {        if (~CK)}
        {            IL = IQ0;}
        {    assign Y = (CK&IL)|(~CK&IQ1);}
        {    assign Y_N = (CK&~IL)|(~CK&~IQ1);}
        {        (posedge CK => (Y +: A0)) = (1.000, 1.000);}
        {        (negedge CK => (Y +: A1)) = (2.000, 2.000);}
        {        (posedge CK => (Y_N -: A0)) = (1.000, 1.000);}
        {        (negedge CK => (Y_N -: A1)) = (2.000, 2.000);}
        {        $setuphold(posedge CK, A0, 3.000, 1.500);}
        {        $setuphold(posedge CK, A1, 4.000, 2.500);}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the model has no line '[string trim $line]'"
        }
    }
}

test char_verilog_output_of_two_states_fails {
    set info [dict get [verilog::read_lib [serialiser_lib char_serialiser_two_states]] gsk_test_serialiser]
    dict set info pins Y function "IL|IQ1"
    expect_error "*after CK turns to 1, Y shows 2 states, not one*" {verilog::module gsk_test_serialiser $info x.lib}
    dict set info pins Y function "CK&IL"
    expect_error "*after CK turns to 0, Y shows 0 states, not one*" {verilog::module gsk_test_serialiser $info x.lib}
}

# Runs a serialiser's model under Icarus Verilog through 24 clock periods of a fixed random
# pattern and returns what it shows and what it must show: Y low from power-up, then after
# each falling edge of CK the A1 taken at the rising edge before, and after each rising edge
# the A0 taken one rising edge earlier.
proc serialiser_pattern {folder model cell} {
    file delete -force $folder
    file mkdir $folder
    expr {srand(27)}
    set steps [list "        #10 \$display(\"start %b %b\", y, y_n);"]
    set wanted [list {start 0 1}]
    set before 0
    for {set period 0} {$period < 24} {incr period} {
        set a1 [expr {int(rand() * 2)}]
        set a0 [expr {int(rand() * 2)}]
        lappend steps "        #15 a1 = 1'b$a1; a0 = 1'b$a0;" "        #25 ck = 1'b1;" \
            "        #40 \$display(\"high %b %b\", y, y_n);" "        #10 ck = 1'b0;" \
            "        #40 \$display(\"low %b %b\", y, y_n);" "        #10;"
        lappend wanted [list high $before [expr {!$before}]] [list low $a1 [expr {!$a1}]]
        set before $a0
    }
    set shown [pattern_bench $folder $model [list "    reg a0 = 1'b0, a1 = 1'b0, ck = 1'b0;" "    wire y, y_n;" \
        "    $cell dut (.A0(a0), .A0_N(~a0), .A1(a1), .A1_N(~a1), .CK(ck), .CK_N(~ck), .Y(y), .Y_N(y_n));"] $steps]
    return [list $shown $wanted]
}

# a Verilog bench of declarations and initial steps in folder, run in Icarus on the model;
# returns the lines that it displays as start, high or low
proc pattern_bench {folder model declarations steps} {
    set handle [open [file join $folder bench.v] w]
    puts $handle [join [list "`timescale 1ps/1fs" "module bench;" {*}$declarations \
        "    initial begin" {*}$steps "        \$finish;" "    end" "endmodule"] \n]
    close $handle
    exec iverilog -o [file join $folder bench.vvp] [file join $folder bench.v] $model 2>@1
    set log [exec vvp -n [file join $folder bench.vvp] 2>@1]
    return [regexp -all -inline -line {^(?:start|high|low) .*$} $log]
}

test char_serialiser_verilog_follows_a_pattern {
    global root
    set folder [file join $root build tests char_serialiser_sim]
    file mkdir $folder
    set lib [serialiser_lib char_serialiser_sim]
    set model [file join $folder gsk_test_serialiser.v]
    set handle [open $model w]
    puts $handle [verilog::module gsk_test_serialiser [dict get [verilog::read_lib $lib] gsk_test_serialiser] char_serialiser_sim.lib]
    close $handle
    lassign [serialiser_pattern [file join $folder run] $model gsk_test_serialiser] shown wanted
    expect_equal $wanted $shown "the model's outputs"
}

test char_committed_rmux2_verilog_follows_a_pattern {
    global root
    lassign [serialiser_pattern [file join $root build tests char_rmux2_sim] [file join $root verilog gsk_rmux2_1.v] gsk_rmux2_1] shown wanted
    expect_equal $wanted $shown "gsk_rmux2_1's outputs"
}

# The wave file of the serialiser's clock deck: CK turns over 10 ps from 250 ps, 400 ps and so on
# every 150 ps, and Y rises 8 ps after CK starts to fall at 400 ps, falls 11 ps after it starts to
# rise at 550 ps, rises 9 ps after 850 ps and falls 7 ps after 1000 ps, each over 10 ps. The
# supply draws 1 mA more for 2 ps at 420 ps, 4 ps at 570 ps, 6 ps at 870 ps and 8 ps at 1020 ps.
proc serialiser_wave_file {path {rows 2301}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    set clock {0 2.7}
    set level 2.7
    foreach time {250 400 550 700 850 1000} {
        set level [expr {$level == 2.7 ? 3.0 : 2.7}]
        lappend clock $time [expr {$level == 3.0 ? 2.7 : 3.0}] [expr {$time + 10}] $level
    }
    set y {0 2.7 408 2.7 418 3.0 561 3.0 571 2.7 859 2.7 869 3.0 1007 3.0 1017 2.7}
    for {set step 0} {$step < $rows} {incr step} {
        set time [expr {$step * 0.5}]
        set value [pwl_level $time $y]
        set extra 0
        foreach {start length} {420 2 570 4 870 6 1020 8} {
            if {$time >= $start && $time <= $start + $length} {
                set extra 1
            }
        }
        puts $handle [format "%.6e %.6f %.6f %.6f %.6e" [expr {$time * 1e-12}] [pwl_level $time $clock] \
            $value [expr {5.7 - $value}] [expr {$extra ? -2e-3 : -1e-3}]]
    }
    close $handle
}

test char_serialiser_clock_measure_takes_each_edge {
    global root
    set out [file join $root build tests char_serialiser_measure]
    set cell [char::storage [serialiser_interface]]
    set corner {name tt vdd 3.0}
    serialiser_wave_file [file join [char::folder $out $corner $cell clock_test] wave.txt]
    set result [latch::clock_measure $out $corner $cell clock_test]
    foreach {key delay} {
        {Y falling_edge cell_rise} 8e-12 {Y rising_edge cell_fall} 11e-12
        {Y rising_edge cell_rise} 9e-12 {Y falling_edge cell_fall} 7e-12
        {Y_N falling_edge cell_fall} 8e-12 {Y_N rising_edge cell_rise} 11e-12
        {Y_N rising_edge cell_fall} 9e-12 {Y_N falling_edge cell_rise} 7e-12
    } {
        expect_near $delay [dict get $result $key] 0.01e-12 $key
    }
    expect_near 6e-12 [dict get $result "Y falling_edge rise_transition"] 0.01e-12 "Y's rising slew"

    # Each energy is the mean of its two edges, 3 V times 1 mA over each pulse, where half a
    # sample of ramp at each end adds 0.5 ps: 7.5 fJ and 19.5 fJ for the rises, 13.5 fJ and
    # 25.5 fJ for the falls.
    expect_near 13.5e-15 [dict get $result "Y rise_power"] 1e-19 "energy of Y's rises"
    expect_near 19.5e-15 [dict get $result "Y fall_power"] 1e-19 "energy of Y's falls"
    expect_equal 0.0 [dict get $result "Y_N rise_power"] "complement's energy"
}

test char_serialiser_clock_measure_of_missing_or_garbled_wave_fails {
    global root
    set out [file join $root build tests char_serialiser_broken]
    set cell [char::storage [serialiser_interface]]
    set corner {name tt vdd 3.0}
    set path [file join [char::folder $out $corner $cell clock_test] wave.txt]
    file delete -force [file dirname $path]
    expect_error "*ngspice wrote no*wave.txt*" {latch::clock_measure $out $corner $cell clock_test}

    # a row that lost its supply current
    serialiser_wave_file $path
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines 900 [lrange [lindex $lines 900] 0 end-1]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    expect_error "*a row of 4 columns, expected 5*" {latch::clock_measure $out $corner $cell clock_test}

    # a run cut off before CK falls the second time
    serialiser_wave_file $path 1900
    expect_error "*never crosses*" {latch::clock_measure $out $corner $cell clock_test}
}

test char_serialiser_trial_judges_after_the_later_edges {
    set cell [char::storage [dict replace [serialiser_interface] name gsk_rmux2_1]]
    set corner {name tt process tt hbt typ res typ cap typ vdd 3.0 temp 27}
    set deck [join [latch::trial_deck $cell $corner rising setup 1 5e-12 5e-12 {A1 2e-12 A0 3e-12}] \n]

    # CK rises at 150 ps, falls at 300 ps and rises again at 450 ps, each through its middle
    set clock {VCK ck 0 PWL(0 2.7 1.45833e-10 2.7 1.54167e-10 3 2.95833e-10 3 3.04167e-10 2.7 4.45833e-10 2.7 4.54167e-10 3)}
    expect_equal 1 [regexp -lineanchor "^[string map {( \\( ) \\)} $clock]\$" $deck] "the clock"
    expect_equal 1 [regexp {VA1 a1 0 PWL\(0 2.7 1.43833e-10 2.7 1.52167e-10 3\)} $deck] "A1 rising 2 ps before the edge"
    expect_equal 1 [regexp {VA0 a0 0 PWL\(0 2.7 1.42833e-10 2.7 1.51167e-10 3\)} $deck] "A0 rising 3 ps before the edge"

    # A1 shows while CK is low, until CK starts to rise again, and A0 150 ps after CK rises again
    expect_equal 1 [regexp {\nlet difference_y = v\(y\) - v\(y_n\)\n} $deck] "Y against Y_N"
    expect_equal 1 [regexp {\nmeas tran held_a1 find difference_y at=4.45833e-10\n} $deck] "A1's verdict"
    expect_equal 1 [regexp {\nmeas tran held_a0 find difference_y at=6e-10\n} $deck] "A0's verdict"
    expect_equal 1 [regexp {\ntran 0.2e-12 6e-10 0 1e-12\n} $deck] "the trial's end"
    expect_equal 1 [regexp {\.nodeset v\(y\)=2.7 v\(y_n\)=3.0 v\(xdut.a1m\)=2.7} $deck] "the old state"

    # an input without a gap holds the old level, and the clock turns only as far as A1 needs
    set deck [join [latch::trial_deck $cell $corner rising hold 0 5e-12 5e-12 {A1 2e-12}] \n]
    expect_equal 1 [regexp {VA0 a0 0 PWL\(0 3\)} $deck] "A0 in A1's trial"
    expect_equal 1 [regexp {VCK ck 0 PWL\(0 2.7 1.45833e-10 2.7 1.54167e-10 3 2.95833e-10 3 3.04167e-10 2.7\)} $deck] "A1's clock"
    expect_equal 1 [regexp {\nmeas tran held_a1 find difference_y at=4.5e-10\n} $deck] "A1's verdict at the end"
    expect_error "*gives no data input a gap*" {latch::trial_deck $cell $corner rising hold 0 5e-12 5e-12 {}}
    expect_error "*takes A1 on no falling edge of CK*" {latch::trial_deck $cell $corner falling hold 0 5e-12 5e-12 {A1 2e-12}}
}

# a trial's verdict is the sign of Y - Y_N at its end, taken just past zero either way
test char_trial_verdict_just_past_zero {
    global root
    set folder [file join $root build tests char_trial_verdict]
    file delete -force $folder
    file mkdir $folder
    foreach {held rising verdict} {1e-6 1 1 -1e-6 1 0 -1e-6 0 1 1e-6 0 0} {
        set handle [open [file join $folder trial.log] w]
        puts $handle "held_a1             =  $held"
        close $handle
        expect_equal $verdict [latch::trial_passed $folder A1 $rising] "held $held for a new level of $rising"
    }
    file delete [file join $folder trial.log]
    expect_error "*no log*" {latch::trial_passed $folder A1 1}
}

test char_start_of_a_net_not_in_the_netlist_fails {
    set cell [char::storage [serialiser_interface]]
    expect_error "*start names a0l, which is no net of*" {char::check_start $cell [case_path char_start_netlist.spice]}
    dict set cell start {Y 0 Y_N 1 a1s 0 a0s_n 1}
    char::check_start $cell [case_path char_start_netlist.spice]
}

# Each delay of gsk_rmux2_1 from an edge of CK to Y in the committed Liberty against a deck
# written apart from the characteriser. The two delays of each edge differ by about 20 %, so
# that a swapped edge or direction falls outside the band.
test char_rmux2_delays_match_second_deck {
    global root
    set text [second_deck gsk_rmux2_1 char_second_rmux2_delay.sp char_second_rmux2]
    set lib [file join $root lib goskein_tt.lib]
    set wrong {}
    foreach {name type kind} {
        second_falling_rise falling_edge cell_rise second_rising_fall rising_edge cell_fall
        second_rising_rise rising_edge cell_rise second_falling_fall falling_edge cell_fall
    } {
        if {![regexp "$name\\s*=\\s*(\\S+)" $text -> second] || ![string is double -strict $second]} {
            error "the second deck printed no $name"
        }
        set table [liberty_edge_entry $lib gsk_rmux2_1 Y $type $kind 0 1]
        set ratio [expr {$table / ($second * 1e9)}]
        if {$ratio < 0.9 || $ratio > 1.1} {
            lappend wrong "$type $kind [format %.3f [expr {$table * 1000}]] ps against [format %.3f [expr {$second * 1e12}]] ps"
        }
    }
    if {[llength $wrong]} {
        error "Liberty against the second deck: [join $wrong {, }]"
    }
}

# the interface of a demux as params::interface gives it, without a parameter set
proc deserialiser_interface {{deserialiser {data D clock CK rising Y0 falling Y1}}} {
    set ports {
        D {direction input} D_N {direction input} CK {direction input} CK_N {direction input}
        Y0 {direction output} Y0_N {direction output} Y1 {direction output} Y1_N {direction output}
        VBIAS {direction input} VCC {direction inout} VEE {direction inout}
    }
    set start {Y0 0 Y0_N 1 Y1 0 Y1_N 1}
    foreach net {y0m y1f y1s} {
        lappend start $net 0 ${net}_n 1
    }
    return [dict create name gsk_test_deserialiser ports $ports pairs {{D D_N} {CK CK_N}} \
        functions {} deserialiser $deserialiser start $start]
}

test char_deserialiser_storage {
    set cell [char::storage [deserialiser_interface]]
    expect_equal {data D clock CK capture rising power_up 0 checks {{D rising 0 Y0} {D falling 1 Y1}}} \
        [dict get $cell storage] "storage"
    expect_equal [list {ff {IQ0 IQN0} {clocked_on CK next_state D}} {ff {IQF IQNF} {clocked_on !CK next_state D}} \
        {ff {IQ1 IQN1} {clocked_on CK next_state IQF}}] [dict get $cell liberty_storage] "Liberty's state"
    expect_equal {Y0 IQ0 Y0_N IQN0 Y1 IQ1 Y1_N IQN1} [dict get $cell liberty_functions] "Liberty's functions"
    expect_equal {Y0 D Y0_N !D Y1 D Y1_N !D} [dict get $cell functions] "the outputs' sense"
    expect_equal {} [char::arc_plan $cell] "arcs from the data"
    expect_equal {high {1 0} low {0 0}} [dict get $cell leakage] "leakage states with CK low"
    expect_equal {D rising 0 Y0} [latch::check $cell D rising] "check on the rising edge"
    expect_equal {D falling 1 Y1} [latch::check $cell D falling] "check on the falling edge"
    expect_error "*takes D_N on no rising edge of CK*" {latch::check $cell D_N rising}
}

test char_deserialiser_of_other_pins_fails {
    expect_error "*stores E on CK, but its pairs are D, CK*" {char::storage [deserialiser_interface {data E clock CK rising Y0 falling Y1}]}
    expect_error "*stores D on CLK, but its pairs are D, CK*" {char::storage [deserialiser_interface {data D clock CLK rising Y0 falling Y1}]}
    expect_error "*deserialiser names no falling*" {char::storage [deserialiser_interface {data D clock CK rising Y0}]}
    expect_error "*outputs are Y0, Y0_N, Y1, Y1_N, not Y1 and Y0 each followed by its complement*" \
        {char::storage [deserialiser_interface {data D clock CK rising Y1 falling Y0}]}
    set info [deserialiser_interface]
    dict unset info ports Y1_N
    expect_error "*has 3 outputs, not 4*" {char::storage $info}
    set info [deserialiser_interface]
    dict unset info start
    expect_error "*has no start*" {char::storage $info}
}

# The Liberty state of the demux stepped through a pattern as Liberty reads its groups: where
# an edge turns a flip-flop's clocked_on true, the flip-flop takes its next_state as it stood
# before the edge. Y0 must show D taken at each rising edge of CK, and Y1 D taken at the falling
# edge before it, both changing only as CK rises.
test char_deserialiser_function_follows_its_sequence {
    set cell [char::storage [deserialiser_interface]]
    set functions [dict get $cell liberty_functions]
    set states {IQ0 0 IQN0 1 IQF 0 IQNF 1 IQ1 0 IQN1 1}
    set pattern {{1 0} {0 1} {1 1} {0 0} {1 0} {1 1} {0 1} {0 0}}
    set clock 0
    set y0 0
    set y1 0
    set taken 0
    set shown {}
    set wanted {}
    foreach inputs $pattern {
        foreach d $inputs ck {1 0} {
            set before [dict merge $states [dict create D $d CK $clock]]
            set after [dict merge $states [dict create D $d CK $ck]]
            set next $states
            foreach group [dict get $cell liberty_storage] {
                lassign $group kind names controls
                lassign $names true complement
                set clocked_on [dict get $controls clocked_on]
                if {![char::evaluate $clocked_on $before] && [char::evaluate $clocked_on $after]} {
                    set value [char::evaluate [dict get $controls next_state] $before]
                    dict set next $true $value
                    dict set next $complement [expr {!$value}]
                }
            }
            set states $next
            set clock $ck
            set levels [dict merge $states [dict create D $d CK $ck]]
            lappend shown [lmap pin {Y0 Y0_N Y1 Y1_N} {char::evaluate [dict get $functions $pin] $levels}]
            if {$ck} {
                set y0 $d
                set y1 $taken
            } else {
                set taken $d
            }
            lappend wanted [list $y0 [expr {!$y0}] $y1 [expr {!$y1}]]
        }
    }
    expect_equal $wanted $shown "Y0, Y0_N, Y1 and Y1_N after each edge"
}

# the demux's entry as char::run hands it to the Liberty writer, with made-up figures: each
# delay entry to Y0 is its index in ps and to Y1 twice that, and the setup and hold of each
# edge are unequal in both orders
proc deserialiser_entry {} {
    set cell [char::storage [deserialiser_interface]]
    dict set cell area 7257.6000
    dict set cell static {high 32.2e-3 low 32.1e-3 vbias_capacitance 70e-15}
    dict set cell capacitance {D {18.1e-15 18.5e-15} D_N {18.0e-15 17.9e-15} CK {50.6e-15 50.5e-15} CK_N {50.5e-15 50.6e-15}}
    set timing [dict create]
    foreach pin {Y0 Y0_N Y1 Y1_N} scale {1 1 2 2} {
        set values {}
        for {set index 1} {$index <= 9} {incr index} {
            lappend values [expr {$scale * $index * 1e-12}]
        }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set timing [list CK $pin rising_edge] $kind $values
        }
        foreach kind {rise_power fall_power} {
            dict set timing [list CK $pin rising_edge] $kind [lrepeat 9 [expr {$pin eq "Y0" ? 3e-15 : 0.0}]]
        }
    }
    dict set cell timing $timing
    dict set cell constraints D rising [dict create "setup rise" {2e-12 0 0 0} "setup fall" {3e-12 0 0 0} \
        "hold rise" {1.5e-12 0 0 0} "hold fall" {1e-12 0 0 0}]
    dict set cell constraints D falling [dict create "setup rise" {4e-12 0 0 0} "setup fall" {3.5e-12 0 0 0} \
        "hold rise" {0.5e-12 0 0 0} "hold fall" {2.5e-12 0 0 0}]
    return $cell
}

proc deserialiser_lib {name} {
    global root
    set path [file join $root build tests $name.lib]
    file mkdir [file dirname $path]
    liberty::write $path {name tt vdd 3.0 temp 27} [list [deserialiser_entry]] $char::slews $char::loads
    return $path
}

test char_deserialiser_liberty {
    set path [deserialiser_lib char_deserialiser]
    set text [read_text $path]
    foreach line {
        {        ff (IQ0, IQN0) { clocked_on : "CK"; next_state : "D"; }}
        {        ff (IQF, IQNF) { clocked_on : "!CK"; next_state : "D"; }}
        {        ff (IQ1, IQN1) { clocked_on : "CK"; next_state : "IQF"; }}
        {            function : "IQ0";}
        {            function : "IQN0";}
        {            function : "IQ1";}
        {            function : "IQN1";}
        {        leakage_power () { value : 3.22e+07; when : "D&!D_N&!CK&CK_N"; }}
        {        leakage_power () { value : 3.21e+07; when : "!D&D_N&!CK&CK_N"; }}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the Liberty has no line '[string trim $line]'"
        }
    }
    foreach {pattern count what} {
        {timing_type : rising_edge;} 4 "arcs on the rising edge"
        {timing_type : falling_edge;} 0 "arcs on the falling edge"
        {timing_type : setup_rising;} 1 "setups against the rising edge"
        {timing_type : hold_rising;} 1 "holds against the rising edge"
        {timing_type : setup_falling;} 1 "setups against the falling edge"
        {timing_type : hold_falling;} 1 "holds against the falling edge"
        {internal_power \(\)} 4 "energy tables"
        {clock : true;} 1 "clocks"
    } {
        expect_equal $count [regexp -all $pattern $text] $what
    }
    if {[regexp {combinational|timing_sense|latch \(} $text]} {
        error "the Liberty gives the demux a combinational arc or a latch"
    }
    foreach {type kind value} {
        setup_rising rise_constraint 0.002 setup_rising fall_constraint 0.003
        hold_rising rise_constraint 0.0015 hold_rising fall_constraint 0.001
        setup_falling rise_constraint 0.004 setup_falling fall_constraint 0.0035
        hold_falling rise_constraint 0.0005 hold_falling fall_constraint 0.0025
    } {
        expect_equal $value [liberty_edge_entry $path gsk_test_deserialiser D $type $kind 0 0] "$type $kind"
    }
    expect_equal 0.002 [liberty_edge_entry $path gsk_test_deserialiser Y1 rising_edge cell_rise 0 0] "Y1's delay"
}

test char_deserialiser_liberty_reads_in_opensta_and_yosys {
    global root
    set path [deserialiser_lib char_deserialiser_tools]
    set script [file join $root build tests char_deserialiser_tools.tcl]
    set handle [open $script w]
    puts $handle "read_liberty $path"
    close $handle
    set log [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "OpenSTA: $log"
    }
    set log [exec yosys -q -p "read_liberty -lib $path" 2>@1]
    if {[regexp -nocase {warning|error} $log]} {
        error "Yosys: $log"
    }
}

test char_deserialiser_verilog {
    set lib [deserialiser_lib char_deserialiser_verilog]
    set text [verilog::module gsk_test_deserialiser [dict get [verilog::read_lib $lib] gsk_test_deserialiser] char_deserialiser_verilog.lib]
    foreach line {
        {    reg IQ0, IQF, IQ1;}
        {        IQF = 1'b0;}
        {    always @(posedge CK)}
        {        IQ0 <= D;}
        {    always @(negedge CK)}
        {        IQF <= D;}
        {        IQ1 <= IQF;}
        {    assign Y0 = IQ0;}
        {    assign Y0_N = ~IQ0;}
        {    assign Y1 = IQ1;}
        {    assign Y1_N = ~IQ1;}
        {        (posedge CK => (Y0 +: D)) = (1.000, 1.000);}
        {        (posedge CK => (Y0_N -: D)) = (1.000, 1.000);}
        {        (posedge CK => (Y1 +: D)) = (2.000, 2.000);}
        {        (posedge CK => (Y1_N -: D)) = (2.000, 2.000);}
        {        $setuphold(posedge CK, D, 3.000, 1.500);}
        {        $setuphold(negedge CK, D, 4.000, 2.500);}
    } {
        if {[string first "$line\n" $text] < 0} {
            error "the model has no line '[string trim $line]'"
        }
    }
}

test char_verilog_constraint_of_neither_setup_nor_hold_fails {
    set info [dict get [verilog::read_lib [deserialiser_lib char_deserialiser_recovery]] gsk_test_deserialiser]
    dict set info constraints "CK D" [dict create recovery_rising {rise_constraint 0.001 fall_constraint 0.001}]
    expect_error "*constrains D by recovery_rising, neither a setup nor a hold*" {verilog::module gsk_test_deserialiser $info x.lib}
    set info [dict get [verilog::read_lib [deserialiser_lib char_deserialiser_half]] gsk_test_deserialiser]
    dict unset info constraints "CK D" hold_falling
    expect_error "*has no hold_falling of D*" {verilog::module gsk_test_deserialiser $info x.lib}
}

# Runs a demux's model under Icarus Verilog through 24 clock periods of a fixed random pattern
# and returns what it shows and what it must show: both outputs low from power-up, then after
# each rising edge of CK Y0 at the D of that edge and Y1 at the D of the falling edge before,
# and after each falling edge no change.
proc deserialiser_pattern {folder model cell} {
    file delete -force $folder
    file mkdir $folder
    expr {srand(27)}
    set steps [list "        #10 \$display(\"start %b %b %b %b\", y0, y0_n, y1, y1_n);"]
    set wanted [list {start 0 1 0 1}]
    set taken 0
    for {set period 0} {$period < 24} {incr period} {
        set early [expr {int(rand() * 2)}]
        set late [expr {int(rand() * 2)}]
        lappend steps "        #15 d = 1'b$early;" "        #25 ck = 1'b1;" \
            "        #40 \$display(\"high %b %b %b %b\", y0, y0_n, y1, y1_n);" "        #5 d = 1'b$late;" \
            "        #5 ck = 1'b0;" "        #40 \$display(\"low %b %b %b %b\", y0, y0_n, y1, y1_n);" "        #10;"
        set state [list $early [expr {!$early}] $taken [expr {!$taken}]]
        lappend wanted "high $state" "low $state"
        set taken $late
    }
    set shown [pattern_bench $folder $model [list "    reg d = 1'b0, ck = 1'b0;" "    wire y0, y0_n, y1, y1_n;" \
        "    $cell dut (.D(d), .D_N(~d), .CK(ck), .CK_N(~ck), .Y0(y0), .Y0_N(y0_n), .Y1(y1), .Y1_N(y1_n));"] $steps]
    return [list $shown $wanted]
}

test char_deserialiser_verilog_follows_a_pattern {
    global root
    set folder [file join $root build tests char_deserialiser_sim]
    file mkdir $folder
    set lib [deserialiser_lib char_deserialiser_sim]
    set model [file join $folder gsk_test_deserialiser.v]
    set handle [open $model w]
    puts $handle [verilog::module gsk_test_deserialiser [dict get [verilog::read_lib $lib] gsk_test_deserialiser] char_deserialiser_sim.lib]
    close $handle
    lassign [deserialiser_pattern [file join $folder run] $model gsk_test_deserialiser] shown wanted
    expect_equal $wanted $shown "the model's outputs"
}

test char_committed_demux2_verilog_follows_a_pattern {
    global root
    lassign [deserialiser_pattern [file join $root build tests char_demux2_sim] [file join $root verilog gsk_demux2_1.v] gsk_demux2_1] shown wanted
    expect_equal $wanted $shown "gsk_demux2_1's outputs"
}

# The wave file of the demux's clock deck: CK turns over 10 ps from 100 ps, 250 ps and so on
# every 150 ps. Y0 rises 8 ps after CK starts to rise at 400 ps and falls 11 ps after it starts
# to rise at 700 ps, and Y1 rises 9 ps and falls 7 ps after the same edges, each over 10 ps.
# The supply draws 1 mA more for 2 ps at 420 ps and for 4 ps at 720 ps.
proc deserialiser_wave_file {path {rows 1801}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    set clock {0 2.7}
    set level 2.7
    foreach time {100 250 400 550 700} {
        set level [expr {$level == 2.7 ? 3.0 : 2.7}]
        lappend clock $time [expr {$level == 3.0 ? 2.7 : 3.0}] [expr {$time + 10}] $level
    }
    set y0 {0 2.7 408 2.7 418 3.0 711 3.0 721 2.7}
    set y1 {0 2.7 409 2.7 419 3.0 707 3.0 717 2.7}
    for {set step 0} {$step < $rows} {incr step} {
        set time [expr {$step * 0.5}]
        set first [pwl_level $time $y0]
        set second [pwl_level $time $y1]
        set extra 0
        foreach {start length} {420 2 720 4} {
            if {$time >= $start && $time <= $start + $length} {
                set extra 1
            }
        }
        puts $handle [format "%.6e %.6f %.6f %.6f %.6f %.6f %.6e" [expr {$time * 1e-12}] [pwl_level $time $clock] \
            $first [expr {5.7 - $first}] $second [expr {5.7 - $second}] [expr {$extra ? -2e-3 : -1e-3}]]
    }
    close $handle
}

test char_deserialiser_clock_measure_takes_each_output {
    global root
    set out [file join $root build tests char_deserialiser_measure]
    set cell [char::storage [deserialiser_interface]]
    set corner {name tt vdd 3.0}
    expect_equal {rising_edge} [lsort -unique [lmap event [dict get [latch::clock_plan $cell] events] {lindex $event 0}]] "the plan's edges"
    deserialiser_wave_file [file join [char::folder $out $corner $cell clock_test] wave.txt]
    set result [latch::clock_measure $out $corner $cell clock_test]
    foreach {key delay} {
        {Y0 rising_edge cell_rise} 8e-12 {Y0 rising_edge cell_fall} 11e-12
        {Y0_N rising_edge cell_fall} 8e-12 {Y0_N rising_edge cell_rise} 11e-12
        {Y1 rising_edge cell_rise} 9e-12 {Y1 rising_edge cell_fall} 7e-12
        {Y1_N rising_edge cell_fall} 9e-12 {Y1_N rising_edge cell_rise} 7e-12
    } {
        expect_near $delay [dict get $result $key] 0.01e-12 $key
    }
    expect_near 6e-12 [dict get $result "Y1 rising_edge rise_transition"] 0.01e-12 "Y1's rising slew"

    # 3 V times 1 mA over each pulse, where half a sample of ramp at each end adds 0.5 ps
    expect_near 7.5e-15 [dict get $result "Y0 rise_power"] 1e-19 "energy of Y0's rise"
    expect_near 13.5e-15 [dict get $result "Y0 fall_power"] 1e-19 "energy of Y0's fall"
    foreach pin {Y0_N Y1 Y1_N} {
        expect_equal 0.0 [dict get $result "$pin rise_power"] "$pin's energy"
    }
}

test char_deserialiser_clock_measure_of_missing_or_garbled_wave_fails {
    global root
    set out [file join $root build tests char_deserialiser_broken]
    set cell [char::storage [deserialiser_interface]]
    set corner {name tt vdd 3.0}
    set path [file join [char::folder $out $corner $cell clock_test] wave.txt]
    file delete -force [file dirname $path]
    expect_error "*ngspice wrote no*wave.txt*" {latch::clock_measure $out $corner $cell clock_test}

    # a row that lost Y1_N and the supply current
    deserialiser_wave_file $path
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lset lines 900 [lrange [lindex $lines 900] 0 end-2]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    expect_error "*a row of 5 columns, expected 7*" {latch::clock_measure $out $corner $cell clock_test}

    # a run cut off as CK starts to rise the third time
    deserialiser_wave_file $path 1401
    expect_error "*never crosses*" {latch::clock_measure $out $corner $cell clock_test}
}

test char_deserialiser_trial_judges_each_edge {
    set cell [char::storage [dict replace [deserialiser_interface] name gsk_demux2_1]]
    set corner {name tt process tt hbt typ res typ cap typ vdd 3.0 temp 27}

    # against the rising edge D turns 2 ps before CK rises through its middle at 150 ps, and
    # Y0 is judged 150 ps later
    set deck [join [latch::trial_deck $cell $corner rising setup 1 5e-12 5e-12 {D 2e-12}] \n]
    expect_equal 1 [regexp {\nVCK ck 0 PWL\(0 2.7 1.45833e-10 2.7 1.54167e-10 3\)\n} $deck] "the rising clock"
    expect_equal 1 [regexp {\nVD d 0 PWL\(0 2.7 1.43833e-10 2.7 1.52167e-10 3\)\n} $deck] "D rising 2 ps before the edge"
    expect_equal 1 [regexp {\nlet difference_y0 = v\(y0\) - v\(y0_n\)\n} $deck] "Y0 against Y0_N"
    expect_equal 1 [regexp {\nmeas tran held_d find difference_y0 at=3e-10\n} $deck] "D's verdict on Y0"
    expect_equal 0 [regexp {difference_y1} $deck] "Y1 in the rising trial"
    expect_equal 1 [regexp {\.nodeset v\(y0\)=2.7 v\(y0_n\)=3.0 v\(y1\)=2.7 v\(y1_n\)=3.0 v\(xdut.y0m\)=2.7} $deck] "the old state"

    # against the falling edge CK starts high, falls through its middle at 150 ps and rises at
    # 300 ps, and Y1 is judged 150 ps after that; a hold trial of a low level starts with D low
    # and all nets high
    set deck [join [latch::trial_deck $cell $corner falling hold 0 5e-12 5e-12 {D 2e-12}] \n]
    expect_equal 1 [regexp {\nVCK ck 0 PWL\(0 3 1.45833e-10 3 1.54167e-10 2.7 2.95833e-10 2.7 3.04167e-10 3\)\n} $deck] "the falling clock"
    expect_equal 1 [regexp {\nVD d 0 PWL\(0 2.7 1.47833e-10 2.7 1.56167e-10 3\)\n} $deck] "D rising back 2 ps after the edge"
    expect_equal 1 [regexp {\nlet difference_y1 = v\(y1\) - v\(y1_n\)\n} $deck] "Y1 against Y1_N"
    expect_equal 1 [regexp {\nmeas tran held_d find difference_y1 at=4.5e-10\n} $deck] "D's verdict on Y1"
    expect_equal 1 [regexp {\ntran 0.2e-12 4.5e-10 0 1e-12\n} $deck] "the trial's end"
    expect_equal 1 [regexp {\.nodeset v\(y0\)=3.0 v\(y0_n\)=2.7 v\(y1\)=3.0 v\(y1_n\)=2.7 v\(xdut.y0m\)=3.0} $deck] "the old state"
    expect_error "*takes D on no both edge of CK*" {latch::trial_deck $cell $corner both setup 1 5e-12 5e-12 {D 2e-12}}
}

# Each delay of gsk_demux2_1 from the rising edge of CK in the committed Liberty against a deck
# written apart from the characteriser. The rise and the fall of each output differ by about
# 20 %, so that a swapped direction falls outside the band. Y0 and Y1 lie within 2 % of each
# other, so that the band does not tell them apart; the logic check of the sign-off does.
test char_demux2_delays_match_second_deck {
    global root
    set text [second_deck gsk_demux2_1 char_second_demux2_delay.sp char_second_demux2]
    set lib [file join $root lib goskein_tt.lib]
    set wrong {}
    foreach {name pin kind} {
        second_y0_rise Y0 cell_rise second_y0_fall Y0 cell_fall
        second_y1_rise Y1 cell_rise second_y1_fall Y1 cell_fall
    } {
        if {![regexp "$name\\s*=\\s*(\\S+)" $text -> second] || ![string is double -strict $second]} {
            error "the second deck printed no $name"
        }
        set table [liberty_edge_entry $lib gsk_demux2_1 $pin rising_edge $kind 0 1]
        set ratio [expr {$table / ($second * 1e9)}]
        if {$ratio < 0.9 || $ratio > 1.1} {
            lappend wrong "$pin $kind [format %.3f [expr {$table * 1000}]] ps against [format %.3f [expr {$second * 1e12}]] ps"
        }
    }
    if {[llength $wrong]} {
        error "Liberty against the second deck: [join $wrong {, }]"
    }
}

# At ss ngspice finds a flip-flop's operating point by gmin stepping, which drops the
# .nodeset, so that its holding latch starts balanced; the .ic of the state lines holds it
# at the stored level. Both decks stop 100 ps into a setup trial, before D or CK turns.
test char_held_state_survives_gmin_stepping_at_ss {
    global root
    rules::load
    rules::load_kit
    set corner [lindex [char::corners [file join $root signoff goskein.limits.toml]] 1]
    expect_equal ss [dict get $corner name] "the slow corner"
    set cell [char::cell gsk_dff_1]
    set lines [latch::trial_deck $cell $corner rising setup 1 5e-12 5e-12 {D 2e-12}]
    set lines [lrange $lines 0 [lsearch -exact $lines .control]]
    lappend lines "tran 0.2e-12 100e-12" "let difference = v(q) - v(q_n)" \
        "meas tran held find difference at=100e-12" "print held" ".endc"
    set held {}
    foreach name {with_ic without_ic} {
        set deck [expr {$name eq "with_ic" ? $lines : [lsearch -all -inline -not -glob $lines ".ic *"]}]
        set folder [file join $root build tests char_held_state_$name]
        char::prepare $folder trial $deck
        pool::run [dict create trial [list $folder trial]]
        if {![regexp -line {^held\s*=\s*(\S+)$} [pool::check_log [file join $folder trial.log]] -> value]} {
            error "ngspice gave no held value $name"
        }
        lappend held $value
    }
    lassign $held with without
    if {$with > -0.2} {
        error "Q - Q_N is [format %.3f $with] V with .ic, not the stored low level"
    }
    if {abs($without) > 0.05} {
        error "Q - Q_N is [format %.3f $without] V with .nodeset alone, so the test no longer shows the hazard"
    }
}
