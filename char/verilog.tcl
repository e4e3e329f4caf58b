#!/usr/bin/env tclsh
# tclsh char/verilog.tcl LIB OUT ?CELL ...?, by default every cell of LIB

namespace eval verilog {}

# The cells of a Liberty file: name -> pins, storage groups, arcs keyed by related pin, output
# and timing type, and constraints keyed by clock and data, each with the first grid point.
proc verilog::read_lib {path} {
    if {![file readable $path]} {
        error "verilog: the Liberty $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells [dict create]
    set cell ""
    set pin ""
    set table ""
    set related ""
    set type combinational
    foreach line [split $text \n] {
        if {[regexp {^\s*cell \((\S+)\)} $line -> cell]} {
            dict set cells $cell pins {}
            dict set cells $cell storage {}
            dict set cells $cell arcs {}
            dict set cells $cell constraints {}
        } elseif {$cell ne "" && [regexp {^\s*pin \((\S+)\)} $line -> pin]} {
            dict set cells $cell pins $pin direction ""
        } elseif {$pin ne "" && [regexp {^\s*direction : (\w+);} $line -> direction]} {
            dict set cells $cell pins $pin direction $direction
        } elseif {$pin ne "" && [regexp {^\s*function : "([^"]+)";} $line -> function]} {
            dict set cells $cell pins $pin function $function
        } elseif {$cell ne "" && [regexp {^\s*latch \((\w+), (\w+)\) \{ enable : "(!?\w+)"; data_in : "(\w+)"; \}} $line -> true complement clock data]} {
            dict set cells $cell storage [linsert [dict get $cells $cell storage] end \
                [dict create kind latch true $true complement $complement clock $clock data $data]]
        } elseif {$cell ne "" && [regexp {^\s*ff \((\w+), (\w+)\) \{ clocked_on : "(!?\w+)"; next_state : "(\w+)"; \}} $line -> true complement clock data]} {
            dict set cells $cell storage [linsert [dict get $cells $cell storage] end \
                [dict create kind flop true $true complement $complement clock $clock data $data]]
        } elseif {[regexp {^\s*(latch|ff) \(} $line]} {
            error "verilog: $path: the line '[string trim $line]' of $cell can't be read"
        } elseif {$pin ne "" && [regexp {^\s*timing \(\) \{} $line]} {
            set type combinational
        } elseif {$pin ne "" && [regexp {^\s*timing_type : (\w+);} $line -> type]} {
        } elseif {$pin ne "" && [regexp {^\s*related_pin : "([^"]+)";} $line -> related]} {
        } elseif {$pin ne "" && [regexp {^\s*(cell_rise|cell_fall|rise_constraint|fall_constraint) \(} $line -> table]} {
        } elseif {$table ne "" && [regexp {^\s*"([^,"]+)[,"]} $line -> first]} {
            if {![string is double -strict $first]} {
                error "verilog: $path: $cell $pin $table starts with '$first'"
            }
            if {$type in {combinational rising_edge falling_edge}} {
                dict set cells $cell arcs [list $related $pin $type] $table $first
            } else {
                dict set cells $cell constraints "$related $pin" $type $table $first
            }
            set table ""
        }
    }
    if {![dict size $cells]} {
        error "verilog: $path holds no cell"
    }
    return $cells
}

# the stricter of two constraints, the larger, which holds for both of the data's edges
proc verilog::stricter {first second} {
    return [expr {max($first, $second)}]
}

# the value of a Liberty function, values a dict of name to 0 or 1; Tcl's operators keep
# Liberty's order, ! before ^ before & before |
proc verilog::evaluate {function values} {
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $function] {
        if {![dict exists $values $name]} {
            error "verilog: the function '$function' names $name, which is neither the clock nor a state"
        }
    }
    set text [regsub -all {[A-Za-z_]\w*} [string map {& " && " | " || "} $function] {[dict get $values &]}]
    return [expr "([subst -nobackslashes -novariables $text]) ? 1 : 0"]
}

# a Liberty function in Verilog, with each state's register in place of its name
proc verilog::expression {function names} {
    set text ""
    foreach {token name} [regexp -all -inline {([A-Za-z_]\w*)|[^A-Za-z_]} $function] {
        append text [expr {[dict exists $names $name] ? [dict get $names $name] : $token}]
    }
    return [string map {! ~} $text]
}

# The data input whose level an output shows after an edge of a clock, and whether the output
# follows it or inverts it, as {data +|-}. The output shows one state, whose latch or
# flip-flop takes a data input, or another state, which leads to one in turn.
proc verilog::carried {cell info pin clock level} {
    set function [dict get $info pins $pin function]
    set storage [dict get $info storage]
    set shown {}
    foreach group $storage {
        set levels [dict create $clock $level]
        foreach other $storage {
            set value [expr {$other eq $group}]
            dict set levels [dict get $other true] $value
            dict set levels [dict get $other complement] [expr {!$value}]
        }
        set high [evaluate $function $levels]
        dict set levels [dict get $group true] 0
        dict set levels [dict get $group complement] 1
        if {$high != [evaluate $function $levels]} {
            lappend shown [list $group [expr {$high ? "+" : "-"}]]
        }
    }
    if {[llength $shown] != 1} {
        error "verilog: $cell: after $clock turns to $level, $pin shows [llength $shown] states, not one"
    }
    lassign [lindex $shown 0] group polarity
    set data [dict get $group data]
    for {set step 0} {$step < [llength $storage]} {incr step} {
        set next ""
        foreach other $storage {
            if {[dict get $other true] eq $data} {
                set next $other
            }
        }
        if {$next eq ""} {
            return [list $data $polarity]
        }
        set data [dict get $next data]
    }
    error "verilog: $cell: the states that $pin shows take one another in a ring"
}

# A module of buf and not for a buffer's outputs and an assignment for any other function, a
# register for each latch or flip-flop, and the delays of the smallest slew and load. A cell of
# one latch or flip-flop names its register state. Every signal pin is a port, VBIAS too, so
# that the netlists that connect it elaborate; a cell without a function has ports alone.
proc verilog::module {cell info lib} {
    set signals {}
    set lines {}
    foreach {pin pininfo} [dict get $info pins] {
        set direction [dict get $pininfo direction]
        if {$direction ni {input output inout}} {
            error "verilog: $cell: $lib gives $pin the direction '$direction'"
        }
        lappend signals $pin
        lappend lines "    $direction $pin;"
    }
    set storage [dict get $info storage]
    set body {}
    set paths {}
    set names [dict create]
    set registers {}
    foreach group $storage {
        set register [expr {[llength $storage] == 1 ? "state" : [dict get $group true]}]
        dict set names [dict get $group true] $register
        dict set names [dict get $group complement] ~$register
        lappend registers $register
    }
    if {[llength $registers]} {
        lappend body "    reg [join $registers {, }];" ""
    }

    # a cell with a flip-flop has no reset and powers up in Liberty's state 0
    if {"flop" in [lmap group $storage {dict get $group kind}]} {
        if {[llength $registers] == 1} {
            lappend body "    initial" "        [lindex $registers 0] = 1'b0;" ""
        } else {
            lappend body "    initial begin" {*}[lmap register $registers {string cat "        $register = 1'b0;"}] "    end" ""
        }
    }
    foreach group $storage {
        set register [dict get $names [dict get $group true]]
        set data [expression [dict get $group data] $names]
        set clock [string map {! ~} [dict get $group clock]]
        if {[dict get $group kind] eq "latch"} {
            lappend body "    always @(*)" "        if ($clock)" "            $register = $data;" ""
        } elseif {[regexp {^~(\w+)$} $clock -> name]} {
            lappend body "    always @(negedge $name)" "        $register <= $data;" ""
        } else {
            lappend body "    always @(posedge $clock)" "        $register <= $data;" ""
        }
    }
    foreach group $storage {
        set data [dict get $group data]
        if {![dict exists $names $data] && ![dict exists $info constraints "[string trimleft [dict get $group clock] !] $data"]} {
            error "verilog: $cell: $lib has no setup or hold of $data"
        }
    }

    foreach {pin pininfo} [dict get $info pins] {
        if {![dict exists $pininfo function]} continue
        set function [dict get $pininfo function]
        foreach name [regexp -all -inline {[A-Za-z_]\w*} $function] {
            if {![dict exists $names $name] && ![dict exists $info pins $name]} {
                error "verilog: $cell: $pin gives $function, and $lib has no pin, latch or ff of $name"
            }
        }
        if {[dict exists $names $function]} {
            lappend body "    assign $pin = [dict get $names $function];"
        } elseif {[regexp {^(!?)(\w+)$} $function -> inverted input]} {
            lappend body "    [expr {$inverted eq "!" ? "not" : "buf"}] ($pin, $input);"
        } elseif {[regexp {^[\w\s()!&|^]+$} $function]} {
            lappend body "    assign $pin = [expression $function $names];"
        } else {
            error "verilog: $cell: the function '$function' of $pin can't be written in Verilog"
        }
        set arcs [lmap key [dict keys [dict get $info arcs]] {
            if {[lindex $key 1] ne $pin} continue
            set key
        }]
        if {![llength $arcs]} {
            error "verilog: $cell: $lib has no delay to $pin"
        }
        foreach key $arcs {
            lassign $key input output type
            if {![dict exists $info arcs $key cell_rise] || ![dict exists $info arcs $key cell_fall]} {
                error "verilog: $cell: $lib has no delay of $input to $pin"
            }
            set rise [format %.3f [expr {[dict get $info arcs $key cell_rise] * 1000.0}]]
            set fall [format %.3f [expr {[dict get $info arcs $key cell_fall] * 1000.0}]]
            if {$type eq "combinational"} {
                lappend paths "        ($input => $pin) = ($rise, $fall);"
                continue
            }
            if {![llength $storage]} {
                error "verilog: $cell: $lib has an edge to $pin, whose function '$function' is no state"
            }
            set level [expr {$type eq "rising_edge"}]
            lassign [carried $cell $info $pin $input $level] data polarity
            lappend paths "        ([expr {$level ? "posedge" : "negedge"}] $input => ($pin $polarity: $data)) = ($rise, $fall);"
        }
    }

    # one setup and one hold for each data pin and each edge that closes a latch or clocks a
    # flip-flop on it, the stricter of the data's two edges
    dict for {key types} [dict get $info constraints] {
        lassign $key clock data
        if {![llength $storage]} {
            error "verilog: $cell: $lib constrains $data, but has no latch or ff"
        }
        set checked 0
        foreach type {rising falling} {
            if {![dict exists $types setup_$type] && ![dict exists $types hold_$type]} continue
            foreach kind {setup hold} {
                if {![dict exists $types ${kind}_$type]} {
                    error "verilog: $cell: $lib has no ${kind}_$type of $data"
                }
                set values [dict get $types ${kind}_$type]
                foreach table {rise_constraint fall_constraint} {
                    if {![dict exists $values $table]} {
                        error "verilog: $cell: $lib has no $table in the $kind of $data"
                    }
                }
                set $kind [format %.3f [expr {[stricter [dict get $values rise_constraint] [dict get $values fall_constraint]] * 1000.0}]]
            }
            lappend paths "        \$setuphold([dict get {rising posedge falling negedge} $type] $clock, $data, $setup, $hold);"
            incr checked
        }
        if {!$checked} {
            error "verilog: $cell: $lib constrains $data by [join [dict keys $types] { and }], neither a setup nor a hold"
        }
    }
    set text [list "// generated by char/verilog.tcl from $lib" \
        "`timescale 1ps/1fs" \
        "module $cell ([join $signals {, }]);" \
        {*}$lines]
    if {[llength $body]} {
        lappend text "" {*}$body
    }
    if {[llength $paths]} {
        lappend text "" "    specify" {*}$paths "    endspecify"
    }
    return [join [list {*}$text "endmodule"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv lib out
    set cells [lrange $argv 2 end]
    if {[catch {
        set infos [verilog::read_lib $lib]
        if {![llength $cells]} {
            set cells [dict keys $infos]
        }
        foreach cell $cells {
            if {![dict exists $infos $cell]} {
                error "verilog: $lib has no cell $cell"
            }
            set handle [open [file join $out $cell.v] w]
            puts $handle [verilog::module $cell [dict get $infos $cell] [file tail $lib]]
            close $handle
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
