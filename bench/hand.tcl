namespace eval hand {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # VBE of one npn13G2 emitter at 1 mA and 27 C in ngspice 45, from the architecture's
    # headroom table, and kT/q at 27 C
    variable vbe_1ma 0.875
    variable thermal 0.025865

    # level-1 input swing of the DC benches
    variable input_swing 0.3

    # the bias bench's supply ramp and settling band; the VBIAS node's capacitance is the
    # tails' base capacitance through their emitter degeneration, with wiring
    variable ramp_ns 1.0
    variable band 0.02
    variable vbias_ff 50.0

    # a printed figure must lie within this fraction of its hand calculation
    variable tolerance 0.10

    # the speed figures against the second delay deck and the single-pole toggle estimate
    variable delay_tolerance 0.10
    variable toggle_tolerance 0.25

    # The flip-flop's CK-to-Q delays against the latch's. As CK rises, the master's output
    # droops by some 80 mV while the master turns from following D to holding it, which
    # takes overdrive from the slave's data pair and lengthens the flip-flop's delay.
    variable flop_delay_tolerance 0.20

    # The retimed mux's swing at its toggle rate in the second toggle deck, as a fraction of
    # its DC swing, against the bench's floor of 80 %. The bench's search resolves 1.5 % of
    # the rate, and the deck holds its levels for 600 ps where the bench settles them for 3 ns.
    variable toggle_fraction 0.8
    variable toggle_fraction_tolerance 0.05

    # Near its toggle rate the demux fails by timing through Y1's three latches, and its
    # swing falls steeply with frequency. The second toggle deck's swing at the bench's rate
    # can so lie well above 80 % while its own rate differs by a few percent. The deck must
    # therefore hold 80 % at the bench's rate and lose it 10 % above, which puts its own
    # rate between the bench's and 10 % above it.
    variable demux_toggle_above 1.1

    # The termination's resistance at 27 C, where the model's temperature coefficients
    # vanish, against sheet resistance times squares plus the heads' end resistance. The
    # model's field dependence moves it by under 0.01 % at the line's current.
    variable term_tolerance 0.01
}

if {![namespace exists ::params]} {
    source [file join $hand::root gen params.tcl]
}

proc hand::parameters {cell} {
    return [params::read [params::path $cell] $cell]
}

proc hand::ohm {set resistor} {
    if {![dict exists $set $resistor ohm] || ![string is double -strict [dict get $set $resistor ohm]]} {
        error "hand: the parameter set gives no resistance for $resistor"
    }
    return [dict get $set $resistor ohm]
}

proc hand::nx {set device} {
    if {![dict exists $set $device nx]} {
        error "hand: the parameter set gives no emitter count for $device"
    }
    return [dict get $set $device nx]
}

# VBE at a current in mA shared by nx emitters
proc hand::vbe {ma nx} {
    variable vbe_1ma
    variable thermal
    if {$ma <= 0 || $nx <= 0} {
        error "hand: no VBE at $ma mA on $nx emitters"
    }
    return [expr {$vbe_1ma + $thermal * log($ma / double($nx))}]
}

# the current in mA through a resistor of ohm from a node one VBE of its own current below
# top; three rounds settle VBE to well under a millivolt
proc hand::below_vbe {top ohm nx} {
    variable vbe_1ma
    set current [expr {($top - $vbe_1ma) / $ohm * 1000.0}]
    foreach round {1 2 3} {
        set current [expr {($top - [vbe $current $nx]) / $ohm * 1000.0}]
    }
    return $current
}

proc hand::parallel {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

# the position of largest and of least value in a dict of VCE by position, as {name value}
proc hand::largest {positions} {
    set found {}
    dict for {name value} $positions {
        if {![llength $found] || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    if {![llength $found]} {
        error "hand: no position to choose from"
    }
    return $found
}

proc hand::least {positions} {
    set name [lindex [largest [dict map {name value} $positions {expr {-$value}}]] 0]
    return [list $name [dict get $positions $name]]
}

# the bias cell: IREF = (VCC - VBE) / (RREF + REREF), VBIAS = VBE + IREF x REREF
proc hand::reference {vdd} {
    set set [parameters $params::bias_cell]
    set nx [nx $set qref]
    set reref [ohm $set reref]
    set rref [ohm $set rref]
    set iref [below_vbe $vdd [expr {$rref + $reref}] $nx]
    set vbe [vbe $iref $nx]
    return [dict create iref_ma $iref vbe $vbe vbias [expr {$vbe + $iref * $reref / 1000.0}] \
        rref $rref reref $reref]
}

# Qref is a diode, so its VCE is its VBE. The bias node settles ln(1/band) time constants of
# RREF in parallel with REREF and Qref's 1/gm after the end of the supply ramp.
proc hand::bias {vdd} {
    variable thermal
    variable ramp_ns
    variable band
    variable vbias_ff
    set reference [reference $vdd]
    dict with reference {}
    set resistance [parallel $rref [expr {$reref + $thermal / ($iref_ma / 1000.0)}]]
    set settle [expr {$ramp_ns + log(1.0 / $band) * $resistance * $vbias_ff * 1e-6}]
    return [dict create iref_ma $iref_ma vbias_v $vbias vce_max_v $vbe vce_min_v $vbe settle_ns $settle]
}

# a tail on VBIAS: VBIAS - VBE of the tail's own current = tail current x RE
proc hand::tail {vdd set} {
    return [below_vbe [dict get [reference $vdd] vbias] [ohm $set re] [nx $set tail]]
}

# the buffer: pair at level 1, the diode below it, then the tail
proc hand::buf_positions {vdd set} {
    set tail [tail $vdd $set]
    set swing [expr {$tail * [ohm $set rl] / 1000.0}]
    set pair [vbe $tail [nx $set pair]]
    set diode [vbe $tail [nx $set diode]]
    set conducting [dict create \
        tail [expr {$vdd - $pair - $diode - $tail * [ohm $set re] / 1000.0}] \
        diode $diode \
        "pair on" [expr {$pair - $swing}]]
    return [list $tail $swing $conducting [dict create "pair off" $pair]]
}

proc hand::buf {cell vdd} {
    lassign [buf_positions $vdd [parameters $cell]] tail swing conducting idle
    return [dict create tail_ma $tail swing_mv [expr {$swing * 1000.0}] power_mw [expr {$vdd * $tail}] \
        vce_max_v [lindex [largest [dict merge $conducting $idle]] 1] \
        vce_min_v [lindex [least $conducting] 1]]
}

# a two-level cell: followers on the lower pair's inputs, each pulled down by RF; the idle
# upper pair carries only what the off lower device leaks at the level-2 difference
proc hand::cml2_positions {vdd set} {
    variable input_swing
    variable thermal
    set tail [tail $vdd $set]
    set swing [expr {$tail * [ohm $set rl] / 1000.0}]
    set follower [nx $set follower]
    set high [below_vbe $vdd [ohm $set rf] $follower]
    set low [below_vbe [expr {$vdd - $input_swing}] [ohm $set rf] $follower]
    set follower_high [vbe $high $follower]
    set follower_low [vbe $low $follower]
    set upper [vbe $tail [nx $set upper]]
    set lower [vbe $tail [nx $set lower]]
    set difference [expr {$input_swing - ($follower_high - $follower_low)}]
    set idle [vbe [expr {$tail / (1.0 + exp($difference / $thermal))}] [nx $set upper]]
    set conducting [dict create \
        tail [expr {$vdd - $follower_high - $lower - $tail * [ohm $set re] / 1000.0}] \
        "lower on" [expr {$follower_high + $lower - $upper}] \
        "upper on" [expr {$upper - $swing}] \
        "follower, high input" $follower_high \
        "follower, low input" [expr {$input_swing + $follower_low}]]
    set off [dict create \
        "lower off" [expr {$follower_high + $lower - $idle}] \
        "upper off" $upper]
    return [list $tail $swing [expr {$high + $low}] $conducting $off]
}

proc hand::cml2 {cell vdd} {
    lassign [cml2_positions $vdd [parameters $cell]] tail swing followers conducting off
    return [dict create tail_ma $tail swing_mv [expr {$swing * 1000.0}] \
        power_mw [expr {$vdd * ($tail + $followers)}] \
        vce_max_v [lindex [largest [dict merge $conducting $off]] 1] \
        vce_min_v [lindex [least $conducting] 1]]
}

# The flip-flop is two latches of one parameter set, so it has two tails and four
# followers. Its devices sit where the latch's do, the slave's data pair on the master's
# output levels in place of the level-1 inputs.
proc hand::dff {cell vdd} {
    set set [parameters $cell]
    if {![dict exists $set latch]} {
        error "hand: the parameter set of $cell names no latch"
    }
    set latch [cml2 [dict get $set latch] $vdd]
    return [dict create tail_ma [expr {2.0 * [dict get $latch tail_ma]}] swing_mv [dict get $latch swing_mv] \
        power_mw [expr {2.0 * [dict get $latch power_mw]}] \
        vce_max_v [dict get $latch vce_max_v] vce_min_v [dict get $latch vce_min_v]]
}

# The retimed mux is five latches and the mux, each of its own parameter set, so its tail
# current and power add six leaves. Y is the mux's output and its VCE positions are those of
# the two-level leaves.
proc hand::rmux2 {cell vdd} {
    set set [parameters $cell]
    foreach key {latch mux} {
        if {![dict exists $set $key]} {
            error "hand: the parameter set of $cell names no $key"
        }
    }
    set latch [cml2 [dict get $set latch] $vdd]
    set mux [cml2 [dict get $set mux] $vdd]
    set figures [dict create swing_mv [dict get $mux swing_mv] \
        vce_max_v [expr {max([dict get $latch vce_max_v], [dict get $mux vce_max_v])}] \
        vce_min_v [expr {min([dict get $latch vce_min_v], [dict get $mux vce_min_v])}]]
    foreach key {tail_ma power_mw} {
        dict set figures $key [expr {5.0 * [dict get $latch $key] + [dict get $mux $key]}]
    }
    return $figures
}

# The demux is five latches of one parameter set, so its tail current and power add five
# tails and ten followers. Its outputs are latches' outputs, so its swing and its VCE
# positions are the latch's.
proc hand::demux2 {cell vdd} {
    set set [parameters $cell]
    if {![dict exists $set latch]} {
        error "hand: the parameter set of $cell names no latch"
    }
    set latch [cml2 [dict get $set latch] $vdd]
    set figures [dict filter $latch key swing_mv vce_max_v vce_min_v]
    foreach key {tail_ma power_mw} {
        dict set figures $key [expr {5.0 * [dict get $latch $key]}]
    }
    return $figures
}

# The level shifter behind a gsk_buf_1: each follower's emitter sits one VBE of its own
# current below its input, which is VCC or VCC less the driver's swing, and its pull-down
# carries that current to VEE. A follower's VCE is its VBE plus the depth of its input below
# VCC, and its collector draws the emitter current from VCC.
proc hand::ef {cell vdd} {
    set set [parameters $cell]
    set driver [expr {[dict get [buf gsk_buf_1 $vdd] swing_mv] / 1000.0}]
    set nx [nx $set follower]
    set pull [ohm $set rf]
    set high [below_vbe $vdd $pull $nx]
    set low [below_vbe [expr {$vdd - $driver}] $pull $nx]
    set swing [expr {$driver - ([vbe $high $nx] - [vbe $low $nx])}]
    return [dict create swing_mv [expr {$swing * 1000.0}] tail_ma [expr {$high + $low}] \
        power_mw [expr {$vdd * ($high + $low)}] \
        vce_max_v [expr {[vbe $low $nx] + $driver}] vce_min_v [vbe $high $nx]]
}

# The line driver: the tail is the units' mirrors of IREF, and each side's load is its
# back-termination in parallel with the line's termination, which the on side's current
# sees at DC. Its VCE positions are the buffer's, at the whole tail. The supply carries the
# whole tail, half of it through the termination at the line's far end.
proc hand::drv {cell vdd} {
    set set [parameters $cell]
    if {![dict exists $set tails] || ![string is integer -strict [dict get $set tails]]} {
        error "hand: the parameter set of $cell gives no count of tails"
    }
    set tail [expr {[dict get $set tails] * [tail $vdd $set]}]
    set load [parallel [ohm $set rl] [ohm [parameters gsk_term_1] r]]
    set swing [expr {$tail * $load / 1000.0}]
    set pair [vbe $tail [nx $set pair]]
    set diode [vbe $tail [nx $set diode]]
    set unit [expr {$tail / [dict get $set tails]}]
    set conducting [dict create \
        tail [expr {$vdd - $pair - $diode - $unit * [ohm $set re] / 1000.0}] \
        diode $diode \
        "pair on" [expr {$pair - $swing}]]
    return [dict create tail_ma $tail swing_mv [expr {$swing * 1000.0}] power_mw [expr {$vdd * $tail}] \
        vce_max_v [lindex [largest [dict merge $conducting [dict create "pair off" $pair]]] 1] \
        vce_min_v [lindex [least $conducting] 1]]
}

# the level shifter's static power with its inputs at the level-1 limits, as the
# characteriser's leakage states hold them, in mW
proc hand::ef_leakage {cell vdd} {
    variable input_swing
    set set [parameters $cell]
    set nx [nx $set follower]
    set pull [ohm $set rf]
    return [expr {$vdd * ([below_vbe $vdd $pull $nx] + [below_vbe [expr {$vdd - $input_swing}] $pull $nx])}]
}

# The termination: each input's resistance is the typical corner's sheet resistance times the
# squares of the effective width, plus the end resistance of both heads, read from the kit's
# model files as the resistor study reads them.
proc hand::term {cell} {
    variable root
    if {![namespace exists ::resistors]} {
        source [file join $root report resistor_study.tcl]
    }
    set set [parameters $cell]
    if {![dict exists $set r type] || ![dict exists $set r w] || ![dict exists $set r l]} {
        error "hand: the parameter set of $cell gives no resistor r with type, w and l"
    }
    set r [dict get $set r]
    set model [dict get [resistors::model [resistors::models_folder]] [dict get $r type]]
    return [dict create r_ohm [resistors::hand $model [dict get $model res_typ] [dict get $r w] [dict get $r l]]]
}

# a cell's cell_leakage_power in a Liberty file, in mW
proc hand::liberty_leakage {path cell} {
    if {![file readable $path]} {
        error "hand: the Liberty $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start < 0 || ![regexp -start $start {cell_leakage_power : ([^;]+);} $text -> value]
            || ![bench::finite $value]} {
        error "hand: $path gives no cell_leakage_power of $cell"
    }
    return [expr {$value * 1e-6}]
}

# a square wave through one pole of tau = mean delay / ln 2 keeps tanh(1 / (4 f tau)) of its
# swing, which is 80 % at f = 1 / (4 atanh(0.8) tau)
proc hand::single_pole_ghz {delays_ps} {
    if {![llength $delays_ps]} {
        error "hand: no delay to estimate the toggle rate from"
    }
    set mean [expr {[tcl::mathop::+ {*}$delays_ps] / double([llength $delays_ps])}]
    set tau [expr {$mean / log(2.0)}]
    return [expr {1000.0 / (4.0 * 0.5 * log(9.0) * $tau)}]
}

# figures of a bench's output as name -> values in the order printed; a line that is neither
# a comment nor 'name = number' fails
proc hand::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || [catch {expr {$value * 1.0}}]} {
            error "hand: the bench printed '$line', which is no figure"
        }
        dict lappend figures $name $value
    }
    if {![dict size $figures]} {
        error "hand: the bench printed no figure"
    }
    return $figures
}

# every printed value against its hand calculation, as rows {name hand value ratio}; a figure
# kind without a hand calculation, a hand calculation without a printed value and a value
# off by more than the tolerance all fail
proc hand::compare {expected figures tolerance} {
    set rows {}
    set misses {}
    dict for {name values} $figures {
        if {![dict exists $expected $name]} {
            lappend misses "$name has no hand calculation"
            continue
        }
        set hand [dict get $expected $name]
        foreach value $values {
            if {[catch {expr {$value / $hand}} ratio]} {
                lappend misses "$name is '$value', no number"
                continue
            }
            lappend rows [list $name $hand $value $ratio]
            if {!(abs($ratio - 1.0) <= $tolerance)} {
                lappend misses [format "%s is %.5g against %.5g from its hand calculation" $name $value $hand]
            }
        }
    }
    dict for {name hand} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name was not printed"
        }
    }
    if {[llength $misses]} {
        error "hand: [join $misses {; }]"
    }
    return $rows
}

# the rising and the falling delay of the bench against the second deck's, each within the
# tolerance, with the slower edge the same in both
proc hand::compare_edges {bench second tolerance} {
    lassign $bench bench_rise bench_fall
    lassign $second second_rise second_fall
    foreach value [list $bench_rise $bench_fall $second_rise $second_fall] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "hand: the delays {$bench} and {$second} are not two positive pairs"
        }
    }
    if {($bench_rise > $bench_fall) != ($second_rise > $second_fall)} {
        error "hand: the bench's slower edge differs from the second deck's ($bench against $second)"
    }
    set rows {}
    foreach edge {rise fall} value [list $bench_rise $bench_fall] reference [list $second_rise $second_fall] {
        set ratio [expr {$value / $reference}]
        if {!(abs($ratio - 1.0) <= $tolerance)} {
            error [format "hand: the %s delay is %.3f ps against %.3f ps in the second deck" $edge $value $reference]
        }
        lappend rows [list delay_$edge $reference $value $ratio]
    }
    return $rows
}

# a swing fraction at a rate and at a higher rate against the floor that the bench's rate
# must straddle, as rows {name floor value ratio}
proc hand::straddle {at above floor} {
    foreach value [list $at $above] {
        if {![bench::finite $value]} {
            error "hand: the swing fractions {$at $above} are not two numbers"
        }
    }
    if {!($at >= $floor)} {
        error [format "hand: the swing is %.3f of its levels at the bench's rate, under %.3f" $at $floor]
    }
    if {!($above < $floor)} {
        error [format "hand: the swing is still %.3f of its levels above the bench's rate, not under %.3f" $above $floor]
    }
    return [list [list swing_at $floor $at [expr {$at / $floor}]] [list swing_above $floor $above [expr {$above / $floor}]]]
}

# the header that the sign-off gives a bench at the typical corner
proc hand::header {path vdd temperature} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open $path w]
    puts $handle "* tt temp=$temperature vdd=$vdd"
    foreach {file section} {cornerRES.lib res_typ cornerCAP.lib cap_typ cornerHBT.lib hbt_typ} {
        puts $handle ".lib [file join $models $file] $section"
    }
    puts $handle ".temp $temperature"
    puts $handle ".param vdd=$vdd"
    close $handle
}

# a bench script run as the sign-off runs it, at the typical corner, on the extracted netlist
# of its cell; returns what it printed
proc hand::run {script folder cell vdd temperature} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    header $header $vdd $temperature
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_TEMP $temperature \
        SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $root build extracted $cell.spice]]
    set code [catch {exec tclsh $script $cell 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    if {$code} {
        error "hand: [file tail $script] $cell failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# a second deck with the typical header, the extracted netlists of the cells it names and
# the given parameters, in its own folder; returns what ngspice printed
proc hand::second {deck folder vdd temperature cells {parameters {}}} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    header $header $vdd $temperature
    set handle [open $deck r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set includes [list ".include $header"]
    foreach cell $cells {
        lappend includes ".include [file join $root build extracted $cell.spice]"
    }
    dict for {name value} $parameters {
        lappend includes ".param $name=$value"
    }
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {^\.end\s*$}]
    return [bench::ngspice $folder second [concat [lrange $lines 0 0] $includes $body]]
}

# the values that a second deck printed under the given names, each a number
proc hand::printed {output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![bench::finite $value]} {
            error "hand: the second deck printed no $name"
        }
        lappend values $value
    }
    return $values
}

# the second delay deck of gsk_buf_1; returns {rise fall} in ps
proc hand::second_delays {deck folder vdd temperature} {
    set output [second $deck $folder $vdd $temperature {gsk_buf_1 gsk_bias_1}]
    return [lmap value [printed $output {delay_rise delay_fall}] {expr {$value * 1e12}}]
}

# a copy of the project's benches with a patch applied, reading the project's parameter sets,
# generator and extracted netlists; returns the copy's root
proc hand::planted {patch folder} {
    variable root
    file delete -force $folder
    file mkdir [file join $folder build]
    file copy [file join $root bench] [file join $folder bench]
    foreach link {gen params cells build/extracted} {
        file link -symbolic [file join $folder $link] [file join $root $link]
    }
    if {[catch {exec patch -s -p1 -d $folder < $patch} message]} {
        error "hand: the patch [file tail $patch] does not apply: $message"
    }
    return $folder
}
