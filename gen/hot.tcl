source [file join [file dirname [file dirname [file normalize [info script]]]] char pool.tcl]

namespace eval hot {
    variable vcc 3.15
    variable temp 125
    variable hbt bcs
    variable res bcs
    variable swing 0.3
    variable table {}
}

proc hot::describe {} {
    variable vcc
    variable temp
    variable hbt
    variable res
    return "$vcc V, $temp C, hbt_$hbt and res_$res"
}

proc hot::terminals {kind} {
    if {$kind eq "npn13G2"} {
        return {C B E}
    }
    return {P M}
}

# Each terminal gets a 0 V source in series, so that ngspice prints its current as the
# branch of that source.
proc hot::device_lines {copy device wiring nets} {
    lassign $device instance kind values
    set lines {}
    set nodes {}
    foreach terminal [terminals $kind] {
        set net [dict get $wiring $terminal]
        set node "${copy}_${instance}_[string tolower $terminal]"
        lappend lines "V${copy}_${instance}_$terminal [net $copy $net $nets] $node 0"
        lappend nodes $node
    }
    if {$kind eq "npn13G2"} {
        lappend lines "X${copy}_$instance [join $nodes] vee npn13G2 Nx=[dict get $values Nx]"
    } else {
        set w [format %.3f [dict get $values w]]
        set l [format %.3f [dict get $values l]]
        lappend lines "X${copy}_$instance [join $nodes] vee $kind w=${w}e-6 l=${l}e-6"
    }
    return $lines
}

# A cell's net becomes a node of the deck. Supplies are shared, ports are mapped, and the
# other nets are the copy's own.
proc hot::net {copy net nets} {
    if {$net in {VCC VEE sub}} {
        return [expr {$net eq "VCC" ? "vcc" : "vee"}]
    }
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    return "${copy}_[string tolower $net]"
}

proc hot::copy_lines {copy topology set nets} {
    set wiring [dict create {*}[join [topology::${topology}::netlist $set]]]
    set lines {}
    foreach device [topology::${topology}::devices $set] {
        lappend lines {*}[device_lines $copy $device [dict get $wiring [lindex $device 0]] $nets]
    }
    return $lines
}

# every state of the input pairs as a list of 0 and 1, the first pair last
proc hot::states {count} {
    set states {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set bits {}
        for {set index 0} {$index < $count} {incr index} {
            lappend bits [expr {($state >> $index) & 1}]
        }
        lappend states $bits
    }
    return $states
}

# An output that drives a line sees the line's impedance to VCC at DC, its far end's
# termination.
proc hot::terminations {copy info} {
    set lines {}
    dict for {port values} [dict get $info ports] {
        if {[dict exists $values load] && [dict get $values load] eq "line"} {
            if {![dict exists $info line_ohm]} {
                error "hot: $port drives a line, and the topology gives no line_ohm"
            }
            lappend lines "R${copy}_$port ${copy}_[string tolower $port] vcc [dict get $info line_ohm]"
        }
    }
    return $lines
}

# Each input state gets its own copy of the cell on a bias cell of its own, so that no copy
# sees the others' base current.
proc hot::deck {cell set bias} {
    variable vcc
    variable temp
    variable hbt
    variable res
    variable swing
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "$cell at the hot point, [describe]" \
        ".lib [file join $models cornerHBT.lib] hbt_$hbt" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".temp $temp" "VCC vcc 0 $vcc" "VEE vee 0 0"]
    set topology [dict get $set topology]
    set info [params::topology_info $topology $set]
    set copies {}
    foreach {copy drive} [drives $topology $set] {
        lappend copies $copy
        lappend lines {*}$drive
        if {$topology ne "bias"} {
            lappend lines {*}[copy_lines ${copy}b bias $bias [dict create VBIAS ${copy}_vbias]]
        }
        lappend lines {*}[copy_lines $copy $topology $set [dict create]] {*}[terminations $copy $info]
    }
    lappend lines ".control" "op" "print all" ".endc"
    return [list $lines $copies]
}

# Each copy's name and the lines that drive its inputs, for every state of the input pairs.
# A topology without pairs whose inputs still carry current, such as the termination, gives
# its copies and their lines through its own hot_drive. A copy's port P is its node copy_p.
proc hot::drives {topology set} {
    variable vcc
    variable swing
    set own ::topology::${topology}::hot_drive
    if {[namespace which $own] ne ""} {
        return [$own $set]
    }
    set pairs [dict get [params::topology_info $topology $set] pairs]
    set drives {}
    foreach bits [states [llength $pairs]] {
        set copy s[join $bits ""]
        set lines {}
        foreach pair $pairs bit $bits {
            lassign $pair true complement
            foreach pin [list $true $complement] level [list $bit [expr {!$bit}]] {
                lappend lines "V${copy}_$pin ${copy}_[string tolower $pin] 0 [expr {$level ? $vcc : $vcc - $swing}]"
            }
        }
        lappend drives $copy $lines
    }
    return $drives
}

# largest magnitude over the copies of each instance's terminal current, in mA
proc hot::simulate {folder cell set bias} {
    lassign [deck $cell $set $bias] lines copies
    pool::prepare $folder $cell $lines
    if {[catch {pool::run [dict create $cell [list $folder $cell]]} message]} {
        error "hot: ngspice failed on $cell: $message"
    }
    set output [pool::check_log [file join $folder $cell.log]]
    return [currents $output $copies [dict get $set topology] $set]
}

proc hot::currents {output copies topology set} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)#branch\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "hot: ngspice printed '$line', which is no number"
            }
            dict set values [string tolower $name] $value
        }
    }
    set table [dict create]
    foreach device [topology::${topology}::devices $set] {
        lassign $device instance kind
        foreach terminal [terminals $kind] {
            set largest ""
            foreach copy $copies {
                set key [string tolower "v${copy}_${instance}_$terminal"]
                if {![dict exists $values $key]} {
                    error "hot: ngspice gave no current for $instance $terminal in copy $copy"
                }
                set current [expr {abs([dict get $values $key]) * 1000.0}]
                if {$largest eq "" || $current > $largest} {
                    set largest $current
                }
            }
            dict set table "$instance $terminal" $largest
        }
    }
    return $table
}

proc hot::write {path table} {
    set handle [open $path w]
    puts $handle "# written by gen/hot.tcl: the largest current of each device terminal at the hot point, [describe], in mA"
    dict for {key current} $table {
        puts $handle "$key [format %.6f $current]"
    }
    close $handle
}

proc hot::read {path} {
    variable table
    if {![file readable $path]} {
        error "hot: the hot-point table $path is missing"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle
    set table [dict create]
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "hot: $path has the line '$line', not an instance, a terminal and a current"
        }
        dict set table "[lindex $line 0] [lindex $line 1]" [lindex $line 2]
    }
    return $table
}

# the current of one terminal, mA
proc hot::current {instance terminal} {
    variable table
    if {![dict exists $table "$instance $terminal"]} {
        error "hot: no hot-point current for $instance $terminal"
    }
    return [dict get $table "$instance $terminal"]
}

# the largest current of the given {instance terminal} pairs, mA
proc hot::largest {terminals} {
    return [tcl::mathfunc::max {*}[lmap {instance terminal} $terminals {current $instance $terminal}]]
}
