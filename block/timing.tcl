# sta -no_init -no_splash -exit block/timing.tcl
# BLOCK_RESULTS and BLOCK_LIBS name other folders for the routed result and the Liberty files.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block routed_design.tcl]
set results [file join $root build block results ihp-sg13g2 gsk_block base]
if {[info exists ::env(BLOCK_RESULTS)]} {
    set results $::env(BLOCK_RESULTS)
}
set libs [file join $root build lib]
if {[info exists ::env(BLOCK_LIBS)]} {
    set libs $::env(BLOCK_LIBS)
}
set corners {tt ss}
set groups {to_latch to_flop from_flop through}

read_routed_design $results $libs $corners gsk_block

# data inputs into the latches, latches and flip-flops into the flip-flops, flip-flops to the
# outputs, and inputs through to the outputs
set flop_data [all_registers -edge_triggered -data_pins]
set flop_clocks [all_registers -edge_triggered -clock_pins]
if {![llength $flop_data]} {
    error "timing: the routed netlist holds no flip-flop"
}

# A cell with flip-flops and a latch, as the retimed mux is, counts as both kinds, and its
# latch takes its data inside the cell. Its pins stand with the flip-flops.
set flop_names [lmap pin $flop_data {get_full_name $pin}]
set latch_data {}
foreach pin [all_registers -level_sensitive -data_pins] {
    if {[get_property $pin direction] eq "input" && [get_full_name $pin] ni $flop_names} {
        lappend latch_data $pin
    }
}
set latch_clocks [all_registers -level_sensitive -clock_pins]
if {![llength $latch_data]} {
    error "timing: the routed netlist holds no latch"
}
group_path -name to_latch -from [all_inputs -no_clocks] -to $latch_data
group_path -name to_flop -from [concat $latch_clocks $flop_clocks] -to $flop_data
group_path -name from_flop -from $flop_clocks -to [all_outputs]
group_path -name through -from [all_inputs -no_clocks] -to [all_outputs]

# A path that no group takes stays in its clock's group and would go unreported.
foreach corner $corners {
    foreach clock [all_clocks] {
        foreach delay {max min} {
            set ends [find_timing_paths -path_delay $delay -corner $corner -path_group [get_name $clock] \
                -group_path_count 1000 -endpoint_path_count 1]
            if {[llength $ends]} {
                error "timing: [llength $ends] [expr {$delay eq "max" ? "setup" : "hold"}] paths at corner $corner\
                    lie in no path group, the first to [get_full_name [[lindex $ends 0] pin]]"
            }
        }
    }
}

proc picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

set worst [dict create]
set rule "====== ============ ============ ============ ====================== ======================"
puts $rule
puts [format "%-6s %-12s %-12s %-12s %-22s %s" Corner "Path group" "Setup (ps)" "Hold (ps)" "Worst endpoint, setup" \
    "Worst endpoint, hold"]
puts $rule
foreach corner $corners {
    foreach group $groups {
        set slacks {}
        set endpoints {}
        foreach delay {max min} {
            set ends [find_timing_paths -path_delay $delay -corner $corner -path_group $group -group_path_count 1]
            if {![llength $ends]} {
                error "timing: path group $group has no [expr {$delay eq "max" ? "setup" : "hold"}] path at corner $corner"
            }
            set end [lindex $ends 0]
            set slack [$end slack]
            lappend slacks $slack
            lappend endpoints [get_full_name [$end pin]]
            set key "$corner $delay"
            if {![dict exists $worst $key] || $slack < [dict get $worst $key]} {
                dict set worst $key $slack
            }
        }
        puts [format "%-6s %-12s %-12s %-12s %-22s %s" $corner $group [picoseconds [lindex $slacks 0]] \
            [picoseconds [lindex $slacks 1]] {*}$endpoints]
    }
}
puts $rule
foreach corner $corners {
    puts "$corner: worst setup slack [picoseconds [dict get $worst "$corner max"]] ps,\
        worst hold slack [picoseconds [dict get $worst "$corner min"]] ps"
}
