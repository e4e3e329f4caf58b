#!/usr/bin/env tclsh
# tclsh report/largest_vce.tcl VALUES RECORD OUT_RST RUN

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {bench/lib.tcl char/measure.tcl char/pool.tcl report/corners_ext.tcl} {
    source [file join $root $file]
}

namespace eval largest_vce {
    variable root $::root

    # the specification's budget and its stretch row, after the process specification's
    # BVCEO target and minimum
    variable budget_v 1.6
    variable stretch_v 1.4

    # the figure of every bench that reports the largest VCE of its cell
    variable figure vce_max_v

    # The supply ramps from 0 V in ramp_ps and is held to stop_ps, with steps of at most
    # step_ps. The tails heat with a time constant of some 5 ns, so the ramp's last point
    # lies a few mV below the operating point that the benches read.
    variable ramp_vdd 3.15
    variable ramp_ps 100.0
    variable stop_ps 5000.0
    variable step_ps 2.0
    variable ramp_temperatures {-40 125}
    variable ramp_corner {process tt hbt typ res typ cap typ}

    # the input states of each ramp, and the single-ended swing of a level-1 input
    variable states {true complement}
    variable swing_v 0.3

    # the cell that loads every level-1 output pair, as the benches load them
    variable load_cell gsk_buf_1
}

# every [[spec]] row whose figure is a bench's largest VCE, as row -> {cell bench}
proc largest_vce::rows {} {
    variable root
    variable figure
    set rows [dict create]
    foreach path [list [file join $root signoff goskein.limits.toml] [file join $root signoff goskein.toml]] {
        foreach row [datasheet::spec_rows $path] {
            lassign [split [dict get $row figure] .] bench name
            if {$name eq $figure} {
                dict set rows [dict get $row name] [list [dict get $row cell] $bench]
            }
        }
    }
    if {![dict size $rows]} {
        error "largest_vce: no row of the specification names a figure $figure"
    }
    return $rows
}

# the benches of those rows that the sign-off's configuration runs; a row whose bench is not
# written yet stands in the pending list, and its cell fails here once it has a parameter set
proc largest_vce::benches {rows} {
    set configured [corners_ext::benches]
    set found {}
    dict for {row entry} $rows {
        if {[dict exists $configured [lindex $entry 1]]} {
            lappend found [lindex $entry 1]
        }
    }
    return [lsort -unique $found]
}

# The largest-VCE figures of a spec/values.csv, each as {cell value corner temp vdd}. A line
# that can't be read, a value that is no number of volts and a row without a supply fail.
proc largest_vce::read_figures {path rows} {
    set figures {}
    foreach line [datasheet::value_lines $path largest_vce] {
        lassign $line row where corner temperature vdd value unit
        if {![dict exists $rows $row]} continue
        if {![bench::finite $value] || $unit ne "V"} {
            error "largest_vce: $path gives '$value $unit' for $row at $where, not a number of volts"
        }
        if {$vdd eq ""} {
            error "largest_vce: $path gives no supply for $row at $where"
        }
        lappend figures [dict create cell [lindex [dict get $rows $row] 0] value $value corner $corner \
            temp [format %g $temperature] vdd [format %g $vdd]]
    }
    return $figures
}

# the figures of the last make signoff, after its record; returns {run figures}
proc largest_vce::signoff_figures {values record_path rows} {
    set record [datasheet::read_record $record_path]
    set commit [string range [dict get $record commit] 0 6]
    if {![file readable $values]} {
        error "largest_vce: $values is missing; run make signoff first"
    }
    if {[datasheet::sha256 $values] ne [dict get $record values]} {
        error "largest_vce: $values is not the file that the run on commit $commit left"
    }
    set run "``make signoff`` on the tree of commit $commit"
    if {[dict get $record clean] ne "yes"} {
        append run " with changes that no commit held"
    }
    append run " (signoff [dict get $record signoff], SIGNOFF [dict get $record verdict])"
    return [list $run [read_figures $values $rows]]
}

# corners_ext's points of one corner as one run of every temperature with every supply
# where they form that grid, and else one run a point; each is {corner temperatures vdds}
proc largest_vce::groups {points} {
    set corners [dict create]
    foreach {corner temperature vdd} $points {
        dict lappend corners $corner [list $temperature $vdd]
    }
    set groups {}
    dict for {corner found} $corners {
        set temperatures [lsort -unique -real [lmap point $found {lindex $point 0}]]
        set vdds [lsort -unique -real [lmap point $found {lindex $point 1}]]
        if {[llength $temperatures] * [llength $vdds] == [llength [lsort -unique $found]]} {
            lappend groups [list $corner $temperatures $vdds]
        } else {
            foreach point $found {
                lappend groups [list $corner [lindex $point 0] [lindex $point 1]]
            }
        }
    }
    return $groups
}

# The benches at corners_ext's points, every group at once, since each run spreads its benches
# over the cores and then waits on its longest; returns the folders.
proc largest_vce::run_extended {benches out} {
    variable runs
    set runs [dict create]
    foreach group [groups $corners_ext::points] {
        lassign $group corner temperatures vdds
        set folder [file join $out $corner\_[join $temperatures _]\_[join $vdds _]]
        file delete -force $folder
        set channel [open |[concat [corners_ext::command $benches $corner $temperatures $vdds $folder] [list 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set runs $channel [dict create folder $folder at "$corner, [join $temperatures ,] C, [join $vdds ,] V" \
            text "" ended 0]
        fileevent $channel readable [list largest_vce::collect $channel]
    }
    while {[running]} {
        vwait largest_vce::runs
    }

    set folders {}
    dict for {channel run} $runs {
        corners_ext::finish [dict get $run text] [dict get $run code] [dict get $run options] [dict get $run at]
        lappend folders [dict get $run folder]
    }
    return $folders
}

proc largest_vce::running {} {
    variable runs
    dict for {channel run} $runs {
        if {![dict get $run ended]} {
            return 1
        }
    }
    return 0
}

# the output of a run so far, and its end
proc largest_vce::collect {channel} {
    variable runs
    dict with runs $channel {
        append text [read $channel]
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message options]
    dict set runs $channel code $code
    dict set runs $channel options $options
    dict set runs $channel ended 1
}

# the figures of the extended runs; a folder without its values is a missing run
proc largest_vce::extended_figures {folders rows} {
    set figures {}
    foreach folder $folders {
        set path [file join $folder spec values.csv]
        if {![file readable $path]} {
            error "largest_vce: the extended run $folder left no spec/values.csv"
        }
        lappend figures {*}[read_figures $path $rows]
    }
    return $figures
}

# the number of npn13G2 in a cell of a netlist, through its subcircuits
proc largest_vce::npn_count {cells cell} {
    if {![dict exists $cells $cell]} {
        error "largest_vce: the netlist holds no subcircuit $cell"
    }
    set count 0
    foreach words [dict get $cells $cell lines] {
        if {[lsearch -exact -nocase $words npn13g2] >= 0} {
            incr count
        } elseif {[string toupper [string index [lindex $words 0] 0]] eq "X" && [dict exists $cells [lindex $words end]]} {
            incr count [npn_count $cells [lindex $words end]]
        }
    }
    return $count
}

# every cell of the library with its extracted netlist's subcircuits and npn13G2 count
proc largest_vce::library {folder} {
    set library [dict create]
    foreach cell [params::library] {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "largest_vce: the extracted netlist $path is missing; run signoff extract"
        }
        set cells [bench::subcircuits [bench::read_file $path "extracted netlist"]]
        dict set library $cell [dict create path $path cells $cells npns [npn_count $cells $cell]]
    }
    return $library
}

# The deck of one ramp, its title first: the cell at the given temperature and input state,
# its level-1 outputs loaded by the load cell or by a driver's line into the termination,
# and the bias cell at full fan-out. Returns
# {lines devices}, every npn13G2 of the cell as {name collector emitter}.
proc largest_vce::ramp_deck {cell entry temperature state} {
    variable ramp_vdd
    variable ramp_ps
    variable ramp_corner
    variable load_cell
    set corner [dict merge $ramp_corner [dict create temp $temperature vdd $ramp_vdd]]
    set includes [list $params::bias_cell $load_cell $cell]
    if {[llength [dict get [fanout::cell $cell] line]]} {
        lappend includes $fanout::termination_cell
    }
    set includes [lsort -unique $includes]

    # the benches' options, without which some of their operating points fail (bench::ngspice)
    set lines [list "$cell power-up ramp to $ramp_vdd V in [format %g $ramp_ps] ps at $temperature C, $state inputs high" \
        {*}[measure::header $corner] ".options reltol=1e-4 rshunt=1e10"]
    foreach name $includes {
        lappend lines ".include [file join [file dirname [dict get $entry path]] $name.spice]"
    }
    lappend lines [format "VCC vcc 0 PWL(0 0 %gp %g)" $ramp_ps $ramp_vdd] "VEE vee 0 0"

    # the bias cell is the fixture's own
    if {$cell eq $params::bias_cell} {
        set instance xbias
        set pins [lmap port [dict get [dict get $entry cells] $cell ports] {string tolower $port}]
    } else {
        set instance xdut
        lassign [ports $cell $state] sources pins loads
        lappend lines {*}$sources "XDUT [join $pins] $cell" {*}$loads
    }
    lappend lines {*}[fanout::fixture [lrange $lines 1 end]]
    fanout::check [lrange $lines 1 end]

    return [list $lines [devices [dict get $entry cells] $cell $instance $pins]]
}

# every npn13G2 of an instance of a cell, through its subcircuits, as {name collector
# emitter} with the deck's node names
proc largest_vce::devices {cells cell instance pins} {
    set devices {}
    foreach leaf [bench::leaves $cells $cell $instance $pins] {
        lassign $leaf leaf_cell leaf_instance leaf_pins
        foreach device [bench::npns $cells $leaf_cell] {
            lassign $device name collector base emitter
            lappend devices [list $leaf_instance.$name [bench::node $cells $leaf_cell $leaf_instance $leaf_pins $collector] \
                [bench::node $cells $leaf_cell $leaf_instance $leaf_pins $emitter]]
        }
    }
    return $devices
}

# The sources of a cell's input pairs, which follow the supply, its pins and the loads of its
# level-1 output pairs. In the state true every true input is high and its complement one
# swing lower, never below VEE; in the state complement the reverse.
proc largest_vce::ports {cell state} {
    variable swing_v
    variable load_cell
    set interface [params::interface $cell]
    set ports [dict get $interface ports]
    set inputs {}
    set sources {}
    foreach pair [dict get $interface pairs] {
        lassign $pair true complement
        if {$state eq "complement"} {
            lassign [list $complement $true] true complement
        }
        lappend inputs $true $complement
        lappend sources "B$true [string tolower $true] 0 V=V(vcc)" \
            "B$complement [string tolower $complement] 0 V=max(V(vcc)-$swing_v,0)"
    }
    set pins {}
    set loads {}
    dict for {port info} $ports {
        set node [string tolower $port]
        lappend pins $node
        set output [expr {[dict get $info direction] eq "output"}]
        set level [expr {[dict exists $info level] ? [dict get $info level] : ""}]
        if {$port in {VCC VEE VBIAS} || $port in $inputs} continue

        # the fixture loads level-2 outputs and a driver's line, and a level-1 pair takes the load
        # cell on its true output
        if {$output && ($level eq "2" || ([dict exists $info load] && [dict get $info load] eq "line"))} continue
        if {$output && $level eq "1" && [dict exists $ports ${port}_N]} {
            lappend loads "XLOAD_$node $node ${node}_n load_$node load_${node}_n vbias vcc vee $load_cell"
            continue
        }
        if {$output && $level eq "1" && [regexp {^(.+)_N$} $port -> true] && [dict exists $ports $true]} continue
        error "largest_vce: $cell's port $port is no supply, input pair or output pair, so the ramp can't drive or load it"
    }
    return [list $sources $pins $loads]
}

# the control block that runs the ramp and prints each device's largest VCE as vce_maxN
proc largest_vce::controls {devices} {
    variable stop_ps
    variable step_ps
    set lines [list ".control" [format "tran 1p %gp 0 %gp" $stop_ps $step_ps]]
    set index 0
    foreach device $devices {
        lassign $device name collector emitter
        incr index
        lappend lines "let vce_max$index = vecmax(v($collector) - v($emitter))" "print vce_max$index"
    }
    lappend lines ".endc"
    return $lines
}

# the largest VCE of a run as {value device}; a device without its value fails
proc largest_vce::ramp_result {log devices} {
    set values [bench::values $log]
    set worst ""
    set index 0
    foreach device $devices {
        incr index
        if {![dict exists $values vce_max$index]} {
            error "largest_vce: ngspice printed no largest VCE for [lindex $device 0]"
        }
        set value [dict get $values vce_max$index]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value [lindex $device 0]]
        }
    }
    if {$worst eq ""} {
        error "largest_vce: the ramp has no npn13G2"
    }
    return $worst
}

# Every deck of jobs, key -> {folder name lines devices}, over the cores through the pool;
# returns key -> {value device}.
proc largest_vce::simulate {jobs} {
    set pool_jobs [dict create]
    dict for {key job} $jobs {
        lassign $job folder name lines devices
        pool::prepare $folder $name [concat $lines [controls $devices]]
        dict set pool_jobs $key [list $folder $name]
    }
    pool::run $pool_jobs
    set results [dict create]
    dict for {key job} $jobs {
        lassign $job folder name lines devices
        dict set results $key [ramp_result [pool::check_log [file join $folder $name.log]] $devices]
    }
    return $results
}

# every ramp of every cell that holds an npn13G2, each as {cell value temp state device}
proc largest_vce::ramp_figures {library out} {
    variable ramp_temperatures
    variable states
    set jobs [dict create]
    dict for {cell entry} $library {
        if {![dict get $entry npns]} continue
        set cell_states [expr {[llength [dict get [params::interface $cell] pairs]] ? $states : {none}}]
        foreach temperature $ramp_temperatures {
            foreach state $cell_states {
                set folder [file join $out $cell\_$temperature\_$state]
                lassign [ramp_deck $cell $entry $temperature $state] lines devices
                dict set jobs [list $cell $temperature $state] [list $folder ramp $lines $devices]
            }
        }
    }
    set figures {}
    dict for {key result} [simulate $jobs] {
        lassign $key cell temperature state
        lassign $result value device
        lappend figures [dict create cell $cell value $value temp $temperature state $state device $device]
    }
    return $figures
}

# the figure of largest value, the first of equals
proc largest_vce::largest {figures} {
    set worst ""
    foreach figure $figures {
        if {$worst eq "" || [dict get $figure value] > [dict get $worst value]} {
            set worst $figure
        }
    }
    return $worst
}

proc largest_vce::select {figures cell} {
    return [lmap figure $figures {
        if {[dict get $figure cell] ne $cell} continue
        set figure
    }]
}

# Each cell's rows, as {cell npns signoff extended ramp}, the last three its largest figures.
# A cell with an npn13G2 needs the sign-off's figures at every corner and temperature of the
# datasheet for each supply it names, one figure at every point of corners_ext and one of each
# ramp; a cell without one may have none.
proc largest_vce::gather {npns signoff extended ramps} {
    variable ramp_temperatures
    set table {}
    dict for {cell count} $npns {
        set own [list [select $signoff $cell] [select $extended $cell] [select $ramps $cell]]
        if {!$count} {
            if {[llength [concat {*}$own]]} {
                error "largest_vce: $cell holds no npn13G2, and yet a run gives it a largest VCE"
            }
            lappend table [list $cell 0 {} {} {}]
            continue
        }
        lassign $own from_signoff from_extended from_ramps
        set points [lmap figure $from_signoff {list [dict get $figure corner] [dict get $figure temp] [dict get $figure vdd]}]
        if {![llength $points]} {
            error "largest_vce: the sign-off's values give $cell no largest VCE"
        }
        foreach vdd [lsort -unique [lmap point $points {lindex $point 2}]] {
            foreach corner $datasheet::corners {
                foreach temperature $datasheet::temperatures {
                    if {[list $corner $temperature $vdd] ni $points} {
                        error "largest_vce: the sign-off's values give $cell no largest VCE at $corner, $temperature C and $vdd V"
                    }
                }
            }
        }
        set points [lmap figure $from_extended {list [dict get $figure corner] [dict get $figure temp] [dict get $figure vdd]}]
        foreach {corner temperature vdd} $corners_ext::points {
            if {[list $corner [format %g $temperature] [format %g $vdd]] ni $points} {
                error "largest_vce: the extended runs give $cell no largest VCE at $corner, $temperature C and $vdd V"
            }
        }
        foreach temperature $ramp_temperatures {
            if {$temperature ni [lmap figure $from_ramps {dict get $figure temp}]} {
                error "largest_vce: no ramp of $cell at $temperature C"
            }
        }
        lappend table [list $cell $count [largest $from_signoff] [largest $from_extended] [largest $from_ramps]]
    }
    return $table
}

# what a figure means against the budget and the stretch
proc largest_vce::judge {value} {
    variable budget_v
    variable stretch_v
    if {$value > $budget_v} {
        return "over $budget_v V"
    }
    if {$value > $stretch_v} {
        return "over the $stretch_v V stretch"
    }
    return "within $stretch_v V"
}

# every figure over the budget, as sentences
proc largest_vce::misses {table} {
    variable budget_v
    set misses {}
    foreach row $table {
        lassign $row cell count signoff extended ramp
        foreach figure [list $signoff $extended $ramp] what {"DC" "DC" "ramp"} {
            if {$figure ne "" && [dict get $figure value] > $budget_v} {
                lappend misses "$cell's $what VCE of [format %.4f [dict get $figure value]] V at [place $figure] is over $budget_v V"
            }
        }
    }
    return $misses
}

proc largest_vce::place {figure} {
    if {[dict exists $figure state]} {
        return "[dict get $figure temp] C with [dict get $figure state] inputs high"
    }
    return "[dict get $figure corner], [dict get $figure temp] C and [dict get $figure vdd] V"
}

# words joined as a list in a sentence: a, b and c
proc largest_vce::enumerate {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# a paragraph's lines of at most 90 characters
proc largest_vce::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 90} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line ""
    return $lines
}

# groups {corner temperatures vdds} in words, each group's own list ending in and
proc largest_vce::points {groups} {
    set phrases [lmap group $groups {
        lassign $group corner temperatures vdds
        string cat "$corner at " [enumerate $temperatures] " C with " [enumerate [lmap vdd $vdds {format %g $vdd}]] " V"
    }]
    if {[llength $phrases] < 2} {
        return [join $phrases]
    }
    return "[join [lrange $phrases 0 end-1] {, }], and [lindex $phrases end]"
}

# the sign-off's figures as groups {corner temperatures vdds}, in the order of their corners
proc largest_vce::signoff_groups {figures} {
    set temperatures [dict create]
    set vdds [dict create]
    foreach figure $figures {
        dict lappend temperatures [dict get $figure corner] [dict get $figure temp]
        dict lappend vdds [dict get $figure corner] [dict get $figure vdd]
    }
    return [lmap corner [dict keys $temperatures] {
        list $corner [lsort -unique -real [dict get $temperatures $corner]] [lsort -unique -real [dict get $vdds $corner]]
    }]
}

proc largest_vce::write {path table signoff_run signoff run benches} {
    variable budget_v
    variable stretch_v
    variable ramp_vdd
    variable ramp_ps
    variable stop_ps
    variable step_ps
    variable ramp_temperatures
    variable load_cell
    variable swing_v
    variable ramp_corner
    set rows {}
    set dc_figures {}
    set ramp_figures {}
    foreach row $table {
        lassign $row cell count signoff_figure extended_figure ramp
        if {!$count} {
            lappend rows [list $cell 0 "no npn13G2" - - - - - - - -]
            continue
        }
        set dc [largest [list $signoff_figure $extended_figure]]
        lappend dc_figures $dc
        lappend ramp_figures $ramp
        lappend rows [list $cell $count [format %.4f [dict get $dc value]] [dict get $dc corner] [dict get $dc temp] \
            [dict get $dc vdd] [format %.4f [dict get $ramp value]] [dict get $ramp temp] [dict get $ramp state] \
            [dict get $ramp device] [judge [expr {max([dict get $dc value], [dict get $ramp value])}]]]
    }
    set header {{Cell npn13G2 "DC VCE" Corner Temp Vdd "Ramp VCE" Temp Inputs Device Result} {{} {} V {} C V V C high {} {}}}
    set lines [list ".. generated by report/largest_vce.tcl" "" "Largest VCE" "===========" ""]
    lappend lines {*}[wrap "The DC figures come from two sources. The spec values of $signoff_run give
        them for [points [signoff_groups $signoff]]. Beyond those corners, $run ran the benches\
        [enumerate $benches] through ``signoff sim`` at the points of ``make corners-ext``, which\
        are [points [groups $corners_ext::points]]. Each figure is the largest VCE of any npn13G2 of the\
        cell over every input state of its bench, and the table gives the largest of them with its\
        corner, temperature and supply."]
    lappend lines {*}[wrap "The ramp figures come from $run too. VCC rises from 0 V to $ramp_vdd V in\
        [format %g $ramp_ps] ps and holds to [format %g [expr {$stop_ps / 1000.0}]] ns, in steps of at most\
        [format %g $step_ps] ps, at [enumerate $ramp_temperatures] C with the [dict get $ramp_corner process] models,\
        cornerHBT [dict get $ramp_corner hbt], cornerRES [dict get $ramp_corner res] and cornerCAP\
        [dict get $ramp_corner cap]. Each cell runs on its extracted netlist with the bias cell at full fan-out and\
        each level-1 output pair loaded by a $load_cell. Its inputs follow the supply, with every true\
        input at VCC and its complement $swing_v V lower, and in a second run the reverse. The figure is\
        the largest VCE of any npn13G2 of the cell at any time of either run, and the table names the\
        run and the device. The tails heat with a time constant of some 5 ns, so where a tail's VCE\
        is the largest, it is still rising at the ramp's end, a few mV below the operating point at\
        the same temperature."]
    lappend lines {*}[wrap "Every figure is judged against the specification's budget of $budget_v V,\
        and a figure over the stretch row's $stretch_v V is named so."]
    lappend lines {*}[datasheet::table $header $rows] ""
    if {[llength $dc_figures]} {
        set dc [largest $dc_figures]
        set ramp [largest $ramp_figures]
        set within [largest $signoff]
        lappend lines {*}[wrap "The largest DC VCE of the library is [format %.4f [dict get $dc value]] V,\
            of [dict get $dc cell] at [place $dc]. Within the specification's corners it is\
            [format %.4f [dict get $within value]] V, of [dict get $within cell] at [place $within]. The\
            largest ramp VCE is [format %.4f [dict get $ramp value]] V, of [dict get $ramp cell] on\
            [dict get $ramp device] at [place $ramp]."]
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# the whole table; returns the figures over the budget
proc largest_vce::main {values record path run} {
    variable root
    set out [file join $root build largest_vce]

    # the sign-off's figures and the netlists
    set rows [rows]
    lassign [signoff_figures $values $record $rows] signoff_run signoff
    set library [library [file join $root build extracted]]

    # the extended corners
    set benches [benches $rows]
    set extended [extended_figures [run_extended $benches [file join $out extended]] $rows]

    # the ramps
    set ramps [ramp_figures $library [file join $out ramp]]

    # the table
    set npns [dict map {cell entry} $library {dict get $entry npns}]
    set table [gather $npns $signoff $extended $ramps]
    file mkdir [file dirname $path]
    write $path $table $signoff_run $signoff $run $benches
    return [misses $table]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh report/largest_vce.tcl VALUES RECORD OUT_RST RUN"
        exit 2
    }
    if {[catch {largest_vce::main {*}$argv} misses]} {
        puts stderr $misses
        exit 1
    }
    if {[llength $misses]} {
        puts stderr "largest_vce: [join $misses {; }]"
        exit 1
    }
    puts "largest_vce: wrote [lindex $argv 2]; no VCE over $largest_vce::budget_v V"
}
