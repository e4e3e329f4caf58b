namespace eval latch {
    variable slews {5e-12 40e-12}
    variable data_slew 15e-12
    # A trial starts from its operating point, so the capture edge comes early. The widest
    # setup trial, 60 ps at a slew of 40 ps, starts to turn D 57 ps into the run.
    variable edge 150e-12
    variable settle 150e-12
    variable steps 10
    variable window {-30e-12 60e-12}
}

# PWL of an input that starts at high or low and turns at each of times, with ramp seconds
# from one level to the other
proc latch::pwl {low high ramp start times} {
    set level [expr {$start ? $high : $low}]
    set points [list 0 $level]
    foreach time $times {
        set next [expr {$level == $high ? $low : $high}]
        lappend points [format %.6e $time] $level [format %.6e [expr {$time + $ramp}]] $next
        set level $next
    }
    return "PWL([join [lmap point $points {format %.6g $point}]])"
}

# every pair of the deck from the wave of its true input, {ramp start times}, and the
# complement from the same wave turned over
proc latch::drive {cell corner waves} {
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set lines {}
    foreach pair [dict get $cell pairs] {
        lassign $pair true complement
        if {![dict exists $waves $true]} {
            error "latch: the deck of [dict get $cell name] gives $true no wave"
        }
        lassign [dict get $waves $true] ramp start times
        lappend lines "V$true [string tolower $true] 0 [pwl $low $vdd $ramp $start $times]" \
            "V$complement [string tolower $complement] 0 [pwl $low $vdd $ramp [expr {!$start}] $times]"
    }
    return $lines
}

proc latch::map {cell} {
    set map {VCC vdut VEE vee VBIAS vbias}
    foreach pin [concat [join [dict get $cell pairs]] [dict keys [dict get $cell functions]]] {
        lappend map $pin [string tolower $pin]
    }
    return $map
}

# The waves of a clock deck and the edges that it measures, as {start times} of CK and of each
# data input, the events and the stop. An event is {timing type, direction of the true outputs,
# time at which CK starts to turn}. A latch or flip-flop takes D's high level at the rising
# edge of CK at 250 ps and its low level at 550 ps. A latch starts with CK high and takes D's
# low level, and a cell with a power-up state holds CK low from the start, while its outputs
# hold that state.
proc latch::clock_plan {cell} {
    set storage [dict get $cell storage]
    if {[dict exists $cell serialiser]} {
        # Y shows 0 while CK is high after 250 ps, the first input's 1 after CK falls at 400 ps,
        # the second's 0 after CK rises at 550 ps, then 0, 1 and 0, so that each edge of CK
        # moves Y both ways.
        set first [dict get $cell serialiser first]
        set second [dict get $cell serialiser second]
        return [dict create clock {0 {250e-12 400e-12 550e-12 700e-12 850e-12 1000e-12}} \
            data [list $first {0 {100e-12 450e-12}} $second {0 {450e-12}}] \
            events {{falling_edge rise 400e-12} {rising_edge fall 550e-12} {rising_edge rise 850e-12} {falling_edge fall 1000e-12}} \
            stop 1150e-12]
    }
    if {[dict exists $cell deserialiser]} {
        # CK rises at 100 ps, where both outputs stay low. D rises while CK is high and falls
        # after CK rises at 400 ps, so that both outputs rise after CK rises at 400 ps and fall
        # after it rises at 700 ps.
        return [dict create clock {0 {100e-12 250e-12 400e-12 550e-12 700e-12}} \
            data [list [dict get $cell deserialiser data] {0 {175e-12 475e-12}}] \
            events {{rising_edge rise 400e-12} {rising_edge fall 700e-12}} stop 900e-12]
    }
    set clock_wave {0 {250e-12 400e-12 550e-12}}
    if {[dict get $storage power_up] eq ""} {
        set clock_wave {1 {100e-12 250e-12 400e-12 550e-12}}
    }
    return [dict create clock $clock_wave data [list [dict get $storage data] {0 {150e-12 450e-12}}] \
        events {{rising_edge rise 250e-12} {rising_edge fall 550e-12}} stop 750e-12]
}

# the clock deck of one slew of CK and one load on each output
proc latch::clock_deck {cell corner slew load} {
    variable data_slew
    set ramp [measure::ramp_time $slew]
    set data_ramp [measure::ramp_time $data_slew]
    set plan [clock_plan $cell]
    set waves [dict create [dict get $cell storage clock] [list $ramp {*}[dict get $plan clock]]]
    dict for {pin wave} [dict get $plan data] {
        dict set waves $pin [list $data_ramp {*}$wave]
    }
    set lines [char::common $cell $corner]
    lappend lines {*}[drive $cell $corner $waves]
    set probes {}
    foreach pin [dict keys [dict get $cell functions]] {
        lappend lines "C$pin [string tolower $pin] 0 $load"
        lappend probes "v([string tolower $pin])"
    }
    lappend lines "VDUT vdut vcc 0" [char::instance $cell XDUT "" [map $cell]] \
        {*}[char::state_lines $cell $corner [char::power_up $cell]]
    set lines [char::loaded $lines]
    set clock [string tolower [dict get $cell storage clock]]
    set step [expr {min($slew / 20.0, 0.2e-12)}]
    lappend lines ".control" "set wr_singlescale" "tran $step [dict get $plan stop] 0 $step" \
        "wrdata wave.txt v($clock) [join $probes] i(vdut)" ".endc"
    return $lines
}

proc latch::clock_job {slew load} {
    return [format "clock_%.0f_%.0f" [expr {$slew * 1e12}] [expr {$load * 1e15}]]
}

# supply energy beyond the static power over each event, from 5 ps before CK turns until
# 5 ps before the next 150 ps later; the static power is the one before the first event
proc latch::clock_energy {times current vdd events} {
    set before [expr {[lindex $events 0] - 5e-12}]
    set static [expr {-$vdd * [lindex $current [lsearch -real -bisect $times $before]]}]
    set power [lmap i $current {expr {-$vdd * $i - $static}}]
    return [lmap time $events {
        measure::integral $times $power [expr {$time - 5e-12}] [expr {$time + 145e-12}]
    }]
}

# delay, slew and energy of each output at each event of the clock deck, keyed by output,
# timing type and kind; each output's energy of an edge is the mean over the events that
# move it that way
proc latch::clock_measure {out corner cell job} {
    set plan [clock_plan $cell]
    set events [dict get $plan events]
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd - $measure::swing / 2.0}]
    set functions [dict get $cell functions]
    set columns [measure::read_columns [file join [char::folder $out $corner $cell $job] wave.txt] \
        [expr {[llength $functions] / 2 + 2}]]
    set times [lindex $columns 0]
    set clock [lindex $columns 1]
    set energies [clock_energy $times [lindex $columns end] $vdd [lmap event $events {lindex $event 2}]]
    set result [dict create]
    set column 2
    foreach {pin function} $functions {
        set wave [lindex $columns $column]
        incr column
        set positive [expr {[string index $function 0] ne "!"}]
        set levels [lmap event $events {lindex $wave [lsearch -real -bisect $times [expr {[lindex $event 2] - 10e-12}]]}]
        set out_low [tcl::mathfunc::min {*}$levels]
        set out_swing [expr {[tcl::mathfunc::max {*}$levels] - $out_low}]
        if {$out_swing < 0.5 * $measure::swing} {
            error "latch: [dict get $cell name] $pin swings [format %.0f [expr {$out_swing * 1000}]] mV in $job"
        }
        set out_middle [expr {$out_low + 0.5 * $out_swing}]
        set out_20 [expr {$out_low + 0.2 * $out_swing}]
        set out_80 [expr {$out_low + 0.8 * $out_swing}]
        set spent [dict create rise {} fall {}]
        foreach event $events energy $energies {
            lassign $event type first_edge time
            set edge [expr {($first_edge eq "rise") == $positive ? "rise" : "fall"}]
            set direction [expr {$edge eq "rise" ? 1 : -1}]
            # the output may start to move before CK reaches its middle, so its crossings are
            # searched from 50 ps before the CK ramp
            set from [expr {$time - 50e-12}]
            set open [measure::crossing $times $clock $middle [expr {$type eq "rising_edge" ? 1 : -1}] $from]
            dict set result "$pin $type cell_$edge" [expr {[measure::crossing $times $wave $out_middle $direction $from] - $open}]
            set early [measure::crossing $times $wave [expr {$edge eq "rise" ? $out_20 : $out_80}] $direction $from]
            set late [measure::crossing $times $wave [expr {$edge eq "rise" ? $out_80 : $out_20}] $direction $from]
            dict set result "$pin $type ${edge}_transition" [expr {$late - $early}]
            dict lappend spent $edge $energy
        }

        # the cell's switching energy goes to its first output, none to the complement
        set share [expr {$pin eq [lindex $functions 0] ? 1.0 : 0.0}]
        foreach edge {rise fall} {
            set values [dict get $spent $edge]
            dict set result "$pin ${edge}_power" [expr {$share * [tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    return $result
}

# The D and CK waves of one trial of a constraint. CK passes through its middle at edge,
# on the capture edge, falling or rising, and turns again settle after it, later times. For
# setup, D turns to the new level gap before the edge, and for hold, D turns back gap after
# it. rising says whether the new level is high.
proc latch::trial_waves {capture kind rising clock_ramp data_ramp gap later} {
    variable edge
    variable settle
    if {$capture ni {rising falling}} {
        error "latch: the capture edge is '$capture', neither rising nor falling"
    }
    if {$kind ni {setup hold}} {
        error "latch: a trial of '$kind', neither setup nor hold"
    }
    set clock_times {}
    for {set turn 0} {$turn <= $later} {incr turn} {
        lappend clock_times [expr {$edge + $turn * $settle - $clock_ramp / 2.0}]
    }
    if {$kind eq "setup"} {
        set data [list $data_ramp [expr {!$rising}] [list [expr {$edge - $gap - $data_ramp / 2.0}]]]
    } else {
        set data [list $data_ramp $rising [list [expr {$edge + $gap - $data_ramp / 2.0}]]]
    }
    return [list $data [list $clock_ramp [expr {$capture eq "falling"}] $clock_times]]
}

# the check of a data input against one edge of the clock, as {input capture later output}
proc latch::check {cell input capture} {
    foreach check [dict get $cell storage checks] {
        if {[lrange $check 0 1] eq [list $input $capture]} {
            return $check
        }
    }
    error "latch: [dict get $cell name] takes $input on no $capture edge of [dict get $cell storage clock]"
}

# One trial against the capture edge of every data input in gaps, each at its own gap, which
# passes for an input where the output of its check shows the new level settle after the
# edge of CK that shows it. Where CK turns again at that time to show another input, the
# first is judged as that turn starts. A cell with a power-up state starts at the old level,
# and an input without a gap holds it, so that a pass needs the output to move. The inputs
# of a serialiser go through separate flip-flops and are shown at separate times, so that
# one deck serves both searches.
proc latch::trial_deck {cell corner capture kind rising clock_slew data_slew gaps} {
    variable edge
    variable settle
    set clock_ramp [measure::ramp_time $clock_slew]
    set data_ramp [measure::ramp_time $data_slew]
    set storage [dict get $cell storage]
    set waves [dict create]
    set ends [dict create]
    set judged [dict create]
    set clock ""
    foreach input [dict get $storage data] {
        if {![dict exists $gaps $input]} {
            dict set waves $input [list $data_ramp [expr {!$rising}] {}]
            continue
        }
        lassign [check $cell $input $capture] - - later output
        lassign [trial_waves $capture $kind $rising $clock_ramp $data_ramp \
            [dict get $gaps $input] $later] data wave
        dict set waves $input $data
        dict set ends $input [expr {$edge + ($later + 1) * $settle}]
        dict set judged $input $output
        if {[llength [lindex $wave 2]] > [llength [lindex $clock 2]]} {
            set clock $wave
        }
    }
    if {![dict size $ends]} {
        error "latch: a trial of [dict get $cell name] gives no data input a gap"
    }
    set last [tcl::mathfunc::max {*}[dict values $ends]]
    dict for {input end} $ends {
        if {$end < $last} {
            dict set ends $input [expr {$end - $clock_ramp / 2.0}]
        }
    }
    dict set waves [dict get $storage clock] $clock
    set state [expr {[char::power_up $cell] eq "" ? "" : !$rising}]
    set lines [char::common $cell $corner]
    lappend lines {*}[drive $cell $corner $waves]
    set outputs [dict keys [dict get $cell functions]]
    foreach output $outputs {
        lappend lines "C$output [string tolower $output] 0 2e-15"
    }
    lappend lines "VDUT vdut vcc 0" [char::instance $cell XDUT "" [map $cell]] \
        {*}[char::state_lines $cell $corner $state]
    set lines [char::loaded $lines]
    # The step may grow to 1 ps between edges, which takes a quarter of the time of the
    # 0.2 ps that ngspice would hold it to, while the PWL corners still set breakpoints.
    lappend lines ".control" "tran 0.2e-12 $last 0 1e-12"
    foreach output [lsort -unique [dict values $judged]] {
        set complement [lindex $outputs [expr {[lsearch -exact $outputs $output] + 1}]]
        lappend lines "let difference_[string tolower $output] = v([string tolower $output]) - v([string tolower $complement])"
    }
    dict for {input end} $ends {
        lappend lines "meas tran held_[string tolower $input] find difference_[string tolower [dict get $judged $input]] at=[format %.6g $end]"
    }
    lappend lines "print [join [lmap input [dict keys $ends] {string cat held_ [string tolower $input]}]]" ".endc"
    return $lines
}

# whether a trial's cell shows the level it should for one data input
proc latch::trial_passed {folder input rising} {
    set text [pool::check_log [file join $folder trial.log]]
    set name held_[string tolower $input]
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text -> held] || ![string is double -strict $held]} {
        error "latch: ngspice gave no $name value in $folder"
    }
    return [expr {$rising ? $held > 0 : $held < 0}]
}

# Bisection of many searches at once. searches gives each key a range {low high}, where the
# trial must fail at low and pass at high. run takes a gap for each key and returns 1 or 0 for
# each. Each search ends at the passing end of its last bracket.
proc latch::bisect {searches steps run} {
    set ends [dict create]
    dict for {key range} $searches {
        lassign $range low high
        if {$low >= $high} {
            error "latch: the range of $key is empty"
        }
        dict set ends "$key low" $low
        dict set ends "$key high" $high
    }
    set results [{*}$run $ends]
    dict for {key range} $searches {
        if {[dict get $results "$key low"] || ![dict get $results "$key high"]} {
            error "latch: the range [join $range { to }] does not bracket the $key search"
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middles [dict create]
        dict for {key range} $searches {
            lassign $range low high
            dict set middles $key [expr {($low + $high) / 2.0}]
        }
        set results [{*}$run $middles]
        dict for {key middle} $middles {
            lassign [dict get $searches $key] low high
            if {[dict get $results $key]} {
                dict set searches $key [list $low $middle]
            } else {
                dict set searches $key [list $middle $high]
            }
        }
    }
    return [dict map {key range} $searches {lindex $range 1}]
}

# One round of trials over the cores, each key {corner pin capture kind rising clock_slew
# data_slew}. The keys that differ only in their pin share a deck.
proc latch::run_trials {out cell corners round} {
    set groups [dict create]
    dict for {key gap} $round {
        dict set groups [lreplace $key 1 1] [lindex $key 1] $gap
    }
    set jobs [dict create]
    set index 0
    dict for {group gaps} $groups {
        lassign $group corner_name capture kind rising clock_slew data_slew
        set folder [char::folder $out [dict get $corners $corner_name] $cell trial_$index]
        char::prepare $folder trial [trial_deck $cell [dict get $corners $corner_name] $capture $kind $rising \
            $clock_slew $data_slew $gaps]
        dict set jobs $group [list $folder trial]
        incr index
    }
    pool::run $jobs
    return [dict map {key gap} $round {
        trial_passed [lindex [dict get $jobs [lreplace $key 1 1]] 0] [lindex $key 1] [lindex $key 4]
    }]
}

# Liberty names a constraint by the edge of D that it limits. A setup trial of a new high
# level has D rise before the clock, and a hold trial of it has D fall after the clock.
proc latch::data_edge {kind rising} {
    if {$kind eq "setup"} {
        return [expr {$rising ? "rise" : "fall"}]
    }
    return [expr {$rising ? "fall" : "rise"}]
}

# setup and hold tables of every corner and check: corner -> pin -> capture edge ->
# {setup|hold rise|fall} -> values, with the clock's slew as rows and the data's as columns
proc latch::constraints {out cell corners} {
    variable slews
    variable window
    variable steps
    set searches [dict create]
    set by_name [dict create]
    set checks [dict get $cell storage checks]
    foreach corner $corners {
        dict set by_name [dict get $corner name] $corner
        foreach check $checks {
            lassign $check pin capture
            foreach kind {setup hold} {
                foreach rising {1 0} {
                    foreach clock_slew $slews {
                        foreach data_slew $slews {
                            dict set searches [list [dict get $corner name] $pin $capture $kind $rising $clock_slew $data_slew] $window
                        }
                    }
                }
            }
        }
    }
    set found [bisect $searches $steps [list latch::run_trials $out $cell $by_name]]
    set tables [dict create]
    foreach corner $corners {
        foreach check $checks {
            lassign $check pin capture
            foreach kind {setup hold} {
                foreach rising {1 0} {
                    set values {}
                    foreach clock_slew $slews {
                        foreach data_slew $slews {
                            lappend values [dict get $found [list [dict get $corner name] $pin $capture $kind $rising $clock_slew $data_slew]]
                        }
                    }
                    dict set tables [dict get $corner name] $pin $capture "$kind [data_edge $kind $rising]" $values
                }
            }
        }
    }
    return $tables
}
