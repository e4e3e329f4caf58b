source [file join [file dirname [info script]] lib.tcl]

namespace eval term {
    variable inputs {A A_N}
    variable target_ohm 50.0

    # The on side's termination carries half of gsk_drv_1's 12 mA tail, and its back-termination
    # the other half. Each input sinks that current here, both at once, since the two resistors
    # share only the supply.
    variable line_ma 6.0
}

proc term::deck {cell cells} {
    variable inputs
    variable line_ma
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            A {lappend nodes a}
            A_N {lappend nodes a_n}
            VCC {lappend nodes vcc}
            VEE {lappend nodes vee}
            VBIAS {lappend nodes vbias}
            default {error "bench: $cell has the port $port, and a termination has only A, A_N, VCC, VEE and VBIAS"}
        }
    }
    foreach pin [concat $inputs VCC] {
        if {[lsearch -exact -nocase $ports $pin] < 0} {
            error "bench: $cell has no port $pin"
        }
    }
    set lines [list "$cell: resistance from each input to VCC at the line's on current" \
        {*}[bench::includes] "VCC vcc 0 {vdd}" "VEE vee 0 0"]
    foreach pin $inputs {
        lappend lines "I$pin [string tolower $pin] 0 ${line_ma}m"
    }
    set instance "XDUT [join $nodes] $cell"
    lappend lines $instance {*}[fanout::fixture [concat [lrange $lines 1 end] [list $instance]]]
    return [concat $lines [list ".control" "op" "print all" ".endc"]]
}

# each input's resistance to VCC in ohm, from the node voltages of ngspice's print and the
# current that each input sinks
proc term::resistances {values current_ma} {
    variable inputs
    if {![dict exists $values vcc]} {
        error "bench: ngspice gave no voltage for vcc"
    }
    set found [dict create]
    foreach pin $inputs {
        set node [string tolower $pin]
        if {![dict exists $values $node]} {
            error "bench: ngspice gave no voltage for $node"
        }
        set drop [expr {[dict get $values vcc] - [dict get $values $node]}]
        if {!($drop > 0)} {
            error "bench: $pin sits [format %.4g $drop] V from VCC, so its resistor carries no current from VCC"
        }
        dict set found $pin [expr {$drop / ($current_ma * 1e-3)}]
    }
    return $found
}

# the input farthest from the target, as {pin ohm}
proc term::farthest {resistances} {
    variable target_ohm
    set worst ""
    dict for {pin ohm} $resistances {
        if {$worst eq "" || abs($ohm - $target_ohm) > abs([lindex $worst 1] - $target_ohm)} {
            set worst [list $pin $ohm]
        }
    }
    if {$worst eq ""} {
        error "bench: no input to choose from"
    }
    return $worst
}

# Both inputs' figures are printed, so that the specification's row takes the worst.
proc term::measure {cell} {
    variable line_ma
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    set values [bench::values [bench::ngspice [bench::env DIR] term [deck $cell $cells]]]
    set resistances [resistances $values $line_ma]
    dict for {pin ohm} $resistances {
        puts [format "* %s to VCC %.4f ohm" $pin $ohm]
        bench::figure r_ohm $ohm
    }
    lassign [farthest $resistances] pin
    puts "* farthest from 50 ohm on $pin"
}

bench::main [info script] term::measure
