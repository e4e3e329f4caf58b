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

    foreach name {y1 y0 yn1 yn0 vcc1#branch vee1#branch vcc0#branch vee0#branch} {
        if {![dict exists $values $name]} {
            error "bench: ngspice gave no value for $name"
        }
    }
    bench::figure swing_mv [expr {([dict get $values y1] - [dict get $values y0]) * 1000.0}]
    bench::figure swing_mv [expr {([dict get $values yn0] - [dict get $values yn1]) * 1000.0}]
    lassign [bench::vce_max $cells $cell $instances $values] vce device
    puts "* largest VCE on $device"
    bench::figure vce_max_v $vce
    lassign [bench::vce_min $cells $cell $instances $values] vce device
    puts "* least VCE on $device"
    bench::figure vce_min_v $vce

    # the followers' current leaves through VEE, and their collectors draw from VCC
    foreach state {1 0} {
        bench::figure tail_ma [expr {[dict get $values vee$state#branch] * 1000.0}]
        bench::figure power_mw [expr {-[dict get $values vcc$state#branch] * $vdd * 1000.0}]
    }
}

bench::main [info script] ef_dc
