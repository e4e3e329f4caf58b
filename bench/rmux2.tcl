source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] dff.tcl]

namespace eval rmux2 {
    # Each state by name: the level at which CK ends, and the bits of A0 and of A1 at the
    # two rising edges of CK and at the end. The four that end with CK high give each holding
    # master either bit with its input at either level, and the mux either bit of the late
    # latch beside either bit of A1's slave. The four that end low do the same for the
    # slaves. So every leaf passes through each state that sets the VCE of its devices, in
    # eight copies where the cell's 48 states would take six times as long.
    variable states {
        high1 {1 {0 0 0} {0 0 0}}
        high2 {1 {1 0 1} {0 0 1}}
        high3 {1 {0 1 0} {1 1 0}}
        high4 {1 {1 1 1} {1 1 1}}
        low1 {0 {0 0 0} {0 0 0}}
        low2 {0 {0 0 1} {1 1 0}}
        low3 {0 {1 1 0} {0 0 1}}
        low4 {0 {1 1 1} {1 1 1}}
    }

    # the rising and falling edges of CK, the steps of the data while CK is high between the
    # edges and after them, and the end; the copies that end with CK high have no second
    # falling edge
    variable rises_ps {500.0 1500.0}
    variable falls_ps {1000.0 2000.0}
    variable steps_ps {750.0 2250.0}
    variable stop_ps 3000.0

    # the least difference of a net and its complement that counts as a bit
    variable bit_v 0.1
}

# the bits that each net holds at the end of a state's load, as the cell's description gives
# them: the masters and the late latch follow while CK is low, the slaves while it is high,
# and the mux passes the late latch while CK is high and A1's slave while it is low
proc rmux2::expected {state} {
    lassign $state clock a0 a1
    if {$clock} {
        set nets [dict create a0m [lindex $a0 1] a0s [lindex $a0 1] a0l [lindex $a0 0] \
            a1m [lindex $a1 1] a1s [lindex $a1 1]]
        dict set nets y [dict get $nets a0l]
    } else {
        set nets [dict create a0m [lindex $a0 2] a0s [lindex $a0 1] a0l [lindex $a0 1] \
            a1m [lindex $a1 2] a1s [lindex $a1 1]]
        dict set nets y [dict get $nets a1s]
    }
    return $nets
}

# the inputs of a state as PWL sources that load it, or as DC sources at their last levels
proc rmux2::sources {state vdd kind} {
    variable rises_ps
    variable falls_ps
    lassign $state clock a0 a1
    set low [expr {$vdd - 0.3}]
    set edges [list {0 0} [list [lindex $rises_ps 0] 1] [list [lindex $falls_ps 0] 0] [list [lindex $rises_ps 1] 1]]
    if {!$clock} {
        lappend edges [list [lindex $falls_ps 1] 0]
    }
    set lines {}
    foreach {pin steps} [list a0 [data $a0] a1 [data $a1] ck $edges] {
        set upper [string toupper $pin]
        foreach {source node levels} [list V$upper $pin $steps V${upper}N ${pin}n [dff::invert $steps]] {
            if {$kind eq "load"} {
                lappend lines [bench::pwl $source $node $low $vdd $levels]
            } else {
                lappend lines "$source $node 0 [expr {[lindex $levels end 1] ? $vdd : $low}]"
            }
        }
    }
    return $lines
}

# the steps of a data input from its three bits
proc rmux2::data {bits} {
    variable steps_ps
    return [list [list 0 [lindex $bits 0]] [list [lindex $steps_ps 0] [lindex $bits 1]] \
        [list [lindex $steps_ps 1] [lindex $bits 2]]]
}

# One copy with its own supply leads and a gsk_buf_1 on Y and Y_N, on the bias cell with
# dummy tails for the rest of its fan-out. One copy and its load draw 10 mA, so each state
# has its own decks.
proc rmux2::deck {cell name state vdd kind} {
    set pins {a0 a0n a1 a1n ck ckn y yn vbias vccdut veedut}
    set lines [list "$cell in state $name, bias cell at full fan-out" {*}[bench::includes {gsk_bias_1 gsk_buf_1}] \
        "VCC vcc 0 {vdd}" "VEE vee 0 0" {*}[sources $state $vdd $kind] \
        "VCCDUT vccdut vcc 0" "VEEDUT veedut vee 0" "XDUT [join $pins] $cell" \
        "XLOAD y yn ly lyn vbias vcc vee gsk_buf_1"]
    return [list [concat $lines [fanout::fixture [lrange $lines 1 end]]] [list xdut $pins]]
}

# Each net of a state against its expected bit, as the difference of the net and its
# complement. outputs are the cell's output nets as the decks name them, the others are
# inner nets of XDUT. A net that ngspice did not print, or that sits within bit_v of its
# complement, fails.
proc rmux2::check {name expected values {outputs {y}}} {
    variable bit_v
    dict for {net bit} $expected {
        if {$net in $outputs} {
            set true $net
            set complement ${net}n
        } else {
            set true xdut.$net
            set complement xdut.${net}_n
        }
        foreach node [list $true $complement] {
            if {![dict exists $values $node]} {
                error "bench: ngspice gave no value for $node in state $name"
            }
        }
        set difference [expr {[dict get $values $true] - [dict get $values $complement]}]
        if {($bit ? $difference : -$difference) < $bit_v} {
            error [format "bench: in state %s, %s lies %.0f mV from its complement where it should hold a %d" \
                $name $net [expr {$difference * 1000.0}] $bit]
        }
    }
}

# Every state of a bench loaded and settled, the bench being the namespace space with its
# states, stop_ps, deck and expected, and outputs the cell's output nets. Returns the cells
# and, for each state by name, its leaves and the values of its last point.
proc rmux2::settle_states {space cell folder names outputs} {
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    set vectors [list vccdut#branch]
    foreach output $outputs {
        lappend vectors v($output) v(${output}n)
    }
    set settled [dict create]
    foreach name $names {
        set state [dict get [set ${space}::states] $name]
        lassign [${space}::deck $cell $name $state $vdd load] load instance
        lassign [${space}::deck $cell $name $state $vdd state] held
        lassign [bench::settle $folder [namespace tail $space]_$name $cell $cells $load $held $instance \
            [set ${space}::stop_ps] $vectors] leaves values
        check $name [${space}::expected $state] $values $outputs
        dict set settled $name [list [lindex $leaves 0] $values]
    }
    return [list $cells $settled]
}

proc rmux2::settle {cell folder names} {
    return [settle_states ::rmux2 $cell $folder $names {y}]
}

# the least and the largest difference of a level that should be high and one that should
# be low
proc rmux2::swing_range {highs lows} {
    if {![llength $highs] || ![llength $lows]} {
        error "bench: a swing needs high and low levels, not {$highs} and {$lows}"
    }
    set least [expr {[tcl::mathfunc::min {*}$highs] - [tcl::mathfunc::max {*}$lows]}]
    set largest [expr {[tcl::mathfunc::max {*}$highs] - [tcl::mathfunc::min {*}$lows]}]
    return [list $least $largest]
}

# of {value where ...} entries, the one of largest or of least value
proc rmux2::extreme {kind entries} {
    if {![llength $entries]} {
        error "bench: no value to choose the $kind from"
    }
    set found [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {$kind eq "largest" ? [lindex $entry 0] > [lindex $found 0] : [lindex $entry 0] < [lindex $found 0]} {
            set found $entry
        }
    }
    return $found
}

proc rmux2::dc {cell} {
    variable states
    set vdd [bench::env VDD]
    lassign [settle $cell [bench::env DIR] [dict keys $states]] cells settled

    # swing of Y and Y_N at each level of CK
    foreach clock {1 0} {
        set levels [dict create y1 {} y0 {} yn1 {} yn0 {}]
        dict for {name state} $states {
            if {[lindex $state 0] != $clock} continue
            set values [lindex [dict get $settled $name] 1]
            set bit [dict get [expected $state] y]
            dict lappend levels y$bit [dict get $values y]
            dict lappend levels yn$bit [dict get $values yn]
        }
        foreach {highs lows} [list [dict get $levels y1] [dict get $levels y0] [dict get $levels yn0] [dict get $levels yn1]] {
            foreach swing [swing_range $highs $lows] {
                bench::figure swing_mv [expr {$swing * 1000.0}]
            }
        }
    }

    set largest {}
    set least {}
    dict for {name found} $settled {
        lassign $found leaves values
        lappend largest [list {*}[bench::vce_max_over $cells $leaves $values] $name]
        lappend least [list {*}[bench::vce_min_over $cells $leaves $values] $name]
    }
    lassign [extreme largest $largest] vce device name
    puts "* largest VCE on $device in state $name"
    bench::figure vce_max_v $vce
    lassign [extreme least $least] vce device name
    puts "* least VCE on $device in state $name"
    bench::figure vce_min_v $vce

    dict for {name found} $settled {
        lassign $found leaves values
        bench::figure tail_ma [expr {[bench::tails_over $cells $leaves $values] * 1000.0}]
    }
    dict for {name found} $settled {
        set values [lindex $found 1]
        bench::figure power_mw [expr {-[dict get $values vccdut#branch] * $vdd * 1000.0}]
    }
}

# tclsh bench/rmux2.tcl CELL
bench::main [info script] rmux2::dc
