#!/usr/bin/env tclsh
# tclsh block/read_netlist.tcl NETLIST LIBERTY ?TOP?
# Yosys reads the block's netlist before the flow does, because OpenROAD's reader ignores
# `default_nettype none` and takes an undeclared net for a wire. Every input of every cell
# must then be on a net that something drives. The bias cells drive VBIAS in parallel, so
# the only problem of yosys's check that passes is a net driven by the VBIAS pins of
# gsk_bias_1 instances and nothing else.

package require json

proc fail {message} {
    puts stderr "read_netlist: $message"
    exit 1
}

lassign $argv netlist liberty top
if {$top eq ""} {
    set top gsk_block
}
foreach path [list $netlist $liberty] {
    if {$path eq "" || ![file readable $path]} {
        fail "'$path' is missing"
    }
}
set log [file tempfile log_path]
close $log
set script "read_liberty -lib $liberty; read_verilog $netlist; hierarchy -check -top $top;\
    tee -q -o $log_path check; write_json"
set code [catch {exec yosys -q -p $script 2>@1} output]
set handle [open $log_path r]
set check [read $handle]
close $handle
file delete $log_path
if {$code} {
    fail "yosys refuses $netlist\n$output"
}
set undeclared [lsearch -all -inline [split $output \n] "*is implicitly declared*"]
if {[llength $undeclared]} {
    fail "$netlist uses nets it does not declare\n[join $undeclared \n]"
}

# problems of the check, each a warning with its indented lines
set problems {}
set reported ""
foreach line [split $check \n] {
    if {[string match "Warning: *" $line]} {
        lappend problems [list $line]
    } elseif {[string match "    *" $line] && [llength $problems]} {
        lset problems end [linsert [lindex $problems end] end [string trim $line]]
    } else {
        regexp {^Found and reported (\d+) problems\.$} $line -> reported
    }
}
if {$reported eq ""} {
    fail "yosys's check of $netlist gives no count of problems"
}
if {$reported != [llength $problems]} {
    fail "yosys's check of $netlist reports $reported problems and lists [llength $problems]"
}
foreach problem $problems {
    set drivers [lrange $problem 1 end]
    if {[regexp {^Warning: multiple conflicting drivers for } [lindex $problem 0]] && [llength $drivers] > 1
        && [llength [lsearch -all -not -regexp $drivers {^port VBIAS\[0\] of cell \S+ \(gsk_bias_1\)$}]] == 0} continue
    fail "yosys's check of $netlist finds a problem\n[join $problem "\n    "]"
}
if {[catch {json::json2dict [string range $output [string first "\{" $output] end]} design]} {
    fail "yosys wrote no readable JSON for $netlist"
}

# inputs left open or tied to an undefined value
set open {}
dict for {name cell} [dict get $design modules $top cells] {
    dict for {port direction} [dict get $cell port_directions] {
        if {$direction ne "input"} continue
        set bits [expr {[dict exists $cell connections $port] ? [dict get $cell connections $port] : {}}]
        if {![llength $bits] || "x" in $bits || "z" in $bits} {
            lappend open $name/$port
        }
    }
}
if {[llength $open]} {
    fail "$netlist leaves [join $open {, }] open"
}
