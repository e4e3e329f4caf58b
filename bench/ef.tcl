source [file join [file dirname [info script]] lib.tcl]

# Two copies, one in each input state, each driven by a gsk_buf_1 from ideal level-1
# inputs. The fixture gives each copy's outputs their stated level-2 load.
proc ef_dc {cell} {
    set folder [bench::env DIR]
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }

    set lines [list "$cell at DC in both input states behind a gsk_buf_1, bias cell at full fan-out" \
        {*}[bench::includes {gsk_bias_1 gsk_buf_1}] "VCC vcc 0 {vdd}" "VEE vee 0 0"]
    set instances {}
    foreach state {1 0} {
        if {$state} {
            lappend lines "VD$state d$state 0 {vdd}" "VDN$state dn$state 0 {vdd-0.3}"
        } else {
            lappend lines "VD$state d$state 0 {vdd-0.3}" "VDN$state dn$state 0 {vdd}"
        }
        set pins [list a$state an$state y$state yn$state vcc$state vee$state]
        lappend lines "XDRIVE$state d$state dn$state a$state an$state vbias vcc vee gsk_buf_1" \
            "VCC$state vcc$state vcc 0" "VEE$state vee$state vee 0" \
            "XDUT$state [join $pins] $cell"
        lappend instances xdut$state $pins
    }
    lappend lines {*}[fanout::fixture [lrange $lines 1 end]] ".control" "op" "print all" ".endc"
    set values [bench::values [bench::ngspice $folder ef $lines]]

    bench::dc_figures $cells $cell $instances $values $vdd
}

bench::main [info script] ef_dc
