# parameter sets: read, then checked against the topology before anything is drawn

namespace eval params {
    variable resistor_types {rhigh rppd rsil}
}

proc params::fail {cell message} {
    error "params: $cell: $message"
}

# a parameter set is a Tcl dict written as key value lines, comments allowed
proc params::read {path {cell ""}} {
    if {$cell eq ""} {
        set cell [file rootname [file tail $path]]
    }
    if {![file readable $path]} {
        fail $cell "parameter set $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    set body [join $lines \n]
    if {[catch {dict size $body}]} {
        fail $cell "parameter set $path is not a list of keys and values"
    }
    return $body
}

proc params::number {cell key value} {
    if {![string is double -strict $value]} {
        fail $cell "$key is '$value', not a number"
    }
    return $value
}

# spec is the topology's list of {device kind}, with kind npn or resistor
proc params::check {cell set spec} {
    variable resistor_types
    foreach key {topology drive} {
        if {![dict exists $set $key]} {
            fail $cell "key $key is missing"
        }
    }
    set drive [dict get $set drive]
    if {$drive ni {1 2 4}} {
        fail $cell "drive is '$drive', not 1, 2 or 4"
    }
    foreach {device kind} $spec {
        if {![dict exists $set $device]} {
            fail $cell "key $device is missing"
        }
        set values [dict get $set $device]
        if {[catch {dict size $values}]} {
            fail $cell "$device is not a list of keys and values"
        }
        switch -- $kind {
            npn {
                check_keys $cell $device $values {nx}
                set nx [dict get $values nx]
                if {![string is integer -strict $nx]} {
                    fail $cell "$device nx is '$nx', not a whole number"
                }
                set low [rules::kit_stated npn13G2_minNX]
                set high [rules::kit_stated npn13G2_maxNX]
                if {$nx < $low || $nx > $high} {
                    fail $cell "$device nx is $nx, outside $low to $high"
                }
            }
            resistor {
                check_keys $cell $device $values {type w l ohm}
                set type [dict get $values type]
                if {$type ni $resistor_types} {
                    fail $cell "$device type is '$type', not one of [join $resistor_types {, }]"
                }
                foreach {key limit} {w minW l minL} {
                    set value [number $cell "$device $key" [dict get $values $key]]
                    set least [rules::kit ${type}_$limit]
                    if {$value < $least - 1e-9} {
                        fail $cell "$device $key is $value um, below the kit's $type minimum of $least um"
                    }
                }
                set target [number $cell "$device ohm" [dict get $values ohm]]
                if {$target <= 0} {
                    fail $cell "$device ohm is $target, not above zero"
                }
                if {[dict exists $values segments]} {
                    set segments [dict get $values segments]
                    if {![string is integer -strict $segments] || $segments < 1} {
                        fail $cell "$device segments is '$segments', not a whole number from 1"
                    }
                }
            }
            default {
                error "params: topology lists $device as '$kind', which is neither npn nor resistor"
            }
        }
    }
    return $set
}

proc params::check_keys {cell device values keys} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail $cell "key $device $key is missing"
        }
    }
}

# ports, input pairs and functions of a topology, fixed or chosen by the parameter set
proc params::topology_info {topology set} {
    if {[llength [info procs ::topology::${topology}::info]]} {
        return [::topology::${topology}::info $set]
    }
    return [dict create ports [set ::topology::${topology}::ports] \
        pairs [set ::topology::${topology}::pairs] functions [set ::topology::${topology}::functions]]
}
