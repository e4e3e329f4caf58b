#!/usr/bin/env tclsh
# tclsh report/resistor_study.tcl OUT_RST RUN

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen rules.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen params.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen template.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] gen hot.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] bench lib.tcl]

namespace eval resistors {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable types {rhigh rppd rsil}

    # sheet resistance stated for the library, in ohm per square
    variable stated {rhigh 1350 rppd 300 rsil 7}

    # the PCell table's key of the Rspec parameter that each PCell shows; its CbResCalc
    # computes R as template::resistance does, with the G2 sheet resistance
    variable shown_keys {rhigh rhigh_rspec rppd rppdG2_rspec rsil rsilG2_rspec}

    # largest difference from the target, in percent
    variable tolerance 1.0

    # volts across each simulated device
    variable probe_v 0.01
}

proc resistors::models_folder {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# type -> {typ ohm/sq, bcs ohm/sq, wcs ohm/sq, width offset um, end resistance ohm m}. The
# model widens by the subcircuit's weff and again by the model card's xw, so the offset adds
# both; xw is in um where weff is in metres.
proc resistors::model {folder} {
    variable types
    set corners [bench::read_file [file join $folder cornerRES.lib] "resistor corner file"]
    set sheets [dict create]
    set section ""
    foreach line [split $corners \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> name]} {
            set section $name
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set section ""
        } elseif {$section in {res_typ res_bcs res_wcs}
                && [regexp {^\s*\.param\s+rsh_(\w+)\s*=\s*(\S+)\s*$} $line -> type value]} {
            if {![string is double -strict $value]} {
                error "resistors: cornerRES.lib gives rsh_$type in $section as '$value'"
            }
            dict set sheets $type $section $value
        }
    }

    set bodies [bench::read_file [file join $folder resistors_mod.lib] "resistor model file"]
    set model [dict create]
    foreach type $types {
        set start [string first ".subckt $type " [string tolower $bodies]]
        set end [string first ".ends" [string tolower $bodies] $start]
        if {$start < 0 || $end < 0} {
            error "resistors: resistors_mod.lib has no subcircuit $type"
        }
        set body [string range $bodies $start $end]
        if {![regexp {\+weff=w([-+][0-9.eE+-]+)\s} $body -> offset]
                || ![regexp {\+xw=([-+]?[0-9.eE+-]+)\s} $body -> card]
                || ![regexp {\+rzspec=([0-9.eE+-]+)\s} $body -> ends]
                || ![string is double -strict $offset] || ![string is double -strict $card]
                || ![string is double -strict $ends]} {
            error "resistors: the $type subcircuit of resistors_mod.lib gives no weff, xw or rzspec that can be read"
        }
        set entry [list offset [expr {$offset * 1e6 + $card}] ends $ends]
        foreach section {res_typ res_bcs res_wcs} {
            if {![dict exists $sheets $type $section]} {
                error "resistors: cornerRES.lib gives no rsh_$type in $section"
            }
            lappend entry $section [dict get $sheets $type $section]
        }
        dict set model $type $entry
    }
    return $model
}

# type -> {shown ohm/sq, sheet ohm/sq} of the PCells, from the PCell table that rules::load_kit read
proc resistors::pcell {} {
    variable shown_keys
    set table [dict create]
    dict for {type key} $shown_keys {
        dict set table $type [list shown [rules::kit_stated $key] sheet [rules::kit_stated ${type}G2_rspec]]
    }
    return $table
}

# sheet resistance times squares of the effective width, plus the end resistance of both heads
proc resistors::hand {entry sheet w l} {
    set effective [expr {$w + [dict get $entry offset]}]
    return [expr {$sheet * $l / $effective + 2.0 * [dict get $entry ends] / ($w * 1e-6)}]
}

proc resistors::um {text what} {
    if {[regexp {^([0-9.]+)u$} $text -> number] && [string is double -strict $number]} {
        return $number
    }
    if {[regexp {^([0-9.]+)e-6$} $text -> number] && [string is double -strict $number]} {
        return $number
    }
    error "resistors: $what is '$text', not a length in um"
}

# resistors of the xschem netlist: {instance type {net net}}
proc resistors::schematic {text cell} {
    variable types
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^R} $line] || ![regexp {\$\[(\w+)\]} $line -> type] || $type ni $types} continue
        if {![regexp {^RR(\S+)\s+(\S+)\s+(\S+)\s} $line -> instance one two]} {
            error "resistors: $cell: the schematic line '$line' can't be read"
        }
        lappend found [list $instance $type [list $one $two]]
    }
    return $found
}

# resistors of the extracted netlist: {name type {net net} words}
proc resistors::extracted {text cell} {
    variable types
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 5 || [string index [lindex $words 0] 0] ni {X x}} continue
        set type [lindex $words 4]
        if {$type ni $types} continue
        set sizes [lrange $words 5 end]
        if {![regexp {(?:^| )l=(\S+)} $sizes -> l] || ![regexp {(?:^| )w=(\S+)} $sizes -> w]} {
            error "resistors: $cell: the extracted line '$line' gives no length or width"
        }
        um $l "[lindex $words 0] l"
        um $w "[lindex $words 0] w"
        lappend found [list [lindex $words 0] $type [lrange $words 1 2] $sizes]
    }
    return $found
}

# the extracted device of each schematic resistor, matched by type and nets; a schematic
# net that the extraction does not name matches any net that the schematic does not name,
# the same one for every resistor on it, so that a chain of segments resolves from its named end
proc resistors::match {cell drawn devices} {
    set schematic_nets {}
    foreach resistor $drawn {
        lappend schematic_nets {*}[lindex $resistor 2]
    }
    set extracted_nets {}
    foreach device $devices {
        lappend extracted_nets {*}[lindex $device 2]
    }
    set used {}
    set pairs {}
    set mapped [dict create]
    set left $drawn
    while {[llength $left]} {
        set progress 0
        set waiting {}
        foreach resistor $left {
            lassign $resistor instance type wanted
            set candidates {}
            foreach device $devices {
                lassign $device name kind nets
                if {$kind ne $type || $name in $used} continue
                set order [nets_match $wanted $nets $schematic_nets $extracted_nets $mapped]
                if {[llength $order]} {
                    lappend candidates [list $device $order]
                }
            }
            if {[llength $candidates] == 0} {
                error "resistors: $cell: no extracted device for $instance ($type between [join $wanted { and }])"
            }
            if {[llength $candidates] > 1} {
                lappend waiting $resistor [lmap candidate $candidates {lindex $candidate 0 0}]
                continue
            }
            lassign [lindex $candidates 0] device order
            foreach want $wanted have $order {
                if {[lsearch -exact -nocase $extracted_nets $want] < 0} {
                    dict set mapped $want $have
                }
            }
            lappend used [lindex $device 0]
            lappend pairs $instance $device
            set progress 1
        }
        # Resistors that share one set of candidates as large as their number are
        # interchangeable, such as the emitter resistors of a split tail, whose emitter nets
        # the extraction does not name; the first of them takes the first candidate.
        if {!$progress} {
            lassign $waiting resistor names
            set alike [llength [lsearch -all -exact [dict values $waiting] $names]]
            if {$alike != [llength $names]} {
                error "resistors: $cell: [lindex $resistor 0] matches [llength $names] extracted devices: [join $names {, }]"
            }
            set device [lsearch -inline -exact -index 0 $devices [lindex $names 0]]
            set order [nets_match [lindex $resistor 2] [lindex $device 2] $schematic_nets $extracted_nets $mapped]
            foreach want [lindex $resistor 2] have $order {
                if {[lsearch -exact -nocase $extracted_nets $want] < 0} {
                    dict set mapped $want $have
                }
            }
            lappend used [lindex $device 0]
            lappend pairs [lindex $resistor 0] $device
        }
        set left [dict keys $waiting]
        if {!$progress} {
            set left [lrange $left 1 end]
        }
    }
    return $pairs
}

# the order of the extracted nets that matches the wanted ones, or nothing
proc resistors::nets_match {wanted found schematic_nets extracted_nets {mapped {}}} {
    foreach order [list $found [lreverse $found]] {
        set ok 1
        foreach want $wanted have $order {
            if {[lsearch -exact -nocase $extracted_nets $want] >= 0} {
                set ok [expr {$ok && [string equal -nocase $want $have]}]
            } elseif {[dict exists $mapped $want]} {
                set ok [expr {$ok && [string equal [dict get $mapped $want] $have]}]
            } else {
                set ok [expr {$ok && [lsearch -exact -nocase $schematic_nets $have] < 0}]
            }
        }
        if {$ok} {
            return $order
        }
    }
    return {}
}

# ohm of each extracted device at the typical corner and 27 C, one ngspice run
proc resistors::simulate {folder cell devices} {
    variable probe_v
    set lines [list "$cell resistors, extracted, each alone at $probe_v V" \
        ".lib [file join [models_folder] cornerRES.lib] res_typ" ".temp 27"]
    set index 0
    foreach device $devices {
        incr index
        lappend lines "V$index end$index 0 $probe_v" \
            "X$index end$index 0 0 [lindex $device 1] [lindex $device 3]"
    }
    lappend lines ".control" "op"
    set index 0
    foreach device $devices {
        incr index
        lappend lines "let ohm$index = $probe_v / (-i(V$index))" "print ohm$index"
    }
    lappend lines ".endc"
    set values [bench::values [bench::ngspice $folder $cell $lines]]
    set ohms [dict create]
    set index 0
    foreach device $devices {
        incr index
        if {![dict exists $values ohm$index]} {
            error "resistors: $cell: ngspice gave no value for [lindex $device 0]"
        }
        dict set ohms [lindex $device 0] [dict get $values ohm$index]
    }
    return $ohms
}

proc resistors::deviation {value target} {
    return [expr {($value - $target) / $target * 100.0}]
}

# miss where the model's value or the simulated one lies beyond the tolerance of the target
proc resistors::verdict {hand simulated target} {
    variable tolerance
    foreach value [list $hand $simulated] {
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            error "resistors: '$value' is not a resistance"
        }
        if {abs([deviation $value $target]) > $tolerance} {
            return miss
        }
    }
    return met
}

# rows of one cell: every resistor of its parameter set, series segments summed
proc resistors::study_cell {cell model pcell folder {extracted_path ""}} {
    variable root
    variable types
    variable stated
    if {$extracted_path eq ""} {
        set extracted_path [file join $root build extracted $cell.spice]
    }
    set set [params::read [params::path $cell] $cell]
    set drawn [schematic [bench::read_file [file join $root build netlist $cell.spice] "schematic netlist"] $cell]
    set devices [extracted [bench::read_file $extracted_path "extracted netlist"] $cell]
    set pairs [match $cell $drawn $devices]
    set ohms [simulate $folder $cell [dict values $pairs]]

    set rows {}
    foreach key [lsort [dict keys $set]] {
        set values [dict get $set $key]
        if {[catch {dict exists $values type}] || ![dict exists $values type] || [dict get $values type] ni $types} continue
        set type [dict get $values type]
        set w [dict get $values w]
        set l [dict get $values l]
        set segments [expr {[dict exists $values segments] ? [dict get $values segments] : 1}]
        set groups [segments $cell $key $segments [lmap resistor $drawn {lindex $resistor 0}]]
        set entry [dict get $model $type]
        foreach group [dict values $groups] {
            set simulated 0.0
            foreach instance $group {
                set simulated [expr {$simulated + [dict get $ohms [lindex [dict get $pairs $instance] 0]]}]
            }
            set count [llength $group]
            set target [dict get $values ohm]
            set hand [expr {$count * [hand $entry [dict get $entry res_typ] $w $l]}]
            set at_pcell [expr {$count * [template::resistance [list type $type w $w l $l]]}]
            set at_stated [expr {$count * [hand $entry [dict get $stated $type] $w $l]}]
            lappend rows [dict create cell $cell resistor [join $group " + "] type $type \
                size [format "%s x %s um%s" $w $l [expr {$count > 1 ? " each" : ""}]] target $target hand $hand simulated $simulated \
                pcell $at_pcell stated $at_stated verdict [verdict $hand $simulated $target]]
        }
    }
    return $rows
}

# instances of a parameter-set resistor grouped by the resistor they form: KEY1_1 and KEY1_2
# are the segments of KEY1, and where the names carry no segment number, all of a segmented
# key's instances form one resistor
proc resistors::segments {cell key segments instances} {
    set groups [dict create]
    foreach instance $instances {
        if {[regexp "^(${key}\\d+)_\\d+\$" $instance -> whole]} {
            dict lappend groups $whole $instance
        } elseif {[regexp "^${key}\\d*\$" $instance]} {
            dict lappend groups [expr {$segments > 1 ? $key : $instance}] $instance
        }
    }
    if {![dict size $groups]} {
        error "resistors: $cell: the schematic has no instance of $key"
    }
    dict for {name group} $groups {
        if {[llength $group] != $segments} {
            error "resistors: $cell: $key has $segments segments and the schematic [llength $group] in $name"
        }
    }
    return $groups
}

# every resistor's current density at the hot point against its type's budget at 125 C, from
# the hot-point table of the cell; a resistor past its budget is a miss
proc resistors::density_cell {cell set table} {
    set rows {}
    foreach key [lsort [dict keys $set]] {
        set values [dict get $set $key]
        if {[catch {dict exists $values type}] || ![dict exists $values type]} continue
        set type [dict get $values type]
        set w [dict get $values w]
        set budget [template::budget $type]
        set instances [lsort [lmap entry [dict keys $table] {
            if {[lindex $entry 1] ne "P"} continue
            lindex $entry 0
        }]]
        set segments [expr {[dict exists $values segments] ? [dict get $values segments] : 1}]
        dict for {name group} [segments $cell $key $segments $instances] {
            set current 0.0
            foreach instance $group {
                set value [dict get $table "$instance P"]
                if {![string is double -strict $value] || $value < 0 || $value != $value} {
                    error "resistors: $cell: the hot current of $name is '$value'"
                }
                set current [expr {max($current, $value)}]
            }
            set density [expr {$current / $w}]
            lappend rows [dict create cell $cell resistor $name type $type w $w current $current \
                density $density budget $budget verdict [expr {$density > $budget ? "miss" : "met"}]]
        }
    }
    return $rows
}

# the resistor whose PCell value lies furthest from its simulated one
proc resistors::pcell_sentence {rows} {
    set worst {}
    foreach row $rows {
        set difference [deviation [dict get $row pcell] [dict get $row simulated]]
        if {![llength $worst] || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference [dict get $row cell] [dict get $row resistor] [dict get $row type] [dict get $row size]]
        }
    }
    lassign $worst difference cell resistor type size
    return "The PCell value lies furthest from the simulated one for $resistor of $cell, the\
$size $type, at [format %+.2f $difference] %."
}

proc resistors::write {out run rows model pcell densities} {
    variable types
    variable stated
    variable tolerance
    set text [list ".. generated by report/resistor_study.tcl" "" "Resistor study" "==============" "" \
        "The study computes every resistor of every cell in three ways and compares each with\
the target of the cell's parameter set. The model value is the typical sheet resistance of\
the kit's ngspice models times the squares of the model's effective width, plus the model's\
end resistance at both heads. The simulated value is that of the device that Magic extracts\
from the layout, simulated alone in ngspice at the typical corner and 27 C. A resistor whose\
model or simulated value lies more than $tolerance % from its target is a miss." "" \
        "These figures come from $run." "" \
        "Sheet resistance" "----------------" "" \
        "The library's stated sheet resistances differ from the kit's. The models give the typical\
value and the best and worst cases of the resistor corners. Each KLayout PCell shows an Rspec\
parameter and computes its R with the sheet resistance of the last column." ""]
    set table {}
    foreach type $types {
        set entry [dict get $model $type]
        lappend table [list $type [dict get $stated $type] [dict get $entry res_typ] \
            [dict get $entry res_bcs] [dict get $entry res_wcs] [dict get $pcell $type shown] \
            [dict get $pcell $type sheet]]
    }
    lappend text {*}[datasheet::table {{Type Stated "Model typ" "Model bcs" "Model wcs" "PCell shown" "PCell R"}
        {"" ohm/sq ohm/sq ohm/sq ohm/sq ohm/sq ohm/sq}} $table] ""
    foreach type $types {
        set shown [dict get $pcell $type shown]
        set sheet [dict get $pcell $type sheet]
        if {$shown != $sheet} {
            lappend text "The $type PCell shows $shown ohm/sq and computes with $sheet ohm/sq." ""
        }
    }

    lappend text "Resistors" "---------" "" \
        "Segments in series are one resistor. The last two value columns are for comparison only.\
The PCell column is the value that the PCells' CbResCalc computes for a straight resistor, and the last is the model\
value with the sheet resistance stated for the library." "" \
        "The model widens a resistor twice, by the subcircuit's effective width and again by the\
model card's xw, where the PCells widen it once. The model value here follows the model, so\
it agrees with the simulated one. [pcell_sentence $rows]" ""
    set table {}
    set misses {}
    foreach row $rows {
        dict with row {
            lappend table [list $cell $resistor $type $size [format %.1f $target] \
                [format %.1f $hand] [format %+.2f [deviation $hand $target]] \
                [format %.1f $simulated] [format %+.2f [deviation $simulated $target]] \
                [format %.1f $pcell] [format %.1f $stated] $verdict]
            if {$verdict eq "miss"} {
                lappend misses "$cell $resistor"
            }
        }
    }
    lappend text {*}[datasheet::table {{Cell Resistor Type "Drawn size" Target Model Diff Simulated Diff "At PCell" "At stated" Verdict}
        {"" "" "" "" ohm ohm % ohm % ohm ohm ""}} $table] ""
    if {[llength $misses]} {
        lappend text "The misses are [join $misses {, }]." ""
    } else {
        lappend text "Every resistor lies within $tolerance % of its target." ""
    }

    lappend text "Current density at the hot point" "--------------------------------" "" \
        "Each resistor's current comes from an ngspice operating point of the cell's parameter\
set at the hot point, [hot::describe], with the bias cell's reference, in every state of the\
inputs, and the largest is taken. The density is that current over the drawn width, against\
the budget of the resistor type at 125 C." ""
    set table {}
    set over {}
    foreach row $densities {
        dict with row {
            lappend table [list $cell $resistor $type [format %.2f $w] [format %.3f $current] \
                [format %.3f $density] [format %.2f $budget] $verdict]
            if {$verdict eq "miss"} {
                lappend over "$cell $resistor"
            }
        }
    }
    lappend text {*}[datasheet::table {{Cell Resistor Type Width Current Density Budget Verdict}
        {"" "" "" um mA mA/um mA/um ""}} $table] ""
    set worst [lindex [lsort -decreasing -command resistors::by_share $densities] 0]
    lappend text "The largest share of its budget is that of [dict get $worst resistor] of\
[dict get $worst cell], [format %.3f [dict get $worst density]] mA/um against\
[format %.2f [dict get $worst budget]] mA/um." ""
    if {[llength $over]} {
        lappend text "Past the budget: [join $over {, }]." ""
    }
    lappend misses {*}$over
    set handle [open $out w]
    puts $handle [join $text \n]
    close $handle
    return $misses
}

proc resistors::by_share {a b} {
    set first [expr {[dict get $a density] / [dict get $a budget]}]
    set second [expr {[dict get $b density] / [dict get $b budget]}]
    return [expr {$first < $second ? -1 : ($first > $second ? 1 : 0)}]
}

proc resistors::run {out run} {
    variable root
    set model [model [models_folder]]
    rules::load_kit
    set pcell [pcell]
    set folder [file join $root build resistor_study]
    file delete -force $folder
    set rows {}
    set densities {}
    set bias [dict get [params::interface $params::bias_cell] set]
    foreach cell [params::drawn] {
        lappend rows {*}[study_cell $cell $model $pcell $folder]
        set set [dict get [params::interface $cell] set]
        set table [hot::simulate [file join $folder hot $cell] $cell $set $bias]
        lappend densities {*}[density_cell $cell $set $table]
    }
    return [write $out $run $rows $model $pcell $densities]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh report/resistor_study.tcl OUT_RST RUN"
        exit 2
    }
    if {[catch {resistors::run {*}$argv} misses]} {
        puts stderr $misses
        exit 1
    }
    if {[llength $misses]} {
        puts stderr "resistors: misses: [join $misses {, }]"
        exit 1
    }
}
