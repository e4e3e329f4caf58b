namespace eval prbs7_logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # two periods of the sequence
    variable least 254

    variable leaves {gsk_dff_1 gsk_xor2_1 gsk_mux2_1 gsk_buf_2}
}

# the macro's model and its leaves' models; macro replaces the committed gsk_prbs7
proc prbs7_logic::models {{macro ""}} {
    variable root
    variable leaves
    if {$macro eq ""} {
        set macro [file join $root prbs7 gsk_prbs7.v]
    }
    return [list $macro {*}[lmap leaf $leaves {file join $root verilog $leaf.v}]]
}

# the sources compiled and run by Icarus in a new folder, each define given as -D; returns the
# path of the run's log. -gspecify takes the leaves' path delays, and Icarus warns that it
# ignores their $setuphold.
proc prbs7_logic::simulate {folder sources {defines {}}} {
    foreach source $sources {
        if {![file exists $source]} {
            error "prbs7_logic: $source is missing"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set program [file join $folder bench.vvp]
    set flags [lmap define $defines {string cat -D $define}]
    if {[catch {exec iverilog -g2012 -gspecify -o $program {*}$flags {*}$sources 2>@1} message]} {
        error "prbs7_logic: iverilog did not compile the bench in $folder: $message"
    }
    set code [catch {exec vvp -n $program 2>@1} output]
    set log [file join $folder run.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$code} {
        error "prbs7_logic: vvp stopped in $folder: $output"
    }
    return $log
}

# the run's start state, counts and bits as a dict. Every line that starts with prbs7: must
# read, the counts must appear once, both bit strings must hold as many bits as were compared,
# and the count of mismatches must agree with the bits.
proc prbs7_logic::result {log} {
    if {![file exists $log]} {
        error "prbs7_logic: the log $log is missing"
    }
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle

    set found [dict create]
    foreach line $lines {
        if {![string match prbs7:* $line]} continue
        if {[regexp {^prbs7: compared (0|[1-9][0-9]*) mismatches (0|[1-9][0-9]*)$} $line -> compared mismatches]} {
            set fields [dict create compared $compared mismatches $mismatches]
        } elseif {[regexp {^prbs7: start ([01]{7})$} $line -> start]} {
            set fields [dict create start $start]
        } elseif {[regexp {^prbs7: (model|reference) ([01]+)$} $line -> name bits]} {
            set fields [dict create $name $bits]
        } else {
            error "prbs7_logic: $log has the line '$line', which does not read"
        }
        dict for {name value} $fields {
            if {[dict exists $found $name]} {
                error "prbs7_logic: $log gives $name twice"
            }
            dict set found $name $value
        }
    }

    foreach name {compared mismatches start model reference} {
        if {![dict exists $found $name]} {
            error "prbs7_logic: $log holds no line of $name"
        }
    }
    set compared [dict get $found compared]
    foreach name {model reference} {
        set length [string length [dict get $found $name]]
        if {$length != $compared} {
            error "prbs7_logic: $log gives $length bits of the $name and $compared compared"
        }
    }
    set counted 0
    foreach model [split [dict get $found model] ""] reference [split [dict get $found reference] ""] {
        incr counted [expr {$model ne $reference}]
    }
    if {$counted != [dict get $found mismatches]} {
        error "prbs7_logic: $log gives [dict get $found mismatches] mismatches and its bits differ in $counted"
    }
    return $found
}

# the result of a log that compares at least two periods without a mismatch
proc prbs7_logic::judge {log} {
    variable least
    set found [result $log]
    set compared [dict get $found compared]
    set mismatches [dict get $found mismatches]
    if {$compared < $least} {
        error "prbs7_logic: $log compares $compared bits, fewer than $least"
    }
    if {$mismatches > 0} {
        error "prbs7_logic: $log has $mismatches mismatches in $compared bits"
    }
    return $found
}

# the bench and the reference run on the models in folder and judged
proc prbs7_logic::compare {folder bench reference {defines {}} {macro ""}} {
    return [judge [simulate $folder [list $bench $reference {*}[models $macro]] $defines]]
}
