source [file join [file dirname [info script]] lib.tcl]

namespace eval speed {
    variable pins {a an y yn vbias vcc vee}
    variable held {}
    variable loads {gsk_bias_1 gsk_buf_1}
    variable load {XLOAD y yn ly lyn vbias vcc vee gsk_buf_1}
    variable low_ghz 5.0
    variable high_ghz 200.0
    variable steps 8
    variable cycles 8
}

# the cell with a gsk_buf_1 input as its load, and the bias cell with dummy tails for the
# rest of its fan-out; the input waveform comes as source lines, and pins and held name the
# other inputs of a cell that is no buffer. A cell whose outputs sit at level 2 takes no such
# load, since the fixture gives them their own.
proc speed::deck {cell sources} {
    variable pins
    variable held
    variable loads
    variable load
    set lines [list "$cell driven by ideal level-1 ramps, bias cell at full fan-out" {*}[bench::includes $loads] \
        "VCC vcc 0 {vdd}" "VEE vee 0 0" {*}$sources {*}$held \
        "XDUT [join $pins] $cell"]
    if {$load ne ""} {
        lappend lines $load
    }
    return [concat $lines [fanout::fixture [lrange $lines 1 end]]]
}

proc speed::pulse {name node first second period edge} {
    set width [expr {$period / 2.0 - $edge}]
    return "$name $node 0 PULSE($first $second 0 ${edge}p ${edge}p ${width}p ${period}p)"
}

# swing of Y with the input held in each state
proc speed::dc_swing {cell folder} {
    set levels {}
    set vdd [bench::env VDD]
    set low [expr {$vdd - 0.3}]
    foreach {state a an} [list high $vdd $low low $low $vdd] {
        set lines [deck $cell [list "VA a 0 $a" "VAN an 0 $an"]]
        lappend lines ".control" "op" "print v(y)" ".endc"
        set values [bench::values [bench::ngspice $folder dc_$state $lines]]
        if {![dict exists $values v(y)]} {
            error "bench: ngspice gave no v(y) with the input $state"
        }
        lappend levels [dict get $values v(y)]
    }
    return [expr {[lindex $levels 0] - [lindex $levels 1]}]
}

# the output's peak-to-peak swing over the last two of the cycles at f GHz
proc speed::swing_at {cell folder ghz} {
    variable cycles
    set period [expr {1000.0 / $ghz}]
    set edge [expr {0.2 * $period}]
    set vdd [bench::env VDD]
    set sources [list [pulse VA a [expr {$vdd - 0.3}] $vdd $period $edge] \
        [pulse VAN an $vdd [expr {$vdd - 0.3}] $period $edge]]
    set stop [expr {$cycles * $period}]
    set from [expr {($cycles - 2) * $period}]
    set lines [deck $cell $sources]
    lappend lines ".control" "tran [expr {$period / 200.0}]p ${stop}p" \
        "meas tran top max v(y) from=${from}p to=${stop}p" \
        "meas tran bottom min v(y) from=${from}p to=${stop}p" \
        "print top bottom" ".endc"
    set name [format "toggle_%.3f" $ghz]
    set values [bench::values [bench::ngspice $folder $name $lines]]
    foreach key {top bottom} {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no $key at $ghz GHz"
        }
    }
    return [expr {[dict get $values top] - [dict get $values bottom]}]
}

# A transient of the deck's lines to stop ps, with steps of step ps. Returns the
# peak-to-peak swing of Y from from ps to to ps, and Y - Y_N at each of the times in ps.
proc speed::sampled {folder name lines step stop from to times} {
    lappend lines "BOUT out_difference 0 V=V(y)-V(yn)" ".control" "tran ${step}p ${stop}p" \
        "meas tran top max v(y) from=${from}p to=${to}p" \
        "meas tran bottom min v(y) from=${from}p to=${to}p"
    set keys {top bottom}
    set index 0
    foreach time $times {
        incr index
        lappend lines "meas tran sample$index find v(out_difference) at=${time}p"
        lappend keys sample$index
    }
    lappend lines "print [join $keys]" ".endc"
    set values [bench::values [bench::ngspice $folder $name $lines]]
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no $key in $name"
        }
    }
    return [list [expr {[dict get $values top] - [dict get $values bottom]}] \
        [lmap key [lrange $keys 2 end] {dict get $values $key}]]
}

# bisect between two frequencies in a fixed count of steps, geometric; the range must bracket
proc speed::bisect {passes low high steps} {
    if {![{*}$passes $low]} {
        error "bench: the toggle search fails already at its low end, $low GHz"
    }
    if {[{*}$passes $high]} {
        error "bench: the toggle search passes at its high end, $high GHz, so the range does not bracket it"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$passes $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# 80 % of the DC swing and at least 240 mV
proc speed::passes {cell folder dc ghz} {
    set floor [expr {max(0.8 * $dc, 0.240)}]
    return [expr {[swing_at $cell $folder $ghz] >= $floor}]
}

# input crossing to output crossing, both edges, at 5 GHz with 10 ps ramps on a and an; the
# input crossing is that of the nodes true and complement, which a driver may stand before
proc speed::delays {cell folder {true a} {complement an}} {
    set period 200.0
    set edge 10.0
    set vdd [bench::env VDD]
    set sources [list [pulse VA a [expr {$vdd - 0.3}] $vdd $period $edge] \
        [pulse VAN an $vdd [expr {$vdd - 0.3}] $period $edge]]
    set lines [deck $cell $sources]
    lappend lines ".control" "tran 0.1p [expr {3 * $period}]p" \
        "meas tran in_rise when v($true)=v($complement) rise=2" \
        "meas tran out_rise when v(y)=v(yn) rise=2" \
        "meas tran in_fall when v($true)=v($complement) fall=2" \
        "meas tran out_fall when v(y)=v(yn) fall=2" \
        "print in_rise out_rise in_fall out_fall" ".endc"
    set values [bench::values [bench::ngspice $folder delay $lines]]
    foreach key {in_rise out_rise in_fall out_fall} {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no $key"
        }
    }
    return [list [expr {([dict get $values out_rise] - [dict get $values in_rise]) * 1e12}] \
        [expr {([dict get $values out_fall] - [dict get $values in_fall]) * 1e12}]]
}

# the delays of a cell behind a driver, from the crossing of its inputs, and its toggle rate
proc speed::behind_driver {cell} {
    variable low_ghz
    variable high_ghz
    variable steps
    set folder [bench::env DIR]
    foreach delay [delays $cell $folder da dan] {
        if {$delay <= 0 || $delay > 100} {
            error "bench: the output crosses [format %.2f $delay] ps after the input, so the cell missed an edge"
        }
        bench::figure delay_ps $delay
    }
    set dc [dc_swing $cell $folder]
    puts [format "* DC swing %.1f mV" [expr {$dc * 1000.0}]]
    bench::figure toggle_ghz [bisect [list passes $cell $folder $dc] $low_ghz $high_ghz $steps]
}

proc speed::run {cell} {
    variable low_ghz
    variable high_ghz
    variable steps
    set folder [bench::env DIR]
    foreach delay [delays $cell $folder] {
        bench::figure delay_ps $delay
    }
    set dc [dc_swing $cell $folder]
    puts [format "* DC swing %.1f mV" [expr {$dc * 1000.0}]]
    bench::figure toggle_ghz [bisect [list passes $cell $folder $dc] $low_ghz $high_ghz $steps]
}

# tclsh bench/buf_speed.tcl CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell
    if {[catch {speed::run $cell} message]} {
        puts stderr $message
        exit 1
    }
}
