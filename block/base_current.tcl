#!/usr/bin/env tclsh
# tclsh block/base_current.tcl OUT ?CELL ...?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {char/measure.tcl bench/lib.tcl bench/fanout.tcl block/layout.tcl} {
    source [file join $root $file]
}

namespace eval base {
    # the lowest current gain with the largest tail current: hbt_wcs, res_bcs, 3.15 V, 125 C
    variable corner {process tt hbt wcs res bcs cap typ vdd 3.15 temp 125}
    variable sweep_points 15
}

# the current of a cell into its VBIAS pin from a bias cell at its full fan-out, the current
# gain of its tails, IE / IB - 1, with IE from the flow through each tail's emitter resistor,
# and the count of its tails
proc base::measure {cell folder} {
    variable corner
    global root
    set netlists [dict create]
    set cells [dict create]
    foreach name [list gsk_bias_1 $cell] {
        dict set netlists $name [file join $root build extracted $name.spice]
        set cells [dict merge $cells [bench::subcircuits [bench::read_file [dict get $netlists $name] \
            "netlist of $name from signoff extract"]]]
    }
    if {![dict exists $cells $cell]} {
        error "base: the netlist of $cell holds no subcircuit $cell"
    }
    if {[llength [dict get [fanout::cell $cell] line]]} {
        set name $fanout::termination_cell
        dict set netlists $name [file join $root build extracted $name.spice]
        bench::read_file [dict get $netlists $name] "netlist of $name from signoff extract"
    }
    set macros [lef::macros [list [file join $root build lef $cell.lef]]]
    if {![dict exists $macros $cell]} {
        error "base: the LEF of $cell defines no macro $cell"
    }

    set lines [list "$cell: current into VBIAS at hbt_wcs, res_bcs, 3.15 V, 125 C" \
        {*}[measure::header $corner]]
    dict for {name path} $netlists {
        lappend lines ".include $path"
    }
    lappend lines "VCC vcc 0 {vdd}" "VEE vee 0 0" "VPIN vbias vbias_pin 0"
    set nodes {}
    foreach port [dict get $cells $cell ports] {
        switch -- $port {
            VBIAS {lappend nodes vbias_pin}
            VCC {lappend nodes vcc}
            VEE {lappend nodes vee}
            default {
                if {![dict exists $macros $cell pins $port]} {
                    error "base: $cell has port $port in its netlist and not in its LEF"
                }
                set node [string tolower $port]
                lappend nodes $node
                set direction [dict get $macros $cell pins $port direction]
                if {$direction eq "INPUT"} {
                    set level [expr {[string match *_N $port] ? "{vdd-0.3}" : "{vdd}"}]
                    lappend lines "V$node $node 0 $level"
                } elseif {$direction ne "OUTPUT"} {
                    error "base: port $port of $cell is [string tolower $direction]"
                }
            }
        }
    }
    if {"vbias_pin" ni $nodes} {
        error "base: $cell has no VBIAS port"
    }

    # The operating point at 125 C does not converge from nothing with gsk_drv_1, whose bias
    # cell's reference stops gmin and source stepping, so a sweep of temperature from 27 C
    # reaches it and the sweep's last point is read.
    variable sweep_points
    set temp [dict get $corner temp]
    set last [expr {$sweep_points - 1}]
    set vectors [list vpin#branch {*}[bench::tail_vectors $cells $cell xdut]]
    set instance "XDUT [join $nodes] $cell"
    lappend lines {*}[fanout::fixture [list $instance]] $instance ".control" \
        [format "dc temp 27 %g %.10g" $temp [expr {($temp - 27.0) / $last}]] \
        {*}[lmap vector $vectors {format {print %s[%d]} $vector $last}] ".endc"
    set output [bench::ngspice $folder base $lines]
    if {![regexp {No\. of Data Rows : (\d+)} $output -> rows] || $rows != $sweep_points} {
        error "base: the temperature sweep of $cell gave no $sweep_points points"
    }
    set values [dict create]
    dict for {key value} [bench::values $output] {
        if {[regexp "^(.*)\\\[$last\\\]\$" $key -> vector]} {
            dict set values $vector $value
        }
    }
    if {![dict exists $values vpin#branch]} {
        error "base: ngspice gave no current into VBIAS of $cell"
    }
    set base [dict get $values vpin#branch]
    if {$base <= 0.0} {
        error "base: the current into VBIAS of $cell is $base A"
    }
    set emitters [bench::tail_current $cells $cell xdut $values]
    set tails [llength [lsearch -all -exact -nocase -index 2 [bench::npns $cells $cell] VBIAS]]
    return [list $base [expr {$emitters / $base - 1.0}] $tails]
}

proc base::main {argv} {
    global root
    set cells [lrange $argv 1 end]
    if {![llength $argv]} {
        error "usage: tclsh block/base_current.tcl OUT ?CELL ...?"
    }
    if {![llength $cells]} {
        set macros [lef::macros [glob -nocomplain -directory [file join $root build lef] *.lef]]
        foreach cell [lsort [dict keys $macros]] {
            if {[dict exists $macros $cell pins VBIAS direction] &&
                [dict get $macros $cell pins VBIAS direction] eq "INPUT"} {
                lappend cells $cell
            }
        }
    }
    if {![llength $cells]} {
        error "base: no cell LEF has a VBIAS input"
    }
    set lines [list "# generated by block/base_current.tcl at hbt_wcs, res_bcs, 3.15 V, 125 C" \
        "# cell, current into VBIAS (A), current gain of its tails, tails"]
    foreach cell $cells {
        lassign [measure $cell [file join $root build block vbias $cell]] base gain tails
        lappend lines [format "%s %.5e %.1f %d" $cell $base $gain $tails]
        puts [format "%-12s %8.3f uA into VBIAS, current gain %.1f, %d tail%s" $cell [expr {$base * 1e6}] $gain \
            $tails [expr {$tails == 1 ? "" : "s"}]]
    }
    set out [lindex $argv 0]
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {base::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
