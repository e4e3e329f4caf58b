source [file join [file dirname [info script]] lib.tcl]

proc buf_dc {cell} {
    set folder [bench::env DIR]
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }

    # two copies, one in each input state, each loaded by a buffer input
    set lines [list "$cell at DC in both input states, bias cell at full fan-out" {*}[bench::includes] \
        "VCC vcc 0 {vdd}" "VEE vee 0 0"]
    set instances {}
    foreach state {1 0} {
        if {$state} {
            lappend lines "VA$state a$state 0 {vdd}" "VAN$state an$state 0 {vdd-0.3}"
        } else {
            lappend lines "VA$state a$state 0 {vdd-0.3}" "VAN$state an$state 0 {vdd}"
        }
        set pins [list a$state an$state y$state yn$state vbias vcc$state vee$state]
        lappend lines "VCC$state vcc$state vcc 0" "VEE$state vee$state vee 0" \
            "XDUT$state [join $pins] $cell" \
            "XLOAD$state y$state yn$state ly$state lyn$state vbias vcc vee $cell"
        lappend instances xdut$state $pins
    }
    lappend lines {*}[fanout::fixture [lrange $lines 1 end]] ".control" "op" "print all" ".endc"
    set values [bench::values [bench::ngspice $folder buf $lines]]

    bench::dc_figures $cells $cell $instances $values $vdd
}

# tclsh bench/buf.tcl CELL
lassign $argv cell
if {[catch {buf_dc $cell} message]} {
    puts stderr $message
    exit 1
}
