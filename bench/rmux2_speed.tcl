source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] buf_speed.tcl]
source [file join [file dirname [info script]] dff_speed.tcl]
source [file join [file dirname [info script]] rmux2.tcl]

# A toggle run has the flip-flop's counts of clock cycles and of checked cycles.
namespace eval rmux2_speed {
    # A1 high and A0 low, so that Y carries 1 while CK is low and 0 while it is high
    variable toggle_held {A1 1 A0 0}
}

proc rmux2_speed::start_state {cell vdd} {
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    return [bench::start_state $cell $vdd $cells {Y Y_N}]
}

# the cell's pins and load in the speed decks
proc rmux2_speed::setup {} {
    set speed::pins {a0 a0n a1 a1n ck ckn y yn vbias vcc vee}
    set speed::loads {gsk_bias_1 gsk_buf_1}
    set speed::held {}
}

# CK's edges 200 ps apart from the start state, with A1 and A0 set before the rising edge
# that takes them, while CK is high after the first. Y stays at 0 through the first rising
# edge, rises as CK falls to A1's 1, falls as CK rises to A0's 0, stays at 0 through the
# next falling edge, rises as CK rises to A0's 1 and falls as CK falls to A1's 0. Returns
# the delays of CK rising to Y falling and rising, then of CK falling to Y rising and
# falling.
proc rmux2_speed::delays {cell folder} {
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set clock {{0 0} {200 1} {400 0} {600 1} {800 0} {1000 1} {1200 0}}
    set a1 {{0 0} {50 1} {300 0}}
    set a0 {{0 0} {300 1} {700 0}}
    set sources {}
    foreach {name node steps} [list VA1 a1 $a1 VA0 a0 $a0 VCK ck $clock] {
        lappend sources [bench::pwl $name $node $low $vdd $steps] \
            [bench::pwl ${name}N ${node}n $low $vdd [dff::invert $steps]]
    }
    set lines [speed::deck $cell $sources]
    set arcs {
        rising_to_falling {rise 2 fall 600}
        rising_to_rising {rise 3 rise 1000}
        falling_to_rising {fall 1 rise 400}
        falling_to_falling {fall 3 fall 1200}
    }
    lappend lines [rmux2_speed::start_state $cell $vdd] "BCLOCK clock_difference 0 V=V(ck)-V(ckn)" "BOUT out_difference 0 V=V(y)-V(yn)" \
        ".control" "tran 0.2p 1400p"
    set keys {}
    dict for {arc arc_edges} $arcs {
        lassign $arc_edges clock_edge count out_edge after
        lappend lines "meas tran clock_$arc when v(clock_difference)=0 $clock_edge=$count" \
            "meas tran out_$arc when v(out_difference)=0 $out_edge=1 td=${after}p"
        lappend keys clock_$arc out_$arc
    }
    lappend lines "print [join $keys]" ".endc"
    return [arc_delays [bench::values [bench::ngspice $folder delay $lines]] [dict keys $arcs]]
}

# the delay of each arc from the crossing of CK to that of Y, ps; a missing crossing, or one
# that comes out negative or over 100 ps, fails
proc rmux2_speed::arc_delays {values arcs} {
    set delays {}
    foreach arc $arcs {
        foreach key [list clock_$arc out_$arc] {
            if {![dict exists $values $key]} {
                error "bench: ngspice gave no $key"
            }
        }
        set delay [expr {([dict get $values out_$arc] - [dict get $values clock_$arc]) * 1e12}]
        if {$delay <= 0 || $delay > 100} {
            error "bench: Y crosses [format %.2f $delay] ps after CK on the arc $arc, so the cell missed an edge"
        }
        lappend delays $delay
    }
    return $delays
}

# The clock runs at f GHz with ramps of a fifth of its period from the start state, with
# A1 and A0 held. Y is read in the middle of each half period of its own, the middle of
# CK's half period delayed by the mean CK-to-Y delay, which at the highest rates is a good
# part of a half period. Returns the peak-to-peak swing of Y over the last checked cycles,
# delayed the same, and Y - Y_N at the middle of each of their halves, the high half of CK
# first.
proc rmux2_speed::toggle_at {cell folder delay ghz} {
    upvar #0 dff_speed::cycles cycles dff_speed::checked checked
    variable toggle_held
    set period [expr {1000.0 / $ghz}]
    set edge [expr {0.2 * $period}]
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set speed::held {}
    dict for {pin bit} $toggle_held {
        set node [string tolower $pin]
        lappend speed::held "V$pin $node 0 [expr {$bit ? $vdd : $low}]" "V${pin}N ${node}n 0 [expr {$bit ? $low : $vdd}]"
    }
    set sources [list [speed::pulse VCK ck $low $vdd $period $edge] [speed::pulse VCKN ckn $vdd $low $period $edge]]
    set lines [speed::deck $cell $sources]
    lappend lines [rmux2_speed::start_state $cell $vdd]
    set shift [expr {$edge / 2.0 + $delay}]
    set from [expr {($cycles - $checked) * $period + $shift}]
    set to [expr {$cycles * $period + $shift}]
    set times {}
    for {set cycle [expr {$cycles - $checked}]} {$cycle < $cycles} {incr cycle} {
        foreach quarter {1 3} {
            lappend times [expr {($cycle + $quarter / 4.0) * $period + $shift}]
        }
    }
    return [speed::sampled $folder [format "toggle_%.3f" $ghz] $lines [expr {$period / 200.0}] \
        [expr {$to + $period / 4.0}] $from $to $times]
}

# Y is 0 in the middle of each high half of CK and 1 in the middle of each low half, and its
# swing is at least 80 % of its DC swing and 240 mV
proc rmux2_speed::passes {cell folder dc delay ghz} {
    lassign [toggle_at $cell $folder $delay $ghz] swing samples
    return [judge $swing $samples $dc]
}

proc rmux2_speed::judge {swing samples dc} {
    upvar #0 dff_speed::checked checked
    if {[llength $samples] != 2 * $checked} {
        error "bench: [llength $samples] samples of Y for the $checked checked cycles"
    }
    foreach {high low} $samples {
        if {$high >= 0 || $low <= 0} {
            return 0
        }
    }
    return [expr {$swing >= max(0.8 * $dc, 0.240)}]
}

# the DC swing of Y with CK high, from the states of the rmux2 bench that hold 0 and 1 on Y
proc rmux2_speed::run {cell} {
    setup
    set folder [bench::env DIR]
    set delays [delays $cell $folder]
    foreach delay $delays {
        bench::figure delay_ps $delay
    }
    lassign [rmux2::settle $cell $folder {high1 high2}] cells settled
    set dc [expr {[dict get [lindex [dict get $settled high2] 1] y] - [dict get [lindex [dict get $settled high1] 1] y]}]
    puts [format "* DC swing %.1f mV" [expr {$dc * 1000.0}]]
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    bench::figure toggle_ghz [speed::bisect [list rmux2_speed::passes $cell $folder $dc $mean] \
        $speed::low_ghz $speed::high_ghz $speed::steps]
}

# tclsh bench/rmux2_speed.tcl CELL
bench::main [info script] rmux2_speed::run
