source bench/hand.tcl
source bench/term.tcl
source char/toml.tcl

source cells/term.tcl

test term_one_segment_only {
    set set {topology term drive 1 r {type rppd w 18.0 l 3.195 ohm 50}}
    topology::term::check gsk_term_1 $set
    dict set set r segments 2
    expect_error "*r segments must be 1*" {topology::term::check gsk_term_1 $set}
}

# the limits of the specification row that the term bench's figure feeds
proc term_limits {} {
    global root
    foreach row [toml::blocks [file join $root signoff goskein.limits.toml] spec "the specification's limits"] {
        if {[dict exists $row figure] && [dict get $row figure] eq "term.r_ohm"} {
            return [list [dict get $row min] [dict get $row max]]
        }
    }
    error "no row of signoff/goskein.limits.toml takes term.r_ohm"
}

# the term bench at 3.0 V on a netlist, as the sign-off runs it; returns the figures it
# printed and each input's resistance, or fails with the bench's own message
proc term_run {case {netlist ""} {temperature 27}} {
    global root
    if {$netlist eq ""} {
        set netlist [case_path $case.spice]
    }
    set folder [file join $root build tests term $case]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    hand::header $header 3.0 $temperature
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_VDD 3.0 SIGNOFF_TEMP $temperature SIGNOFF_CORNER tt \
        SIGNOFF_PROCESS tt SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]
    set code [catch {exec tclsh [file join $root bench term.tcl] gsk_term_1 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$code} {
        error [string trim $output]
    }
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\*\s+(\S+) to VCC (\S+) ohm$} $line -> pin value]} {
            dict set printed $pin $value
        } elseif {[regexp {^\* farthest from 50 ohm on (\S+)$} $line -> pin]} {
            dict set printed farthest $pin
        }
    }
    dict set printed r_ohm [dict get [hand::figures $output] r_ohm]
    return $printed
}

test term_extracted_cell_is_50_ohm_at_the_typical_corner {
    set printed [term_run extracted [file join $root build extracted gsk_term_1.spice]]
    expect_equal 2 [llength [dict get $printed r_ohm]] "figures printed"
    foreach pin {A A_N} {
        expect_near 50.0 [dict get $printed $pin] 0.25 "$pin to VCC in ohm"
    }
}

# 1 % past the row's limits on either side, and 1 % within them; the bench prints both
# inputs, so that the row takes each
test term_resistance_just_past_the_limits {
    lassign [term_limits] least most
    set past [term_run term_past_limits]
    expect_near [expr {1.01 * $most}] [dict get $past A] 1e-3 "A just above the limit"
    expect_near [expr {0.99 * $least}] [dict get $past A_N] 1e-3 "A_N just below the limit"
    foreach value [dict get $past r_ohm] {
        if {$value >= $least && $value <= $most} {
            error "$value ohm of a netlist past both limits lies within $least to $most ohm"
        }
    }
    set within [term_run term_within_limits]
    foreach value [dict get $within r_ohm] {
        if {$value < $least || $value > $most} {
            error "$value ohm of a netlist within both limits lies outside $least to $most ohm"
        }
    }
    expect_equal A [dict get $past farthest] "farthest input, 8.075 ohm above against 7.925 ohm below"
}

test term_farthest_either_order {
    expect_equal {A_N 47.5} [term::farthest {A 50.2 A_N 47.5}] "farther last"
    expect_equal {A 47.5} [term::farthest {A 47.5 A_N 50.2}] "farther first"
    expect_equal {A 53.0} [term::farthest {A 53.0 A_N 48.0}] "above against below"
    expect_equal {A_N 46.0} [term::farthest {A 53.0 A_N 46.0}] "below against above"
    expect_error "*no input*" {term::farthest {}}
}

test term_resistances_missing_or_garbled_voltage_fails {
    expect_near 50.0 [dict get [term::resistances {vcc 3.0 a 2.7 a_n 2.7} 6.0] A_N] 1e-9 "A_N in ohm"
    expect_error "*no voltage for vcc*" {term::resistances {a 2.7 a_n 2.7} 6.0}
    expect_error "*no voltage for a_n*" {term::resistances {vcc 3.0 a 2.7} 6.0}
    expect_error "*A_N sits 0 V from VCC*" {term::resistances {vcc 3.0 a 2.7 a_n 3.0} 6.0}
    expect_error "*A sits -0.1 V from VCC*" {term::resistances {vcc 3.0 a 3.1 a_n 2.7} 6.0}
}

test term_bench_missing_or_garbled_netlist_fails {
    expect_error "*netlist * is missing*" {term_run missing [case_path term_no_such.spice]}
    expect_error "*holds no subcircuit gsk_term_1*" {term_run term_other_cell}
    expect_error "*has the port Y, and a termination has only A, A_N, VCC, VEE and VBIAS*" {term_run term_extra_port}
    expect_error "*has no port A_N*" {term_run term_no_a_n}
}

source char/measure.tcl
source char/pool.tcl
source char/characterise.tcl

test char_loads_only_of_a_cell_without_logic {
    foreach cell {gsk_term_1 gsk_fill_1 gsk_bias_1 gsk_buf_1} loads {{A A_N} {} {} {}} {
        expect_equal $loads [char::loads [char::cell $cell]] "loaded inputs of $cell"
    }
}

# A stand-in termination with 10 fF on A and 20 fF on A_N, so that inputs taken for one
# another show. The characteriser reads it where it reads the extracted netlist.
test char_input_capacitance_of_a_stand_in_termination {
    global root
    rules::load
    rules::load_kit
    set top [file join $root build tests char_term_input]
    file delete -force $top
    file mkdir [file join $top build extracted]
    file copy [case_path term_input_capacitance.spice] [file join $top build extracted gsk_term_1.spice]
    file copy [file join $root build extracted gsk_bias_1.spice] [file join $top build extracted gsk_bias_1.spice]
    set saved $measure::root
    set measure::root $top
    set code [catch {
        set cell [char::cell gsk_term_1]
        set corner [lindex [char::corners [file join $root signoff goskein.limits.toml]] 0]
        set jobs [dict create]
        foreach pin {A A_N} {
            set folder [char::folder $top $corner $cell input_$pin]
            char::prepare $folder input [char::input_deck $cell $corner $pin]
            dict set jobs $pin [list $folder input]
        }
        pool::run $jobs
        char::input_capacitance $top $corner $cell
    } result]
    set measure::root $saved
    if {$code} {
        error $result
    }
    expect_near 10e-15 [lindex [dict get $result A] 0] 0.1e-15 "A in F"
    expect_near 20e-15 [lindex [dict get $result A_N] 0] 0.2e-15 "A_N in F"
}

test char_input_capacitance_missing_or_garbled_log_fails {
    global root
    set out [file join $root build tests char_term_garbled]
    set cell [char::cell gsk_term_1]
    set corner [lindex [char::corners [file join $root signoff goskein.limits.toml]] 0]
    file delete -force $out
    expect_error "*no log*" {char::input_capacitance $out $corner $cell}
    foreach pin {A A_N} {
        file mkdir [char::folder $out $corner $cell input_$pin]
        set handle [open [file join [char::folder $out $corner $cell input_$pin] input.log] w]
        puts $handle "imag(i(vin[string tolower $pin])) = 6.3e-5x"
        close $handle
    }
    expect_error "*ngspice gave no imag(i(vina))*" {char::input_capacitance $out $corner $cell}
}
