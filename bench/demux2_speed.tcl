source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] rmux2_speed.tcl]
source [file join [file dirname [info script]] demux2.tcl]

# A toggle run has the flip-flop's counts of clock cycles and of checked cycles, and the
# buffer's search.
namespace eval demux2_speed {
    variable pins {d dn ck ckn y0 y0n y1 y1n vbias vcc vee}
}

# the cell with a gsk_buf_1 input on each output, and the bias cell with dummy tails for the
# rest of its fan-out, driven by the given source lines from the start state
proc demux2_speed::deck {cell sources} {
    variable pins
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    set lines [list "$cell driven by ideal level-1 ramps, bias cell at full fan-out" \
        {*}[bench::includes {gsk_bias_1 gsk_buf_1}] "VCC vcc 0 {vdd}" "VEE vee 0 0" {*}$sources \
        "XDUT [join $pins] $cell" \
        "XLOAD0 y0 y0n ly0 ly0n vbias vcc vee gsk_buf_1" "XLOAD1 y1 y1n ly1 ly1n vbias vcc vee gsk_buf_1"]
    return [concat $lines [fanout::fixture [lrange $lines 1 end]] [list [bench::start_state $cell $vdd $cells {Y0 Y0_N Y1 Y1_N}]]]
}

# CK's edges 150 ps apart from the start state, with D set 75 ps before each edge. The first
# rising edge keeps both outputs at 0, since Y0 rises 0.8 ps later at the first edge after
# the start than at the second. The second rising edge takes a 1 into Y0. The third takes a
# 0 into Y0 and the 1 of the falling edge before it into Y1, and the fourth the 0 of the
# falling edge before it into Y1. Returns the delays of CK rising to Y0 rising and falling,
# then to Y1 rising and falling.
proc demux2_speed::delays {cell folder} {
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set clock {{0 0} {150 1} {300 0} {450 1} {600 0} {750 1} {900 0} {1050 1}}
    set data {{0 0} {375 1} {675 0}}
    set sources {}
    foreach {name node steps} [list VD d $data VCK ck $clock] {
        lappend sources [bench::pwl $name $node $low $vdd $steps] \
            [bench::pwl ${name}N ${node}n $low $vdd [dff::invert $steps]]
    }
    set lines [deck $cell $sources]
    set arcs {
        rising_to_y0_rising {2 y0 rise 450}
        rising_to_y0_falling {3 y0 fall 750}
        rising_to_y1_rising {3 y1 rise 750}
        rising_to_y1_falling {4 y1 fall 1050}
    }
    lappend lines "BCLOCK clock_difference 0 V=V(ck)-V(ckn)" \
        "BOUT0 y0_difference 0 V=V(y0)-V(y0n)" "BOUT1 y1_difference 0 V=V(y1)-V(y1n)" \
        ".control" "tran 0.2p 1150p"
    set keys {}
    dict for {arc arc_edges} $arcs {
        lassign $arc_edges count output out_edge after
        lappend lines "meas tran clock_$arc when v(clock_difference)=0 rise=$count" \
            "meas tran out_$arc when v(${output}_difference)=0 $out_edge=1 td=${after}p"
        lappend keys clock_$arc out_$arc
    }
    lappend lines "print [join $keys]" ".endc"
    return [rmux2_speed::arc_delays [bench::values [bench::ngspice $folder delay $lines]] [dict keys $arcs]]
}

# The clock runs at f GHz with ramps of a fifth of its period from the start state. D
# carries 0 0 1 1 repeated, a bit each half period, and crosses in the middle of CK's low
# half, so that each rising edge and the falling edge after it take the same bit. In the
# cycle after rising edge m, Y0 then carries 1 for odd m and Y1 for even m. Each output is
# read in the middle of each of its bits, the middle of the cycle delayed by the mean
# CK-to-Y delay. Returns the peak-to-peak swings of Y0 and Y1 over the last checked cycles,
# delayed the same, and Y0 - Y0_N and Y1 - Y1_N in the middle of each of those cycles.
proc demux2_speed::toggle_at {cell folder delay ghz} {
    upvar #0 dff_speed::cycles cycles dff_speed::checked checked
    set period [expr {1000.0 / $ghz}]
    set edge [expr {0.2 * $period}]
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    set data [format "%.6gp %.6gp %.6gp %.6gp %.6gp" [expr {0.75 * $period}] $edge $edge \
        [expr {$period - $edge}] [expr {2.0 * $period}]]
    set sources [list [speed::pulse VCK ck $low $vdd $period $edge] [speed::pulse VCKN ckn $vdd $low $period $edge] \
        "VD d 0 PULSE($low $vdd $data)" "VDN dn 0 PULSE($vdd $low $data)"]
    set lines [deck $cell $sources]
    set shift [expr {$edge / 2.0 + $delay}]
    set from [expr {($cycles - $checked) * $period + $shift}]
    set to [expr {$cycles * $period + $shift}]

    # middle of each output bit
    set times {}
    for {set cycle [expr {$cycles - $checked}]} {$cycle < $cycles} {incr cycle} {
        lappend times [expr {($cycle + 0.5) * $period + $shift}]
    }

    # Steps of a hundredth of the period, where the retimed mux takes a two-hundredth, halve
    # the run. At tt, 27 C and 3.15 V the swings and samples of 50 to 57 GHz agree with those
    # of the finer steps within 0.1 mV.
    return [sampled $folder [format "toggle_%.3f" $ghz] $lines [expr {$period / 100.0}] \
        [expr {$to + $period / 4.0}] $from $to $times]
}

# A transient of the deck's lines to stop ps, with steps of step ps. Returns the
# peak-to-peak swings of Y0 and Y1 from from ps to to ps, and at each of the times in ps
# Y0 - Y0_N and Y1 - Y1_N.
proc demux2_speed::sampled {folder name lines step stop from to times} {
    lappend lines "BOUT0 y0_difference 0 V=V(y0)-V(y0n)" "BOUT1 y1_difference 0 V=V(y1)-V(y1n)" \
        ".control" "tran ${step}p ${stop}p"

    # swing windows
    set keys {}
    foreach output {y0 y1} {
        lappend lines "meas tran top_$output max v($output) from=${from}p to=${to}p" \
            "meas tran bottom_$output min v($output) from=${from}p to=${to}p"
        lappend keys top_$output bottom_$output
    }

    # samples of both outputs
    set samples {}
    set index 0
    foreach time $times {
        incr index
        foreach output {y0 y1} {
            lappend lines "meas tran sample_${output}_$index find v(${output}_difference) at=${time}p"
            lappend samples sample_${output}_$index
        }
    }
    lappend lines "print [join [concat $keys $samples]]" ".endc"
    set values [bench::values [bench::ngspice $folder $name $lines]]
    foreach key [concat $keys $samples] {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no $key in $name"
        }
    }
    set swings [lmap output {y0 y1} {
        expr {[dict get $values top_$output] - [dict get $values bottom_$output]}
    }]
    return [list $swings [lmap key $samples {dict get $values $key}]]
}

proc demux2_speed::passes {cell folder dcs delay ghz} {
    lassign [toggle_at $cell $folder $delay $ghz] swings samples
    return [judge $swings $samples $dcs]
}

# Y0 is 1 in the checked cycles after odd rising edges and 0 after even ones, Y1 the other
# way round, and each output swings at least 80 % of its DC swing and 240 mV
proc demux2_speed::judge {swings samples dcs} {
    upvar #0 dff_speed::cycles cycles dff_speed::checked checked
    if {[llength $samples] != 2 * $checked} {
        error "bench: [llength $samples] samples of Y0 and Y1 for the $checked checked cycles"
    }
    if {[llength $swings] != 2 || [llength $dcs] != 2} {
        error "bench: swings {$swings} and DC swings {$dcs} are not one of each output"
    }

    # bits of each checked cycle
    set cycle [expr {$cycles - $checked}]
    foreach {y0 y1} $samples {
        set odd [expr {$cycle % 2}]
        if {($odd ? $y0 <= 0 : $y0 >= 0) || ($odd ? $y1 >= 0 : $y1 <= 0)} {
            return 0
        }
        incr cycle
    }

    # swing of each output
    foreach swing $swings dc $dcs {
        if {$swing < max(0.8 * $dc, 0.240)} {
            return 0
        }
    }
    return 1
}

# the DC swings of Y0 and Y1 with CK high, from the states of the demux2 bench that hold 0
# and 1 on both
proc demux2_speed::run {cell} {
    set folder [bench::env DIR]
    set delays [delays $cell $folder]
    foreach delay $delays {
        bench::figure delay_ps $delay
    }
    lassign [demux2::settle $cell $folder {high1 high2}] cells settled
    set dcs {}
    foreach output {y0 y1} {
        set dc [expr {[dict get [lindex [dict get $settled high2] 1] $output] - [dict get [lindex [dict get $settled high1] 1] $output]}]
        puts [format "* DC swing of %s %.1f mV" [string toupper $output] [expr {$dc * 1000.0}]]
        lappend dcs $dc
    }

    # search of the toggle rate
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    bench::figure toggle_ghz [speed::bisect [list demux2_speed::passes $cell $folder $dcs $mean] \
        $speed::low_ghz $speed::high_ghz $speed::steps]
}

# tclsh bench/demux2_speed.tcl CELL
bench::main [info script] demux2_speed::run
