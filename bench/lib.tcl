source [file join [file dirname [file normalize [info script]]] fanout.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the hold of a loaded state from its operating point
    variable hold_ps 3000.0
}

proc bench::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set; run the bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::read_file {path what} {
    if {![file readable $path]} {
        error "bench: the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# subcircuits of a netlist: name -> {ports {...} lines {...}}, continuation lines joined
proc bench::subcircuits {text} {
    set cells [dict create]
    set current ""
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            dict set cells $current ports [lrange $words 2 end]
            dict set cells $current lines {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with cells $current {
                lappend lines $words
            }
        }
    }
    return $cells
}

# every npn13G2 of a cell as {name collector base emitter}, found by its model name
proc bench::npns {cells cell} {
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }
    set found {}
    foreach words [dict get $cells $cell lines] {
        set index [lsearch -exact -nocase $words npn13g2]
        if {$index < 0} continue
        if {$index < 5} {
            error "bench: $cell: npn13G2 line '[join $words]' has fewer than four nodes"
        }
        lappend found [list [lindex $words 0] {*}[lrange $words 1 3]]
    }
    if {![llength $found]} {
        error "bench: $cell holds no npn13G2"
    }
    return $found
}

# the ngspice name of a cell's node, seen from an instance with the given pins
proc bench::node {cells cell instance pins node} {
    set ports [dict get $cells $cell ports]
    set index [lsearch -exact -nocase $ports $node]
    if {$index >= 0} {
        return [string tolower [lindex $pins $index]]
    }
    return [string tolower "$instance.$node"]
}

# largest VCE of a cell's npn13G2 over its instances; voltages is node -> volts
proc bench::vce_max {cells cell instances voltages} {
    set worst ""
    foreach {instance pins} $instances {
        foreach device [biases $cells $cell $instance $pins $voltages] {
            lassign $device name vbe vce
            if {$worst eq "" || $vce > [lindex $worst 0]} {
                set worst [list $vce "$instance.$name"]
            }
        }
    }
    return $worst
}

# least VCE over the conducting npn13G2 of each instance. A device whose VBE lies more than
# 0.12 V below the largest of its instance carries under 1/27 of that device's current density
# at 150 C and 1/100 at 27 C, as the off side of a pair whose tail is switched away does, and
# is left out.
proc bench::vce_min {cells cell instances voltages} {
    set least ""
    foreach {instance pins} $instances {
        set devices [biases $cells $cell $instance $pins $voltages]
        set largest [tcl::mathfunc::max {*}[lmap device $devices {lindex $device 1}]]
        foreach device $devices {
            lassign $device name vbe vce
            if {$vbe < $largest - 0.12} continue
            if {$least eq "" || $vce < [lindex $least 0]} {
                set least [list $vce "$instance.$name"]
            }
        }
    }
    return $least
}

# every subcircuit under an instance of a cell that holds npn13G2 lines of its own, as
# {cell instance pins}, through the instances of other subcircuits of the same netlist
proc bench::leaves {cells cell instance pins} {
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }
    set found {}
    set own 0
    foreach words [dict get $cells $cell lines] {
        if {[lsearch -exact -nocase $words npn13g2] >= 0} {
            set own 1
            continue
        }
        if {[string toupper [string index [lindex $words 0] 0]] ne "X"} continue
        set model [lindex $words end]
        if {![dict exists $cells $model]} continue
        set count [llength [dict get $cells $model ports]]
        if {[llength $words] != $count + 2} {
            error "bench: $cell: the line '[join $words]' has [expr {[llength $words] - 2}] nodes for the $count ports of $model"
        }
        set inner [lmap node [lrange $words 1 $count] {node $cells $cell $instance $pins $node}]
        lappend found {*}[leaves $cells $model [string tolower "$instance.[lindex $words 0]"] $inner]
    }
    if {$own} {
        set found [linsert $found 0 [list $cell $instance $pins]]
    }
    if {![llength $found]} {
        error "bench: $cell holds no npn13G2, nor a subcircuit that does"
    }
    return $found
}

# the nodes of a cell's instances that are both the collector and the base of an npn13G2,
# the outputs of its cross-coupled pairs, which hold a latch's state
proc bench::state_nodes {cells cell instances} {
    set collectors {}
    set bases {}
    foreach device [npns $cells $cell] {
        lassign $device name collector base
        lappend collectors [string tolower $collector]
        lappend bases [string tolower $base]
    }
    set found {}
    foreach {instance pins} $instances {
        foreach node [lsort -unique $collectors] {
            if {$node in $bases} {
                lappend found [node $cells $cell $instance $pins $node]
            }
        }
    }
    return [lsort -unique $found]
}

# largest and least VCE over leaves {cell instance pins}, as {vce device}
proc bench::vce_max_over {cells leaves voltages} {
    set worst ""
    foreach leaf $leaves {
        lassign $leaf cell instance pins
        set found [vce_max $cells $cell [list $instance $pins] $voltages]
        if {$worst eq "" || [lindex $found 0] > [lindex $worst 0]} {
            set worst $found
        }
    }
    return $worst
}

proc bench::vce_min_over {cells leaves voltages} {
    set least ""
    foreach leaf $leaves {
        lassign $leaf cell instance pins
        set found [vce_min $cells $cell [list $instance $pins] $voltages]
        if {$least eq "" || [lindex $found 0] < [lindex $least 0]} {
            set least $found
        }
    }
    return $least
}

# name, VBE and VCE of every npn13G2 of one instance
proc bench::biases {cells cell instance pins voltages} {
    set found {}
    foreach device [npns $cells $cell] {
        lassign $device name collector base emitter
        set levels {}
        foreach node [list $collector $base $emitter] {
            set probe [node $cells $cell $instance $pins $node]
            if {![dict exists $voltages $probe]} {
                error "bench: ngspice gave no voltage for $probe"
            }
            lappend levels [dict get $voltages $probe]
        }
        lassign $levels c b e
        lappend found [list $name [expr {$b - $e}] [expr {$c - $e}]]
    }
    return $found
}

# netlists: the sign-off's netlist of the cell under test, and the others from signoff extract
proc bench::includes {{others gsk_bias_1}} {
    variable root
    set lines [list ".include [env HEADER]" ".include [env NETLIST]"]
    set text [read_file [env NETLIST] "netlist"]
    foreach cell $others {
        if {[string match -nocase "*.subckt $cell *" $text]} continue
        set path [file join $root build extracted $cell.spice]
        read_file $path "netlist of $cell from signoff extract"
        lappend lines ".include $path"
    }
    return $lines
}

# the ngspice vector of the current through each tail's emitter resistor, the resistor from
# the emitter of an npn13G2 whose base is VBIAS to VEE, as ngspice names it for the instance
proc bench::tail_vectors {cells cell instance} {
    set emitters {}
    foreach device [npns $cells $cell] {
        lassign $device name collector base emitter
        if {[string equal -nocase $base VBIAS]} {
            lappend emitters [string tolower $emitter]
        }
    }
    if {![llength $emitters]} {
        error "bench: $cell has no npn13G2 with its base on VBIAS"
    }
    set vectors {}
    foreach words [dict get $cells $cell lines] {
        if {[lsearch -regexp -nocase $words {^(rppd|rhigh|rsil)$}] < 0} continue
        set ends [string tolower [lrange $words 1 2]]
        foreach emitter $emitters {
            if {$emitter in $ends && "vee" in $ends} {
                lappend vectors [string tolower "n.$instance.[lindex $words 0].nr1#flow(b_re1)"]
            }
        }
    }
    if {[llength $vectors] != [llength $emitters]} {
        error "bench: $cell has [llength $vectors] emitter resistors for [llength $emitters] tails"
    }
    return $vectors
}

# current of every tail of a cell's instance; the cell's supply current also feeds its
# followers
proc bench::tail_current {cells cell instance values} {
    set total 0.0
    foreach key [tail_vectors $cells $cell $instance] {
        if {![dict exists $values $key]} {
            error "bench: ngspice gave no current $key"
        }
        set total [expr {$total + abs([dict get $values $key])}]
    }
    return $total
}

# run one deck in its own folder with one thread, once its bias cell is found at the full
# fan-out; returns the ngspice output
proc bench::ngspice {folder name lines} {
    fanout::check [lrange $lines 1 end]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "osdi '[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi r3_cmc.osdi]'"
    puts $handle "set num_threads=1"
    close $handle
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    # Some operating points of the XOR fail at the default reltol on the bias cell's
    # self-heating node and converge at 1e-4. The XOR's state 3 at ss, 125 C and 3.15 V and
    # gsk_buf_2's DC point at ff, 150 C and 3.15 V also need a shunt of 1e10 ohm from every
    # node, 0.3 nA at 3 V. The XOR's other three states at that point print the same supply
    # currents and outputs to five digits with and without it.
    puts $handle ".options reltol=1e-4 rshunt=1e10"
    puts $handle [join [lrange $lines 1 end] \n]
    puts $handle ".end"
    close $handle
    set here [pwd]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    set code [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|no simulations run|doAnalyses: } $line]} {
            error "bench: ngspice failed on $name: $line"
        }
    }
    if {$code} {
        error "bench: ngspice exited with an error on $name"
    }
    return $output
}

# PWL of one input through a list of {time level} with 10 ps ramps
# The DC figures of a two-state deck whose states 1 and 0 hold the cell's outputs y, yn and
# its supplies' sources VCC and VEE with the state's suffix: the swing of each output, the
# largest and least VCE, and the current and power of each state.
proc bench::dc_figures {cells cell instances values vdd} {
    foreach name {y1 y0 yn1 yn0 vcc1#branch vee1#branch vcc0#branch vee0#branch} {
        if {![dict exists $values $name]} {
            error "bench: ngspice gave no value for $name"
        }
    }
    figure swing_mv [expr {([dict get $values y1] - [dict get $values y0]) * 1000.0}]
    figure swing_mv [expr {([dict get $values yn0] - [dict get $values yn1]) * 1000.0}]
    lassign [vce_max $cells $cell $instances $values] vce device
    puts "* largest VCE on $device"
    figure vce_max_v $vce
    lassign [vce_min $cells $cell $instances $values] vce device
    puts "* least VCE on $device"
    figure vce_min_v $vce

    # the current leaves through VEE, and VCC feeds the collectors
    foreach state {1 0} {
        figure tail_ma [expr {[dict get $values vee$state#branch] * 1000.0}]
        figure power_mw [expr {-[dict get $values vcc$state#branch] * $vdd * 1000.0}]
    }
}

# The .ic line of a cell's start state from its interface, an output on the deck's node of
# its name and every other net inside xdut. ngspice takes an .ic of a node that the deck
# lacks without a word, so an inner net that the cell's netlist does not hold fails.
proc bench::start_state {cell vdd cells outputs} {
    if {![dict exists $cells $cell]} {
        error "bench: the netlist holds no subcircuit $cell"
    }
    set nodes [string tolower [concat {*}[dict get $cells $cell lines]]]
    set levels {}
    dict for {net bit} [dict get [params::interface $cell] start] {
        if {$net in $outputs} {
            set node [string tolower [string map {_N n} $net]]
        } elseif {[string tolower $net] in $nodes} {
            set node xdut.[string tolower $net]
        } else {
            error "bench: the start state names $net, which the netlist of $cell does not hold"
        }
        lappend levels "v($node)=[expr {$bit ? $vdd : $vdd - 0.3}]"
    }
    return ".ic [join $levels]"
}

proc bench::pwl {name node low high steps} {
    set points [list 0 [expr {[lindex $steps 0 1] ? $high : $low}]]
    set previous [lindex $steps 0 1]
    foreach step [lrange $steps 1 end] {
        lassign $step time level
        if {$level == $previous} continue
        lappend points [format %.3fp $time] [expr {$previous ? $high : $low}] \
            [format %.3fp [expr {$time + 10.0}]] [expr {$level ? $high : $low}]
        set previous $level
    }
    return "$name $node 0 PWL([join $points])"
}

# a number that is neither nan nor infinite
proc bench::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# lines 'name = value' of ngspice's print, as a dict; a line that looks like one but is not,
# or whose value is nan or infinite, fails
proc bench::values {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![finite $value]} {
            error "bench: ngspice printed '$line', which is no number"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# run a bench's procedure on the cell named on the command line where the script is the
# one that tclsh was given, and fail with its message
proc bench::main {script procedure} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {$procedure [lindex $::argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# every node that the VCE scan reads, for the given instances of a cell
proc bench::vce_nodes {cells cell instances} {
    set nodes {}
    foreach {instance pins} $instances {
        foreach device [npns $cells $cell] {
            lassign $device name collector base emitter
            foreach terminal [list $collector $base $emitter] {
                lappend nodes [node $cells $cell $instance $pins $terminal]
            }
        }
    }
    return [lsort -unique $nodes]
}

# print lines for the last point of a transient
proc bench::last_prints {nodes} {
    return [lmap node $nodes {format "print v(%s)\[last\]" $node}]
}

# values of the last point, node voltages keyed by node and other vectors by name
proc bench::last_values {output} {
    set values [dict create]
    dict for {name value} [values $output] {
        if {[regexp {^v\((.+)\)\[last\]$} $name -> node]} {
            dict set values $node $value
        } elseif {[regexp {^(.+)\[last\]$} $name -> vector]} {
            dict set values $vector $value
        }
    }
    return $values
}

# A cell without reset holds its state in bistable latches, so each copy takes its state
# through clock edges in the transient of the load deck, which ends at stop ps. The outputs
# of every cross-coupled pair at its last point then clamp the operating point of a second
# transient of the state deck, whose inputs are at DC, and whose last point is read. The
# operating point settles the tails' self-heating, whose time constant of some 5 ns the
# first transient would not cover. An operating point seeded by .nodeset instead falls back
# on gmin stepping at 125 C and ends between the states. Instances are {instance pins ...}
# of the cell, vectors the other currents to read, such as supply leads. Returns each
# instance's leaves, in the order of the instances, and the values of the last point.
proc bench::settle {folder name cell cells load state instances stop vectors} {
    variable hold_ps
    set leaves {}
    set nodes {}
    set states {}
    foreach {instance pins} $instances {
        set found [leaves $cells $cell $instance $pins]
        lappend leaves $found
        foreach leaf $found {
            lassign $leaf leaf_cell leaf_instance leaf_pins
            lappend nodes {*}[vce_nodes $cells $leaf_cell [list $leaf_instance $leaf_pins]]
            lappend states {*}[state_nodes $cells $leaf_cell [list $leaf_instance $leaf_pins]]
            lappend vectors {*}[tail_vectors $cells $leaf_cell $leaf_instance]
        }
    }
    if {![llength $states]} {
        error "bench: $cell has no cross-coupled pair whose outputs hold its state"
    }

    # At ff, 125 C and 3.15 V the first steps after the operating point fail with 10 ps of
    # step, so the step is held to 2 ps at most.
    lappend load ".control" "tran 10p ${stop}p 0 2p" "let last = length(time) - 1" {*}[last_prints $states] ".endc"
    set loaded [last_values [ngspice $folder ${name}_load $load]]

    foreach node $states {
        if {![dict exists $loaded $node]} {
            error "bench: ngspice gave no value for $node"
        }
        lappend state ".ic v($node)=[dict get $loaded $node]"
    }
    lappend state ".control" "tran 10p ${hold_ps}p" "let last = length(time) - 1" \
        {*}[last_prints [lsort -unique [concat $nodes $states]]] \
        {*}[lmap vector $vectors {format "print %s\[last\]" $vector}] ".endc"
    return [list $leaves [last_values [ngspice $folder ${name}_states $state]]]
}

# the sum of the tail currents of leaves {cell instance pins}, from the values of a point
proc bench::tails_over {cells leaves values} {
    set total 0.0
    foreach leaf $leaves {
        lassign $leaf leaf_cell instance
        set total [expr {$total + [tail_current $cells $leaf_cell $instance $values]}]
    }
    return $total
}
