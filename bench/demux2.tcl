source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] rmux2.tcl]

namespace eval demux2 {
    # Each state by name: the level at which CK ends, and the bits of D at the first falling
    # edge of CK, at the second rising edge, at the second falling edge and at the end. The
    # four that end with CK high give Y0's master and Y1's second latch, which hold, either
    # bit with their input at either level. The four that end low do the same for Y0's slave,
    # Y1's first latch and Y1's third latch. Each following latch takes either bit, and Y0
    # and Y1 take all four pairs of bits at either level of CK. So every leaf passes through
    # each state that sets the VCE of its devices in eight copies.
    variable states {
        high1 {1 {0 0 0 0}}
        high2 {1 {1 1 0 0}}
        high3 {1 {1 0 1 1}}
        high4 {1 {0 1 1 1}}
        low1 {0 {0 0 1 0}}
        low2 {0 {0 1 0 0}}
        low3 {0 {1 0 0 1}}
        low4 {0 {1 1 1 1}}
    }

    # the rising and falling edges of CK, the steps of D 250 ps before the three edges that
    # take it and 250 ps after the last, and the end; the copies that end with CK high have
    # no second falling edge
    variable rises_ps {500.0 1500.0}
    variable falls_ps {1000.0 2000.0}
    variable steps_ps {750.0 1250.0 1750.0 2250.0}
    variable stop_ps 3000.0
}

# The bits that each net holds at the end of a state's load. Y0's master follows D while CK
# is low and its slave while CK is high. Y1's first and third latches follow while CK is
# high and its second while CK is low.
proc demux2::expected {state} {
    lassign $state clock bits
    lassign $bits first_fall second_rise second_fall last
    if {$clock} {
        return [dict create y0m $second_rise y0 $second_rise y1f $last y1s $first_fall y1 $first_fall]
    }
    return [dict create y0m $last y0 $second_rise y1f $second_fall y1s $second_fall y1 $first_fall]
}

# the inputs of a state as PWL sources that load it, or as DC sources at their last levels
proc demux2::sources {state vdd kind} {
    variable rises_ps
    variable falls_ps
    variable steps_ps
    lassign $state clock bits
    set low [expr {$vdd - 0.3}]
    set edges [list {0 0} [list [lindex $rises_ps 0] 1] [list [lindex $falls_ps 0] 0] [list [lindex $rises_ps 1] 1]]
    if {!$clock} {
        lappend edges [list [lindex $falls_ps 1] 0]
    }
    set data [list [list 0 [lindex $bits 0]]]
    foreach time $steps_ps bit $bits {
        lappend data [list $time $bit]
    }
    set lines {}
    foreach {pin steps} [list d $data ck $edges] {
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

# One copy with its own supply leads and a gsk_buf_1 on each output, on the bias cell with
# dummy tails for the rest of its fan-out. One copy and its loads draw 9.5 mA, so each state
# has its own decks.
proc demux2::deck {cell name state vdd kind} {
    set pins {d dn ck ckn y0 y0n y1 y1n vbias vccdut veedut}
    set lines [list "$cell in state $name, bias cell at full fan-out" {*}[bench::includes {gsk_bias_1 gsk_buf_1}] \
        "VCC vcc 0 {vdd}" "VEE vee 0 0" {*}[sources $state $vdd $kind] \
        "VCCDUT vccdut vcc 0" "VEEDUT veedut vee 0" "XDUT [join $pins] $cell" \
        "XLOAD0 y0 y0n ly0 ly0n vbias vcc vee gsk_buf_1" "XLOAD1 y1 y1n ly1 ly1n vbias vcc vee gsk_buf_1"]
    return [list [concat $lines [fanout::fixture [lrange $lines 1 end]]] [list xdut $pins]]
}

proc demux2::check {name expected values} {
    rmux2::check $name $expected $values {y0 y1}
}

proc demux2::settle {cell folder names} {
    return [rmux2::settle_states ::demux2 $cell $folder $names {y0 y1}]
}

proc demux2::dc {cell} {
    variable states
    set vdd [bench::env VDD]
    lassign [settle $cell [bench::env DIR] [dict keys $states]] cells settled

    # swing of each output and its complement at each level of CK
    foreach output {y0 y1} {
        foreach clock {1 0} {
            set levels [dict create true1 {} true0 {} complement1 {} complement0 {}]
            dict for {name state} $states {
                if {[lindex $state 0] != $clock} continue
                set values [lindex [dict get $settled $name] 1]
                set bit [dict get [expected $state] $output]
                dict lappend levels true$bit [dict get $values $output]
                dict lappend levels complement$bit [dict get $values ${output}n]
            }
            dict with levels {
                foreach {highs lows} [list $true1 $true0 $complement0 $complement1] {
                    foreach swing [rmux2::swing_range $highs $lows] {
                        bench::figure swing_mv [expr {$swing * 1000.0}]
                    }
                }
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
    lassign [rmux2::extreme largest $largest] vce device name
    puts "* largest VCE on $device in state $name"
    bench::figure vce_max_v $vce
    lassign [rmux2::extreme least $least] vce device name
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

# tclsh bench/demux2.tcl CELL
bench::main [info script] demux2::dc
