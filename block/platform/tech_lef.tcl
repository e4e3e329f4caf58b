#!/usr/bin/env tclsh
# tclsh tech_lef.tcl KIT_TECH_LEF OUT
# The kit's technology LEF with TopMetal1 horizontal and TopMetal2 vertical, so that the
# PDN lays TopMetal2 straps across the cells' TopMetal1 rails.

lassign $argv source target
if {![file readable $source]} {
    puts stderr "tech_lef: $source is missing"
    exit 1
}
set handle [open $source r]
set text [read $handle]
close $handle
set out {}
set layer ""
set swapped 0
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
    lappend out $line
}
if {$swapped != 2} {
    puts stderr "tech_lef: swapped $swapped directions in $source, expected 2"
    exit 1
}
file mkdir [file dirname $target]
set handle [open $target w]
puts $handle [join $out \n]
close $handle
