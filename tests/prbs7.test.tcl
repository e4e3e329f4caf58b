source bench/prbs7_logic.tcl

proc prbs7_folder {name} {
    global root
    return [file join $root build tests prbs7 $name]
}

proc prbs7_compare {name {defines {}} {macro ""}} {
    return [prbs7_logic::compare [prbs7_folder $name] [case_path prbs7_bench.v] [case_path prbs7_reference.v] \
        $defines $macro]
}

# the run's log of a comparison expected to fail
proc prbs7_log {name} {
    return [file join [prbs7_folder $name] run.log]
}

test prbs7_model_matches_reference_from_power_up {
    set found [prbs7_compare power_up]
    expect_equal 0000000 [dict get $found start] "start state"
    expect_equal 254 [dict get $found compared] "bits compared"
    expect_equal 0 [dict get $found mismatches] "mismatches"
    expect_equal 1111111000000100 [string range [dict get $found model] 0 15] "first 16 bits"
}

test prbs7_model_matches_reference_from_ones {
    set found [prbs7_compare ones START_ONES]
    expect_equal 1111111 [dict get $found start] "start state"
    expect_equal 254 [dict get $found compared] "bits compared"
}

test prbs7_model_without_seed_stays_at_0 {
    expect_error "*has 128 mismatches in 254 bits" {prbs7_compare without_seed NO_SEED}
    set found [prbs7_logic::result [prbs7_log without_seed]]
    expect_equal 0000000 [dict get $found start] "start state"
    expect_equal [string repeat 0 254] [dict get $found model] "model's bits"
}

test prbs7_planted_xnor_feedback_fails {
    set folder [prbs7_folder planted]
    file delete -force $folder
    file mkdir $folder
    set macro [file join $folder gsk_prbs7.v]
    file copy [file join $root prbs7 gsk_prbs7.v] $macro
    if {[catch {exec patch -s $macro < [case_path prbs7_xor_outputs_exchanged.patch]} message]} {
        error "the planted bug's patch does not apply: $message"
    }
    expect_error "*has 126 mismatches in 254 bits" {prbs7_compare planted/run {} $macro}
    expect_equal [string repeat 1 254] [dict get [prbs7_logic::result [prbs7_log planted/run]] model] "model's bits"
}

test prbs7_fewer_than_254_bits_fails {
    expect_error "*compares 253 bits, fewer than 254" {prbs7_compare short BITS=253}
}

test prbs7_one_mismatch_fails {
    expect_equal 1 [dict get [prbs7_logic::result [case_path prbs7_log_one_mismatch.txt]] mismatches] "mismatches"
    expect_error "*has 1 mismatches in 254 bits" {prbs7_logic::judge [case_path prbs7_log_one_mismatch.txt]}
}

# a PATH without Icarus, as on a machine that lacks the package
test prbs7_without_iverilog_fails {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        expect_error {*iverilog did not compile*couldn't execute "iverilog"*} {prbs7_compare without_iverilog}
    } finally {
        set ::env(PATH) $path
    }
}

test prbs7_without_result_line_fails {
    expect_error "*holds no line of compared" {prbs7_logic::judge [case_path prbs7_log_without_result.txt]}
    expect_error "*prbs7_no_such.txt is missing" {prbs7_logic::judge [case_path prbs7_no_such.txt]}
}

test prbs7_garbled_line_fails {
    expect_error "*line 'prbs7: compared 25x mismatches 0', which does not read" {
        prbs7_logic::judge [case_path prbs7_log_garbled.txt]
    }
    expect_error "*gives 0 mismatches and its bits differ in 1" {prbs7_logic::judge [case_path prbs7_log_miscounted.txt]}
}

test prbs7_missing_model_fails {
    expect_error "*gsk_prbs7_no_such.v is missing" {prbs7_compare missing_model {} [case_path gsk_prbs7_no_such.v]}
}
