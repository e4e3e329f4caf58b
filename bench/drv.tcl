source [file join [file dirname [info script]] lib.tcl]

namespace eval drv {
    # the library cell at level 1 that drives the line driver in its benches
    variable driver gsk_buf_2
}

# One deck for each input state, since the driver and its gsk_buf_2 take 14 mA of the bias
# cell's 16. The fixture gives the outputs their line and gsk_term_1, which returns to the
# copy's own VCC lead, so that the lead carries the whole tail. Each copy's VBIAS pin has a
# name of its own through a sense source, because the VCE scan of both decks reads one table.
proc drv_dc {cell} {
    set driver $drv::driver
    set folder [bench::env DIR]
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }

    set values [dict create]
    set instances {}
    foreach state {1 0} {
        set lines [list "$cell at DC with its input at $state behind a $driver, bias cell at full fan-out" \
            {*}[bench::includes [list gsk_bias_1 $driver $fanout::termination_cell]] "VCC vcc 0 {vdd}" "VEE vee 0 0"]
        if {$state} {
            lappend lines "VD$state d$state 0 {vdd}" "VDN$state dn$state 0 {vdd-0.3}"
        } else {
            lappend lines "VD$state d$state 0 {vdd-0.3}" "VDN$state dn$state 0 {vdd}"
        }
        set pins [list a$state an$state y$state yn$state vbias$state vcc$state vee$state]
        lappend lines "XDRIVE$state d$state dn$state a$state an$state vbias vcc vee $driver" \
            "VB$state vbias$state vbias 0" "VCC$state vcc$state vcc 0" "VEE$state vee$state vee 0" \
            "XDUT$state [join $pins] $cell"
        lappend lines {*}[fanout::fixture [lrange $lines 1 end]] ".control" "op" "print all" ".endc"
        set values [dict merge $values [bench::values [bench::ngspice $folder drv$state $lines]]]
        lappend instances xdut$state $pins
    }

    bench::dc_figures $cells $cell $instances $values $vdd
}

bench::main [info script] drv_dc
