source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] buf_speed.tcl]
source [file join [file dirname [info script]] dff.tcl]

namespace eval dff_speed {
    # clock cycles of a toggle run, of which the last checked ones are judged
    variable cycles 12
    variable checked 4
}

# CK starts low, where the slave holds and its operating point can settle between the
# states, so Q starts at 0 by .ic, the bit that the first edge takes
proc dff_speed::start_low {vdd} {
    return ".ic v(y)=[expr {$vdd - 0.3}] v(yn)=$vdd"
}

# CK rises first into a 0 to set the state, then into a 1 and into a 0. D changes while CK
# is high, 300 ps before the edge that takes it.
proc dff_speed::delays {cell folder} {
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set clock {{0 0} {100 1} {300 0} {500 1} {700 0} {900 1}}
    set data {{0 0} {200 1} {600 0}}
    set sources [list [bench::pwl VD d $low $vdd $data] [bench::pwl VDN dn $low $vdd [dff::invert $data]] \
        [bench::pwl VCK ck $low $vdd $clock] [bench::pwl VCKN ckn $low $vdd [dff::invert $clock]]]
    set lines [speed::deck $cell $sources]
    lappend lines [start_low $vdd] "BCLOCK clock_difference 0 V=V(ck)-V(ckn)" "BOUT out_difference 0 V=V(y)-V(yn)" \
        ".control" "tran 0.2p 1000p" \
        "meas tran clock_rise when v(clock_difference)=0 rise=2" \
        "meas tran out_rise when v(out_difference)=0 rise=1 td=400p" \
        "meas tran clock_rise_again when v(clock_difference)=0 rise=3" \
        "meas tran out_fall when v(out_difference)=0 fall=1 td=800p" \
        "print clock_rise out_rise clock_rise_again out_fall" ".endc"
    set values [bench::values [bench::ngspice $folder delay $lines]]
    foreach key {clock_rise out_rise clock_rise_again out_fall} {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no $key"
        }
    }
    set delays {}
    foreach {from to} {clock_rise out_rise clock_rise_again out_fall} {
        set delay [expr {([dict get $values $to] - [dict get $values $from]) * 1e12}]
        if {$delay <= 0 || $delay > 100} {
            error "bench: $to comes [format %.2f $delay] ps after $from, so the flip-flop missed an edge"
        }
        lappend delays $delay
    }
    return $delays
}

# The clock runs at f GHz with ramps of a fifth of its period, and D toggles as CK falls,
# some half a period from the rising edge that takes it. D's ramp starts at the crossing of
# CK's, because one that starts with CK's falling ramp puts two breakpoints within 1e-16 s,
# on which ngspice stopped with a timestep too small. Returns the peak-to-peak swing of Q
# over the last checked cycles, and Q - Q_N at the end of each, just before CK rises, where
# it holds what the edge before took.
proc dff_speed::toggle_at {cell folder ghz} {
    variable cycles
    variable checked
    set period [expr {1000.0 / $ghz}]
    set edge [expr {0.2 * $period}]
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set data [format "%.6gp %.6gp %.6gp %.6gp %.6gp" [expr {($period + $edge) / 2.0}] $edge $edge \
        [expr {$period - $edge}] [expr {2.0 * $period}]]
    set sources [list [speed::pulse VCK ck $low $vdd $period $edge] [speed::pulse VCKN ckn $vdd $low $period $edge] \
        "VD d 0 PULSE($low $vdd $data)" "VDN dn 0 PULSE($vdd $low $data)"]
    set from [expr {($cycles - $checked) * $period}]
    set to [expr {$cycles * $period}]
    set lines [speed::deck $cell $sources]
    lappend lines [start_low $vdd]
    set times {}
    for {set cycle [expr {$cycles - $checked + 1}]} {$cycle <= $cycles} {incr cycle} {
        lappend times [expr {$cycle * $period}]
    }
    return [speed::sampled $folder [format "toggle_%.3f" $ghz] $lines [expr {$period / 200.0}] \
        [expr {$to + $period / 4.0}] $from $to $times]
}

# Q holds a 1 at the end of the even cycles and a 0 at the end of the odd ones, and swings
# at least 80 % of its DC swing and 240 mV
proc dff_speed::passes {cell folder dc ghz} {
    variable cycles
    variable checked
    lassign [toggle_at $cell $folder $ghz] swing held
    set cycle [expr {$cycles - $checked}]
    foreach difference $held {
        incr cycle
        if {($difference > 0) != ($cycle % 2 == 0)} {
            return 0
        }
    }
    return [expr {$swing >= max(0.8 * $dc, 0.240)}]
}

# the DC swing of Q with CK high, from the states of the dff bench
proc dff_speed::run {cell} {
    set speed::pins {d dn ck ckn y yn vbias vcc vee}
    set speed::loads {gsk_bias_1 gsk_buf_1}
    set speed::held {}
    set folder [bench::env DIR]
    foreach delay [delays $cell $folder] {
        bench::figure delay_ps $delay
    }
    lassign [dff::settle $cell $folder] cells leaves values
    set dc [expr {[dict get $values qhigh1] - [dict get $values qhigh0]}]
    if {$dc < 0.1} {
        error [format "bench: the flip-flop's states lie %.0f mV apart" [expr {$dc * 1000.0}]]
    }
    puts [format "* DC swing %.1f mV" [expr {$dc * 1000.0}]]
    bench::figure toggle_ghz [speed::bisect [list dff_speed::passes $cell $folder $dc] \
        $speed::low_ghz $speed::high_ghz $speed::steps]
}

# tclsh bench/dff_speed.tcl CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell
    if {[catch {dff_speed::run $cell} message]} {
        puts stderr $message
        exit 1
    }
}
