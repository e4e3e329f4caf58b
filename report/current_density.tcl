#!/usr/bin/env tclsh
# tclsh report/current_density.tcl OUT_RST RUN

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root report datasheet.tcl]
foreach file {rules template devices hot} {
    source [file join $root gen $file.tcl]
}
source [file join $root block rails.tcl]

namespace eval density {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # electromigration budgets at 125 C, half the process specification's 105 C figures, in mA
    # a cut or mA for each um of width (Architecture, section Budgets)
    variable budgets {
        cont 0.15 via 0.2 topvia1 0.7 topvia2 5.0
        metal1 0.5 metal2 1.0 metal3 1.0 metal4 1.0 metal5 1.0 topmetal1 7.5 topmetal2 8.0
        rppd 0.6 rhigh 0.3
    }
    variable layer_names {
        cont Cont via {Via1 to Via4} topvia1 TopVia1 topvia2 TopVia2
        metal1 Metal1 metal2 {Metal2 to Metal5} metal3 {Metal2 to Metal5} metal4 {Metal2 to Metal5}
        metal5 {Metal2 to Metal5} topmetal1 TopMetal1 topmetal2 TopMetal2
    }
    variable supplies {VCC VEE}
    variable worst_count 10
}

proc density::budget {layer} {
    variable budgets
    if {![dict exists $budgets $layer]} {
        error "density: no budget for $layer"
    }
    return [dict get $budgets $layer]
}

proc density::read_file {path what} {
    if {![file readable $path]} {
        error "density: the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc density::number {value} {
    return [expr {[string is double -strict $value] && $value == $value}]
}

# the conductor table that the generator writes beside the stacks: conductors as
# {what metal terminals}, stacks as {net x x0 x1 cuts top terminals}, taps as {net x0 x1 terminals}
proc density::read_table {path} {
    set text [read_file $path "conductor table"]
    set table [dict create conductors {} stacks {} taps {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {set kind [lindex $line 0]}] || ![table_line $line]} {
            error "density: line $number of $path reads '$line'"
        }
        dict lappend table ${kind}s [lrange $line 1 end]
    }
    return $table
}

proc density::table_line {line} {
    variable budgets
    variable supplies
    set kind [lindex $line 0]
    set terminals [lindex $line end]
    if {[catch {llength $terminals}] || [llength $terminals] % 2} {
        return 0
    }
    switch -- $kind {
        conductor {
            if {[llength $line] != 4 || [catch {llength [lindex $line 2]}]} {
                return 0
            }
            set metal [lindex $line 2]
            if {![llength $metal] || [llength $metal] % 2} {
                return 0
            }
            foreach {layer amount} $metal {
                if {![dict exists $budgets $layer] || ![number $amount] || $amount <= 0} {
                    return 0
                }
            }
            return 1
        }
        stack {
            lassign $line - net x x0 x1 cuts top
            return [expr {[llength $line] == 8 && $net in $supplies
                && [number $x] && [number $x0] && [number $x1] && $x0 < $x1
                && [string is integer -strict $cuts] && $cuts > 0 && [string is integer -strict $top] && $top > 0}]
        }
        tap {
            lassign $line - net x0 x1
            return [expr {[llength $line] == 5 && $net in $supplies && [number $x0] && [number $x1] && $x0 < $x1}]
        }
    }
    return 0
}

# a length such as 3.2u or 3.2e-6 in um
proc density::um {text what} {
    if {[regexp {^([0-9.]+)u$} $text -> value] && [number $value]} {
        return $value
    }
    if {[regexp {^([0-9.]+)e-6$} $text -> value] && [number $value]} {
        return $value
    }
    error "density: $what is '$text', not a length in um"
}

# The extracted subcircuit of a cell: its ports, its devices as {name model nodes values}
# and its other elements as {letter name nodes value}. A line that is none of these fails.
proc density::extracted {path cell} {
    set text [read_file $path "extracted netlist"]
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set devices {}
    set others {}
    set inside 0
    set ended 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index $line 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $cell && $ports eq ""} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            set ended 1
            continue
        }
        if {!$inside || ![element $line $words devices others]} {
            error "density: $cell: the extracted line '$line' can't be read"
        }
    }
    if {!$ended} {
        error "density: $path holds no complete subcircuit $cell"
    }
    return [dict create ports $ports devices $devices others $others]
}

proc density::element {line words devices_name others_name} {
    upvar 1 $devices_name devices $others_name others
    set name [lindex $words 0]
    switch -- [string toupper [string index $name 0]] {
        X {
            set model [string tolower [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]]
            set values [dict create]
            foreach word [lsearch -all -inline -glob $words *=*] {
                lassign [split $word =] key value
                dict set values [string tolower $key] $value
            }
            if {$model eq "npn13g2" && [llength $words] == 7 && [dict exists $values nx]
                    && [string is integer -strict [dict get $values nx]] && [dict get $values nx] > 0} {
                lappend devices [list $name npn13G2 [lrange $words 1 4] [dict create Nx [dict get $values nx]]]
                return 1
            }
            if {$model in $params::resistor_types && [llength $words] >= 7 && [lindex $words 4] eq $model} {
                if {![dict exists $values w] || ![dict exists $values l]} {
                    return 0
                }
                set w [um [dict get $values w] "$name w"]
                set l [um [dict get $values l] "$name l"]
                lappend devices [list $name $model [lrange $words 1 3] [dict create w $w l $l] [lrange $words 5 end]]
                return 1
            }
            return 0
        }
        C - R {
            if {[llength $words] != 4 || ![number [lindex $words 3]]} {
                return 0
            }
            lappend others [list [string toupper [string index $name 0]] $name [lrange $words 1 2] [lindex $words 3]]
            return 1
        }
    }
    return 0
}

# The devices of a cell as the topology's netlists name them, leaves expanded, as {path kind
# values nets}. A leaf's instance goes in front of its devices' names, its ports take the
# parent's nets, and its own nets take the names that the extraction gives them.
proc density::schematic {cell {path ""} {nets {}}} {
    set interface [params::interface $cell]
    set topology [dict get $interface topology]
    set set [dict get $interface set]
    set ports [dict keys [dict get $interface ports]]
    set flat {}
    if {[dict exists $interface leaves]} {
        foreach entry [topology::${topology}::netlist $set] {
            lassign $entry instance leaf pins
            set leaf_nets [dict create]
            dict for {pin net} $pins {
                dict set leaf_nets $pin [flat_net $net $path $ports $nets]
            }
            lappend flat {*}[schematic $leaf [concat $path $instance] $leaf_nets]
        }
        return $flat
    }
    set wiring [dict create {*}[join [topology::${topology}::netlist $set]]]
    foreach device [topology::${topology}::devices $set] {
        lassign $device instance kind values
        set terminals [dict create]
        dict for {terminal net} [dict get $wiring $instance] {
            if {$terminal eq "S"} continue
            dict set terminals $terminal [flat_net $net $path $ports $nets]
        }
        lappend flat [list [join [concat $path $instance] /] $kind $values $terminals]
    }
    return $flat
}

proc density::flat_net {net path ports nets} {
    if {$net in {VCC VEE}} {
        return $net
    }
    if {[dict exists $nets $net] && $net in $ports} {
        return [dict get $nets $net]
    }
    if {![llength $path]} {
        return $net
    }
    return "x[join $path _]_$net"
}

# the name that Magic's extraction gives an npn13G2 of the schematic
proc density::npn_name {path} {
    set parts [split $path /]
    if {[llength $parts] == 1} {
        return "XQQ$path"
    }
    return "X[join [lrange $parts 0 end-1] _]_QQ[lindex $parts end]"
}

# Each device of the schematic with its extracted device, as path -> {name kind positions
# values}, positions giving each terminal's place among the extracted device's nodes. An
# npn13G2 keeps its name where the extraction gives it. A resistor, and an npn13G2 that the
# extraction leaves unnamed, is found by type, size and nets, where a net that the extraction
# does not name matches one that the schematic does not name, the same one for every device
# on it.
proc density::match {cell schematic extracted} {
    set devices [dict get $extracted devices]
    set extracted_nets {}
    foreach device $devices {
        lappend extracted_nets {*}[string tolower [lrange [lindex $device 2] 0 2]]
    }
    set schematic_nets {}
    foreach device $schematic {
        lappend schematic_nets {*}[string tolower [dict values [lindex $device 3]]]
    }
    set matched [dict create]
    set used {}
    set left {}

    # npn13G2 by name
    foreach device $schematic {
        lassign $device path kind values nets
        if {$kind ne "npn13G2"} {
            lappend left $device
            continue
        }
        set name [npn_name $path]
        set index [lsearch -exact -index 0 $devices $name]
        if {$index < 0} {
            lappend left $device
            continue
        }
        lassign [lindex $devices $index] - found nodes found_values
        if {$found ne "npn13G2" || [dict get $found_values Nx] != [dict get $values Nx]} {
            error "density: $cell: $name is not the npn13G2 with Nx=[dict get $values Nx] of $path"
        }
        foreach terminal {C B E} node [lrange $nodes 0 2] {
            set net [string tolower [dict get $nets $terminal]]
            if {$net in $extracted_nets && $net ne [string tolower $node]} {
                error "density: $cell: $name has its $terminal on $node, where $path has it on [dict get $nets $terminal]"
            }
        }
        dict set matched $path [list $name npn13G2 {C 0 B 1 E 2} $found_values]
        lappend used $name
    }

    # The rest by type, size and nets. Devices that share one set of candidates as large as
    # their number are interchangeable, such as the units of a split tail, whose emitter nets
    # the extraction does not name; the first of them takes the first candidate.
    set mapped [dict create]
    while {[llength $left]} {
        set waiting {}
        foreach device $left {
            set candidates [candidates $device $devices $used $schematic_nets $extracted_nets $mapped]
            if {![llength $candidates]} {
                lassign $device path kind values nets
                if {$kind eq "npn13G2"} {
                    error "density: $cell: the extracted netlist has no [npn_name $path] for $path, and no unnamed\
npn13G2 with Nx=[dict get $values Nx] on its nets"
                }
                error "density: $cell: no extracted resistor matches $path ($kind [format {%.3f x %.3f} [dict get $values w] \
[dict get $values l]] um between [dict get $nets P] and [dict get $nets M])"
            }
            if {[llength $candidates] > 1} {
                lappend waiting [list $device $candidates]
                continue
            }
            take $device [lindex $candidates 0] $devices $extracted_nets matched mapped used
        }
        if {[llength $waiting] && [llength $waiting] == [llength $left]} {
            set names [lmap candidate [lindex $waiting 0 1] {lindex $candidate 0}]
            set alike [llength [lsearch -all -exact [lmap entry $waiting {
                lmap candidate [lindex $entry 1] {lindex $candidate 0}
            }] $names]]
            if {$alike != [llength $names]} {
                lassign [lindex $waiting 0 0] path kind
                set what [expr {$kind eq "npn13G2" ? "npn13G2" : "resistors"}]
                error "density: $cell: $path matches [llength $names] extracted $what: [join $names {, }]"
            }
            take [lindex $waiting 0 0] [lindex $waiting 0 1 0] $devices $extracted_nets matched mapped used
            set waiting [lrange $waiting 1 end]
        }
        set left [lmap entry $waiting {lindex $entry 0}]
    }

    foreach device $devices {
        if {[lindex $device 0] ni $used} {
            error "density: $cell: the extracted [lindex $device 1] [lindex $device 0] matches no device of the schematic"
        }
    }
    return $matched
}

# the extracted devices that a device of the schematic can be, each as {name order}
proc density::candidates {device devices used schematic_nets extracted_nets mapped} {
    lassign $device path kind values nets
    if {$kind eq "npn13G2"} {
        set terminals {C B E}
        set orders once
    } else {
        set terminals {P M}
        set orders both
    }
    set candidates {}
    foreach found $devices {
        lassign $found name type nodes sizes
        if {$type ne $kind || $name in $used} continue
        if {$kind eq "npn13G2"} {
            if {[dict get $sizes Nx] != [dict get $values Nx]} continue
        } elseif {abs([dict get $sizes w] - [dict get $values w]) > 1e-3 || abs([dict get $sizes l] - [dict get $values l]) > 1e-3} {
            continue
        }
        set order [nets_match [lmap terminal $terminals {dict get $nets $terminal}] \
            [lrange $nodes 0 [expr {[llength $terminals] - 1}]] $schematic_nets $extracted_nets $mapped $orders]
        if {[llength $order]} {
            lappend candidates [list $name $order]
        }
    }
    return $candidates
}

# a device of the schematic matched to an extracted one, whose unnamed nets it maps
proc density::take {device candidate devices extracted_nets matched_name mapped_name used_name} {
    upvar 1 $matched_name matched $mapped_name mapped $used_name used
    lassign $device path kind values nets
    lassign $candidate name order
    set terminals [expr {$kind eq "npn13G2" ? {C B E} : {P M}}]
    foreach terminal $terminals have $order {
        set want [string tolower [dict get $nets $terminal]]
        if {$want ni $extracted_nets} {
            dict set mapped $want [string tolower $have]
        }
    }
    lassign [lindex $devices [lsearch -exact -index 0 $devices $name]] - - nodes sizes
    if {$kind eq "npn13G2"} {
        set positions {C 0 B 1 E 2}
    } else {
        set positions [expr {$order eq [lrange $nodes 0 1] ? {P 0 M 1} : {P 1 M 0}}]
    }
    dict set matched $path [list $name $kind $positions $sizes]
    lappend used $name
}

# the order of the extracted nodes that matches the wanted nets, or nothing
proc density::nets_match {wanted found schematic_nets extracted_nets mapped {orders both}} {
    set tried [list $found]
    if {$orders eq "both"} {
        lappend tried [lreverse $found]
    }
    foreach order $tried {
        set ok 1
        foreach want [string tolower $wanted] have $order {
            set have [string tolower $have]
            if {$want in $extracted_nets} {
                set ok [expr {$ok && $want eq $have}]
            } elseif {[dict exists $mapped $want]} {
                set ok [expr {$ok && [dict get $mapped $want] eq $have}]
            } else {
                set ok [expr {$ok && $have ni $schematic_nets && $have ni [dict values $mapped]}]
            }
        }
        if {$ok} {
            return $order
        }
    }
    return {}
}

# A copy of an extracted subcircuit in a deck, its ports on the nodes given, its own nets
# prefixed. With probes, each device terminal gets a 0 V source in series, named by the
# device's index, so that ngspice prints its current as that source's branch.
proc density::copy_lines {copy extracted nodes probes} {
    set map [dict create 0 0]
    foreach port [dict get $extracted ports] {
        if {![dict exists $nodes $port]} {
            error "density: no node for the port $port of copy $copy"
        }
        dict set map $port [dict get $nodes $port]
    }
    set lines {}
    set index 0
    foreach device [dict get $extracted devices] {
        incr index
        lassign $device name kind device_nodes values rest
        set count [expr {$kind eq "npn13G2" ? 3 : 2}]
        set wired {}
        foreach node $device_nodes position [lrange {0 1 2 3} 0 [llength $device_nodes]-1] {
            set net [node $copy $node $map]
            if {$probes && $position < $count} {
                set probe "${copy}_d${index}_$position"
                lappend lines "V$probe $net $probe 0"
                set net $probe
            }
            lappend wired $net
        }
        if {$kind eq "npn13G2"} {
            lappend lines "X${copy}_d$index [join $wired] npn13G2 Nx=[dict get $values Nx]"
        } else {
            lappend lines "X${copy}_d$index [join $wired] $kind [join $rest]"
        }
    }
    foreach other [dict get $extracted others] {
        lassign $other letter name ends value
        lappend lines "$letter${copy}_$name [join [lmap node $ends {node $copy $node $map}]] $value"
    }
    return $lines
}

proc density::node {copy node map} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return "${copy}_i_$node"
}

# Every state of the input pairs gets a copy of the cell on a bias cell of its own, as the
# generator's hot-point deck does, here with both cells as extracted. The copies take the
# hot deck's drives, a topology's own where it has one, and a driver's outputs the line's
# termination to VCC that they see at DC.
proc density::deck {cell extracted bias} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "$cell as extracted at the hot point, [hot::describe]" \
        ".lib [file join $models cornerHBT.lib] hbt_$hot::hbt" \
        ".lib [file join $models cornerRES.lib] res_$hot::res" \
        ".temp $hot::temp" "VCC vcc 0 $hot::vcc" "VEE vee 0 0"]
    set interface [params::interface $cell]
    set topology [dict get $interface topology]
    set set [dict get $interface set]
    set info [params::topology_info $topology $set]
    set copies {}
    foreach {copy drive} [hot::drives $topology $set] {
        lappend copies $copy
        set nodes [dict create VCC vcc VEE vee VBIAS ${copy}_vbias]
        foreach port [dict get $extracted ports] {
            if {![dict exists $nodes $port]} {
                dict set nodes $port "${copy}_[string tolower $port]"
            }
        }
        lappend lines {*}$drive
        if {$cell ne $params::bias_cell} {
            lappend lines {*}[copy_lines ${copy}b $bias [dict create VCC vcc VEE vee VBIAS ${copy}_vbias] 0]
        }
        lappend lines {*}[copy_lines $copy $extracted $nodes 1] {*}[hot::terminations $copy $info]
    }
    lappend lines ".control" "op" "print all" ".endc"
    return [list $lines $copies]
}

# state -> {path terminal} -> magnitude in mA, from the branches of the probes
proc density::currents {cell output copies extracted matched} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)#branch\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![number $value]} {
                error "density: $cell: ngspice printed '[string trim $line]', which is no number"
            }
            dict set values [string tolower $name] $value
        }
    }
    set devices [dict get $extracted devices]
    set currents [dict create]
    foreach copy $copies {
        dict set currents $copy [dict create]
        dict for {path entry} $matched {
            lassign $entry name kind positions
            set index [expr {[lsearch -exact -index 0 $devices $name] + 1}]
            dict for {terminal position} $positions {
                set key [string tolower "v${copy}_d${index}_$position"]
                if {![dict exists $values $key]} {
                    error "density: $cell: ngspice gave no current for $path $terminal in state $copy"
                }
                dict set currents $copy "$path $terminal" [expr {abs([dict get $values $key]) * 1000.0}]
            }
        }
    }
    return $currents
}

# the largest over the states of the summed currents of the terminals, in mA
proc density::carried {currents terminals} {
    set worst ""
    dict for {copy table} $currents {
        set sum 0.0
        foreach {instance terminal} $terminals {
            if {![dict exists $table "$instance $terminal"]} {
                error "density: no current for $instance $terminal"
            }
            set sum [expr {$sum + [dict get $table "$instance $terminal"]}]
        }
        if {$worst eq "" || $sum > $worst} {
            set worst $sum
        }
    }
    if {$worst eq ""} {
        error "density: no state to take currents from"
    }
    return $worst
}

# the layers of a conductor by name, lowest first
proc density::kind_of {metal} {
    variable layer_names
    set names {}
    foreach {layer name} $layer_names {
        if {[dict exists $metal $layer] && $name ni $names} {
            lappend names $name
        }
    }
    return [join $names " and "]
}

proc density::capacity {metal} {
    set capacity 0.0
    foreach {layer amount} $metal {
        set capacity [expr {$capacity + $amount * [budget $layer]}]
    }
    return $capacity
}

proc density::row {cell kind name current capacity} {
    return [dict create cell $cell kind $kind name $name current $current capacity $capacity]
}

# contacts that fit in a box of the given um at the cut's size and spacing
proc density::contacts {x0 y0 x1 y1 size space} {
    set fit {}
    foreach length [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] {
        lappend fit [expr {int(floor(($length + $space) / ($size + $space) + 1e-6))}]
    }
    return [expr {[lindex $fit 0] * [lindex $fit 1]}]
}

# device -> terminal -> {layer count}, the contacts of each pin counted along their bars
proc density::read_contacts {path} {
    set text [read_file $path "device contact table"]
    set sizes [dict create cont [list [rules::get Cnt_a] [rules::get Cnt_b]] via1 [list [rules::get V1_a] [rules::get V1_b]]]
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words kind device terminal layer x0 y0 x1 y1
        if {[llength $words] != 8 || $kind ne "contact" || ![dict exists $sizes $layer]
                || ![number $x0] || ![number $y0] || ![number $x1] || ![number $y1]} {
            error "density: line $number of $path reads '$line'"
        }
        set count [contacts $x0 $y0 $x1 $y1 {*}[dict get $sizes $layer]]
        if {$count < 1} {
            error "density: line $number of $path holds a $layer smaller than one cut"
        }
        set budget_layer [expr {$layer eq "cont" ? "cont" : "via"}]
        set before 0
        if {[dict exists $table $device $terminal]} {
            lassign [dict get $table $device $terminal] held before
            if {$held ne $budget_layer} {
                error "density: $device $terminal has contacts and Via1 cuts"
            }
        }
        dict set table $device $terminal [list $budget_layer [expr {$before + $count}]]
    }
    return $table
}

# the rows of the devices themselves: each resistor's width, the contacts of its heads, and
# the contacts and emitter Via1 cuts of each npn13G2
proc density::device_rows {cell schematic matched currents contacts} {
    set rows {}
    foreach device $schematic {
        lassign $device path kind
        set values [lindex [dict get $matched $path] 3]
        set name [devices::name [list $path $kind $values]]
        if {![dict exists $contacts $name]} {
            error "density: $cell: the device contact table has no $name for $path"
        }
        if {$kind eq "npn13G2"} {
            foreach terminal {C B E} label {collector base emitter} {
                if {![dict exists $contacts $name $terminal]} {
                    error "density: $cell: the device contact table has no $terminal of $name"
                }
                lassign [dict get $contacts $name $terminal] layer count
                set current [carried $currents [list $path $terminal]]
                set cuts [expr {$layer eq "cont" ? "contacts" : "Via1 cuts"}]
                set contact_kind [expr {$layer eq "cont" ? "npn13G2 Cont" : "npn13G2 Via1"}]
                lappend rows [row $cell $contact_kind "$path $label, $count $cuts" $current [capacity [list $layer $count]]]
            }
            continue
        }
        set current [carried $currents [list $path P]]
        set w [dict get $values w]
        lappend rows [row $cell $kind "$path, [format %.3f $w] um wide" $current [expr {$w * [budget $kind]}]]
        foreach head {A B} {
            if {![dict exists $contacts $name $head]} {
                error "density: $cell: the device contact table has no head $head of $name"
            }
            lassign [dict get $contacts $name $head] layer count
            lappend rows [row $cell "resistor head [kind_of [list $layer $count]]" "$path head $head, $count contacts" \
                $current [capacity [list $layer $count]]]
        }
    }
    return $rows
}

# rows of the generator's conductors and stacks
proc density::table_rows {cell table currents} {
    set rows {}
    foreach entry [dict get $table conductors] {
        lassign $entry what metal terminals
        if {![llength $terminals]} {
            error "density: $cell: the conductor '$what' names no terminal"
        }
        set current [carried $currents $terminals]
        lappend rows [row $cell [kind_of $metal] $what $current [capacity $metal]]
    }
    foreach entry [dict get $table stacks] {
        lassign $entry net x - - cuts top terminals
        set current 0.0
        if {[llength $terminals]} {
            set current [carried $currents $terminals]
        }
        foreach layer {via topvia1} count [list $cuts $top] {
            lappend rows [row $cell [kind_of [list $layer $count]] "$net stack at [format %.2f $x] um, $count cuts" \
                $current [capacity [list $layer $count]]]
        }
    }
    return $rows
}

# Every supply terminal of the schematic reaches its rail's TopMetal1 through a stack that
# carries it, and every tap's terminal through a stack of the tap's net.
proc density::check_supplies {cell schematic table} {
    variable supplies
    set served [dict create]
    foreach entry [dict get $table stacks] {
        lassign $entry net - - - - - terminals
        foreach {instance terminal} $terminals {
            dict lappend served $net "$instance $terminal"
        }
    }
    foreach device $schematic {
        lassign $device path kind - nets
        dict for {terminal net} $nets {
            if {$net ni $supplies} continue
            set key "$path [expr {$kind eq "npn13G2" ? $terminal : "P"}]"
            if {![dict exists $served $net] || $key ni [dict get $served $net]} {
                error "density: $cell: $path $terminal on $net reaches no $net stack that carries it"
            }
        }
    }
    foreach entry [dict get $table taps] {
        lassign $entry net - - terminals
        foreach {instance terminal} $terminals {
            if {![dict exists $served $net] || "$instance $terminal" ni [dict get $served $net]} {
                error "density: $cell: the $net tap of $instance $terminal reaches no $net stack that carries it"
            }
        }
    }
}

# The Metal1 rail of a net carries each tap's current from the tap to the nearest stack that
# carries it, where their spans do not overlap. Returns {current x0 x1} of the worst run.
proc density::rail_runs {cell table currents net} {
    set runs {}
    foreach tap [dict get $table taps] {
        lassign $tap tap_net t0 t1 terminals
        if {$tap_net ne $net} continue
        set nearest ""
        foreach stack [dict get $table stacks] {
            lassign $stack stack_net - s0 s1 - - served
            if {$stack_net ne $net} continue
            set shared 1
            foreach {instance terminal} $terminals {
                if {[lsearch -exact [lmap {a b} $served {list $a $b}] [list $instance $terminal]] < 0} {
                    set shared 0
                }
            }
            if {!$shared} continue
            set gap [expr {max(0.0, $s0 - $t1, $t0 - $s1)}]
            if {$nearest eq "" || $gap < [lindex $nearest 0]} {
                set nearest [list $gap [expr {$s0 > $t1 ? $t1 : $s1}] [expr {$s0 > $t1 ? $s0 : $t0}]]
            }
        }
        if {$nearest eq ""} {
            error "density: $cell: the $net tap of [join $terminals] reaches no $net stack that carries it"
        }
        lassign $nearest gap x0 x1
        if {$gap > 0.0} {
            lappend runs [list $x0 $x1 $terminals]
        }
    }
    set worst [list 0.0 0.0 0.0]
    set edges [lsort -real -unique [concat {*}[lmap run $runs {lrange $run 0 1}]]]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set middle [expr {($a + $b) / 2.0}]
        set terminals {}
        foreach run $runs {
            lassign $run x0 x1 served
            if {$middle > $x0 && $middle < $x1} {
                lappend terminals {*}$served
            }
        }
        if {![llength $terminals]} continue
        set current [carried $currents $terminals]
        if {$current > [lindex $worst 0]} {
            set worst [list $current $a $b]
        }
    }
    return $worst
}

# The largest current of the stacks of a net within half a strap pitch, along a row of the
# cell repeated, because that much flows along the TopMetal1 rail beside a strap.
proc density::rail_window {table currents net width pitch} {
    set stacks {}
    foreach stack [dict get $table stacks] {
        lassign $stack stack_net x - - - - terminals
        if {$stack_net ne $net} continue
        set current 0.0
        if {[llength $terminals]} {
            set current [carried $currents $terminals]
        }
        lappend stacks [list $x $current]
    }
    set window [expr {$pitch / 2.0}]
    set repeats [expr {int(ceil($window / $width)) + 1}]
    set row {}
    for {set copy 0} {$copy <= $repeats} {incr copy} {
        foreach stack $stacks {
            lappend row [list [expr {[lindex $stack 0] + $copy * $width}] [lindex $stack 1]]
        }
    }
    set worst 0.0
    foreach start $stacks {
        set x0 [lindex $start 0]
        set sum 0.0
        foreach stack $row {
            set x [lindex $stack 0]
            if {$x >= $x0 - 1e-9 && $x <= $x0 + $window + 1e-9} {
                set sum [expr {$sum + [lindex $stack 1]}]
            }
        }
        set worst [expr {max($worst, $sum)}]
    }
    return $worst
}

# the TopMetal2 strap pitch of one supply in the block's PDN script, in um
proc density::strap_pitch {path} {
    set text [read_file $path "PDN script"]
    foreach line [split $text \n] {
        if {[regexp {add_pdn_stripe\s.*-layer\s+\{?TopMetal2\}?\s.*-pitch\s+\{?([0-9.]+)\}?} $line -> pitch]
                && [number $pitch] && $pitch > 0} {
            return $pitch
        }
    }
    error "density: $path gives no pitch of the TopMetal2 straps"
}

# One cell's conductor table, extracted netlist and schematic, its devices matched, and the
# deck of its extracted run written into folder.
proc density::prepare {cell folder paths} {
    set table [read_table [dict get $paths table]]
    set extracted [extracted [dict get $paths extracted] $cell]
    set schematic [schematic $cell]
    check_supplies $cell $schematic $table
    if {![llength $schematic]} {
        if {[llength [dict get $extracted devices]]} {
            error "density: $cell: the extracted netlist holds devices that its schematic lacks"
        }
        return [dict create cell $cell table $table extracted $extracted schematic {} matched {} job {}]
    }
    set matched [match $cell $schematic $extracted]
    set bias {}
    if {$cell ne $params::bias_cell} {
        set bias [extracted [dict get $paths bias] $params::bias_cell]
    }
    lassign [deck $cell $extracted $bias] lines copies
    pool::prepare $folder $cell $lines
    return [dict create cell $cell table $table extracted $extracted schematic $schematic matched $matched \
        job [list $folder $cell] copies $copies]
}

# One cell's rows from its run, the states simulated, each supply's worst Metal1 run and
# TopMetal1 window, and its stacks at the currents of the run.
proc density::study_cell {prepared contacts pitch} {
    variable supplies
    set cell [dict get $prepared cell]
    set table [dict get $prepared table]
    if {[dict get $prepared job] eq ""} {
        set currents [dict create none [dict create]]
        set states 0
    } else {
        lassign [dict get $prepared job] folder name
        set output [pool::check_log [file join $folder $name.log]]
        set currents [currents $cell $output [dict get $prepared copies] [dict get $prepared extracted] \
            [dict get $prepared matched]]
        set states [llength [dict get $prepared copies]]
    }
    set rows [concat [device_rows $cell [dict get $prepared schematic] [dict get $prepared matched] $currents $contacts] \
        [table_rows $cell $table $currents]]
    set width [dict get [macro $cell] width]
    set rails [dict create]
    foreach net $supplies {
        dict set rails $net [list [rail_runs $cell $table $currents $net] \
            [rail_window $table $currents $net $width $pitch]]
    }
    set stacks {}
    foreach entry [dict get $table stacks] {
        lassign $entry net x - - cuts top terminals
        set current 0.0
        if {[llength $terminals]} {
            set current [carried $currents $terminals]
        }
        lappend stacks [list $net $x $current $cuts $top]
    }
    return [dict create cell $cell rows $rows states $states rails $rails stacks $stacks]
}

proc density::macro {cell} {
    variable root
    set path [file join $root build lef $cell.lef]
    set macros [lef::macros [list $path]]
    if {![dict exists $macros $cell]} {
        error "density: $path defines no macro $cell"
    }
    return [dict get $macros $cell]
}

# Each shared rail carries the runs of both rows: the cell's own worst and the worst that any
# cell of the library puts on a rail of that net.
proc density::shared_rail_rows {studies} {
    variable supplies
    set rows {}
    foreach net $supplies {
        set other_run [list 0.0 ""]
        set other_window [list 0.0 ""]
        foreach study $studies {
            lassign [dict get $study rails $net] run window
            if {[lindex $run 0] > [lindex $other_run 0]} {
                set other_run [list [lindex $run 0] [dict get $study cell]]
            }
            if {$window > [lindex $other_window 0]} {
                set other_window [list $window [dict get $study cell]]
            }
        }
        foreach study $studies {
            set cell [dict get $study cell]
            lassign [dict get $study rails $net] run window
            lassign $run current x0 x1
            if {$current > 0.0} {
                lappend rows [row $cell "Metal1 rail" "$net rail from [format %.2f $x0] to [format %.2f $x1] um,\
with [lindex $other_run 1] in the other row" [expr {$current + [lindex $other_run 0]}] \
                    [expr {$template::rail_metal1 * [budget metal1]}]]
            }
            if {$window > 0.0} {
                lappend rows [row $cell "TopMetal1 rail" "$net rail beside a strap, with [lindex $other_window 1] in the other row" \
                    [expr {$window + [lindex $other_window 0]}] [expr {$template::rail_topmetal1 * [budget topmetal1]}]]
            }
        }
    }
    return $rows
}

# the stacks of each cell at the currents of its extracted run, in the stacks format that
# the block's rail reader takes
proc density::write_stacks {folder studies} {
    file mkdir $folder
    foreach study $studies {
        set handle [open [file join $folder [dict get $study cell].stacks] w]
        puts $handle "# written by report/current_density.tcl: net, x in um, current of the extracted run in mA, Via1 to Via4 cuts, TopVia1 cuts"
        foreach stack [dict get $study stacks] {
            lassign $stack net x current cuts top
            puts $handle "$net $x [format %.4f $current] $cuts $top"
        }
        close $handle
    }
}

# The routed block's TopMetal1 rails with both rows' stacks on each, the TopVia2 cuts of each
# crossing and each TopMetal2 strap, which carries what all its crossings take from the rails.
proc density::block_rows {def vias macros stacks_folder} {
    set rails [rails::load $def [rails::supply_rails $def $vias] $macros $stacks_folder]
    set rows {}
    set straps [dict create]
    foreach rail $rails {
        set net [dict get $rail net]
        set y [format %.2f [dict get $rail y]]
        set flow [rails::flow $rail]
        lassign [dict get $flow segment] segment x
        lappend rows [row block "TopMetal1 rail, routed" "$net rail at y $y um beside the strap at x [format %.2f $x] um" \
            $segment [expr {[dict get $rail width] * [budget topmetal1]}]]
        foreach crossing [dict get $rail crossings] through [dict get $flow through] {
            lassign $crossing x cuts width
            lappend rows [row block TopVia2 "$net crossing at x [format %.2f $x] um, y $y um, $cuts cuts" \
                $through [capacity [list topvia2 $cuts]]]
            set key [list $net [format %.3f $x] $width]
            dict set straps $key [expr {([dict exists $straps $key] ? [dict get $straps $key] : 0.0) + $through}]
        }
    }
    dict for {key current} $straps {
        lassign $key net x width
        lappend rows [row block "TopMetal2 strap" "$net strap at x [format %.2f $x] um, [format %.2f $width] um wide" \
            $current [capacity [list topmetal2 $width]]]
    }
    return $rows
}

proc density::routed {build stacks_folder} {
    set def [layout::read_def [file join $build block results ihp-sg13g2 gsk_block base 6_final.def]]
    set vias [dict get [layout::tech [file join $build block sg13g2_tech.lef]] vias]
    set lefs [glob -nocomplain -directory [file join $build lef] *.lef]
    if {![llength $lefs]} {
        error "density: [file join $build lef] holds no cell LEF"
    }
    return [block_rows $def $vias [lef::macros $lefs] $stacks_folder]
}

# one cell alone, its run on the workers of the pool
proc density::study {cell folder paths contacts pitch} {
    set prepared [prepare $cell $folder $paths]
    if {[dict get $prepared job] ne ""} {
        pool::run [dict create $cell [dict get $prepared job]]
    }
    return [study_cell $prepared $contacts $pitch]
}

proc density::share {row} {
    set capacity [dict get $row capacity]
    if {$capacity <= 0.0} {
        return Inf
    }
    return [expr {[dict get $row current] / $capacity}]
}

proc density::by_share {a b} {
    set first [share $a]
    set second [share $b]
    if {$first < $second} {
        return 1
    }
    if {$first > $second} {
        return -1
    }
    return [string compare "[dict get $a cell] [dict get $a name]" "[dict get $b cell] [dict get $b name]"]
}

# rows from the largest share of its capacity down
proc density::ranked {rows} {
    return [lsort -command density::by_share $rows]
}

proc density::verdict {row} {
    return [expr {[dict get $row current] > [dict get $row capacity] + 1e-12 ? "miss" : "met"}]
}

# the worst row of each kind, kinds in the order of their worst
proc density::worst_of_kinds {rows} {
    set worst [dict create]
    foreach row [ranked $rows] {
        if {![dict exists $worst [dict get $row kind]]} {
            dict set worst [dict get $row kind] $row
        }
    }
    return [dict values $worst]
}

proc density::margin {row} {
    set capacity [dict get $row capacity]
    return [format %+.1f [expr {($capacity - [dict get $row current]) / $capacity * 100.0}]]
}

proc density::table_of {rows} {
    set table {}
    foreach row $rows {
        lappend table [list [dict get $row cell] [dict get $row kind] [dict get $row name] \
            [format %.3f [dict get $row current]] [format %.3f [dict get $row capacity]] [margin $row] [verdict $row]]
    }
    return [datasheet::table {{Cell Kind Conductor Current Capacity Margin Verdict} {"" "" "" mA mA % ""}} $table]
}

# {cell kind count worst} for each cell and kind among the misses, worst first
proc density::group_misses {misses} {
    set groups [dict create]
    foreach row [ranked $misses] {
        set key [list [dict get $row cell] [dict get $row kind]]
        if {[dict exists $groups $key]} {
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
        } else {
            dict set groups $key [dict create count 1 row $row]
        }
    }
    set result {}
    dict for {key entry} $groups {
        lappend result [list {*}$key [dict get $entry count] [dict get $entry row]]
    }
    return $result
}

# rows library:current_density:CELL/KIND of signoff/pending, where CELL may be a glob and KIND
# is the kind in lower case with underscores; each must give a 'missed:' reason
proc density::listed {path} {
    set rows [dict create]
    if {![file exists $path]} {
        error "density: the pending list $path is missing"
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        if {![string match "library:current_density:*" $line]} continue
        if {![regexp {^library:current_density:(\S+)/(\S+)\s+(.*)$} $line -> cell kind reason]} {
            error "density: the pending row '$line' names no CELL/KIND"
        }
        if {![string match "missed:*" $reason]} {
            error "density: the pending row of $cell/$kind does not start its reason with 'missed:'"
        }
        dict set rows $cell/$kind $reason
    }
    close $handle
    return $rows
}

proc density::kind_key {kind} {
    return [string map {" " _} [string tolower $kind]]
}

# {listed unlisted stale}: the miss groups that a pending row names, those that none names,
# and the rows that name no miss
proc density::judge {groups listed} {
    set used [dict create]
    set on_list {}
    set off_list {}
    foreach group $groups {
        lassign $group cell kind
        set row ""
        foreach key [dict keys $listed] {
            lassign [split $key /] pattern key_kind
            if {$key_kind eq [kind_key $kind] && [string match $pattern $cell]} {
                set row $key
                break
            }
        }
        if {$row eq ""} {
            lappend off_list $group
        } else {
            dict set used $row 1
            lappend on_list [linsert $group end $row]
        }
    }
    set stale [lmap key [dict keys $listed] {
        if {[dict exists $used $key]} continue
        set key
    }]
    return [list $on_list $off_list $stale]
}

proc density::write {out run studies rows pitch uncovered listed} {
    variable worst_count
    set text [list ".. generated by report/current_density.tcl" "" "Current density" "===============" "" \
        "The study puts every conductor that carries a device's current at the hot point against its\
electromigration budget at 125 C (Architecture, section Budgets). It counts each resistor by its\
width, the contacts of each resistor head and of each npn13G2 collector and base as the contacts\
that fit along the kit's contact bars, and the Via1 cuts of each emitter. It takes each via\
array, stack and metal run from the conductor table that the generator writes (Template,\
section Via stacks), and adds each Metal1 and TopMetal1 rail and the routed block's rails,\
TopVia2 crossings and TopMetal2 straps. Metal that the table does not hold, such as signal\
wires, is not counted." "" \
        "The currents come from ngspice operating points of each cell's extracted netlist at\
[hot::describe], in every state of its inputs, on an extracted bias cell of its own. A conductor\
carries the sum of the currents of the device terminals that it serves, and its current is the\
largest sum over the states. Resistors and npn13G2 are matched to the schematic by name, type,\
size and nets, and their contacts come from the kit's PCells." "" \
        "Rows flip, so two rows share each rail. A Metal1 rail carries the run from a device to its\
stack and also the largest run that any cell puts on a rail of that net. A TopMetal1 rail carries\
what the stacks of half a strap pitch deliver, [format %.1f $pitch] um between the block's straps of\
one net, in both rows. In the routed block each stack's current flows along its rail to the\
nearest strap, both rows' stacks on each shared rail." "" \
        "These figures come from $run." "" "Cells" "-----" ""]
    set table {}
    foreach study $studies {
        set cell [dict get $study cell]
        set own {}
        foreach row $rows {
            if {[dict get $row cell] eq $cell} {
                lappend own $row
            }
        }
        set worst [lindex [ranked $own] 0]
        lappend table [list $cell [dict get $study states] [llength $own] [expr {[llength $worst] ? [margin $worst] : ""}]]
    }
    lappend text {*}[datasheet::table {{Cell States Conductors "Least margin"} {"" "" "" %}} $table] ""
    set idle [lmap study $studies {
        if {[dict get $study states]} continue
        dict get $study cell
    }]
    if {[llength $idle]} {
        lappend text "[join $idle {, }] [expr {[llength $idle] > 1 ? "have" : "has"}] no devices, and so no run, and\
[expr {[llength $idle] > 1 ? "their" : "its"}] stacks carry nothing." ""
    }
    set block [llength [lsearch -all -exact [lmap row $rows {dict get $row cell}] block]]
    if {$block} {
        lappend text "The routed block adds $block conductors of its own, its rails, crossings and straps." ""
    }
    if {[llength $uncovered]} {
        lappend text "The study could not cover [join [lmap entry $uncovered {lindex $entry 0}] {, }]." ""
        foreach entry $uncovered {
            lappend text "- [lindex $entry 0]: [lindex $entry 1]"
        }
        lappend text ""
    } else {
        lappend text "The study covers every cell of the library." ""
    }
    set ranked [ranked $rows]
    lappend text "Worst conductors" "----------------" "" \
        "The margin is the part of the capacity left at the hot current." ""
    lappend text {*}[table_of [lrange $ranked 0 [expr {$worst_count - 1}]]] ""
    lappend text "Worst of each kind" "------------------" ""
    lappend text {*}[table_of [worst_of_kinds $rows]] ""
    set misses [lmap row $ranked {
        if {[verdict $row] ne "miss"} continue
        set row
    }]
    lappend text "Misses" "------" ""
    if {[llength $misses]} {
        lappend text "[llength $misses] conductors carry more than their budget. The table gives for each\
cell and kind the number of misses, the worst of them and the pending row that lists them." ""
        lassign [judge [group_misses $misses] $listed] on_list
        set rows_of [dict create]
        foreach group $on_list {
            dict set rows_of [lrange $group 0 1] [lindex $group end]
        }
        lappend text {*}[datasheet::table {{Cell Kind Misses "Worst conductor" Margin "Pending row"} {"" "" "" "" % ""}} \
            [lmap group [group_misses $misses] {
                lassign $group cell kind count row
                set key [list $cell $kind]
                list $cell $kind $count [dict get $row name] [margin $row] \
                    [expr {[dict exists $rows_of $key] ? [dict get $rows_of $key] : "none"}]
            }]] ""
    } else {
        lappend text "Every conductor carries at most its budget." ""
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join $text \n]
    close $handle
    return $misses
}

proc density::run {out run} {
    variable root
    rules::load
    set build [file join $root build]
    set folder [file join $build current_density]
    file delete -force [file join $folder runs]
    file mkdir $folder
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set contacts_path [file join $folder contacts.tsv]
    if {[catch {exec $python [file join $root report device_contacts.py] [file join $build devices devices.gds] \
            $contacts_path 2>@1} message]} {
        error "density: the device contact script failed: $message"
    }
    set contacts [read_contacts $contacts_path]
    set pitch [strap_pitch [file join $root block platform pdn.tcl]]

    set prepared {}
    set uncovered {}
    set jobs [dict create]
    foreach cell [params::library] {
        set paths [dict create table [file join $build hot $cell.conductors] \
            extracted [file join $build extracted $cell.spice] \
            bias [file join $build extracted $params::bias_cell.spice]]
        if {[catch {prepare $cell [file join $folder runs $cell] $paths} entry]} {
            lappend uncovered [list $cell $entry]
            continue
        }
        lappend prepared $entry
        if {[dict get $entry job] ne ""} {
            dict set jobs $cell [dict get $entry job]
        }
    }
    if {[dict size $jobs]} {
        catch {pool::run $jobs}
    }
    set studies {}
    foreach entry $prepared {
        set cell [dict get $entry cell]
        if {[dict exists $jobs $cell] && (![dict exists $pool::results $cell] || [dict get $pool::results $cell])} {
            lappend uncovered [list $cell "ngspice did not finish the extracted run in [lindex [dict get $jobs $cell] 0]"]
            continue
        }
        if {[catch {study_cell $entry $contacts $pitch} study]} {
            lappend uncovered [list [dict get $entry cell] $study]
            continue
        }
        lappend studies $study
    }
    set rows [concat {*}[lmap study $studies {dict get $study rows}]]
    lappend rows {*}[shared_rail_rows $studies]
    if {![llength $uncovered]} {
        write_stacks [file join $folder stacks] $studies
        if {[catch {routed $build [file join $folder stacks]} block]} {
            lappend uncovered [list block $block]
        } else {
            lappend rows {*}$block
        }
    }
    set listed [listed [file join $root signoff pending]]
    set misses [write $out $run $studies $rows $pitch $uncovered $listed]
    foreach row [worst_of_kinds $rows] {
        puts "density: worst [dict get $row kind]: [dict get $row cell] [dict get $row name],\
[format {%.3f mA of %.3f mA, margin %s %%} [dict get $row current] [dict get $row capacity] [margin $row]]"
    }
    return [list [judge [group_misses $misses] $listed] $uncovered]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh report/current_density.tcl OUT_RST RUN"
        exit 2
    }
    if {[catch {density::run {*}$argv} outcome]} {
        puts stderr $outcome
        exit 1
    }
    lassign $outcome judged uncovered
    lassign $judged on_list off_list stale
    foreach entry $uncovered {
        puts stderr "density: not covered: [join $entry {: }]"
    }
    foreach group $on_list {
        lassign $group cell kind count row key
        puts "density: listed miss: $cell, $count of kind $kind, worst [dict get $row name] at\
[format {%.3f mA of %.3f mA} [dict get $row current] [dict get $row capacity]], pending row $key"
    }
    foreach group $off_list {
        lassign $group cell kind count row
        puts stderr "density: over the budget: $cell, $count of kind $kind, worst [dict get $row name] at\
[format {%.3f mA of %.3f mA} [dict get $row current] [dict get $row capacity]]"
    }
    foreach key $stale {
        puts stderr "density: the pending row library:current_density:$key names no miss, so it must go"
    }
    if {[llength $off_list] || [llength $stale] || [llength $uncovered]} {
        exit 1
    }
}
