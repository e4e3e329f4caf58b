source report/largest_vce.tcl

proc vce_rows {} {
    return [largest_vce::rows]
}

proc vce_extended {} {
    return [largest_vce::extended_figures [list [case_path largest_vce_extended]] [vce_rows]]
}

proc vce_ramp {cell value {temperature 125} {state true}} {
    return [dict create cell $cell value $value temp $temperature state $state device xdut.XQQqt]
}

proc vce_ramps {cell values} {
    return [lmap value $values temperature {-40 125} {vce_ramp $cell $value $temperature}]
}

# gsk_buf_1's table from a case of sign-off values, the extended case and two ramps
proc vce_table {values {ramps {1.0 1.2}}} {
    set signoff [largest_vce::read_figures [case_path $values] [vce_rows]]
    return [largest_vce::gather {gsk_buf_1 4} $signoff [vce_extended] [vce_ramps gsk_buf_1 $ramps]]
}

test largest_vce_reads_the_rows_of_every_bench {
    set rows [vce_rows]
    expect_equal {gsk_buf_1 buf} [dict get $rows buf_vce] "buf_vce"
    expect_equal {gsk_buf_2 buf2} [dict get $rows buf2_vce] "buf2_vce, a row of the project's configuration"
    expect_equal {gsk_bias_1 bias} [dict get $rows bias_vce_bvceo_min] "the bias cell's stretch row"
    expect_equal {gsk_drv_1 drv} [dict get $rows drv_vce] "drv_vce"
    if {"drv" ni [largest_vce::benches $rows]} {
        error "the benches leave out drv, which the configuration runs"
    }
}

# 1.5999 V at ss, -40 C and 3.15 V
test largest_vce_just_under_the_budget_passes {
    set table [vce_table largest_vce_under.csv]
    lassign [lindex $table 0] cell count signoff
    expect_near 1.5999 [dict get $signoff value] 1e-9 "largest"
    expect_equal {ss -40 3.15} [list [dict get $signoff corner] [dict get $signoff temp] [dict get $signoff vdd]] "its place"
    expect_equal {} [largest_vce::misses $table] "misses"
    expect_equal "over the 1.4 V stretch" [largest_vce::judge 1.5999] "judgement"
    expect_equal "within 1.4 V" [largest_vce::judge 1.4] "judgement at the stretch"
}

test largest_vce_just_past_the_budget_fails {
    set misses [largest_vce::misses [vce_table largest_vce_past.csv]]
    expect_equal {{gsk_buf_1's DC VCE of 1.6001 V at ss, -40 C and 3.15 V is over 1.6 V}} $misses "misses"
    set misses [largest_vce::misses [vce_table largest_vce_under.csv {1.0 1.6001}]]
    expect_equal {{gsk_buf_1's ramp VCE of 1.6001 V at 125 C with true inputs high is over 1.6 V}} $misses "misses"
}

# 1.31 V at ss, -40 C and 3.15 V beside 1.30 V at tt, 125 C and 2.85 V, in both orders
test largest_vce_picks_one_largest_in_either_order {
    foreach values {largest_vce_order.csv largest_vce_order_reversed.csv} {
        lassign [lindex [vce_table $values] 0] cell count signoff
        expect_equal {1.3100 ss -40 3.15} [list [dict get $signoff value] [dict get $signoff corner] \
            [dict get $signoff temp] [dict get $signoff vdd]] "largest of $values"
    }
    foreach ramps {{1.21 1.25} {1.25 1.21}} temperature {125 -40} {
        lassign [lindex [vce_table largest_vce_under.csv $ramps] 0] cell count signoff extended ramp
        expect_equal [list 1.25 $temperature] [list [dict get $ramp value] [dict get $ramp temp]] "largest ramp of $ramps"
    }
    set first [largest_vce::largest [list [vce_ramp gsk_buf_1 1.2 -40] [vce_ramp gsk_buf_1 1.3 125]]]
    set second [largest_vce::largest [list [vce_ramp gsk_buf_1 1.3 125] [vce_ramp gsk_buf_1 1.2 -40]]]
    expect_equal $first $second "largest of two ramps in both orders"
}

test largest_vce_takes_the_extended_runs {
    lassign [lindex [vce_table largest_vce_under.csv] 0] cell count signoff extended
    expect_equal {1.2970 ff 150 3.15} [list [dict get $extended value] [dict get $extended corner] \
        [dict get $extended temp] [dict get $extended vdd]] "largest extended"
}

test largest_vce_without_values_fails {
    expect_error "*no_such.csv is missing*" {vce_table no_such.csv}
}

test largest_vce_garbled_values_fail {
    expect_error "*gives '0.96x7 V' for buf_vce at tt temp=27 vdd=2.85, not a number of volts" {vce_table largest_vce_garbled_value.csv}
    expect_error "*gives '0.9670 mV' for buf_vce*" {vce_table largest_vce_garbled_unit.csv}
    expect_error "*'buf_vce,tt temp=27 vdd=2.85,0.9670,V', which is not five fields" {vce_table largest_vce_garbled_fields.csv}
    expect_error "*place 'tt t=27 vdd=2.85' for buf_vce, which can't be read" {vce_table largest_vce_garbled_place.csv}
    expect_error "*gives no supply for buf_vce at tt temp=27" {vce_table largest_vce_no_supply.csv}
}

test largest_vce_without_a_point_of_the_signoff_fails {
    expect_error "*give gsk_buf_1 no largest VCE at ss, 125 C and 2.85 V" {vce_table largest_vce_missing_point.csv}
}

test largest_vce_without_an_extended_run_fails {
    expect_error "*the extended run * left no spec/values.csv" {
        largest_vce::extended_figures [list [case_path largest_vce_extended] [case_path no_such_run]] [vce_rows]
    }
    set signoff [largest_vce::read_figures [case_path largest_vce_under.csv] [vce_rows]]
    expect_error "*the extended runs give gsk_buf_1 no largest VCE at tt, 150 C and 3.15 V" {
        largest_vce::gather {gsk_buf_1 4} $signoff {} [vce_ramps gsk_buf_1 {1.0 1.2}]
    }
}

test largest_vce_cell_without_a_figure_fails {
    set signoff [largest_vce::read_figures [case_path largest_vce_under.csv] [vce_rows]]
    expect_error "*the sign-off's values give gsk_dlat_1 no largest VCE" {
        largest_vce::gather {gsk_buf_1 4 gsk_dlat_1 9} $signoff [vce_extended] [vce_ramps gsk_buf_1 {1.0 1.2}]
    }
    expect_error "*no ramp of gsk_buf_1 at -40 C" {
        largest_vce::gather {gsk_buf_1 4} $signoff [vce_extended] [list [vce_ramp gsk_buf_1 1.2 125]]
    }
}

test largest_vce_cell_without_npn_is_named {
    set signoff [largest_vce::read_figures [case_path largest_vce_under.csv] [vce_rows]]
    set table [largest_vce::gather {gsk_buf_1 4 gsk_fill_1 0} $signoff [vce_extended] [vce_ramps gsk_buf_1 {1.0 1.2}]]
    set path [file join $::root build tests largest_vce.rst]
    file mkdir [file dirname $path]
    largest_vce::write $path $table "a sign-off" $signoff "a test" {buf}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    expect_equal ".. generated by report/largest_vce.tcl" [lindex [split $text \n] 0] "first line"
    foreach pattern {{\ngsk_fill_1 +0 +no npn13G2 } {\ngsk_buf_1 +4 +1\.5999 +ss +-40 +3\.15 +1\.2000 +125 +true +xdut\.XQQqt +over the 1\.4 V stretch\n}} {
        if {![regexp $pattern $text]} {
            error "the table does not match '$pattern':\n$text"
        }
    }
    expect_error "*gsk_fill_1 holds no npn13G2, and yet a run gives it a largest VCE" {
        largest_vce::gather {gsk_fill_1 0} {} {} [vce_ramps gsk_fill_1 {1.0 1.2}]
    }
}

test largest_vce_netlist_missing_fails {
    expect_error "*the extracted netlist *gsk_bias_1.spice is missing; run signoff extract" {
        largest_vce::library [case_path no_such_folder]
    }
}

test largest_vce_finds_every_npn_through_subcircuits {
    set cells [bench::subcircuits [bench::read_file [case_path largest_vce_hierarchy.spice] netlist]]
    expect_equal 2 [largest_vce::npn_count $cells top] "npn13G2 of top"
    expect_equal 0 [largest_vce::npn_count $cells empty] "npn13G2 of empty"
    expect_equal {{xdut.XQT xdut.inner vee} {xdut.xl1.XQ y xdut.inner}} \
        [largest_vce::devices $cells top xdut {a y vcc vee}] "devices as name, collector and emitter"
}

test largest_vce_values_of_another_run_fail {
    set folder [file join $::root build tests largest_vce_record]
    file mkdir $folder
    set record [file join $folder tree]
    set handle [open $record w]
    puts $handle "commit [string repeat a 40]\nclean yes\nsignoff 1.6c\nverdict OPEN\nvalues [string repeat 0 64]"
    close $handle
    expect_error "*is not the file that the run on commit aaaaaaa left" {
        largest_vce::signoff_figures [case_path largest_vce_under.csv] $record [vce_rows]
    }
    set handle [open $record w]
    puts $handle "commit [string repeat a 40]\nclean yes\nsignoff 1.6c\nverdict OPEN\nvalues [datasheet::sha256 [case_path largest_vce_under.csv]]"
    close $handle
    lassign [largest_vce::signoff_figures [case_path largest_vce_under.csv] $record [vce_rows]] run figures
    expect_equal "``make signoff`` on the tree of commit aaaaaaa (signoff 1.6c, SIGNOFF OPEN)" $run "run"
    expect_equal 24 [llength $figures] "figures of both rows"
}

test largest_vce_groups_the_extended_points {
    expect_equal {{tt 150 3.15} {ss 150 {2.85 3.15}} {ff {-40 27 125 150} 3.15}} \
        [largest_vce::groups $corners_ext::points] "groups"
    expect_equal {{ff 27 3.15} {ff 150 2.85}} [largest_vce::groups {ff 27 3.15 ff 150 2.85}] "points off a grid"
}

# Q1 is off, so its VCE peaks at 2.0 V - 0.5 V exactly and ends at 0.7 V. Q2 carries
# (1.2 V - VBE) / 4k, about 0.1 mA, so its VCE peaks near 2.0 - 0.1 - (1.2 - 0.81) = 1.51 V.
# With its collector and emitter swapped Q1 would read 0.5 V.
test largest_vce_ramp_against_a_hand_value {
    set handle [open [case_path largest_vce_two_npn.sp] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [linsert $lines 1 {*}[measure::header {process tt hbt typ res typ cap typ temp 27 vdd 2.0}]]
    set folder [file join $::root build tests largest_vce_ramp]
    set results [largest_vce::simulate [dict create both [list $folder/both ramp $lines {{xq1 c1 e1} {xq2 c2 e2}}] \
        second [list $folder/second ramp $lines {{xq2 c2 e2}}] swapped [list $folder/swapped ramp $lines {{xq1 e1 c1}}]]]
    lassign [dict get $results both] value device
    expect_near 1.5 $value 1e-3 "largest VCE of both"
    expect_equal xq1 $device "device"
    expect_near 1.51 [lindex [dict get $results second] 0] 0.04 "largest VCE of Q2"
    expect_near 0.5 [lindex [dict get $results swapped] 0] 1e-3 "Q1 read from emitter to collector"
}

test largest_vce_ramp_without_a_vector_fails {
    set handle [open [case_path largest_vce_two_npn.sp] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set lines [linsert $lines 1 {*}[measure::header {process tt hbt typ res typ cap typ temp 27 vdd 2.0}]]
    set folder [file join $::root build tests largest_vce_ramp_missing]
    expect_error "*ngspice failed*" {
        largest_vce::simulate [dict create missing [list $folder ramp $lines {{xq1 no_such_node e1}}]]
    }
}

# the buffer's extracted netlist from make cells, in its two input states
test largest_vce_ramp_deck_of_the_buffer {
    set library [largest_vce::library [file join $::root build extracted]]
    expect_equal 0 [dict get $library gsk_fill_1 npns] "npn13G2 of gsk_fill_1"
    lassign [largest_vce::ramp_deck gsk_buf_1 [dict get $library gsk_buf_1] -40 true] lines devices
    expect_equal 16.0 [fanout::check [lrange $lines 1 end]] "tails on the bias cell, mA"
    expect_equal {{xdut.XQQq1 y_n xdut.pair} {xdut.XQQq2 y xdut.pair} {xdut.XQQqd xdut.pair xdut.tail} {xdut.XQQqt xdut.tail xdut.emitter}} \
        $devices "devices as name, collector and emitter"
    foreach line {"VCC vcc 0 PWL(0 0 100p 3.15)" "BA a 0 V=V(vcc)" "BA_N a_n 0 V=max(V(vcc)-0.3,0)" \
            "XDUT a a_n y y_n vbias vcc vee gsk_buf_1" "XLOAD_y y y_n load_y load_y_n vbias vcc vee gsk_buf_1" ".temp -40"} {
        if {$line ni $lines} {
            error "the deck lacks '$line'"
        }
    }
    lassign [largest_vce::ramp_deck gsk_buf_1 [dict get $library gsk_buf_1] 125 complement] lines
    foreach line {"BA_N a_n 0 V=V(vcc)" "BA a 0 V=max(V(vcc)-0.3,0)" ".temp 125"} {
        if {$line ni $lines} {
            error "the deck of the complement state lacks '$line'"
        }
    }
    lassign [largest_vce::ramp_deck gsk_bias_1 [dict get $library gsk_bias_1] -40 none] lines devices
    expect_equal {{xbias.XQQqref vbias xbias.emitter}} $devices "the bias cell's reference"
}

# the fixture gives the driver's outputs their line into the termination, so the ramp adds no load
test largest_vce_driver_outputs_left_to_the_fixture {
    lassign [largest_vce::ports gsk_drv_1 true] sources pins loads
    expect_equal {a a_n y y_n vbias vcc vee} $pins "pins"
    expect_equal {} $loads "loads"
    expect_equal [list "BA a 0 V=V(vcc)" "BA_N a_n 0 V=max(V(vcc)-0.3,0)"] $sources "sources"
}

# a stand-in signoff on the path, which ends the ss runs with 1 as a missed row does
proc vce_stub_runs {crash} {
    set saved $::env(PATH)
    set ::env(PATH) "[case_path largest_vce_stub]:$saved"
    set ::env(LARGEST_VCE_STUB_CRASH) $crash
    set code [catch {largest_vce::run_extended {buf} [file join $::root build tests largest_vce_stub]} result]
    set ::env(PATH) $saved
    unset ::env(LARGEST_VCE_STUB_CRASH)
    if {$code} {
        error $result
    }
    return $result
}

test largest_vce_extended_runs_end_as_signoff_sim_does {
    set folders [vce_stub_runs none]
    expect_equal {tt_150_3.15 ss_150_2.85_3.15 ff_-40_27_125_150_3.15} [lmap folder $folders {file tail $folder}] "folders"
    expect_error "*signoff sim failed at ff, -40,27,125,150 C, 3.15 V: ngspice crashed at ff" {vce_stub_runs ff}
}
