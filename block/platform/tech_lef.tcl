#!/usr/bin/env tclsh
# tclsh tech_lef.tcl KIT_TECH_LEF OUT
# The kit's technology LEF with TopMetal1 horizontal and TopMetal2 vertical, so that the
# PDN lays TopMetal2 straps across the cells' TopMetal1 rails, and with the VBIAS net's vias.

# A VBIAS via is one row of cuts along the horizontal metal, so that it lands within a cell's
# 0.42 um VBIAS rail; its cut count sets the drop of the routed block (Routed block, VBIAS drop).
set vbias_cuts 8
set vbias_layers {Via2 Via3 Via4}

proc fail {message} {
    puts stderr "tech_lef: $message"
    exit 1
}

lassign $argv source target
if {![file readable $source]} {
    fail "$source is missing"
}
set handle [open $source r]
set text [read $handle]
close $handle

# directions swapped; routing layers in order and the cut layers' size, spacing and enclosure
set out {}
set layer ""
set swapped 0
set routing {}
set cuts [dict create]
foreach line [split $text \n] {
    if {[regexp {^LAYER\s+(\S+)} $line -> layer]} {
    } elseif {[regexp {^END\s+(\S+)} $line -> ended] && $ended eq $layer} {
        set layer ""
    }
    if {$layer eq "TopMetal1" && [regexp {^\s*DIRECTION\s+VERTICAL} $line]} {
        set line [regsub VERTICAL $line HORIZONTAL]
        incr swapped
    } elseif {$layer eq "TopMetal2" && [regexp {^\s*DIRECTION\s+HORIZONTAL} $line]} {
        set line [regsub HORIZONTAL $line VERTICAL]
        incr swapped
    }
    if {$layer ne ""} {
        if {[regexp {^\s*TYPE\s+ROUTING\s*;} $line]} {
            lappend routing $layer
        } elseif {[regexp {^\s*TYPE\s+CUT\s*;} $line]} {
            dict set cuts $layer below [lindex $routing end]
        } elseif {[dict exists $cuts $layer]} {
            if {[regexp {^\s*WIDTH\s+(\S+)\s*;} $line -> value]} {
                dict set cuts $layer width $value
            } elseif {[regexp {^\s*SPACING\s+(\S+)\s*;} $line -> value]} {
                dict set cuts $layer spacing $value
            } elseif {[regexp {^\s*ENCLOSURE\s+(\S+)\s+(\S+)\s*;} $line -> first second]} {
                dict set cuts $layer enclosure [expr {max($first, $second)}]
            }
        }
    }
    lappend out $line
}
if {$swapped != 2} {
    fail "swapped $swapped directions in $source, expected 2"
}

# one row of cuts centred on the via's origin, both metals enclosing it by the larger enclosure
set end [lsearch -regexp $out {^END\s+LIBRARY}]
if {$end < 0} {
    fail "$source has no END LIBRARY"
}
set vias {}
foreach cut $vbias_layers {
    foreach key {below width spacing enclosure} {
        if {![dict exists $cuts $cut $key] || ($key ne "below" && ![string is double -strict [dict get $cuts $cut $key]])} {
            fail "$source gives $cut no $key"
        }
    }
    dict with cuts $cut {
        set above [lindex $routing [expr {[lsearch -exact $routing $below] + 1}]]
        set half_length [expr {($vbias_cuts * $width + ($vbias_cuts - 1) * $spacing) / 2.0}]
        set half_height [expr {$width / 2.0}]
        set metal [format "RECT %.3f %.3f %.3f %.3f ;" [expr {-$half_length - $enclosure}] \
            [expr {-$half_height - $enclosure}] [expr {$half_length + $enclosure}] [expr {$half_height + $enclosure}]]
        lappend vias "VIA ${cut}_VBIAS" "  LAYER $below ;" "    $metal" "  LAYER $cut ;"
        for {set index 0} {$index < $vbias_cuts} {incr index} {
            set x0 [expr {-$half_length + $index * ($width + $spacing)}]
            lappend vias [format "    RECT %.3f %.3f %.3f %.3f ;" $x0 -$half_height [expr {$x0 + $width}] $half_height]
        }
        lappend vias "  LAYER $above ;" "    $metal" "END ${cut}_VBIAS" ""
    }
}
set out [linsert $out $end {*}$vias]

file mkdir [file dirname $target]
set handle [open $target w]
puts $handle [join $out \n]
close $handle
