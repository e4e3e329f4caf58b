source bench/hand.tcl
source bench/fill.tcl
source char/toml.tcl

source gen/template.tcl
source cells/fill.tcl

test fill_sites_from_four {
    topology::fill::check gsk_fill_1 {topology fill drive 1 sites 4}
    expect_error "*sites is '3', not a whole number from 4*" {topology::fill::check gsk_fill_1 {topology fill drive 1 sites 3}}
    expect_error "*sites is 'four'*" {topology::fill::check gsk_fill_1 {topology fill drive 1 sites four}}
    expect_error "*key sites is missing*" {topology::fill::check gsk_fill_1 {topology fill drive 1}}
}

# 0.48 um times 104 sites is 49.92 um, whose strip perimeter of 100.84 um prints rounded
test fill_sites_whose_strips_print_rounded_fail {
    expect_error "*104 sites give strips whose area or perimeter*" {topology::fill::check gsk_fill_1 {topology fill drive 1 sites 104}}
}

# the limit of the specification row that the fill bench's figure feeds
proc fill_limit_na {} {
    global root
    foreach row [toml::blocks [file join $root signoff goskein.toml] spec "the sign-off's configuration"] {
        if {[dict exists $row figure] && [dict get $row figure] eq "fill.leakage_na"} {
            return [dict get $row max]
        }
    }
    error "no row of signoff/goskein.toml takes fill.leakage_na"
}

# the fill bench at 3.15 V and 125 C on a netlist, as the sign-off runs it; returns what it
# printed under each name, or fails with the bench's own message
proc fill_run {case {netlist ""}} {
    global root
    if {$netlist eq ""} {
        set netlist [case_path $case.spice]
    }
    set folder [file join $root build tests fill $case]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    hand::header $header 3.15 125
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_VDD 3.15 SIGNOFF_TEMP 125 SIGNOFF_CORNER tt \
        SIGNOFF_PROCESS tt SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]
    set code [catch {exec tclsh [file join $root bench fill.tcl] gsk_fill_1 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$code} {
        error [string trim $output]
    }
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\*\s+(\S+) pin (\S+) nA$} $line -> pin value]} {
            dict set printed $pin $value
        } elseif {[regexp {^leakage_na = (\S+)$} $line -> value]} {
            dict set printed leakage_na $value
        }
    }
    return $printed
}

test fill_extracted_cell_draws_nothing {
    set printed [fill_run extracted [file join $root build extracted gsk_fill_1.spice]]
    expect_near 0.0 [dict get $printed leakage_na] 1e-6 "leakage of the extracted gsk_fill_1 in nA"
}

# 3.15 V over 3.1188 Gohm and 3.1818 Gohm
test fill_leakage_just_past_the_limit {
    set limit [fill_limit_na]
    set past [dict get [fill_run fill_vcc_past] leakage_na]
    expect_near [expr {1.01 * $limit}] $past 1e-4 "leakage just past the limit in nA"
    if {!($past > $limit)} {
        error "a leakage of $past nA does not exceed the limit of $limit nA"
    }
    set within [dict get [fill_run fill_vcc_within] leakage_na]
    expect_near [expr {0.99 * $limit}] $within 1e-4 "leakage just within the limit in nA"
}

# VBIAS sits near 1.09 V, so 1 Gohm to VEE draws about 1.09 nA against 0.315 nA from VCC
test fill_leakage_takes_the_vbias_pin {
    set printed [fill_run fill_vbias_leak]
    expect_near 0.315 [dict get $printed VCC] 1e-4 "VCC pin in nA"
    expect_near [dict get $printed VBIAS] [dict get $printed leakage_na] 1e-4 "figure against the VBIAS pin in nA"
    if {[dict get $printed VBIAS] < 1.0} {
        error "the VBIAS pin draws [dict get $printed VBIAS] nA through 1 Gohm"
    }
}

test fill_leakage_takes_the_larger_pin_either_order {
    set larger_vcc {vpin_vcc#branch 2.5e-9 vopen_vcc#branch 0.5e-9 vpin_vbias#branch 1.2e-9 vopen_vbias#branch 0.2e-9}
    set larger_vbias {vpin_vcc#branch 1.5e-9 vopen_vcc#branch 0.5e-9 vpin_vbias#branch 2.2e-9 vopen_vbias#branch 0.2e-9}
    lassign [fill::largest [fill::currents $larger_vcc]] pin current
    expect_equal VCC $pin "pin with VCC larger"
    expect_near 2e-9 $current 1e-15 "current with VCC larger"
    lassign [fill::largest [fill::currents $larger_vbias]] pin current
    expect_equal VBIAS $pin "pin with VBIAS larger"
    expect_near 2e-9 $current 1e-15 "current with VBIAS larger"
}

test fill_leakage_missing_current_fails {
    expect_error "*no current for VOPEN_VBIAS*" {
        fill::currents {vpin_vcc#branch 1e-9 vopen_vcc#branch 1e-9 vpin_vbias#branch 1e-9}
    }
}

test fill_bench_missing_or_garbled_netlist_fails {
    expect_error "*netlist * is missing*" {fill_run missing [case_path fill_no_such.spice]}
    expect_error "*holds no subcircuit gsk_fill_1*" {fill_run fill_other_cell}
    expect_error "*has the port A, and a fill cell has only VCC, VEE and VBIAS*" {fill_run fill_extra_port}
}

source char/measure.tcl
source char/pool.tcl
source char/characterise.tcl

test char_rail_only_where_vbias_is_an_inout {
    foreach cell {gsk_fill_1 gsk_bias_1 gsk_buf_1} rail {1 0 0} {
        expect_equal $rail [char::rail [char::cell $cell]] "rail of $cell"
    }
}

# the capacitance of the extracted netlist's elements on VBIAS, against the AC run at 1 GHz
test char_rail_capacitance_of_the_fill {
    global root
    rules::load
    rules::load_kit
    set netlist [file join $root build extracted gsk_fill_1.spice]
    set sum 0.0
    foreach words [dict get [bench::subcircuits [bench::read_file $netlist netlist]] gsk_fill_1 lines] {
        if {[string match -nocase C* [lindex $words 0]] && "VBIAS" in [lrange $words 1 2]} {
            set sum [expr {$sum + [lindex $words 3]}]
        }
    }
    if {$sum <= 0} {
        error "the extracted gsk_fill_1 has no capacitance on VBIAS"
    }
    set out [file join $root build tests char_rail]
    set cell [char::cell gsk_fill_1]
    set corner [lindex [char::corners [file join $root signoff goskein.limits.toml]] 0]
    set folder [char::folder $out $corner $cell rail]
    char::prepare $folder rail [char::rail_deck $cell $corner]
    pool::run [dict create rail [list $folder rail]]
    set measured [dict get [char::rail_capacitance $out $corner $cell] vbias_capacitance]
    expect_near $sum $measured [expr {0.01 * $sum}] "VBIAS capacitance in F"
}

test char_rail_capacitance_missing_or_garbled_log_fails {
    global root
    set out [file join $root build tests char_rail_garbled]
    set cell [char::cell gsk_fill_1]
    set corner [lindex [char::corners [file join $root signoff goskein.limits.toml]] 0]
    set folder [char::folder $out $corner $cell rail]
    file delete -force $folder
    expect_error "*no log*" {char::rail_capacitance $out $corner $cell}
    file mkdir $folder
    set handle [open [file join $folder rail.log] w]
    puts $handle "imag(i(vbiaspin)) = 1.2e-6x"
    close $handle
    expect_error "*ngspice gave no imag(i(vbiaspin))*" {char::rail_capacitance $out $corner $cell}
}
