namespace eval fanout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable total_ma 16.0
    variable tolerance_ma 1e-6
    variable cells [dict create]

    # the 1 mA dummy tail; a fraction of it scales the resistor's width, as the cells' own
    # tails of 1.5 and 2 mA scale their RE
    variable dummy_w_um 3.0
    variable dummy_l_um 2.85
    variable resistors {rppd rhigh rsil}

    # the two-level cell whose lower pair is the stated load of a level-2 output pair
    variable level2_cell gsk_dlat_1

    # the delay of the line that is the stated load of a driver's outputs, the sections of
    # the LC ladder that models it, and the cell that ends it
    variable line_ps 20.0
    variable line_sections 20
    variable termination_cell gsk_term_1
}

# Re-reading gen/rules.tcl would empty a rule table that the characteriser has loaded.
foreach {file namespace} {gen/params.tcl params gen/rules.tcl rules} {
    if {![namespace exists ::$namespace]} {
        source [file join $fanout::root $file]
    }
}

# a library cell's tail current, ports and level-2 outputs, from its interface
proc fanout::cell {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return [dict get $cells $name]
    }
    if {[catch {params::interface $name} interface]} {
        error "fanout: the deck names $name: $interface"
    }
    set tail ""
    if {[dict exists $interface tail_ma]} {
        set tail [dict get $interface tail_ma]
        if {![string is double -strict $tail] || $tail < 0} {
            error "fanout: $name's tail current is '$tail', not a number of mA from 0"
        }
    }
    set level2 {}
    set line {}
    dict for {port info} [dict get $interface ports] {
        if {[dict get $info direction] eq "output" && [dict exists $info level] && [dict get $info level] == 2} {
            lappend level2 $port
        }
        if {[dict exists $info load] && [dict get $info load] eq "line"} {
            lappend line $port
        }
    }
    foreach {kind outputs} [list level-2 $level2 line $line] {
        foreach {true complement} $outputs {
            if {$complement ne "${true}_N"} {
                error "fanout: $name's $kind outputs [join $outputs {, }] are not pairs of a true output and its complement"
            }
        }
    }
    set ohm ""
    if {[llength $line]} {
        if {![dict exists $interface line_ohm] || ![string is double -strict [dict get $interface line_ohm]]} {
            error "fanout: $name's outputs drive a line, and its interface gives no line_ohm"
        }
        set ohm [dict get $interface line_ohm]
    }
    dict set cells $name [dict create tail_ma $tail ports [dict keys [dict get $interface ports]] level2 $level2 \
        line $line line_ohm $ohm]
    return [dict get $cells $name]
}

# The stated load of a level-2 output pair is the lower pair of a two-level cell, with its
# tail on the deck's bias cell and its collectors held one VBE below VCC by diode-connected
# npn13G2, as the idle upper pair's emitters hold them. Returns the lines and the tail in mA.
proc fanout::level2_load {instance true complement} {
    variable level2_cell
    set interface [params::interface $level2_cell]
    set set [dict get $interface set]
    set re [dict get $set re]
    set prefix [string tolower $instance]_load
    set name X${instance}_LOAD
    set lines [list "* $instance's level-2 outputs load the lower pair of a $level2_cell" \
        "${name}Q1 ${prefix}_c1 $true ${prefix}_tail vee npn13G2 Nx=[dict get $set lower nx]" \
        "${name}Q2 ${prefix}_c2 $complement ${prefix}_tail vee npn13G2 Nx=[dict get $set lower nx]" \
        "${name}D1 vcc vcc ${prefix}_c1 vee npn13G2 Nx=[dict get $set upper nx]" \
        "${name}D2 vcc vcc ${prefix}_c2 vee npn13G2 Nx=[dict get $set upper nx]" \
        "${name}QT ${prefix}_tail vbias ${prefix}_e vee npn13G2 Nx=[dict get $set tail nx]" \
        [format "%sRE %s_e vee vee %s w=%.6ge-6 l=%.6ge-6" $name $prefix [dict get $re type] [dict get $re w] [dict get $re l]]]
    return [list $lines [dict get $interface tail_ma]]
}

# the loads of the level-2 outputs of the deck's cells
proc fanout::level2_loads {deck} {
    set lines {}
    set total 0.0
    foreach entry [dict get $deck cells] {
        lassign $entry name model pins
        foreach {true complement} [dict get [cell $model] level2] {
            lassign [level2_load $name [dict get $pins $true] [dict get $pins $complement]] load tail
            lappend lines {*}$load
            set total [expr {$total + $tail}]
        }
    }
    return [list $lines $total]
}

# The stated load of a driver's output pair is a lossless line of the driver's impedance,
# line_ps long, into gsk_term_1 at its far end. The line is a ladder of pi sections of series
# L and shunt C, since ngspice's T element stopped the driver's delay deck with a time step
# too small. The termination returns to the driver's own VCC node, so that a sense source in
# the driver's VCC lead reads the whole tail.
proc fanout::line_load {instance true complement vcc ohm} {
    variable line_ps
    variable line_sections
    variable termination_cell
    set section [expr {$line_ps / $line_sections}]
    set henry [format %.6gp [expr {$ohm * $section}]]
    set farad [format %.6gf [expr {$section / $ohm * 1000.0}]]
    set half [format %.6gf [expr {$section / $ohm * 500.0}]]
    set lines [list "* $instance's outputs drive a lossless $ohm ohm line of [format %g $line_ps] ps,\
$line_sections LC sections, into $termination_cell"]
    set ends {}
    foreach pin [list $true $complement] side {1 2} {
        set prefix [string tolower $instance]_line$side
        set name ${instance}_LINE$side
        lappend lines "C${name}_0 $pin vee $half"
        set node $pin
        for {set index 1} {$index <= $line_sections} {incr index} {
            set next ${prefix}_$index
            lappend lines "L${name}_$index $node $next $henry" \
                "C${name}_$index $next vee [expr {$index < $line_sections ? $farad : $half}]"
            set node $next
        }
        lappend ends $node
    }
    set nets [dict create A [lindex $ends 0] A_N [lindex $ends 1] VCC $vcc VEE vee VBIAS vbias]
    set ports [dict get [cell $termination_cell] ports]
    if {[lsort $ports] ne [lsort [dict keys $nets]]} {
        error "fanout: $termination_cell has the ports [join $ports {, }], not those of a termination"
    }
    lappend lines "X${instance}_TERM [join [lmap port $ports {dict get $nets $port}]] $termination_cell"
    return $lines
}

proc fanout::line_loads {deck} {
    set lines {}
    foreach entry [dict get $deck cells] {
        lassign $entry name model pins
        set cell [cell $model]
        foreach {true complement} [dict get $cell line] {
            lappend lines {*}[line_load $name [dict get $pins $true] [dict get $pins $complement] [dict get $pins VCC] \
                [dict get $cell line_ohm]]
        }
    }
    return $lines
}

# the netlist lines of a deck after its title, continuations joined, without comments,
# control blocks, subcircuit definitions and dot lines, each as a list of words
proc fanout::statements {lines} {
    set joined {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set statements {}
    set skipping ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$skipping ne ""} {
            if {$first eq $skipping} {
                set skipping ""
            }
            continue
        }
        switch -- $first {
            .control {set skipping .endc}
            .subckt {set skipping .ends}
        }
        if {[string index $first 0] ne "."} {
            lappend statements $words
        }
    }
    return $statements
}

# an instance line as name, nodes, model and parameters; parameters are key=value words
# after the model
proc fanout::instance {words} {
    set parameters [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z]\w*)=(\S+)$} $word -> key value]} {
                error "fanout: the instance line '[join $words]' has the garbled parameter '$word'"
            }
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "fanout: the instance line '[join $words]' has a node after its parameters"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "fanout: the instance line '[join $words]' names no model and nodes"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# the deck's instances by kind: bias cells, library cells, npn13G2, resistors and the ends
# of lines, inductors or T elements, and the nodes that zero-volt sources join, as a
# node -> representative map
proc fanout::read_deck {lines} {
    variable resistors
    set deck [dict create bias {} cells {} npns {} resistors {} lines {} joined [dict create]]
    foreach words [statements $lines] {
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind eq "V"} {
            dict set deck joined [join_source [dict get $deck joined] $words]
            continue
        }
        if {$kind eq "L"} {
            if {[llength $words] < 4} {
                error "fanout: the inductor '[join $words]' has no two nodes and a value"
            }
            dict lappend deck lines [string tolower [lrange $words 1 2]]
            continue
        }
        if {$kind eq "T"} {
            if {[llength $words] < 5} {
                error "fanout: the line '[join $words]' has fewer than four nodes"
            }
            dict lappend deck lines [string tolower [list [lindex $words 1] [lindex $words 3]]]
            continue
        }
        if {$kind ne "X"} continue
        lassign [instance $words] name nodes model parameters
        set model_lower [string tolower $model]
        if {$model_lower eq "npn13g2"} {
            if {[llength $nodes] != 4} {
                error "fanout: the npn13G2 line '[join $words]' has [llength $nodes] nodes, not 4"
            }
            dict lappend deck npns [list $name $nodes $parameters]
        } elseif {$model_lower in $resistors} {
            if {[llength $nodes] != 3} {
                error "fanout: the resistor line '[join $words]' has [llength $nodes] nodes, not 3"
            }
            dict lappend deck resistors [list $name $nodes $model_lower $parameters]
        } else {
            set ports [dict get [cell $model] ports]
            if {[llength $nodes] != [llength $ports]} {
                error "fanout: the instance line '[join $words]' has [llength $nodes] nodes for the [llength $ports] ports of $model"
            }
            if {[dict size $parameters]} {
                error "fanout: the instance line '[join $words]' gives a library cell parameters"
            }
            set pins [dict create]
            foreach port $ports node $nodes {
                dict set pins $port $node
            }
            dict lappend deck [expr {$model eq $params::bias_cell ? "bias" : "cells"}] [list $name $model $pins]
        }
    }
    return $deck
}

# a source of 0 V, the current sense of a tail, joins its two nodes
proc fanout::join_source {joined words} {
    set value [lrange $words 3 end]
    if {[string equal -nocase [lindex $value 0] dc]} {
        set value [lrange $value 1 end]
    }
    set level [lindex $value 0]
    if {[llength $words] < 4 || ![string is double -strict $level] || $level != 0} {
        return $joined
    }
    set first [find $joined [string tolower [lindex $words 1]]]
    set second [find $joined [string tolower [lindex $words 2]]]
    if {$first ne $second} {
        dict set joined $first $second
    }
    return $joined
}

proc fanout::find {joined node} {
    set node [string tolower $node]
    while {[dict exists $joined $node]} {
        set node [dict get $joined $node]
    }
    return $node
}

# sum of the tails of the deck's library cells, mA; a cell without VBIAS has none
proc fanout::cells_ma {deck} {
    set total 0.0
    foreach entry [dict get $deck cells] {
        lassign $entry name model
        set tail [dict get [cell $model] tail_ma]
        if {$tail eq "" && "VBIAS" ni [dict get [cell $model] ports]} continue
        if {$tail eq ""} {
            error "fanout: $name is a $model, whose topology has no tail current"
        }
        set total [expr {$total + $tail}]
    }
    return $total
}

# the bias cell, its comment, the collector source and the dummy tails that bring the cells
# of the given deck lines (those after the title) to the full fan-out. With sense, each
# dummy's resistor hangs from a 0 V source VSENSEn, which reads its current.
proc fanout::fixture {lines {sense 0}} {
    variable total_ma
    variable tolerance_ma
        variable dummy_w_um
    variable dummy_l_um
    set deck [read_deck $lines]
    if {[llength [dict get $deck bias]]} {
        error "fanout: the deck already holds a bias cell, [lindex [dict get $deck bias] 0 0]"
    }
    lassign [level2_loads $deck] loads loads_ma
    lappend loads {*}[line_loads $deck]
    set own [expr {[cells_ma $deck] + $loads_ma}]
    set rest [expr {$total_ma - $own}]
    if {$rest < -$tolerance_ma} {
        error "fanout: the deck's cells draw [format %.4g $own] mA, more than the [format %g $total_ma] mA that one bias cell serves"
    }
    set count [expr {int(floor($rest + $tolerance_ma))}]
    set fraction [expr {$rest - $count}]
    set widths [lrepeat $count $dummy_w_um]
    if {$fraction > $tolerance_ma} {
        lappend widths [fraction_width $fraction]
    }
    set fixture [list {*}$loads "XBIAS vcc vee vbias $params::bias_cell" \
        "* dummy tails with their collectors near VCC - 1.75 V, as the cells' tails sit;" \
        "* the collector never goes below VEE, which would heat the tails at power-up" \
        "BDUMMY dummy_c 0 V=max(V(vcc)-1.75,0)"]
    set index 0
    foreach width $widths {
        incr index
        lappend fixture "XQDUMMY$index dummy_c vbias dummy_e$index vee npn13G2 Nx=1"
        set end dummy_e$index
        if {$sense} {
            lappend fixture "VSENSE$index dummy_e$index dummy_r$index 0"
            set end dummy_r$index
        }
        lappend fixture [format "XRDUMMY%d %s vee vee rppd w=%.6ge-6 l=%.6ge-6" $index $end $width $dummy_l_um]
    }
    return $fixture
}

# width of the resistor of a dummy tail that carries fraction of 1 mA, um
proc fanout::fraction_width {fraction} {
    variable dummy_w_um
    if {![dict size $::rules::kit]} {
        rules::load_kit
    }
    set width [expr {$dummy_w_um * $fraction}]
    set least [rules::kit rppd_minW]
    if {$width < $least} {
        error "fanout: a dummy tail of [format %.4g $fraction] mA needs rppd [format %.3g $width] um wide, below the kit's least width of $least um"
    }
    return $width
}

# the current of each dummy tail, mA: an npn13G2 of Nx=1 with its base on the bias cell's
# VBIAS, whose emitter reaches VEE through one rppd of the dummy's length
proc fanout::dummies_ma {deck vbias vee} {
    variable dummy_w_um
    variable dummy_l_um
    set total 0.0
    set emitters {}
    foreach npn [dict get $deck npns] {
        lassign $npn name nodes parameters
        lassign $nodes collector base emitter
        if {[find [dict get $deck joined] $base] ne $vbias} continue
        if {$parameters ne [dict create nx 1]} {
            error "fanout: the dummy tail $name has '[join [lmap {key value} $parameters {string cat $key = $value}]]', not Nx=1 alone"
        }
        set emitter [find [dict get $deck joined] $emitter]
        if {$emitter in $emitters} {
            error "fanout: the dummy tail $name shares its emitter with another"
        }
        lappend emitters $emitter
        set found {}
        foreach resistor [dict get $deck resistors] {
            lassign $resistor resistor_name ends model values
            set ends [lmap node [lrange $ends 0 1] {find [dict get $deck joined] $node}]
            if {[lsort $ends] eq [lsort [list $emitter $vee]]} {
                lappend found $resistor
            }
        }
        if {[llength $found] != 1} {
            error "fanout: the dummy tail $name has [llength $found] resistors from its emitter to VEE, not one"
        }
        lassign [lindex $found 0] resistor_name ends model values
        foreach key {w l} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "fanout: the dummy tail's resistor $resistor_name has no number for $key"
            }
        }
        set length [expr {[dict get $values l] * 1e6}]
        if {$model ne "rppd" || abs($length - $dummy_l_um) > 1e-6 || [dict size $values] != 2} {
            error "fanout: the dummy tail's resistor $resistor_name is not an rppd of l=${dummy_l_um} um with w alone"
        }
        set total [expr {$total + [dict get $values w] * 1e6 / $dummy_w_um}]
    }
    return $total
}

# total tail current on the deck's bias cell, cells and dummies, mA. A deck of kit
# resistors alone, as the resistor study runs, loads no bias cell and gives an empty string.
proc fanout::total {lines} {
    set deck [read_deck $lines]
    if {![llength [dict get $deck bias]] && ![llength [dict get $deck cells]] && ![llength [dict get $deck npns]]} {
        return ""
    }
    if {[llength [dict get $deck bias]] != 1} {
        error "fanout: the deck holds [llength [dict get $deck bias]] bias cells, not one"
    }
    set pins [lindex [dict get $deck bias] 0 2]
    set vbias [find [dict get $deck joined] [dict get $pins VBIAS]]
    set vee [find [dict get $deck joined] [dict get $pins VEE]]
    set bases [lmap npn [dict get $deck npns] {find [dict get $deck joined] [lindex $npn 1 1]}]
    set line_ends [lmap line [join [dict get $deck lines]] {find [dict get $deck joined] $line}]
    foreach entry [dict get $deck cells] {
        lassign $entry name model cell_pins
        foreach port [dict get [cell $model] level2] {
            if {[find [dict get $deck joined] [dict get $cell_pins $port]] ni $bases} {
                error "fanout: $name's level-2 output $port drives no npn13G2 base, so it lacks its stated load"
            }
        }
        foreach port [dict get [cell $model] line] {
            if {[find [dict get $deck joined] [dict get $cell_pins $port]] ni $line_ends} {
                error "fanout: $name's output $port drives no line, so it lacks its stated load"
            }
        }
        if {"VBIAS" ni [dict get [cell $model] ports]} continue
        if {![dict exists $cell_pins VBIAS] || [find [dict get $deck joined] [dict get $cell_pins VBIAS]] ne $vbias} {
            error "fanout: $name is not on the bias cell's VBIAS"
        }
    }
    return [expr {[cells_ma $deck] + [dummies_ma $deck $vbias $vee]}]
}

# a deck whose bias cell does not carry exactly the full fan-out fails
proc fanout::check {lines} {
    variable total_ma
    variable tolerance_ma
    set total [total $lines]
    if {$total ne "" && abs($total - $total_ma) > $tolerance_ma} {
        error "fanout: the deck's tails add to [format %.4g $total] mA on its bias cell, not [format %g $total_ma] mA"
    }
    return $total
}
