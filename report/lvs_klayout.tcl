#!/usr/bin/env tclsh
# tclsh report/lvs_klayout.tcl ?--out DIR? ?CELL ...?

namespace eval lvs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach file {params template devices} {
    source [file join $lvs::root gen $file.tcl]
}

proc lvs::deck {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "lvs: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    if {![file exists $path]} {
        error "lvs: the kit's run_lvs.py is not at $path"
    }
    return $path
}

proc lvs::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# the outcome line of run_lvs.py: match, mismatch, or an error for anything else
proc lvs::outcome {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {Outcome\s*\|\s*Comparison mode:\s*(\S+)\s*\(([^)]*)\)} $line -> word reason]} {
            lappend found [list $word $reason]
        }
    }
    if {[llength $found] != 1} {
        error "lvs: found [llength $found] outcome lines in the report, expected one"
    }
    lassign [lindex $found 0] word reason
    if {$word eq "PASS" && $reason eq "netlists match"} {
        return match
    }
    if {$word eq "FAIL" && $reason eq "netlists do not match"} {
        return mismatch
    }
    error "lvs: cannot read the outcome '$word ($reason)'"
}

# run the kit's deck on one cell, flat or deep; returns match or mismatch
proc lvs::compare {cell gds netlist folder {mode flat}} {
    foreach {what path} [list layout $gds netlist $netlist] {
        if {![file exists $path]} {
            error "lvs: $cell: the $what $path is missing"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set deck [deck]
    set code [catch {exec [python] $deck --layout=[file normalize $gds] --netlist=[file normalize $netlist] \
        --run_dir=[file normalize $folder] --topcell=$cell --run_mode=$mode 2>@1} output]
    set handle [open [file join $folder run.txt] w]
    puts $handle $output
    close $handle
    if {![file exists [file join $folder $cell.lvsdb]]} {
        error "lvs: $cell: the deck wrote no $cell.lvsdb (exit [expr {$code ? "non-zero" : 0}])"
    }
    return [outcome $output]
}

# The kit's npn13G2 symbol writes its emitter count as m= in the LVS netlist, while the
# kit's deck extracts Nx and m apart. The stand-in writes the count as the deck reads it.
proc lvs::emitter_count_as_nx {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(Q\S*\s.*\snpn13G2\s.*)\sm=(\d+)\s*$} $line -> head count]} {
            set line "$head Nx=$count m=1"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The ptap1 strips of abutted leaves merge into strips of the parent's width, which the
# kit's deck extracts at the parent's level. The stand-in takes each leaf's strips out, gives
# the leaves their substrate as a port, and puts the strips of the parent's width at the top.
# Every subcircuit but the top is a leaf, and a leaf placed inside another leaf passes the
# substrate on, so that a cell of cells of leaves reads the same way.
proc lvs::strips_at_top {text cell width} {
    set leaves {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && $name ne $cell} {
            lappend leaves $name
        }
    }
    if {![llength $leaves]} {
        error "lvs: the netlist of $cell holds no leaf"
    }
    set strips {}
    foreach device [devices::strips $width] {
        lassign $device instance kind size
        set w [dict get $size w]
        set l [dict get $size l]
        lappend strips [format "R%s VEE sub ptap1 A=%.6ge-12 P=%.6ge-6" $instance [expr {$w * $l}] [expr {2.0 * ($w + $l)}]]
    }
    set lines {}
    set current ""
    set top 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> current]} {
            if {$current ne $cell} {
                set line "$line sub"
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$current eq $cell} {
                lappend lines {*}$strips
                incr top
            }
            set current ""
        } elseif {$current ne $cell && $current ne "" && [regexp -nocase {^R\S*\s+\S+\s+sub\s+ptap1\s} $line]} {
            continue
        } elseif {$current ne "" && [regexp -nocase {^x\S*\s.*\s(\S+)\s*$} $line -> model] && $model in $leaves} {
            set line "[lrange $line 0 end-1] sub $model"
        }
        lappend lines $line
    }
    if {$top != 1} {
        error "lvs: the netlist of $cell defines it $top times"
    }
    return [join $lines \n]
}

# The stand-in of a listed cell: a cell of leaves gets its strips at the top and runs deep,
# and every cell gets its emitter counts as Nx, since a leaf may hold an npn13G2 of several
# emitters. Returns what was done, the text and the deck's mode.
proc lvs::stand_in {cell text width leaves} {
    set text [emitter_count_as_nx $text]
    if {$leaves} {
        return [list "with the strips at the top and Nx written out, run deep," \
            [strips_at_top $text $cell $width] deep]
    }
    return [list "with Nx written out" $text flat]
}

# rows library:lvs_klayout:CELL of signoff/pending, which must give a 'tool:' reason
proc lvs::listed {path} {
    set rows [dict create]
    if {![file exists $path]} {
        return $rows
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^library:lvs_klayout:(\S+)\s+(.*)$} $line -> cell reason]} {
            if {![string match "tool:*" $reason]} {
                error "lvs: the pending row of $cell does not start its reason with 'tool:'"
            }
            dict set rows $cell $reason
        }
    }
    close $handle
    return $rows
}

proc lvs::lef_width {path} {
    if {![file readable $path]} {
        error "lvs: the LEF $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY} $text -> width]} {
        error "lvs: the LEF $path gives no SIZE"
    }
    return $width
}

proc lvs::run {out cells} {
    variable root
    set listed [listed [file join $root signoff pending]]
    set matched 0
    set failed 0
    set misses 0
    foreach cell $cells {
        set gds [file join $out gds $cell.gds]
        set netlist [file join $out netlist $cell.spice]
        set folder [file join $out lvs_klayout $cell]
        if {[catch {compare $cell $gds $netlist $folder} result]} {
            puts "FAIL  $cell: $result"
            incr failed
            continue
        }
        if {$result eq "match" && [dict exists $listed $cell]} {
            puts "FAIL  $cell: matches, so its pending row must go"
            incr failed
        } elseif {$result eq "match"} {
            puts "PASS  $cell: netlists match"
            incr matched
        } elseif {![dict exists $listed $cell]} {
            puts "FAIL  $cell: netlists do not match; see $folder"
            incr failed
        } else {
            set handle [open $netlist r]
            set text [read $handle]
            close $handle
            lassign [stand_in $cell $text [lef_width [file join $out lef $cell.lef]] \
                [dict exists [params::interface $cell] leaves]] what text mode
            set stand_in [file join $out lvs_klayout $cell.stand_in.spice]
            set handle [open $stand_in w]
            puts $handle $text
            close $handle
            if {[catch {compare $cell $gds $stand_in ${folder}_stand_in $mode} second] || $second ne "match"} {
                puts "FAIL  $cell: listed, and the stand-in $what does not match either"
                incr failed
            } else {
                puts "MISS  $cell: [dict get $listed $cell]; the stand-in $what matches"
                incr misses
            }
        }
    }
    puts "lvs-klayout: $matched matched, $failed failed, $misses listed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $lvs::root build]
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--out"} {
            set out [file normalize [lindex $argv [incr index]]]
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        set cells [params::library]
    }
    if {[catch {lvs::run $out $cells} failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
