#!/usr/bin/env tclsh
# tclsh char/characterise.tcl ?--out DIR? ?CELL ...?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {gen/rules.tcl gen/params.tcl char/toml.tcl bench/fanout.tcl char/measure.tcl char/pool.tcl char/latch.tcl char/liberty.tcl} {
    source [file join $root $file]
}

namespace eval char {
    variable slews {5e-12 15e-12 40e-12}
    variable loads {2e-15 10e-15 40e-15}
    variable first 100e-12
    variable second 400e-12
    variable stop 700e-12
    variable cap_ramp 500e-12
}

# corners of the locked limits: name, process, hbt, res, cap, vdd, temp
proc char::corners {path} {
    set corners {}
    foreach block [toml::blocks $path corner "char: the limits file"] {
        set corner [dict merge {process tt hbt typ res typ cap typ} $block]
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "char: a corner of $path has no $key"
            }
        }
        lappend corners $corner
    }
    if {![llength $corners]} {
        error "char: $path names no corner"
    }
    return $corners
}

proc char::cell {name} {
    return [storage [dict merge [params::interface $name] [dict create area [area $name]]]]
}

# A cell that stores is measured from its clock, with Liberty's state behind its outputs.
# storage names the data inputs, the clock, the clock's edge at which the outputs take a new
# state, the state that the decks set at power-up, and the checks of setup and hold. A check
# names a data input, the clock's edge that takes it, the edges after that one until an
# output shows it, and that output. A latch needs no power-up state, since it takes its
# state from D while the clock is high.
proc char::storage {info} {
    set name [dict get $info name]
    set outputs [lmap {port port_info} [dict get $info ports] {
        if {[dict get $port_info direction] ne "output"} continue
        set port
    }]
    if {[dict exists $info latch]} {
        set data [dict get $info latch data]
        set clock [dict get $info latch enable]
        set storage [dict create data [list $data] clock $clock capture falling power_up "" \
            checks [list [list $data falling 0 [lindex $outputs 0]]]]
        set groups [list [list latch {IQ IQN} [list enable $clock data_in $data]]]
        set shown {IQ IQN}
        set follows [list $data]
    } elseif {[dict exists $info flop]} {
        set data [dict get $info flop data]
        set clock [dict get $info flop clock]
        set storage [dict create data [list $data] clock $clock capture rising power_up 0 \
            checks [list [list $data rising 0 [lindex $outputs 0]]]]
        set groups [list [list ff {IQ IQN} [list clocked_on $clock next_state $data]]]
        set shown {IQ IQN}
        set follows [list $data]
    } elseif {[dict exists $info serialiser]} {
        # Each input passes a flip-flop on the rising edge. The second passes a latch besides,
        # transparent while the clock is low, and the output shows the first while the clock
        # is low and the second's latch while it is high.
        set serialiser [dict get $info serialiser]
        foreach key {first second clock} {
            if {![dict exists $serialiser $key]} {
                error "char: $name's serialiser names no $key"
            }
        }
        set first [dict get $serialiser first]
        set second [dict get $serialiser second]
        set clock [dict get $serialiser clock]
        set data [lmap pair [dict get $info pairs] {
            if {[lindex $pair 0] ni [list $first $second]} continue
            lindex $pair 0
        }]
        set later [dict create $first 1 $second 2]
        set checks [lmap input $data {
            list $input rising [dict get $later $input] [lindex $outputs 0]
        }]
        set storage [dict create data $data clock $clock capture rising power_up 0 checks $checks]
        set groups [list [list ff {IQ1 IQN1} [list clocked_on $clock next_state $first]] \
            [list ff {IQ0 IQN0} [list clocked_on $clock next_state $second]] \
            [list latch {IL ILN} [list enable !$clock data_in IQ0]]]
        set shown [list "($clock&IL)|(!$clock&IQ1)" "($clock&ILN)|(!$clock&IQN1)"]
        set follows [list $first]
    } elseif {[dict exists $info deserialiser]} {
        # The rising output passes a flip-flop on the rising edge. The falling output passes a
        # flip-flop on the falling edge and then one on the rising edge, so that both outputs
        # change as the clock rises.
        set deserialiser [dict get $info deserialiser]
        foreach key {data clock rising falling} {
            if {![dict exists $deserialiser $key]} {
                error "char: $name's deserialiser names no $key"
            }
        }
        set data [dict get $deserialiser data]
        set clock [dict get $deserialiser clock]
        set rising [dict get $deserialiser rising]
        set falling [dict get $deserialiser falling]
        if {[lindex $outputs 0] ne $rising || [lindex $outputs 2] ne $falling} {
            error "char: $name's outputs are [join $outputs {, }], not $rising and $falling each followed by its complement"
        }
        set storage [dict create data [list $data] clock $clock capture rising power_up 0 \
            checks [list [list $data rising 0 $rising] [list $data falling 1 $falling]]]
        set groups [list [list ff {IQ0 IQN0} [list clocked_on $clock next_state $data]] \
            [list ff {IQF IQNF} [list clocked_on !$clock next_state $data]] \
            [list ff {IQ1 IQN1} [list clocked_on $clock next_state IQF]]]
        set shown {IQ0 IQN0 IQ1 IQN1}
        set follows [list $data $data]
    } else {
        return [dict merge $info [dict create leakage [leakage_levels $info]]]
    }
    set trues [lmap pair [dict get $info pairs] {lindex $pair 0}]
    if {$trues ne [concat [dict get $storage data] $clock]} {
        error "char: $name stores [join [dict get $storage data] { and }] on $clock, but its pairs are [join $trues {, }]"
    }
    if {[dict get $storage power_up] ne "" && ![dict exists $info start]} {
        error "char: $name has no start, the state that its decks set at power-up"
    }
    if {[llength $outputs] != [llength $shown]} {
        error "char: $name has [llength $outputs] outputs, not [llength $shown], each true one followed by its complement"
    }
    set functions {}
    set liberty_functions {}
    foreach {true complement} $outputs {true_function complement_function} $shown follow $follows {
        lappend functions $true $follow $complement !$follow
        lappend liberty_functions $true $true_function $complement $complement_function
    }
    dict set info storage $storage
    dict set info functions $functions
    dict set info liberty_storage $groups
    dict set info liberty_functions $liberty_functions
    dict set info leakage [leakage_levels $info]
    return $info
}

# The levels of the true inputs in the two leakage states, all high and all low. A cell that
# holds its state on its outputs rests its clock before the capture edge in both.
proc char::leakage_levels {cell} {
    set levels [dict create]
    foreach {name level} {high 1 low 0} {
        dict set levels $name [lmap pair [dict get $cell pairs] {resting $cell [lindex $pair 0] $level}]
    }
    return $levels
}

# The level of a true input that does not switch. A flip-flop's clock rests before its
# capture edge, where the outputs hold the state and a deck can set it. Past that edge the
# state sits on nodes inside the cell, whose names the extraction decides.
proc char::resting {cell true level} {
    if {![dict exists $cell storage] || [dict get $cell storage power_up] eq ""
        || $true ne [dict get $cell storage clock]} {
        return $level
    }
    switch -- [dict get $cell storage capture] {
        rising {return 0}
        falling {return 1}
    }
    error "char: [dict get $cell name] captures on '[dict get $cell storage capture]', neither rising nor falling"
}

# the state that the decks set at power-up, or none
proc char::power_up {cell} {
    if {![dict exists $cell storage]} {
        return ""
    }
    return [dict get $cell storage power_up]
}

# The lines that set every net of the interface's start at a stored state, or none. A state
# of 1 turns every net of start over. Ports are the deck's nodes and other nets lie inside
# the instance. A transient takes the state from .ic, which holds the nets through its
# operating point, because at ss ngspice finds that point by gmin stepping, which drops a
# .nodeset, and every latch that holds then starts balanced between its states. The
# .nodeset serves op, DC and AC.
proc char::state_lines {cell corner state {suffix ""}} {
    if {$state eq ""} {
        return {}
    }
    if {$state ni {0 1}} {
        error "char: [dict get $cell name]'s stored state is '$state', neither 0 nor 1"
    }
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set settings {}
    foreach {net level} [dict get $cell start] {
        set node [string tolower $net]
        if {![dict exists $cell ports $net]} {
            set node xdut$suffix.$node
        } else {
            append node $suffix
        }
        lappend settings "v($node)=[expr {$level != $state ? $vdd : $low}]"
    }
    return [list ".nodeset [join $settings]" ".ic [join $settings]"]
}

# the nets of start that are no port must be nets of the netlist, since ngspice passes over
# a .nodeset of a node that isn't there
proc char::check_start {cell path} {
    set handle [open $path r]
    set words [regexp -all -inline {\S+} [string tolower [read $handle]]]
    close $handle
    foreach {net level} [dict get $cell start] {
        if {![dict exists $cell ports $net] && [string tolower $net] ni $words} {
            error "char: [dict get $cell name]'s start names $net, which is no net of $path"
        }
    }
}

# the switching pairs and their side states whose arcs are combinational: every pair in
# every state, a latch's data while it is transparent, and none of a cell that changes only
# at the edges of its clock
proc char::arc_plan {cell} {
    set count [llength [dict get $cell pairs]]
    if {[dict exists $cell latch]} {
        return [list 0 [list [lrepeat [expr {$count - 1}] 1]]]
    }
    if {[dict exists $cell storage]} {
        return {}
    }
    set plan {}
    for {set switching 0} {$switching < $count} {incr switching} {
        lappend plan $switching [side_states [expr {$count - 1}]]
    }
    return $plan
}

# the cell's area from the LEF that the build just wrote, so that a changed width reaches the Liberty
proc char::area {name} {
    global root
    set path [file join $root build lef $name.lef]
    if {![file readable $path]} {
        error "char: the LEF $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "char: $path has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# instance line of the cell, its pins named as the ports with a suffix
proc char::instance {cell prefix suffix {map {}}} {
    set pins {}
    foreach {port info} [dict get $cell ports] {
        if {[dict exists $map $port]} {
            lappend pins [dict get $map $port]
        } else {
            lappend pins [string tolower $port]$suffix
        }
    }
    return "$prefix [join $pins] [dict get $cell name]"
}

# A driver's decks also hold the termination that ends its line in the fixture.
proc char::common {cell corner} {
    set lines [list "[dict get $cell name] characterisation at [dict get $corner name]" \
        {*}[measure::header $corner] \
        ".include [measure::netlist [dict get $cell name]]" \
        ".include [measure::netlist $params::bias_cell]"]
    if {[llength [dict get [fanout::cell [dict get $cell name]] line]]} {
        lappend lines ".include [measure::netlist $fanout::termination_cell]"
    }
    return [concat $lines [list "VVCC vcc 0 {vdd}" "VVEE vee 0 0"]]
}

# the deck with the bias cell and the dummy tails that its cells leave to the full fan-out
proc char::loaded {lines} {
    return [concat $lines [fanout::fixture [lrange $lines 1 end]]]
}

# every deck is written once its bias cell is found at the full fan-out
proc char::prepare {folder name lines} {
    fanout::check [lrange $lines 1 end]
    pool::prepare $folder $name $lines
}

# every state of the pairs that do not switch, as lists of 0 and 1
proc char::side_states {count} {
    set states {{}}
    for {set index 0} {$index < $count} {incr index} {
        set next {}
        foreach state $states {
            lappend next [concat $state 0] [concat $state 1]
        }
        set states $next
    }
    return $states
}

# the true input of one pair rises at first and falls at second, the other pairs hold a
# side state, and every output carries the load
proc char::arc_deck {cell corner slew load switching side} {
    variable first
    variable second
    variable stop
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set ramp [measure::ramp_time $slew]
    set lines [common $cell $corner]
    set map {VCC vdut VEE vee VBIAS vbias}
    set others 0
    set index 0
    foreach pair [dict get $cell pairs] {
        lassign $pair true complement
        if {$index == $switching} {
            lappend lines "V$true [string tolower $true] 0 [measure::pwl $low $vdd $first $second $ramp 0]" \
                "V$complement [string tolower $complement] 0 [measure::pwl $low $vdd $first $second $ramp 1]"
        } else {
            set state [lindex $side $others]
            incr others
            lappend lines "V$true [string tolower $true] 0 [expr {$state ? $vdd : $low}]" \
                "V$complement [string tolower $complement] 0 [expr {$state ? $low : $vdd}]"
        }
        lappend map $true [string tolower $true] $complement [string tolower $complement]
        incr index
    }
    set probes {}
    foreach {pin function} [dict get $cell functions] {
        lappend map $pin [string tolower $pin]
        lappend lines "C$pin [string tolower $pin] 0 $load"
        lappend probes "v([string tolower $pin])"
    }
    lappend lines "VDUT vdut vcc 0" [instance $cell XDUT "" $map]
    set lines [loaded $lines]
    set input "v([string tolower [lindex [dict get $cell pairs] $switching 0]])"
    set step [expr {min($slew / 20.0, 0.2e-12)}]
    lappend lines ".control" "set wr_singlescale" "tran $step $stop 0 $step" \
        "wrdata wave.txt $input [join $probes] i(vdut)" ".endc"
    return $lines
}

proc char::arc_job {switching side slew load} {
    return [format "arc_%d_%s_%.0f_%.0f" $switching [expr {[llength $side] ? [join $side ""] : "x"}] \
        [expr {$slew * 1e12}] [expr {$load * 1e15}]]
}

# The static power of one leakage state, 1 for high and 0 for low, and VBIAS's capacitance by
# AC where the cell has a tail. Each state takes a deck of its own, since two instances of a
# large cell would draw more than one bias cell serves.
proc char::static_deck {cell corner state} {
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set lines [common $cell $corner]
    set map [list VCC vcc$state VEE vee VBIAS vbias$state]
    set levels [dict get $cell leakage [expr {$state ? "high" : "low"}]]
    foreach pair [dict get $cell pairs] level $levels {
        lassign $pair true complement
        set high [expr {$level ? $vdd : $low}]
        set other [expr {$level ? $low : $vdd}]
        lappend lines "V$true$state [string tolower $true]$state 0 $high" \
            "V$complement$state [string tolower $complement]$state 0 $other"
    }
    lappend lines "VDUT$state vcc$state vcc 0"
    set analyses [list "op" "print i(vdut$state)"]
    if {[dict exists $cell ports VBIAS]} {
        lappend lines "VBIAS$state vbias$state vbias 0 AC 1"
        lappend analyses "ac lin 1 1e9 1e9" "print imag(i(vbias$state))"
    }
    lappend lines [instance $cell XDUT$state $state $map] \
        {*}[state_lines $cell $corner [power_up $cell] $state]
    set lines [loaded $lines]
    lappend lines ".control" {*}$analyses ".endc"
    return $lines
}

# A cell without logic whose VBIAS is an inout, such as gsk_fill_1, passes the rail along a row,
# and its Liberty gives the rail's capacitance by AC on the bias cell's VBIAS.
proc char::rail {cell} {
    set ports [dict get $cell ports]
    return [expr {![llength [dict get $cell pairs]] && [dict exists $ports VBIAS]
        && [dict get $ports VBIAS direction] eq "inout"}]
}

proc char::rail_deck {cell corner} {
    set lines [common $cell $corner]
    lappend lines "VBIASPIN vbias_pin vbias 0 AC 1" \
        [instance $cell XDUT "" {VCC vcc VEE vee VBIAS vbias_pin}]
    set lines [loaded $lines]
    lappend lines ".control" "op" "ac lin 1 1e9 1e9" "print imag(i(vbiaspin))" ".endc"
    return $lines
}

proc char::rail_capacitance {out corner cell} {
    set text [pool::check_log [file join [folder $out $corner $cell rail] rail.log]]
    if {![regexp -line {^\s*imag\(i\(vbiaspin\)\)\s*=\s*(\S+)\s*$} $text -> value]
            || ![string is double -strict $value]} {
        error "char: [dict get $cell name] at [dict get $corner name]: ngspice gave no imag(i(vbiaspin))"
    }
    return [dict create vbias_capacitance [expr {abs($value) / (2 * 3.14159265358979 * 1e9)}]]
}

# A cell without logic may still have inputs that load a line, as gsk_term_1's do.
proc char::loads {cell} {
    if {[llength [dict get $cell pairs]]} {
        return {}
    }
    return [lmap {port info} [dict get $cell ports] {
        if {[dict get $info direction] ne "input"} continue
        set port
    }]
}

# Each such input's capacitance comes from an AC run at 1 GHz with every input at its high
# level. The termination's conductance to VCC gives only a real current there.
proc char::input_deck {cell corner pin} {
    set lines [common $cell $corner]
    set map {VCC vcc VEE vee VBIAS vbias}
    foreach input [loads $cell] {
        set node [string tolower $input]
        lappend map $input $node
        lappend lines "VIN$input $node 0 dc {vdd}[expr {$input eq $pin ? " ac 1" : ""}]"
    }
    lappend lines [instance $cell XDUT "" $map]
    set lines [loaded $lines]
    lappend lines ".control" "op" "ac lin 1 1e9 1e9" "print imag(i(vin[string tolower $pin]))" ".endc"
    return $lines
}

# each input's capacitance as {rising falling}, which are one figure here
proc char::input_capacitance {out corner cell} {
    set result [dict create]
    foreach pin [loads $cell] {
        set text [pool::check_log [file join [folder $out $corner $cell input_$pin] input.log]]
        set name "imag(i(vin[string tolower $pin]))"
        set value ""
        foreach line [split $text \n] {
            if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> printed found] && $printed eq $name} {
                set value $found
            }
        }
        if {![string is double -strict $value]} {
            error "char: [dict get $cell name] at [dict get $corner name]: ngspice gave no $name"
        }
        set capacitance [expr {abs($value) / (2 * 3.14159265358979 * 1e9)}]
        dict set result $pin [list $capacitance $capacitance]
    }
    return $result
}

# Slow ramps of one pair give charge over swing at its inputs, while the other pairs hold
# their true input high and a flip-flop's clock low. A DC sweep of the same pair gives the
# base current at each input level, which is no charge on a capacitance.
proc char::cap_deck {cell corner index} {
    variable cap_ramp
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set lines [common $cell $corner]
    set map {VCC vcc VEE vee VBIAS vbias}
    set pairs [dict get $cell pairs]
    lassign [lindex $pairs $index] true complement
    lappend lines "V$true [string tolower $true] 0 [measure::pwl $low $vdd 100e-12 1100e-12 $cap_ramp 0]" \
        "E$complement [string tolower $complement] 0 VOL='[expr {$vdd + $low}]-V([string tolower $true])'"
    foreach pair [lreplace $pairs $index $index] {
        lassign $pair other other_complement
        set level [resting $cell $other 1]
        lappend lines "V$other [string tolower $other] 0 [expr {$level ? $vdd : $low}]" \
            "V$other_complement [string tolower $other_complement] 0 [expr {$level ? $low : $vdd}]"
    }
    foreach pin [join $pairs] {
        lappend map $pin [string tolower $pin]
    }
    set probes "i(v[string tolower $true]) i(e[string tolower $complement])"
    lappend lines [instance $cell XDUT "" $map] {*}[state_lines $cell $corner [power_up $cell]]
    set lines [loaded $lines]
    # the sweep runs first, because after a transient ngspice sweeps from its last state
    lappend lines ".control" "set wr_singlescale" \
        "dc v[string tolower $true] $low $vdd [expr {$measure::swing / 300.0}]" \
        "wrdata sweep.txt $probes" "destroy all" "tran 1p 1900p" \
        "wrdata wave.txt v([string tolower $true]) $probes" ".endc"
    return $lines
}

proc char::folder {out corner cell job} {
    return [file join $out char [dict get $corner name] [dict get $cell name] $job]
}

proc char::run {out cells} {
    global root
    variable slews
    variable loads
    rules::load
    rules::load_kit
    set corners [corners [file join $root signoff goskein.limits.toml]]
    set infos {}
    foreach name $cells {
        set info [cell $name]
        if {[power_up $info] ne ""} {
            check_start $info [measure::netlist $name]
        }
        lappend infos $info
    }

    # every deck of every corner and cell, then one pool over the cores
    set jobs [dict create]
    foreach corner $corners {
        foreach cell $infos {
            if {[rail $cell]} {
                set folder [folder $out $corner $cell rail]
                prepare $folder rail [rail_deck $cell $corner]
                dict set jobs [list $corner $cell rail] [list $folder rail]
            }
            foreach pin [loads $cell] {
                set folder [folder $out $corner $cell input_$pin]
                prepare $folder input [input_deck $cell $corner $pin]
                dict set jobs [list $corner $cell input_$pin] [list $folder input]
            }
            if {![llength [dict get $cell pairs]]} continue
            set count [llength [dict get $cell pairs]]
            foreach {switching sides} [arc_plan $cell] {
                foreach side $sides {
                    foreach slew $slews {
                        foreach load $loads {
                            set job [arc_job $switching $side $slew $load]
                            set folder [folder $out $corner $cell $job]
                            prepare $folder arc [arc_deck $cell $corner $slew $load $switching $side]
                            dict set jobs [list $corner $cell $job] [list $folder arc]
                        }
                    }
                }
            }
            if {[dict exists $cell storage]} {
                foreach slew $slews {
                    foreach load $loads {
                        set job [latch::clock_job $slew $load]
                        set folder [folder $out $corner $cell $job]
                        prepare $folder clock [latch::clock_deck $cell $corner $slew $load]
                        dict set jobs [list $corner $cell $job] [list $folder clock]
                    }
                }
            }
            foreach state {1 0} {
                set folder [folder $out $corner $cell static_$state]
                prepare $folder static [static_deck $cell $corner $state]
                dict set jobs [list $corner $cell static_$state] [list $folder static]
            }
            for {set index 0} {$index < $count} {incr index} {
                set folder [folder $out $corner $cell capacitance_$index]
                prepare $folder capacitance [cap_deck $cell $corner $index]
                dict set jobs [list $corner $cell capacitance_$index] [list $folder capacitance]
            }
        }
    }
    set started [clock milliseconds]
    pool::run $jobs
    puts "char: [dict size $jobs] ngspice runs on [pool::workers] cores in [expr {([clock milliseconds] - $started) / 1000.0}] s"

    # setup and hold searches run in rounds of their own
    set constraints [dict create]
    foreach cell $infos {
        if {![dict exists $cell storage]} continue
        set started [clock milliseconds]
        dict set constraints [dict get $cell name] [latch::constraints $out $cell $corners]
        puts "char: setup and hold of [dict get $cell name] in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    }

    file mkdir [file join $out lib]
    foreach corner $corners {
        set entries {}
        foreach cell $infos {
            if {[llength [dict get $cell pairs]]} {
                dict set cell timing [timing $out $corner $cell]
                if {[dict exists $cell storage]} {
                    dict set cell timing [dict merge [dict get $cell timing] [clock_tables $out $corner $cell]]
                    dict set cell constraints [dict get $constraints [dict get $cell name] [dict get $corner name]]
                }
                dict set cell static [static $out $corner $cell]
                dict set cell capacitance [capacitance $out $corner $cell]
            } else {
                if {[rail $cell]} {
                    dict set cell static [rail_capacitance $out $corner $cell]
                }
                if {[llength [loads $cell]]} {
                    dict set cell capacitance [input_capacitance $out $corner $cell]
                }
            }
            lappend entries $cell
        }
        set path [file join $out lib goskein_[dict get $corner name].lib]
        liberty::write $path $corner $entries $slews $loads
        puts "char: wrote $path"
    }
}

# an output's function at one input vector, values a dict of pin to 0 or 1; the
# operators keep Liberty's order, ! before ^ before & before |
proc char::evaluate {function values} {
    set text [string map {& " && " | " || "} $function]
    set pins [regexp -all -inline {[A-Za-z_]\w*} $text]
    foreach pin $pins {
        if {![dict exists $values $pin]} {
            error "char: the function '$function' names $pin, which is no input"
        }
    }
    set text [regsub -all {[A-Za-z_]\w*} $text {[dict get $values &]}]
    if {[catch {expr [subst -nobackslashes -novariables $text]} value] || ![string is boolean -strict $value]} {
        error "char: the function '$function' can't be read"
    }
    return [expr {$value ? 1 : 0}]
}

# the side state's values of every true input, with the switching one at level
proc char::vector {cell switching side level} {
    set values [dict create]
    set others 0
    set index 0
    foreach pair [dict get $cell pairs] {
        if {$index == $switching} {
            dict set values [lindex $pair 0] $level
        } else {
            dict set values [lindex $pair 0] [lindex $side $others]
            incr others
        }
        incr index
    }
    return $values
}

# how an output follows the switching input in one side state: 1 in phase, 0 inverted,
# or an empty string where it stays
proc char::sense {cell pin switching side} {
    set function [dict get $cell functions $pin]
    set high [evaluate $function [vector $cell $switching $side 1]]
    set low [evaluate $function [vector $cell $switching $side 0]]
    if {$high == $low} {
        return ""
    }
    return $high
}

# delay, slew and energy of every output that the switching pair moves in this side
# state, at one grid point
proc char::measure_job {out corner cell job switching side} {
    variable first
    variable second
    variable stop
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd - $measure::swing / 2.0}]
    set functions [dict get $cell functions]
    set columns [measure::read_columns [file join [folder $out $corner $cell $job] wave.txt] \
        [expr {[llength $functions] / 2 + 2}]]
    set times [lindex $columns 0]
    set input [lindex $columns 1]
    set current [lindex $columns end]
    set in_rise [measure::crossing $times $input $middle 1]
    set in_fall [measure::crossing $times $input $middle -1 [expr {($first + $second) / 2.0}]]
    set static [expr {-$vdd * [lindex $current [lsearch -real -bisect $times [expr {$first - 5e-12}]]]}]
    set power [lmap i $current {expr {-$vdd * $i - $static}}]
    set energy_rise [measure::integral $times $power [expr {$first - 5e-12}] [expr {$second - 5e-12}]]
    set energy_fall [measure::integral $times $power [expr {$second - 5e-12}] $stop]
    set result [dict create]
    set column 2
    foreach {pin function} $functions {
        set wave [lindex $columns $column]
        incr column
        set positive [sense $cell $pin $switching $side]
        if {$positive eq ""} continue
        dict set result "$pin sense" $positive
        set rise_edge [expr {$positive ? $first : $second}]
        set fall_edge [expr {$positive ? $second : $first}]
        set rise_after [expr {$positive ? $in_rise : $in_fall}]
        set fall_after [expr {$positive ? $in_fall : $in_rise}]

        # output thresholds are shares of the output's own settled swing
        set before_first [lindex $wave [lsearch -real -bisect $times [expr {$first - 5e-12}]]]
        set before_second [lindex $wave [lsearch -real -bisect $times [expr {$second - 5e-12}]]]
        set out_low [expr {min($before_first, $before_second)}]
        set out_swing [expr {max($before_first, $before_second) - $out_low}]
        if {$out_swing < 0.5 * $measure::swing} {
            error "char: [dict get $cell name] $pin swings [format %.0f [expr {$out_swing * 1000}]] mV in $job"
        }
        set out_middle [expr {$out_low + 0.5 * $out_swing}]
        set out_20 [expr {$out_low + 0.2 * $out_swing}]
        set out_80 [expr {$out_low + 0.8 * $out_swing}]
        set rise [measure::crossing $times $wave $out_middle 1 $rise_edge]
        set fall [measure::crossing $times $wave $out_middle -1 $fall_edge]
        dict set result "$pin cell_rise" [expr {$rise - $rise_after}]
        dict set result "$pin cell_fall" [expr {$fall - $fall_after}]
        dict set result "$pin rise_transition" [expr {[measure::crossing $times $wave $out_80 1 $rise_edge] - [measure::crossing $times $wave $out_20 1 $rise_edge]}]
        dict set result "$pin fall_transition" [expr {[measure::crossing $times $wave $out_20 -1 $fall_edge] - [measure::crossing $times $wave $out_80 -1 $fall_edge]}]

        # the cell's switching energy goes to its first output, none to the complement
        set share [expr {$pin eq [lindex $functions 0] ? 1.0 : 0.0}]
        dict set result "$pin rise_power" [expr {$share * ($positive ? $energy_rise : $energy_fall)}]
        dict set result "$pin fall_power" [expr {$share * ($positive ? $energy_fall : $energy_rise)}]
    }
    return $result
}

# the timing sense of one arc from the senses of its side states
proc char::timing_sense {senses} {
    set senses [lsort -unique $senses]
    if {![llength $senses]} {
        error "char: no side state moves the output"
    }
    if {[llength $senses] > 1} {
        return non_unate
    }
    return [expr {$senses ? "positive_unate" : "negative_unate"}]
}

# one grid point's value appended to a table of an arc, keyed by related pin, output and timing type
proc char::add {tables_name key kind value} {
    upvar 1 $tables_name tables
    set values {}
    if {[dict exists $tables $key $kind]} {
        set values [dict get $tables $key $kind]
    }
    dict set tables $key $kind [linsert $values end $value]
}

# tables of every combinational arc, each entry the slowest of the side states in which the
# related pin moves the output
proc char::timing {out corner cell} {
    variable slews
    variable loads
    set pairs [dict get $cell pairs]
    set tables [dict create]
    foreach {switching sides} [arc_plan $cell] {
        set related [lindex $pairs $switching 0]
        foreach slew $slews {
            foreach load $loads {
                set states [lmap side $sides {measure_job $out $corner $cell \
                    [arc_job $switching $side $slew $load] $switching $side}]
                foreach {pin function} [dict get $cell functions] {
                    set moving [lmap state $states {
                        if {![dict exists $state "$pin sense"]} continue
                        set state
                    }]
                    if {![llength $moving]} continue
                    set key [list $related $pin combinational]
                    dict set tables $key sense [timing_sense [lmap state $moving {dict get $state "$pin sense"}]]
                    foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                        add tables $key $kind [measure::slowest [lmap state $moving {dict get $state "$pin $kind"}]]
                    }
                }
            }
        }
    }
    return $tables
}

# The tables of a storing cell from the edges of its clock to each output. The switching energy
# goes to the arcs of the edge that takes the data, where the cell has no arcs from its data.
proc char::clock_tables {out corner cell} {
    variable slews
    variable loads
    set clock [dict get $cell storage clock]
    set types [lsort -unique [lmap event [dict get [latch::clock_plan $cell] events] {lindex $event 0}]]
    set powered [dict get $cell storage capture]_edge
    set tables [dict create]
    foreach slew $slews {
        foreach load $loads {
            set result [latch::clock_measure $out $corner $cell [latch::clock_job $slew $load]]
            foreach pin [dict keys [dict get $cell functions]] {
                foreach type $types {
                    set key [list $clock $pin $type]
                    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                        add tables $key $kind [dict get $result "$pin $type $kind"]
                    }
                    if {$type eq $powered && ![llength [arc_plan $cell]]} {
                        foreach kind {rise_power fall_power} {
                            add tables $key $kind [dict get $result "$pin $kind"]
                        }
                    }
                }
            }
        }
    }
    return $tables
}

proc char::static {out corner cell} {
    set values [dict create]
    foreach state {1 0} {
        set text [pool::check_log [file join [folder $out $corner $cell static_$state] static.log]]
        foreach line [split $text \n] {
            if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "char: [dict get $cell name]: ngspice printed '$line'"
                }
                dict set values [string tolower $name] $value
            }
        }
    }
    set names {i(vdut1) i(vdut0)}
    if {[dict exists $cell ports VBIAS]} {
        lappend names imag(i(vbias1)) imag(i(vbias0))
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "char: [dict get $cell name] at [dict get $corner name]: ngspice gave no $name"
        }
    }
    set vdd [dict get $corner vdd]
    set static [dict create high [expr {-$vdd * [dict get $values i(vdut1)]}] \
        low [expr {-$vdd * [dict get $values i(vdut0)]}]]
    if {[dict exists $cell ports VBIAS]} {
        dict set static vbias_capacitance [expr {max(abs([dict get $values imag(i(vbias1))]), \
            abs([dict get $values imag(i(vbias0))])) / (2 * 3.14159265358979 * 1e9)}]
    }
    return $static
}

# charge over swing at each input: the current less its DC value at the same input
# level, over each ramp
proc char::capacitance {out corner cell} {
    variable cap_ramp
    set result [dict create]
    set index 0
    foreach pair [dict get $cell pairs] {
        set folder [folder $out $corner $cell capacitance_$index]
        incr index
        lassign [measure::read_columns [file join $folder wave.txt] 3] times level true complement
        lassign [measure::read_columns [file join $folder sweep.txt] 2] sweep true_dc complement_dc
        foreach pin $pair current [list $true $complement] dc [list $true_dc $complement_dc] {
            set displacement {}
            foreach i $current v $level {
                set at [lsearch -real -bisect $sweep $v]
                set at [expr {max(0, min($at, [llength $sweep] - 2))}]
                set v0 [lindex $sweep $at]
                set v1 [lindex $sweep $at+1]
                set fraction [expr {($v - $v0) / ($v1 - $v0)}]
                set static [expr {[lindex $dc $at] + $fraction * ([lindex $dc $at+1] - [lindex $dc $at])}]
                lappend displacement [expr {$i - $static}]
            }
            set charges {}
            foreach start {100e-12 1100e-12} {
                set charge [measure::integral $times $displacement [expr {$start - 50e-12}] [expr {$start + $cap_ramp + 50e-12}]]
                lappend charges [expr {abs($charge) / $measure::swing}]
            }
            dict set result $pin $charges
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $root build]
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--out"} {
            set out [file normalize [lindex $argv [incr index]]]
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        set cells [params::library]
    }
    if {[catch {char::run $out $cells} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
