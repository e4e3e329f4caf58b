source signoff/cells.tcl

test signoff_cells_table_is_current {
    set path [file join $root build tests goskein_cells.toml]
    file mkdir [file dirname $path]
    cells::write $path
    foreach file [list $path [file join $root signoff goskein_cells.toml]] {
        set handle [open $file r]
        lappend texts [read $handle]
        close $handle
    }
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "signoff/goskein_cells.toml differs from what signoff/cells.tcl writes; run make views"
    }
}

test signoff_cells_fixture_brings_each_cell_to_16_ma {
    foreach cell {gsk_buf_1 gsk_buf_2 gsk_dlat_1} count {15 14 15} {
        set lines [cells::entry $cell]
        set first [lsearch -exact $lines {fixture = """}]
        set fixture [lrange $lines $first+1 [lsearch -exact -start $first+1 $lines {"""}]-1]
        expect_equal $count [llength [lsearch -all $fixture XQDUMMY*]] "dummies of $cell"
        set instance "XDUT [string tolower [dict keys [dict get [params::interface $cell] ports]]] $cell"
        expect_near 16.0 [fanout::check [concat [list $instance] $fixture]] 1e-9 "total of $cell"
    }
}

test signoff_cells_legal_of_one_and_of_three_pairs {
    expect_equal {legal = "A ^ A_N"} [lsearch -inline [cells::entry gsk_buf_1] legal*] "one pair"
    expect_equal {legal = "(A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N)"} [lsearch -inline [cells::entry gsk_mux2_1] legal*] "three pairs"
}

test signoff_cells_input_without_level_is_open_bias {
    expect_equal {bias = {VBIAS = "open"}} [lsearch -inline [cells::entry gsk_dlat_1] bias*] "VBIAS"
}

test signoff_cells_level_without_range_fails {
    expect_error "*no range of a level-2 input*" {cells::range input 2}
    expect_equal {["vdd - 0.24", "vdd - 0.06"]} [cells::range output 1] "level-1 output"
    expect_equal {["vdd - 1.0", "vdd - 0.95"]} [cells::range output 2] "level-2 output"
}

test signoff_cells_level_shifter_carries_its_load_and_no_bias {
    set lines [cells::entry gsk_ef_1]
    expect_equal {levels = {A = ["vdd - 0.3", "vdd"], A_N = ["vdd - 0.3", "vdd"], Y = ["vdd - 1.0", "vdd - 0.95"], Y_N = ["vdd - 1.0", "vdd - 0.95"]}} \
        [lsearch -inline $lines levels*] "levels"
    expect_equal "" [lsearch -inline $lines bias*] "no VBIAS"
    set first [lsearch -exact $lines {fixture = """}]
    set fixture [lrange $lines $first+1 [lsearch -exact -start $first+1 $lines {"""}]-1]
    expect_equal 2 [llength [lsearch -all -regexp $fixture {^XXDUT_LOADQ[12] \S+ y(_n)? }]] "load pair on Y and Y_N"
    expect_equal 15 [llength [lsearch -all $fixture XQDUMMY*]] "dummies of 14.5 mA beside the load's 1.5 mA tail"
    expect_near 16.0 [fanout::check [concat [list "XDUT a a_n y y_n vcc vee gsk_ef_1"] $fixture]] 1e-9 "total"
}

test signoff_cells_cell_without_logic_takes_its_one_bench {
    expect_equal {bench = "bias"} [lsearch -inline [cells::entry gsk_bias_1] bench*] "bias cell"
    expect_error "*gsk_buf_1 has no logic and 2 benches*" {cells::bench_of gsk_buf_1}
    expect_error "*gsk_nope_1 has no logic and 0 benches*" {cells::bench_of gsk_nope_1}
}

test signoff_cells_cell_without_parameter_set_fails {
    expect_error "*gsk_nope_1 has no parameter set*" {cells::entry gsk_nope_1}
}

test signoff_cells_flip_flop_starts_in_state_0 {
    expect_equal {start = {Q = "vdd - 0.3", Q_N = "vdd", m = "vdd - 0.3", m_n = "vdd"}} \
        [lsearch -inline [cells::entry gsk_dff_1] start*] "gsk_dff_1"
    expect_equal "" [lsearch -inline [cells::entry gsk_dlat_1] start*] "a latch has no start"
}
