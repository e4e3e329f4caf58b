#!/usr/bin/env tclsh
# tclsh block/read_netlist.tcl NETLIST LIBERTY
# Yosys reads the block's netlist before the flow does, because OpenROAD's reader ignores
# `default_nettype none` and takes an undeclared net for a wire. Every input of every cell
# must then be on a net that something drives.

package require json

proc fail {message} {
    puts stderr "read_netlist: $message"
    exit 1
}

lassign $argv netlist liberty
foreach path [list $netlist $liberty] {
    if {$path eq "" || ![file readable $path]} {
        fail "'$path' is missing"
    }
}
set script "read_liberty -lib $liberty; read_verilog $netlist; hierarchy -check -top gsk_block;\
    check -assert; write_json"
if {[catch {exec yosys -q -p $script 2>@1} output]} {
    fail "yosys refuses $netlist\n$output"
}
if {[catch {json::json2dict [string range $output [string first "\{" $output] end]} design]} {
    fail "yosys wrote no readable JSON for $netlist"
}

# inputs left open or tied to an undefined value
set open {}
dict for {name cell} [dict get $design modules gsk_block cells] {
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
