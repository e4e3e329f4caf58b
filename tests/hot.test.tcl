foreach file {rules params template hot} {
    source [file join $root gen $file.tcl]
}
foreach topology {bias buf drv term} {
    source [file join $root cells $topology.tcl]
}

proc hot_bias {} {
    global root
    rules::load
    rules::load_kit
    return [params::read [file join $root params gsk_bias_1.tcl] gsk_bias_1]
}

# The reference current from its formula: the low corner's rppd sheet of 234 ohm/sq against the
# typical 260, raised by TC1 170 ppm/K over 98 K, and VBE at 125 C from the architecture's
# table. A factor of 2 or a swapped corner lies far outside the 3 %.
test hot_reference_current_matches_hand_calculation {
    global root
    set bias [hot_bias]
    set table [hot::simulate [file join $root build tests hot_bias] gsk_bias_1 $bias $bias]
    set ohms [expr {[dict get $bias rref ohm] + [dict get $bias reref ohm]}]
    set hot_ohms [expr {$ohms * 234.0 / 260.0 * (1 + 170e-6 * 98)}]
    set hand [expr {(3.15 - 0.795) / $hot_ohms * 1000.0}]
    expect_near $hand [dict get $table {reref P}] [expr {0.03 * $hand}] "reference current, mA"
}

test hot_buffer_loads_carry_the_tail_in_turn {
    global root
    set bias [hot_bias]
    set set [params::read [file join $root params gsk_buf_1.tcl] gsk_buf_1]
    set table [hot::simulate [file join $root build tests hot_buf] gsk_buf_1 $set $bias]
    set tail [dict get $table {qt C}]
    expect_near $tail [dict get $table {rl1 P}] [expr {0.01 * $tail}] "rl1 current against the tail"
    expect_near $tail [dict get $table {rl2 P}] [expr {0.01 * $tail}] "rl2 current against the tail"
}

# The driver's outputs see their termination, so each load carries half of its side's tail,
# which a load alone would carry whole; a factor of 2 lies far outside the 5 %.
test hot_driver_loads_share_the_tail_with_the_line {
    global root
    set bias [hot_bias]
    set set [params::read [file join $root params gsk_drv_1.tcl] gsk_drv_1]
    set lines [lindex [hot::deck gsk_drv_1 $set $bias] 0]
    expect_equal {Rs0_Y s0_y vcc 50} [lsearch -inline $lines Rs0_Y*] "termination of Y in state 0"
    set table [hot::simulate [file join $root build tests hot_drv] gsk_drv_1 $set $bias]
    set tail [dict get $table {qd E}]
    expect_near [expr {$tail / 2.0}] [dict get $table {rl1 P}] [expr {0.05 * $tail / 2.0}] "rl1 current against half the tail"
    expect_near [expr {$tail / 2.0}] [dict get $table {rl2 P}] [expr {0.05 * $tail / 2.0}] "rl2 current against half the tail"
}

test hot_line_without_its_impedance_fails {
    set info [dict create ports {Y {direction output use signal level 1 load line}}]
    expect_error "*line_ohm*" {hot::terminations s0 $info}
}

# The termination's on side sinks twelve gsk_buf_1 tails, and the driver's back-termination,
# a copy of the cell's own resistor, takes half of them, so each resistor carries six tails
# in turn. A factor of 2 or a sink on the wrong input lies far outside the 1 %.
test hot_termination_carries_half_the_line_tail {
    global root
    set bias [hot_bias]
    set buf [hot::simulate [file join $root build tests hot_term_buf] gsk_buf_1 \
        [params::read [file join $root params gsk_buf_1.tcl] gsk_buf_1] $bias]
    set table [hot::simulate [file join $root build tests hot_term] gsk_term_1 \
        [params::read [file join $root params gsk_term_1.tcl] gsk_term_1] $bias]
    set half [expr {6.0 * [dict get $buf {qt C}]}]
    expect_near $half [dict get $table {r1 P}] [expr {0.01 * $half}] "r1 current against six tails"
    expect_near $half [dict get $table {r2 P}] [expr {0.01 * $half}] "r2 current against six tails"
}

test hot_ngspice_failure_fails {
    global root
    set bias [hot_bias]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $root build tests nokit]
    set code [catch {hot::simulate [file join $root build tests hot_nokit] gsk_bias_1 $bias $bias} message]
    set ::env(PDK_ROOT) $saved
    if {!$code || ![string match "hot: ngspice failed on gsk_bias_1*" $message]} {
        error "a deck without models gave '$message'"
    }
}

test hot_missing_table_fails {
    expect_error "hot: the hot-point table * is missing" {
        hot::read [case_path no_such_table.tsv]
    }
}

test hot_garbled_table_fails {
    expect_error "*has the line 'qt B about 0.002'*" {
        hot::read [case_path hot_garbled.tsv]
    }
}

test hot_unknown_terminal_fails {
    set hot::table {{qt C} 1.2}
    expect_error "hot: no hot-point current for qt E" {
        hot::current qt E
    }
}

test hot_largest_in_either_order {
    set hot::table {{a P} 0.5 {b P} 0.7}
    expect_near 0.7 [hot::largest {a P b P}] 1e-12 "largest, second given"
    set hot::table {{a P} 0.7 {b P} 0.5}
    expect_near 0.7 [hot::largest {a P b P}] 1e-12 "largest, first given"
}
