source [file join [file dirname [info script]] lib.tcl]

namespace eval fill {
    variable pins {VCC VBIAS}
}

# The cell's VCC and VBIAS pins hang from the supply and from the bias cell through sense
# sources. Every node of a bench's deck has a shunt of 1e10 ohm to ground (bench::ngspice), so
# each sense source has a twin of the same voltage into an open node, and a pin's current is
# the difference of the two.
proc fill::deck {cell cells} {
    variable pins
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VCC {lappend nodes pin_vcc}
            VEE {lappend nodes vee}
            VBIAS {lappend nodes pin_vbias}
            default {error "bench: $cell has the port $port, and a fill cell has only VCC, VEE and VBIAS"}
        }
    }
    foreach pin $pins {
        if {[lsearch -exact -nocase $ports $pin] < 0} {
            error "bench: $cell has no port $pin"
        }
    }
    set lines [list "$cell: current into VCC and VBIAS" {*}[bench::includes] "VCC vcc 0 {vdd}" "VEE vee 0 0"]
    foreach pin $pins {
        set net [string tolower $pin]
        lappend lines "VPIN_$pin $net pin_$net 0" "VOPEN_$pin $net open_$net 0"
    }
    set instance "XDUT [join $nodes] $cell"
    lappend lines $instance {*}[fanout::fixture [concat [lrange $lines 1 end] [list $instance]]]
    return [concat $lines [list ".control" "op" "print all" ".endc"]]
}

# each pin's current in A from ngspice's printed values
proc fill::currents {values} {
    variable pins
    set currents [dict create]
    foreach pin $pins {
        set pair {}
        foreach source [list vpin_$pin vopen_$pin] {
            set key [string tolower $source]#branch
            if {![dict exists $values $key]} {
                error "bench: ngspice gave no current for [string toupper $source]"
            }
            lappend pair [dict get $values $key]
        }
        dict set currents $pin [expr {abs([lindex $pair 0] - [lindex $pair 1])}]
    }
    return $currents
}

# the pin of the largest current, as {pin current}
proc fill::largest {currents} {
    set worst ""
    dict for {pin current} $currents {
        if {$worst eq "" || $current > [lindex $worst 1]} {
            set worst [list $pin $current]
        }
    }
    return $worst
}

proc fill::measure {cell} {
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    set currents [currents [bench::values [bench::ngspice [bench::env DIR] fill [deck $cell $cells]]]]
    dict for {pin current} $currents {
        puts [format "* %s pin %.6g nA" $pin [expr {$current * 1e9}]]
    }
    lassign [largest $currents] pin current
    puts "* largest into $pin"
    bench::figure leakage_na [expr {$current * 1e9}]
}

bench::main [info script] fill::measure
