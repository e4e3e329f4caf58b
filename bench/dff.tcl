source [file join [file dirname [info script]] lib.tcl]

namespace eval dff {
    # each copy by name: the level at which CK ends and the bit stored
    variable copies {high1 {1 1} high0 {1 0} low1 {0 1} low0 {0 0}}

    # the clock edges that load a copy, the data edge that tries to upset it, and the end
    variable load_ps 500.0
    variable fall_ps 1000.0
    variable upset_ps 1500.0
    variable stop_ps 2500.0
}

# One copy of the flip-flop with its own supply leads and a gsk_buf_1 on Q and Q_N, its
# inputs as PWL sources that load its bit or as DC sources at their last levels. D holds
# the bit while CK rises, CK falls again where the copy ends low, and D then goes to the
# other level, which the holding latch must keep out.
proc dff::copy {cell name clock bit vdd kind} {
    variable load_ps
    variable fall_ps
    variable upset_ps
    set low [expr {$vdd - 0.3}]
    set edges [list {0 0} [list $load_ps 1]]
    if {!$clock} {
        lappend edges [list $fall_ps 0]
    }
    set data [list [list 0 $bit] [list $upset_ps [expr {!$bit}]]]
    set lines {}
    foreach {source node steps} [list VD$name d$name $data VDN$name dn$name [invert $data] \
        VCK$name ck$name $edges VCKN$name ckn$name [invert $edges]] {
        if {$kind eq "load"} {
            lappend lines [bench::pwl $source $node $low $vdd $steps]
        } else {
            lappend lines "$source $node 0 [expr {[lindex $steps end 1] ? $vdd : $low}]"
        }
    }
    set pins [list d$name dn$name ck$name ckn$name q$name qn$name vbias vcc$name vee$name]
    lappend lines "VCC$name vcc$name vcc 0" "VEE$name vee$name vee 0" "XDUT$name [join $pins] $cell" \
        "XLOAD$name q$name qn$name lq$name lqn$name vbias vcc vee gsk_buf_1"
    return [list $lines [list xdut$name $pins]]
}

proc dff::invert {steps} {
    return [lmap step $steps {list [lindex $step 0] [expr {![lindex $step 1]}]}]
}

# the deck of the four copies, which draw 16 mA with their loads, so that the bias cell
# needs no dummy tail
proc dff::deck {cell title kind vdd} {
    variable copies
    set lines [list "$cell $title, bias cell at full fan-out" \
        {*}[bench::includes {gsk_bias_1 gsk_buf_1}] "VCC vcc 0 {vdd}" "VEE vee 0 0"]
    set instances {}
    dict for {name state} $copies {
        lassign $state clock bit
        lassign [copy $cell $name $clock $bit $vdd $kind] copy instance
        lappend lines {*}$copy
        lappend instances {*}$instance
    }
    return [list [concat $lines [fanout::fixture [lrange $lines 1 end]]] $instances]
}

# Returns the cells, each copy's leaves (the latches where the netlist holds them as
# subcircuits, or the flip-flop itself where it is flat) and the values of the last point
# of the copies in their states.
proc dff::settle {cell folder} {
    variable copies
    variable stop_ps
    set vdd [bench::env VDD]
    set cells [bench::subcircuits [bench::read_file [bench::env NETLIST] netlist]]
    lassign [deck $cell "loaded into its four states" load $vdd] load instances
    lassign [deck $cell "in its four states" state $vdd] state
    set leads [lmap name [dict keys $copies] {string cat vcc $name #branch}]
    lassign [bench::settle $folder dff $cell $cells $load $state $instances $stop_ps $leads] found values
    set leaves [dict create]
    foreach name [dict keys $copies] copy_leaves $found {
        dict set leaves $name $copy_leaves
    }
    dict for {name state} $copies {
        foreach node [list q$name qn$name] {
            if {![dict exists $values $node]} {
                error "bench: ngspice gave no value for $node"
            }
        }
    }
    return [list $cells $leaves $values]
}

proc dff::dc {cell} {
    set vdd [bench::env VDD]
    lassign [settle $cell [bench::env DIR]] cells leaves values
    foreach clock {high low} {
        set q [expr {[dict get $values q${clock}1] - [dict get $values q${clock}0]}]
        set q_n [expr {[dict get $values qn${clock}0] - [dict get $values qn${clock}1]}]
        if {$q < 0.1 || $q_n < 0.1} {
            error [format "bench: the copies that end with CK %s did not take or keep their bits (Q %.0f mV, Q_N %.0f mV apart)" \
                $clock [expr {$q * 1000.0}] [expr {$q_n * 1000.0}]]
        }
        bench::figure swing_mv [expr {$q * 1000.0}]
        bench::figure swing_mv [expr {$q_n * 1000.0}]
    }
    set every [concat {*}[dict values $leaves]]
    lassign [bench::vce_max_over $cells $every $values] vce device
    puts "* largest VCE on $device"
    bench::figure vce_max_v $vce
    lassign [bench::vce_min_over $cells $every $values] vce device
    puts "* least VCE on $device"
    bench::figure vce_min_v $vce
    set tails {}
    foreach leaf [dict get $leaves high1] {
        lassign $leaf leaf_cell instance
        lappend tails {*}[bench::tail_vectors $cells $leaf_cell $instance]
    }
    set tail 0.0
    foreach vector $tails {
        if {![dict exists $values $vector]} {
            error "bench: ngspice gave no current $vector"
        }
        set tail [expr {$tail + abs([dict get $values $vector])}]
    }
    bench::figure tail_ma [expr {$tail * 1000.0}]
    bench::figure power_mw [expr {-[dict get $values vcchigh1#branch] * $vdd * 1000.0}]
}

# tclsh bench/dff.tcl CELL
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell
    if {[catch {dff::dc $cell} message]} {
        puts stderr $message
        exit 1
    }
}
