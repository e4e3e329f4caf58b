source signoff/cells.tcl
source bench/lib.tcl
source char/measure.tcl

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

# the output levels of a cell in one input state at a corner, temperature and supply, from an
# operating point of its extracted netlist with ideal level-1 inputs and its fixture
proc signoff_cells_levels {cell corner name} {
    global root
    set vdd [dict get $corner vdd]
    set lines [list "$cell output levels" {*}[measure::header $corner] \
        ".include [file join $root build extracted $cell.spice]" \
        ".include [file join $root build extracted gsk_bias_1.spice]" \
        "VCC vcc 0 $vdd" "VEE vee 0 0" "VA a 0 $vdd" "VAN an 0 [expr {$vdd - 0.3}]" \
        "XDUT a an y yn vcc vee $cell"]
    lappend lines {*}[fanout::fixture [lrange $lines 1 end]] ".control" "op" "print v(y) v(yn)" ".endc"
    set values [bench::values [bench::ngspice [file join $root build tests levels $name] levels $lines]]
    return [list [dict get $values v(y)] [dict get $values v(yn)]]
}

# a 0 at most at the range's first value and a 1 at least at its second, as "vdd - X"
proc signoff_cells_judge {range vdd zero one} {
    lassign [lmap bound $range {
        if {![regexp {^vdd - ([0-9.]+)$} $bound -> below]} {
            error "the range bound '$bound' is not vdd less a number"
        }
        expr {$vdd - $below}
    }] highest_zero lowest_one
    if {$zero > $highest_zero} {
        error [format "a 0 of %.4f V lies above %.4f V" $zero $highest_zero]
    }
    if {$one < $lowest_one} {
        error [format "a 1 of %.4f V lies below %.4f V" $one $lowest_one]
    }
}

test signoff_cells_judge_just_past_either_bound_fails {
    set range {"vdd - 1.0" "vdd - 0.95"}
    signoff_cells_judge $range 3.0 2.0 2.05
    expect_error "*a 0 of 2.0001 V lies above 2.0000 V*" {signoff_cells_judge $range 3.0 2.0001 2.05}
    expect_error "*a 1 of 2.0499 V lies below 2.0500 V*" {signoff_cells_judge $range 3.0 2.0 2.0499}
    expect_error "*not vdd less a number*" {signoff_cells_judge {"vdd - 1.0" "0.95"} 3.0 2.0 2.05}
}

# The level-2 range holds on the extracted gsk_ef_1 at both corners, every temperature of
# the rows and every supply, where the sign-off judges it at two points only. The test
# prints the highest 0 and the lowest 1 below VCC.
test signoff_cells_level2_range_holds_on_the_extracted_level_shifter {
    foreach {kind number range} $cells::levels {
        if {$kind eq "output" && $number == 2} break
    }
    set corners {tt {process tt hbt typ res typ cap typ} ss {process ss hbt wcs res wcs cap wcs}}
    set misses {}
    set zero {}
    set one {}
    dict for {name models} $corners {
        foreach temperature {-40 27 125} {
            foreach vdd {2.85 3.0 3.15} {
                set corner [dict merge $models [dict create name $name temp $temperature vdd $vdd]]
                set point "$name, $temperature C, $vdd V"
                lassign [signoff_cells_levels gsk_ef_1 $corner ${name}_${temperature}_$vdd] y yn
                if {[catch {signoff_cells_judge $range $vdd $yn $y} message]} {
                    lappend misses "$point: $message"
                }
                if {![llength $zero] || $vdd - $yn < [lindex $zero 0]} {
                    set zero [list [expr {$vdd - $yn}] $point]
                }
                if {![llength $one] || $vdd - $y > [lindex $one 0]} {
                    set one [list [expr {$vdd - $y}] $point]
                }
            }
        }
    }
    puts [format "      highest 0 at VCC - %.3f V (%s), lowest 1 at VCC - %.3f V (%s)" \
        [lindex $zero 0] [lindex $zero 1] [lindex $one 0] [lindex $one 1]]
    if {[llength $misses]} {
        error [join $misses "; "]
    }
}
