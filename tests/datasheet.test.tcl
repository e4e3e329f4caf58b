source report/datasheet.tcl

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

test datasheet_says_what_a_level2_output_drives {
    expect_equal {} [datasheet::level2_note gsk_buf_1] "note of a level-1 cell"
    set note [join [datasheet::level2_note gsk_ef_1]]
    if {![string match "Its outputs Y and Y_N sit at level 2*never gsk_term_1*" $note]} {
        error "the note of gsk_ef_1 is '$note'"
    }
    expect_error "*gsk_nope_1 has no parameter set*" {datasheet::level2_note gsk_nope_1}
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

# run records of make signoff, with the tree's state passed in
set datasheet_commit [string repeat a 40]
set datasheet_other [string repeat b 40]

proc datasheet_state {commit clean} {
    return [dict create commit $commit clean $clean]
}

# a record of a run on commit aaaaaaa over the fixture's values, begun and ended in the given states
proc datasheet_record {name start finish} {
    set folder [datasheet_out $name]
    set record [file join $folder tree]
    datasheet::start_record $record $start
    datasheet::finish_record $record [datasheet_fixture] [case_path datasheet_report_open.json] $finish
    return $record
}

test datasheet_publishes_recorded_run {
    global datasheet_commit
    set clean [datasheet_state $datasheet_commit yes]
    set record [datasheet_record datasheet_recorded $clean $clean]
    set out [datasheet_out datasheet_published]
    datasheet::publish [datasheet_fixture] $record $out $clean
    set handle [open [file join $out datasheet.rst] r]
    set text [read $handle]
    close $handle
    if {[string first "from ``make signoff`` on the tree of commit aaaaaaa (signoff 1.6c, SIGNOFF OPEN)." $text] < 0} {
        error "the datasheet does not name the recorded run"
    }
}

test datasheet_missing_record_fails {
    global datasheet_commit
    expect_error "*is missing; make signoff writes it*" {
        datasheet::check_run [file join $root build tests no_tree] [datasheet_fixture] \
            [datasheet_state $datasheet_commit yes]}
}

test datasheet_garbled_record_fails {
    global datasheet_commit
    set now [datasheet_state $datasheet_commit yes]
    expect_error "*gives no commit of the run's tree*" {
        datasheet::check_run [case_path datasheet_record_short_commit.txt] [datasheet_fixture] $now}
    expect_error "*'run HEAD', which is no entry of a run record*" {
        datasheet::check_run [case_path datasheet_record_stray_line.txt] [datasheet_fixture] $now}
    expect_error "*no checksum of the values, so its run did not end*" {
        datasheet::check_run [case_path datasheet_record_unfinished.txt] [datasheet_fixture] $now}
}

test datasheet_tree_with_changes_fails {
    global datasheet_commit
    set record [datasheet_record datasheet_changes_now \
        [datasheet_state $datasheet_commit yes] [datasheet_state $datasheet_commit yes]]
    expect_error "*the tree has changes that no commit holds*" {
        datasheet::check_run $record [datasheet_fixture] [datasheet_state $datasheet_commit no]}
}

test datasheet_run_on_changes_fails {
    global datasheet_commit
    set clean [datasheet_state $datasheet_commit yes]
    set changed [datasheet_state $datasheet_commit no]
    foreach {name start finish} [list datasheet_changes_at_start $changed $clean \
            datasheet_changes_at_end $clean $changed] {
        set record [datasheet_record $name $start $finish]
        expect_error "*run on commit aaaaaaa was made on a tree with changes*" {
            datasheet::check_run $record [datasheet_fixture] $clean}
    }
}

test datasheet_other_commit_fails {
    global datasheet_commit datasheet_other
    set at_a [datasheet_state $datasheet_commit yes]
    set at_b [datasheet_state $datasheet_other yes]
    set record [datasheet_record datasheet_other_commit $at_a $at_a]
    expect_error "*values come from commit aaaaaaa, and the tree is at bbbbbbb*" {
        datasheet::check_run $record [datasheet_fixture] $at_b}
    set record [datasheet_record datasheet_commit_moved $at_a $at_b]
    expect_error "*run on commit aaaaaaa was made on a tree with changes*" {
        datasheet::check_run $record [datasheet_fixture] $at_a}
}

test datasheet_values_of_another_run_fail {
    global datasheet_commit
    set clean [datasheet_state $datasheet_commit yes]
    set record [datasheet_record datasheet_values_replaced $clean $clean]
    expect_error "*is not the file that the run on commit aaaaaaa left*" {
        datasheet::check_run $record [case_path datasheet_without_ss.csv] $clean}
    expect_error "*no_values.csv is missing; run make signoff*" {
        datasheet::check_run $record [file join $root build tests no_values.csv] $clean}
}

test datasheet_record_needs_an_ended_run {
    global datasheet_commit
    set clean [datasheet_state $datasheet_commit yes]
    set record [file join [datasheet_out datasheet_unended] tree]
    datasheet::start_record $record $clean
    expect_error "*ended SIGNOFF FAIL*" {
        datasheet::finish_record $record [datasheet_fixture] [case_path datasheet_report_fail.json] $clean}
    expect_error "*gives no version or verdict*" {
        datasheet::finish_record $record [datasheet_fixture] [case_path datasheet_report_no_verdict.json] $clean}
    expect_error "*report.json is missing*" {
        datasheet::finish_record $record [datasheet_fixture] \
            [file join $root build tests no_report report.json] $clean}
    expect_error "*no checksum of the values, so its run did not end*" {
        datasheet::check_run $record [datasheet_fixture] $clean}
}

# a throwaway repository in build/tests: no commit, clean, a changed file, an untracked file
test datasheet_tree_state_from_git {
    set folder [datasheet_out datasheet_git]
    set git [list git -C $folder -c user.name=tests -c user.email=tests@localhost -c commit.gpgsign=false]
    exec {*}$git init -q
    expect_error "*git names no commit*" {datasheet::tree_state $folder}
    set handle [open [file join $folder values.csv] w]
    puts $handle one
    close $handle
    exec {*}$git add values.csv
    exec {*}$git commit -q -m one
    set commit [exec {*}$git rev-parse HEAD]
    expect_equal [datasheet_state $commit yes] [datasheet::tree_state $folder] "state of the committed tree"
    set handle [open [file join $folder values.csv] w]
    puts $handle two
    close $handle
    expect_equal no [dict get [datasheet::tree_state $folder] clean] "clean with a changed file"
    exec {*}$git checkout -q values.csv
    set handle [open [file join $folder stray.txt] w]
    close $handle
    expect_equal no [dict get [datasheet::tree_state $folder] clean] "clean with an untracked file"
}
