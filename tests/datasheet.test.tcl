source gen/datasheet.tcl

# tests/fixtures/spec_values.csv is the spec/values.csv of a whole sign-off run
proc datasheet_fixture {} {
    global root
    return [file join $root tests fixtures spec_values.csv]
}

proc datasheet_out {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test datasheet_writes_every_cell {
    set out [datasheet_out datasheet_plain]
    datasheet::write [datasheet_fixture] $out "the fixture"
    set handle [open [file join $out datasheet.rst] r]
    set text [read $handle]
    close $handle
    foreach cell {gsk_bias_1 gsk_buf_1 gsk_buf_2 gsk_dlat_1 gsk_mux2_1 gsk_xor2_1} {
        if {[string first "\n$cell\n" $text] < 0} {
            error "the datasheet has no section of $cell"
        }
    }
    foreach cell {gsk_buf_1 gsk_buf_2 gsk_dlat_1 gsk_mux2_1 gsk_xor2_1} {
        if {![file exists [file join $out datasheet ${cell}_swing.svg]]} {
            error "no swing plot of $cell"
        }
    }
}

test datasheet_picks_either_order {
    expect_equal 265.5 [datasheet::pick swing_mv {265.5 270.1}] "least swing, least first"
    expect_equal 265.5 [datasheet::pick swing_mv {270.1 265.5}] "least swing, least last"
    expect_equal 10.1 [datasheet::pick delay_ps {4.2 10.1}] "greatest delay, greatest last"
    expect_equal 10.1 [datasheet::pick delay_ps {10.1 4.2}] "greatest delay, greatest first"
    expect_error "*no value*" {datasheet::pick delay_ps {}}
}

test datasheet_missing_values_fail {
    expect_error "*is missing*" {datasheet::write [file join $root build tests no_values.csv] \
        [datasheet_out datasheet_missing] "nothing"}
}

test datasheet_garbled_values_fail {
    expect_error "*which is not five fields*" {datasheet::write [case_path datasheet_garbled.csv] \
        [datasheet_out datasheet_garbled] "a garbled file"}
}

test datasheet_missing_corner_fails {
    expect_error "*gsk_buf_1 has no swing at ss, -40 C*section of ss at -40 C is missing*" {
        datasheet::write [case_path datasheet_without_ss.csv] [datasheet_out datasheet_without_ss] "a case"}
}

# the fault's patch on a copy of the bench library, replayed over the fixture: each value
# stays only where the patched bench::figure still prints it
test datasheet_refuses_bench_without_125c {
    set folder [datasheet_out datasheet_fault]
    file copy [file join $root bench lib.tcl] [file join $folder lib.tcl]
    # the copy reads the fixture's procedures beside it, which the project's file gives
    set handle [open [file join $folder fanout.tcl] w]
    puts $handle [list source [file join $root bench fanout.tcl]]
    close $handle
    set patch [file join $root tests faults bench_without_125c.patch]
    if {[catch {exec patch -s -d $folder lib.tcl < $patch} message]} {
        error "the fault's patch does not apply: $message"
    }
    set child [interp create]
    $child eval [list source [file join $folder lib.tcl]]
    $child eval {
        rename puts real_puts
        proc puts {text} {
            append ::printed $text \n
        }
    }
    set handle [open [datasheet_fixture] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {![regexp {temp=(-?[0-9.]+)} $where -> temperature]} {
            error "the fixture has the place '$where'"
        }
        $child eval [list set ::env(SIGNOFF_TEMP) $temperature]
        $child eval {set ::printed ""}
        $child eval [list bench::figure $row $value]
        if {[$child eval {set ::printed}] ne ""} {
            lappend kept $line
        }
    }
    interp delete $child
    if {[llength $kept] == [llength $lines]} {
        error "the patched bench kept every value"
    }
    set values [file join $folder values.csv]
    set handle [open $values w]
    puts $handle [join $kept \n]
    close $handle
    expect_error "*at tt, 125 C*section of tt at 125 C is missing*" {
        datasheet::write $values [file join $folder out] "the patched benches"}
}
