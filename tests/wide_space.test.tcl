proc wide_space_python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc wide_space_folder {} {
    global root
    set folder [file join $root build tests wide_space]
    file mkdir $folder
    return $folder
}

proc wide_space_case {name} {
    set gds [file join [wide_space_folder] $name.gds]
    exec [wide_space_python] [case_path wide_space_cases.py] $name $gds 2>@1
    return $gds
}

# exit code and output of the check on one layout
proc wide_space_run {gds top args} {
    global root
    set code [catch {exec [wide_space_python] [file join $root report wide_space.py] $gds $top {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

proc wide_space_expect {name rule count} {
    lassign [wide_space_run [wide_space_case $name] case] code output
    if {$count} {
        expect_equal 1 $code "exit of $name"
        if {![regexp -line "^$rule: $count of " $output]} {
            error "$name: no line '$rule: $count of' in: $output"
        }
    } else {
        expect_equal 0 $code "exit of $name"
    }
    if {![regexp -line "^wide-space: case: $count items$" $output]} {
        error "$name: the total is not $count items: $output"
    }
}

test wide_space_pads_just_inside_and_past_the_space {
    wide_space_expect m5_pads_0.235 M5.e 1
    wide_space_expect m5_pads_0.240 M5.e 0
}

test wide_space_run_just_inside_and_past_the_limit {
    wide_space_expect m5_run_1.005 M5.e 1
    wide_space_expect m5_run_1.000 M5.e 0
}

test wide_space_width_just_inside_and_past_the_limit {
    wide_space_expect m5_wide_0.395 M5.e 1
    wide_space_expect m5_wide_0.390 M5.e 0
}

test wide_space_metal1_and_the_wide_metal3_rule {
    wide_space_expect m1_pads_0.215 M1.e 1
    wide_space_expect m3_plates_0.595 M3.f 1
}

test wide_space_topmetal2_straps {
    wide_space_expect tm2_straps_4.995 TM2.bR 1
    wide_space_expect tm2_straps_5.000 TM2.bR 0
    wide_space_expect tm2_run_50.0 TM2.bR 0
}

test wide_space_least_space_in_either_order {
    foreach name {m5_two_near_first m5_two_far_first} {
        lassign [wide_space_run [wide_space_case $name] case] code output
        expect_equal 1 $code "exit of $name"
        if {![regexp -line {^M5\.e: 2 of .*, least 0\.220 um$} $output]} {
            error "$name: the least space is not 0.220 um: $output"
        }
    }
}

test wide_space_missing_layout_fails {
    lassign [wide_space_run [file join [wide_space_folder] no_such.gds] case] code output
    expect_equal 2 $code "exit"
    expect_error "*the layout * is missing*" {error $output}
}

test wide_space_garbled_layout_fails {
    set gds [file join [wide_space_folder] garbled.gds]
    set handle [open $gds w]
    puts $handle "no layout"
    close $handle
    lassign [wide_space_run $gds case] code output
    expect_equal 2 $code "exit"
    expect_error "*cannot read*" {error $output}
}

test wide_space_missing_top_cell_fails {
    lassign [wide_space_run [wide_space_case m5_pads_0.240] no_such_top] code output
    expect_equal 2 $code "exit"
    expect_error "*holds no top cell no_such_top*" {error $output}
}

test wide_space_rule_table_without_a_rule_fails {
    set table [file join [wide_space_folder] rules.json]
    set handle [open $table w]
    puts $handle {{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0}}}
    close $handle
    lassign [wide_space_run [wide_space_case m5_pads_0.240] case $table] code output
    expect_equal 2 $code "exit"
    expect_error "*has no M1_f for M1.f*" {error $output}
    lassign [wide_space_run [wide_space_case m5_pads_0.240] case [file join [wide_space_folder] no_such.json]] code output
    expect_equal 2 $code "exit of a missing table"
    expect_error "*the rule table * is missing*" {error $output}
}

test wide_space_python_without_klayout_fails {
    global root
    set folder [file join [wide_space_folder] no_klayout]
    file mkdir $folder
    set handle [open [file join $folder pya.py] w]
    puts $handle "raise ImportError('no klayout here')"
    close $handle
    set gds [wide_space_case m5_pads_0.240]
    set saved [expr {[info exists ::env(PYTHONPATH)] ? $::env(PYTHONPATH) : ""}]
    set ::env(PYTHONPATH) $folder
    set result [wide_space_run $gds case]
    if {$saved eq ""} {
        unset ::env(PYTHONPATH)
    } else {
        set ::env(PYTHONPATH) $saved
    }
    lassign $result code output
    expect_equal 2 $code "exit"
    expect_error "*has no klayout module*" {error $output}
}

# The Metal2 to Metal5 layers of a cell whose shapes come closer than half of Mn.e to the
# top or bottom edge, as {layer distance}. Such a shape may face a wide pad of the next row,
# of any cell at any offset, closer than Mn.e.
proc wide_space_edge_failures {gds cell} {
    global root
    foreach {file command} {rules rules::get template template::grid} {
        if {![llength [info commands $command]]} {
            source [file join $root gen $file.tcl]
        }
    }
    rules::load
    set least [expr {[rules::get Mn_e] / 2.0}]
    set found [exec [wide_space_python] [case_path edge_metal.py] $gds $cell $template::height 2>@1]
    if {![dict exists $found Metal5]} {
        error "$cell: no Metal5 shape found, in '$found'"
    }
    set failures {}
    foreach {layer distance} $found {
        if {$distance < $least - 1e-9} {
            lappend failures [list $layer $distance]
        }
    }
    return $failures
}

test wide_space_cell_metal_keeps_half_of_mn_e_from_the_row_edges {
    global root
    set cells [lmap path [lsort [glob -nocomplain [file join $root build gds *.gds]]] {file rootname [file tail $path]}]
    if {![llength $cells]} {
        error "no cell is built in build/gds"
    }
    foreach cell $cells {
        set failures [wide_space_edge_failures [file join $root build gds $cell.gds] $cell]
        if {[llength $failures]} {
            error "$cell: $failures"
        }
    }
}

test wide_space_pad_just_past_the_row_edge_fails {
    global root
    set gds [file join [wide_space_folder] gsk_buf_1_pads.gds]
    exec [wide_space_python] [case_path abutment_cases.py] pads [file join $root build gds gsk_buf_1.gds] $gds 2>@1
    expect_equal {{Metal5 0.110}} [wide_space_edge_failures $gds gsk_buf_1] "failures"
}
