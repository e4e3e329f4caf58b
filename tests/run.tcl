#!/usr/bin/env tclsh
# A test named in tests/misses.txt is a known miss: it is run and printed, and does not fail the run.

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set missed {}
set misses {}
set failures {}

set missfile [file join $root tests misses.txt]
if {[file exists $missfile]} {
    set handle [open $missfile r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

proc test {name body} {
    global passed failed missed misses failures
    set started [clock milliseconds]
    set code [catch {uplevel #0 $body} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set label $name
    if {$seconds >= 5.0} {
        append label [format " (%.0f s)" $seconds]
    }
    set known [expr {$name in $misses}]
    if {$code == 0} {
        if {$known} {
            puts "PASS  $label (listed as a miss; remove it from tests/misses.txt)"
            incr failed
            lappend failures $name
        } else {
            puts "PASS  $label"
            incr passed
        }
    } elseif {$known} {
        puts "MISS  $label: $message"
        lappend missed $name
    } else {
        puts "FAIL  $label: $message"
        incr failed
        lappend failures $name
    }
}

proc expect_error {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    return $message
}

proc expect_equal {expected actual {what value}} {
    if {$expected ne $actual} {
        error "$what is '$actual', expected '$expected'"
    }
}

proc expect_near {expected actual tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is '$actual', expected $expected within $tolerance"
    }
}

proc case_path {name} {
    global root
    return [file join $root tests cases $name]
}

set only [lindex $argv 0]
cd $root
foreach file [lsort [glob -nocomplain [file join $root tests *.test.tcl]]] {
    if {$only ne "" && ![string match *$only* [file tail $file]]} continue
    source $file
}

foreach name $missed {
    puts "listed miss: $name"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
