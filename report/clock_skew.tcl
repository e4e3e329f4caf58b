#!/usr/bin/env tclsh
# tclsh report/clock_skew.tcl DOC RUN CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {gen/rules.tcl gen/params.tcl gen/lef.tcl char/toml.tcl bench/fanout.tcl char/measure.tcl char/pool.tcl} {
    source [file join $root $file]
}
source [file join $root char characterise.tcl]

namespace eval skew {
    # The process specification's sheet resistance of Metal3 to Metal5, typical and largest
    # in ohm per square, their temperature coefficient from 25 C, the line-width delta in um,
    # typical and most negative, and the resistance of one Via2 to Via4, typical and largest.
    variable sheet {typ 0.088 max 0.103}
    variable coefficient 3500e-6
    variable width_delta {metal3 {typ -0.016 max -0.056} metal4 {typ -0.016 max -0.056} metal5 {typ -0.020 max -0.050}}
    variable via {typ 9.0 max 20.0}

    # the specification's skew budget between any two latches, DR-27
    variable budget_ps 3.0

    # the simulated skew over the Elmore skew of the same ladder; a factor of 2 either way lies outside
    variable elmore_ratio {0.6 1.6}

    # a wire is a run of the clock's trunk when it is this many times longer than it is high
    variable run_ratio 20.0

    # clock edges of the deck, rising first, with the characterisation's middle slew of
    # 15 ps
    variable slew_ps 15.0
    variable edges_ps {100.0 300.0 500.0 700.0}

    # Every input pair but the clock rises at data_ps, while CK is high after its first
    # edge. An input that reaches leaves of both phases falls again at data_fall_ps, while
    # CK is low, so that its leaf open while CK is high takes a new level at an edge too.
    variable data_ps 200.0
    variable data_fall_ps 400.0
    variable stop_ps 900.0

    # the points: a corner of the limits, its metal and the temperatures
    variable points {tt typ {-40 27} ss max {125}}
}

# the wires file of a cell: {rects {layer x0 y0 x1 y1 net ...} cuts {...} places {instance cell x y ...}}
proc skew::read_wires {path} {
    if {![file readable $path]} {
        error "skew: the wires $path are missing; build the cell"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set wires [dict create rects {} cuts {} places {}]
    set number {^[-+]?[0-9]+(\.[0-9]*)?$}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [split $line \t]
        switch -- [lindex $fields 0] {
            rect {
                if {[llength $fields] != 7 || ![regexp $number [lindex $fields 2]] || ![regexp $number [lindex $fields 5]]} {
                    error "skew: $path: the line '$line' can't be read"
                }
                dict lappend wires rects [lrange $fields 1 end]
            }
            cut {
                dict lappend wires cuts [lrange $fields 1 end]
            }
            place {
                if {[llength $fields] != 5 || ![regexp $number [lindex $fields 3]]} {
                    error "skew: $path: the line '$line' can't be read"
                }
                dict lappend wires places [lrange $fields 1 end]
            }
            default {
                error "skew: $path: the line '$line' can't be read"
            }
        }
    }
    if {![llength [dict get $wires places]]} {
        error "skew: $path places no leaf"
    }
    return $wires
}

# The runs of a net: its horizontal wires on Metal3 to Metal5 that are run_ratio times
# longer than high, as {layer x0 x1 height}
proc skew::runs {wires net} {
    variable run_ratio
    set runs {}
    foreach rect [dict get $wires rects] {
        lassign $rect layer x0 y0 x1 y1 rect_net
        if {$rect_net ne $net || $layer ni {metal3 metal4 metal5}} continue
        if {$x1 - $x0 >= $run_ratio * ($y1 - $y0)} {
            lappend runs [list $layer $x0 $x1 [expr {$y1 - $y0}]]
        }
    }
    if {![llength $runs]} {
        error "skew: $net has no run on Metal3 to Metal5"
    }
    return $runs
}

# ohm per square of a layer at a metal corner and temperature
proc skew::sheet {corner temperature} {
    variable sheet
    variable coefficient
    return [expr {[dict get $sheet $corner] * (1.0 + $coefficient * ($temperature - 25.0))}]
}

# The resistance between two points of the trunk, every run that spans both in parallel,
# each at its drawn height less the line-width delta. A gap that no run spans fails.
proc skew::segment {runs from to corner temperature} {
    variable width_delta
    set left [expr {min($from, $to)}]
    set right [expr {max($from, $to)}]
    set conductance 0.0
    foreach run $runs {
        lassign $run layer x0 x1 height
        if {$x0 > $left + 1e-9 || $x1 < $right - 1e-9} continue
        set width [expr {$height + [dict get $width_delta $layer $corner]}]
        set conductance [expr {$conductance + $width / ([sheet $corner $temperature] * ($right - $left))}]
    }
    if {$conductance <= 0} {
        error "skew: no run spans [format %.3f $left] to [format %.3f $right] um"
    }
    return [expr {1.0 / $conductance}]
}

# the clock pins of the cell: its own ports over Metal2 from the wires, and each leaf's pins
# on the clock pair from the topology's netlist and the leaf's LEF, as {net name x}
proc skew::pins {cell wires clock_pair} {
    global root
    set set [params::read [params::path $cell] $cell]
    set topology [params::topology $cell $set]
    set found {}
    foreach rect [dict get $wires rects] {
        lassign $rect layer x0 y0 x1 y1 net
        if {$layer eq "metal2" && $net in $clock_pair} {
            lappend found [list $net port [expr {($x0 + $x1) / 2.0}]]
        }
    }
    set places [dict create]
    foreach place [dict get $wires places] {
        lassign $place instance leaf x
        dict set places $instance [list $leaf $x]
    }
    foreach entry [::topology::${topology}::netlist $set] {
        lassign $entry instance leaf nets
        if {![dict exists $places $instance]} {
            error "skew: the wires of $cell do not place $instance"
        }
        lassign [dict get $places $instance] - x
        set abstract [dict get [lef::macros [list [file join $root build lef $leaf.lef]]] $leaf]
        dict for {pin net} $nets {
            if {$net ni $clock_pair} continue
            lassign [lindex [dict get $abstract pins $pin rects] 0] - x0 - x1
            lappend found [list $net $instance [expr {$x + ($x0 + $x1) / 2.0}]]
        }
    }
    foreach net $clock_pair {
        if {![llength [lsearch -all -index 0 -exact $found $net]]} {
            error "skew: $cell has no pin on $net"
        }
        if {[llength [lsearch -all -exact -index 1 [lsearch -all -inline -index 0 -exact $found $net] port]] != 1} {
            error "skew: $cell has no single port pin of $net"
        }
    }
    return $found
}

# The ladder of one net: its nodes at every pin's x, in order, the resistance of each
# segment, and each node's share of the net's length for its wiring capacitance.
proc skew::ladder {runs xs corner temperature} {
    set xs [lsort -real -unique $xs]
    set resistances {}
    for {set index 1} {$index < [llength $xs]} {incr index} {
        lappend resistances [segment $runs [lindex $xs $index-1] [lindex $xs $index] $corner $temperature]
    }
    set length [expr {[lindex $xs end] - [lindex $xs 0]}]
    if {$length <= 0} {
        error "skew: the pins lie at one x"
    }
    set shares {}
    for {set index 0} {$index < [llength $xs]} {incr index} {
        set left [expr {$index > 0 ? [lindex $xs $index] - [lindex $xs $index-1] : 0.0}]
        set right [expr {$index < [llength $xs] - 1 ? [lindex $xs $index+1] - [lindex $xs $index] : 0.0}]
        lappend shares [expr {($left + $right) / 2.0 / $length}]
    }
    return [dict create xs $xs resistances $resistances shares $shares]
}

# the index of the node of a ladder nearest to x
proc skew::nearest {xs x} {
    set best 0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {abs([lindex $xs $index] - $x) < abs([lindex $xs $best] - $x)} {
            set best $index
        }
    }
    return $best
}

proc skew::node_name {net index} {
    return [string tolower "${net}__t$index"]
}

# The extracted subcircuit with the clock nets spread over their ladders. Each leaf's
# follower bases on a clock net move to a node of their own, joined to the ladder through
# its stack of three vias, and every capacitance of a clock net is shared over its ladder's
# nodes by length. A capacitance between the two clock nets is shared node by node.
proc skew::spread {text cell pins ladders via_ohm} {
    set clock_pair [dict keys $ladders]
    set instances [lsort -unique [lmap pin $pins {lindex $pin 1}]]
    set lines {}
    set inside 0
    set moved 0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            lappend lines $line
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
            foreach net $clock_pair {
                set ladder [dict get $ladders $net]
                set index 0
                foreach resistance [dict get $ladder resistances] {
                    lappend lines [format "RSKEW_%s_%d %s %s %.6g" $net $index [node_name $net $index] [node_name $net [expr {$index + 1}]] $resistance]
                    incr index
                }
                foreach pin $pins {
                    lassign $pin pin_net instance x
                    if {$pin_net ne $net} continue
                    set at [nearest [dict get $ladder xs] $x]
                    set node [expr {$instance eq "port" ? $net : [string tolower "${net}_$instance"]}]
                    lappend lines [format "RSTACK_%s_%s %s %s %.6g" $net $instance $node [node_name $net $at] [expr {3 * $via_ohm}]]
                }
            }
            lappend lines $line
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {[string index $first 0] eq "x" && [lsearch -exact -nocase $words npn13g2] >= 0 && [lindex $words 2] in $clock_pair} {
            set instance ""
            foreach candidate $instances {
                if {[string match -nocase "x${candidate}_*" [lindex $words 0]] && [string length $candidate] > [string length $instance]} {
                    set instance $candidate
                }
            }
            if {$instance eq "" || $instance eq "port"} {
                error "skew: the device [lindex $words 0] on [lindex $words 2] belongs to no leaf"
            }
            lset words 2 [string tolower "[lindex $words 2]_$instance"]
            lappend lines [join $words]
            incr moved
            continue
        }
        if {[string index $first 0] eq "c" && [llength $words] == 4 && ([lindex $words 1] in $clock_pair || [lindex $words 2] in $clock_pair)} {
            lassign $words name a b value
            if {![string is double -strict $value]} {
                error "skew: the capacitance line '$line' can't be read"
            }
            if {$a in $clock_pair && $b in $clock_pair} {
                set shares [dict get $ladders $a shares]
                set xs [dict get $ladders $a xs]
                for {set index 0} {$index < [llength $shares]} {incr index} {
                    set other [nearest [dict get $ladders $b xs] [lindex $xs $index]]
                    lappend lines [format "%s_%d %s %s %.6g" $name $index [node_name $a $index] [node_name $b $other] [expr {$value * [lindex $shares $index]}]]
                }
            } else {
                if {$b in $clock_pair} {
                    lassign [list $b $a] a b
                }
                set shares [dict get $ladders $a shares]
                for {set index 0} {$index < [llength $shares]} {incr index} {
                    lappend lines [format "%s_%d %s %s %.6g" $name $index [node_name $a $index] $b [expr {$value * [lindex $shares $index]}]]
                }
            }
            incr count
            continue
        }
        lappend lines $line
    }
    if {!$moved} {
        error "skew: no device of $cell has its base on [join $clock_pair { or }]"
    }
    if {!$count} {
        error "skew: no capacitance of $cell touches [join $clock_pair { or }]"
    }
    return [join $lines \n]
}

proc skew::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

# Elmore delay from the port to each leaf of one net, in seconds, with the wiring
# capacitance on the ladder's nodes and the stacks' resistance to each leaf's base node.
# The clock's ramp is far slower than the net's time constants, so the middle of the ramp
# reaches each node one Elmore delay late, with no factor of log 2.
proc skew::elmore {ladder pins net capacitance via_ohm} {
    set xs [dict get $ladder xs]
    set resistances [dict get $ladder resistances]
    set node_c [lmap share [dict get $ladder shares] {expr {$share * $capacitance}}]
    set port_x ""
    foreach pin $pins {
        lassign $pin pin_net instance x
        if {$pin_net eq $net && $instance eq "port"} {
            set port_x $x
        }
    }
    set port [lsearch -real -sorted -bisect $xs [expr {$port_x + 1e-9}]]
    set delays [dict create]
    foreach pin $pins {
        lassign $pin pin_net instance x
        if {$pin_net ne $net || $instance eq "port"} continue
        set target [lsearch -real -sorted -bisect $xs [expr {$x + 1e-9}]]
        set delay 0.0
        if {$target > $port} {
            for {set segment $port} {$segment < $target} {incr segment} {
                set downstream [sum [lrange $node_c [expr {$segment + 1}] end]]
                set delay [expr {$delay + [lindex $resistances $segment] * $downstream}]
            }
        } elseif {$target < $port} {
            for {set segment [expr {$port - 1}]} {$segment >= $target} {incr segment -1} {
                set downstream [sum [lrange $node_c 0 $segment]]
                set delay [expr {$delay + [lindex $resistances $segment] * $downstream}]
            }
        }
        dict set delays $instance $delay
    }
    return $delays
}

# the largest less the least of arrival times, with the two leaves, as {skew late early}
proc skew::spread_of {arrivals} {
    if {[dict size $arrivals] < 2} {
        error "skew: fewer than two leaves to compare"
    }
    set late ""
    set early ""
    dict for {instance time} $arrivals {
        if {![string is double -strict $time]} {
            error "skew: the arrival at $instance is '$time'"
        }
        if {$late eq "" || $time > [dict get $arrivals $late]} {
            set late $instance
        }
        if {$early eq "" || $time < [dict get $arrivals $early]} {
            set early $instance
        }
    }
    return [list [expr {[dict get $arrivals $late] - [dict get $arrivals $early]}] $late $early]
}

# the largest value of a Liberty table of a cell's pin: the rise and fall constraint or
# delay tables of the timing group with that related pin and type
proc skew::liberty_largest {path cell pin related type} {
    if {![file readable $path]} {
        error "skew: the Liberty $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    set in_cell 0
    set in_pin 0
    set group_related ""
    set group_type ""
    set in_values 0
    foreach line [split $text \n] {
        if {[regexp {^\s*cell \((\S+)\)} $line -> name]} {
            set in_cell [expr {$name eq $cell}]
            set in_pin 0
        } elseif {$in_cell && [regexp {^\s*pin \((\S+)\)} $line -> name]} {
            set in_pin [expr {$name eq $pin}]
            set in_values 0
        } elseif {$in_pin && [regexp {^\s*timing \(\)} $line]} {
            set group_related ""
            set group_type ""
        } elseif {$in_pin && [regexp {^\s*related_pin : "([^"]+)";} $line -> group_related]} {
        } elseif {$in_pin && [regexp {^\s*timing_type : (\w+);} $line -> group_type]} {
        } elseif {$in_pin && [regexp {^\s*values \(} $line]} {
            set in_values [expr {$group_related eq $related && $group_type eq $type}]
        } elseif {$in_values && [regexp {^\s*"([^"]*)"} $line -> row]} {
            foreach value [split $row ,] {
                set value [string trim $value]
                if {![string is double -strict $value]} {
                    error "skew: $path: $cell $pin $type holds '$value'"
                }
                lappend values $value
            }
        } elseif {[regexp {^\s*\);} $line]} {
            set in_values 0
        }
    }
    if {![llength $values]} {
        error "skew: $path has no $type table of $cell $pin against $related"
    }
    return [tcl::mathfunc::max {*}$values]
}

# The deck of one point: the clock's four edges, every other input pair rising while CK is
# high so that each latch passes a new level at the next edges, and a buffer on the first
# output pair.
proc skew::deck {cell corner netlist pulsed} {
    variable slew_ps
    variable edges_ps
    set info [params::interface $cell]
    set pair [clock_pair $info]
    set vdd [dict get $corner vdd]
    set low [expr {$vdd - $measure::swing}]
    set ramp [expr {$slew_ps / 0.6}]
    set clock [list 0 $low]
    set level $low
    foreach edge $edges_ps {
        set next [expr {$level == $low ? $vdd : $low}]
        lappend clock [format %.4gp [expr {$edge - $ramp / 2.0}]] $level [format %.4gp [expr {$edge + $ramp / 2.0}]] $next
        set level $next
    }
    variable data_ps
    variable data_fall_ps
    set step [list 0 $low ${data_ps}p $low [format %.4gp [expr {$data_ps + $ramp}]] $vdd]
    set pulse [concat $step [list ${data_fall_ps}p $vdd [format %.4gp [expr {$data_fall_ps + $ramp}]] $low]]
    set lines [list "$cell clock skew at [dict get $corner name] and [dict get $corner temp] C" \
        {*}[measure::header $corner] ".include $netlist" ".include [measure::netlist $params::bias_cell]" \
        ".include [measure::netlist gsk_buf_1]" "VVCC vcc 0 {vdd}" "VVEE vee 0 0"]
    foreach input [dict get $info pairs] {
        set wave [expr {$input eq $pair ? $clock : [lindex $input 0] in $pulsed ? $pulse : $step}]
        lassign $input true complement
        set inverse [lmap {time value} $wave {list $time [expr {$value == $low ? $vdd : $low}]}]
        lappend lines "V$true [string tolower $true] 0 PWL([join $wave])" \
            "V$complement [string tolower $complement] 0 PWL([join [join $inverse]])"
    }
    set outputs [dict keys [dict filter [dict get $info ports] script {port entry} {
        expr {[dict get $entry direction] eq "output"}
    }]]
    lappend lines "XDUT [string tolower [dict keys [dict get $info ports]]] $cell" \
        "XLOAD [string tolower [lrange $outputs 0 1]] load load_n vbias vcc vee gsk_buf_1"
    return [char::loaded $lines]
}

# The arrival of the clock at each leaf's clock pair at each edge, and the first crossing
# of each inner data net from just before the first edge after data_ps that opens the leaf
# driving it, starts being net -> that edge.
proc skew::measures {instances starts} {
    variable edges_ps
    set lines {}
    set names {}
    foreach instance $instances {
        lappend lines "B_$instance d_$instance 0 V=v(xdut.x${instance}_level)-v(xdut.x${instance}_level_n)"
    }
    dict for {net start} $starts {
        lappend lines "B_$net d_$net 0 V=v(xdut.$net)-v(xdut.${net}_n)"
    }
    lappend lines ".control" "tran 0.05p ${::skew::stop_ps}p"
    set edge_index 0
    foreach edge $edges_ps {
        foreach instance $instances {
            lappend lines "meas tran at${edge_index}_$instance when v(d_$instance)=0 cross=1 td=[expr {$edge - 20.0}]p"
            lappend names at${edge_index}_$instance
        }
        incr edge_index
    }
    dict for {net start} $starts {
        lappend lines "meas tran data_$net when v(d_$net)=0 cross=1 td=[expr {$start - 20.0}]p"
        lappend names data_$net
    }
    lappend lines "print [join $names]" ".endc"
    return [list $lines $names]
}

# The paths between leaves: each net that one leaf drives and another reads, as {launch
# capture net pin}, where pin is the capture's input
proc skew::paths {entries clock_pair} {
    set drivers [dict create]
    foreach entry $entries {
        lassign $entry instance leaf nets
        dict for {pin net} $nets {
            if {$pin in {Q Y}} {
                dict set drivers $net $instance
            }
        }
    }
    set paths {}
    foreach entry $entries {
        lassign $entry instance leaf nets
        dict for {pin net} $nets {
            if {$pin in {Q Q_N Y Y_N} || $net in $clock_pair || ![dict exists $drivers $net]} continue
            if {[string match *_N $pin]} continue
            lappend paths [list [dict get $drivers $net] $instance $net $pin]
        }
    }
    if {![llength $paths]} {
        error "skew: no leaf drives another"
    }
    return $paths
}

# each leaf with a clock pin of its own as instance -> the edge of the clock pair's true
# net that opens it: a latch opens and a flip-flop takes its data as its own clock pin rises
proc skew::openings {entries clock_pair} {
    set openings [dict create]
    foreach entry $entries {
        lassign $entry instance leaf nets
        set info [params::interface $leaf]
        foreach {key field} {latch enable flop clock} {
            if {![dict exists $info $key $field]} continue
            set net [dict get $nets [dict get $info $key $field]]
            if {$net eq [lindex $clock_pair 0]} {
                dict set openings $instance rising
            } elseif {$net eq [lindex $clock_pair 1]} {
                dict set openings $instance falling
            } else {
                error "skew: $instance has $net on its clock pin, neither net of the clock pair"
            }
        }
    }
    return $openings
}

# the first edge after data_ps of a kind, rising or falling
proc skew::first_opening {kind} {
    variable edges_ps
    variable data_ps
    set index 0
    foreach edge $edges_ps {
        if {$edge > $data_ps && $kind eq [expr {$index % 2 ? "falling" : "rising"}]} {
            return $edge
        }
        incr index
    }
    error "skew: the deck has no $kind edge after [format %.0f $data_ps] ps"
}

# the cell's data inputs, as true nets of its input pairs, that reach leaves of both phases
proc skew::pulsed {info entries openings} {
    set phases [dict create]
    foreach entry $entries {
        lassign $entry instance leaf nets
        if {![dict exists $openings $instance]} continue
        dict for {pin net} $nets {
            if {[dict exists $info ports $net level] && [dict get $info ports $net direction] eq "input"} {
                dict lappend phases $net [dict get $openings $instance]
            }
        }
    }
    set pulsed {}
    foreach input [dict get $info pairs] {
        set net [lindex $input 0]
        if {$input eq [clock_pair $info]} continue
        if {[dict exists $phases $net] && [llength [lsort -unique [dict get $phases $net]]] > 1} {
            lappend pulsed $net
        }
    }
    return $pulsed
}

# the last edge at or before a time, as its index
proc skew::edge_before {time_ps} {
    variable edges_ps
    set found -1
    set index 0
    foreach edge $edges_ps {
        if {$edge <= $time_ps} {
            set found $index
        }
        incr index
    }
    if {$found < 0} {
        error "skew: a data net switches at [format %.2f $time_ps] ps, before the first edge"
    }
    return $found
}

# the printed values of a run, each name once, or a failure
proc skew::values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set found [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "skew: ngspice gave no value for $name"
        }
        dict set found $name [dict get $values $key]
    }
    return $found
}

# the clock pair of a cell of leaves: the pair whose true input is the clock of its
# interface
proc skew::clock_pair {info} {
    foreach key {serialiser deserialiser flop} {
        if {[dict exists $info $key clock]} {
            set clock [dict get $info $key clock]
            foreach pair [dict get $info pairs] {
                if {[lindex $pair 0] eq $clock} {
                    return $pair
                }
            }
        }
    }
    error "skew: [dict get $info name] has no clock pair"
}

# the capacitance of each clock net in the extracted netlist, the other clock net's twice,
# because the pair is driven in antiphase
proc skew::capacitances {text clock_pair} {
    set total [dict create]
    foreach net $clock_pair {
        dict set total $net 0.0
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "C" || [llength $words] != 4} continue
        lassign $words - a b value
        foreach net $clock_pair {
            if {$net ni [list $a $b]} continue
            set other [expr {$a eq $net ? $b : $a}]
            set weight [expr {$other in $clock_pair ? 2.0 : 1.0}]
            dict set total $net [expr {[dict get $total $net] + $weight * $value}]
        }
    }
    return $total
}

# The hold that a capture leaf needs on an input pin: a latch's hold against the edge that
# closes it, the largest of its Liberty's table, or none for a leaf without a hold of its own.
proc skew::hold_needed {lib leaf pin} {
    set info [params::interface $leaf]
    if {![dict exists $info latch]} {
        return 0.0
    }
    return [expr {[liberty_largest $lib $leaf $pin [dict get $info latch enable] hold_falling] * 1e3}]
}

# one point: the deck on the spread netlist, its arrivals and paths, and the Elmore skew
proc skew::point {cell corner metal folder} {
    global root
    variable via
    variable edges_ps
    set info [params::interface $cell]
    set pair [clock_pair $info]
    set wires [read_wires [file join $root build wires $cell.tsv]]
    set pins [pins $cell $wires $pair]
    set temperature [dict get $corner temp]
    set ladders [dict create]
    foreach net $pair {
        set xs [lmap pin [lsearch -all -inline -index 0 -exact $pins $net] {lindex $pin 2}]
        dict set ladders $net [ladder [runs $wires $net] $xs $metal $temperature]
    }
    set extracted [read_netlist [measure::netlist $cell]]
    set spread [spread $extracted $cell $pins $ladders [dict get $via $metal]]
    # the run's folder is emptied when its deck is written, so the netlist stands beside it
    file mkdir [file dirname $folder]
    set netlist $folder.spice
    set handle [open $netlist w]
    puts $handle $spread
    close $handle

    set set [params::read [params::path $cell] $cell]
    set entries [::topology::[params::topology $cell $set]::netlist $set]
    set instances [lmap entry $entries {lindex $entry 0}]
    set paths [paths $entries $pair]
    set openings [openings $entries $pair]
    set starts [dict create]
    foreach path [lsort -unique -index 2 $paths] {
        lassign $path launch - net
        if {![dict exists $openings $launch]} {
            error "skew: $launch drives $net but has no clock pin"
        }
        dict set starts $net [first_opening [dict get $openings $launch]]
    }
    lassign [measures $instances $starts] control names
    set lines [concat [deck $cell $corner $netlist [pulsed $info $entries $openings]] $control]
    return [dict create cell $cell entries $entries folder $folder lines $lines names $names instances $instances paths $paths \
        ladders $ladders pins $pins capacitances [capacitances $extracted $pair] pair $pair \
        via_ohm [dict get $via $metal]]
}

proc skew::read_netlist {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the figures of one point from its run: skew at each edge, Elmore skew, and each path's
# data arrival after its capture leaf's clock against the hold that the leaf needs
proc skew::figures {point text lib} {
    variable edges_ps
    set values [values $text [dict get $point names]]
    set instances [dict get $point instances]
    set edges {}
    set index 0
    foreach edge $edges_ps {
        set arrivals [dict create]
        foreach instance $instances {
            dict set arrivals $instance [expr {[dict get $values at${index}_$instance] * 1e12}]
        }
        lappend edges [concat [spread_of $arrivals] [list $arrivals]]
        incr index
    }

    set elmore [dict create]
    foreach net [dict get $point pair] {
        set delays [elmore [dict get $point ladders $net] [dict get $point pins] $net \
            [dict get $point capacitances $net] [dict get $point via_ohm]]
        dict for {instance delay} $delays {
            dict lappend elmore $instance [expr {$delay * 1e12}]
        }
    }
    set averages [dict map {instance delays} $elmore {expr {[sum $delays] / [llength $delays]}}]

    set paths {}
    foreach path [dict get $point paths] {
        lassign $path launch capture net pin
        set data [expr {[dict get $values data_$net] * 1e12}]
        set edge [edge_before $data]
        set arrivals [lindex $edges $edge 3]
        set after [expr {$data - [dict get $arrivals $capture]}]
        set leaf [lindex [lsearch -inline -index 0 -exact [dict get $point entries] $capture] 1]
        set hold [hold_needed $lib $leaf $pin]
        lappend paths [dict create launch $launch capture $capture net $net edge $edge \
            clock_to_data [expr {$data - [dict get $arrivals $launch]}] after $after hold $hold \
            margin [expr {$after - $hold}]]
    }
    return [dict create edges $edges elmore [lindex [spread_of $averages] 0] paths $paths]
}

# every point's run side by side; returns point name -> figures
proc skew::run {cell out} {
    global root
    variable points
    set corners [dict create]
    foreach corner [char::corners [file join $root signoff goskein.limits.toml]] {
        dict set corners [dict get $corner name] $corner
    }
    set jobs [dict create]
    set runs [dict create]
    foreach {name metal temperatures} $points {
        if {![dict exists $corners $name]} {
            error "skew: the limits have no corner $name"
        }
        foreach temperature $temperatures {
            set corner [dict replace [dict get $corners $name] temp $temperature]
            set key "$name $temperature"
            set point [point $cell $corner $metal [file join $out [string map {" " _} $key]]]
            pool::prepare [dict get $point folder] skew [dict get $point lines]
            dict set jobs $key [list [dict get $point folder] skew]
            dict set runs $key [list $point $corner]
        }
    }
    pool::run $jobs
    set results [dict create]
    dict for {key entry} $runs {
        lassign $entry point corner
        set text [pool::check_log [file join [dict get $point folder] skew.log]]
        set lib [file join $root lib goskein_[dict get $corner name].lib]
        dict set results $key [figures $point $text $lib]
    }
    return $results
}

# the failures of the figures against the budget and the holds, one line each
proc skew::failures {results} {
    variable budget_ps
    variable elmore_ratio
    set failures {}
    dict for {key figures} $results {
        foreach edge [dict get $figures edges] {
            lassign $edge skew late early
            if {$skew > $budget_ps} {
                lappend failures [format "%s: %.2f ps of skew from %s to %s, over the budget of %.1f ps" $key $skew $early $late $budget_ps]
            }
        }
        lassign $elmore_ratio least most
        set worst [tcl::mathfunc::max {*}[lmap edge [dict get $figures edges] {lindex $edge 0}]]
        set ratio [expr {$worst / max([dict get $figures elmore], 1e-6)}]
        if {$ratio < $least || $ratio > $most} {
            lappend failures [format "%s: the simulated skew of %.2f ps is %.2f times the Elmore skew of %.2f ps, outside %.1f to %.1f" \
                $key $worst $ratio [dict get $figures elmore] $least $most]
        }
        foreach path [dict get $figures paths] {
            if {[dict get $path margin] < 0} {
                lappend failures [format "%s: %s to %s on %s misses its hold by %.2f ps" $key \
                    [dict get $path launch] [dict get $path capture] [dict get $path net] [expr {-[dict get $path margin]}]]
            }
        }
    }
    return $failures
}

proc skew::write {path cells run} {
    set lines [list ".. generated by report/clock_skew.tcl from $run" "" \
        "Clock skew" "==========" "" \
        "The skew of each cell of leaves and the hold margins of its paths between leaves come" \
        "from $run, on the netlist of signoff extract with each clock net spread over the" \
        "resistance of its wires (Cells, section Clock skew of the cells of leaves)." ""]
    dict for {cell results} $cells {
        lappend lines $cell [string repeat - [string length $cell]] ""
        lappend lines {*}[tables $results]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc skew::tables {results} {
    set lines {}
    lappend lines "============ ====== ============ ============ ======================" \
        "Point        Edge   Skew (ps)    Elmore (ps)  Latest, earliest leaf" \
        "============ ====== ============ ============ ======================"
    dict for {key figures} $results {
        foreach kind {rise fall} first {0 1} {
            set edges [dict get $figures edges]
            set worst [lindex $edges $first]
            for {set index $first} {$index < [llength $edges]} {incr index 2} {
                if {[lindex $edges $index 0] > [lindex $worst 0]} {
                    set worst [lindex $edges $index]
                }
            }
            lassign $worst skew late early
            lappend lines [format "%-12s %-6s %-12.2f %-12.2f %s" [string map {" " ", "} $key] $kind $skew \
                [dict get $figures elmore] "$late, $early"]
        }
    }
    lappend lines "============ ====== ============ ============ ======================" ""
    lappend lines "============ ====================== ====== ========== ========== ========== ==========" \
        "Point        Path                   Edge   Clock to   After      Hold       Margin" \
        "                                           data (ps)  capture    needed     (ps)" \
        "============ ====================== ====== ========== ========== ========== =========="
    dict for {key figures} $results {
        foreach entry [dict get $figures paths] {
            lappend lines [format "%-12s %-22s %-6s %-10.2f %-10.2f %-10.2f %.2f" [string map {" " ", "} $key] \
                "[dict get $entry launch] to [dict get $entry capture]" \
                [expr {[dict get $entry edge] % 2 ? "fall" : "rise"}] [dict get $entry clock_to_data] \
                [dict get $entry after] [dict get $entry hold] [dict get $entry margin]]
        }
    }
    lappend lines "============ ====================== ====== ========== ========== ========== ==========" ""
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh report/clock_skew.tcl DOC RUN CELL ..."
        exit 2
    }
    set cells [lassign $argv doc run]
    set failures {}
    if {[catch {
        rules::load
        set results [dict create]
        foreach cell $cells {
            dict set results $cell [skew::run $cell [file join $root build clock_skew $cell]]
            foreach failure [skew::failures [dict get $results $cell]] {
                lappend failures "$cell: $failure"
            }
        }
        file mkdir [file dirname $doc]
        skew::write $doc $results $run
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach failure $failures {
        puts stderr "skew: $failure"
    }
    puts "skew: wrote $doc"
    exit [expr {[llength $failures] > 0}]
}
