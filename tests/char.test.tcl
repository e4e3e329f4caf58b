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
    puts $handle "held = not_a_number"
    close $handle
    expect_error "*no held value*" {latch::trial_passed $folder 1}
}

# one setup time of the committed Liberty against a scan written apart from the characteriser
test char_setup_matches_second_deck {
    set text [second_deck gsk_dlat_1 char_second_setup.sp char_second_setup]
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
    set lib [expr {[liberty_entry [file join $root lib goskein_tt.lib] gsk_dlat_1 D rise_constraint 0 0] * 1e-9}]
    if {$lib <= $previous || $lib > $first} {
        error "Liberty gives [format %.3f [expr {$lib * 1e12}]] ps, the second deck's scan passes from [format %.1f [expr {$first * 1e12}]] ps and fails at [format %.1f [expr {$previous * 1e12}]] ps"
    }
}
