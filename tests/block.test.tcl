source block/vbias.tcl

proc vbias_case {def currents} {
    set tech [layout::tech [vbias::kit_lef]]
    return [vbias::drops_with [layout::read_def [case_path $def]] $tech [dict get $tech vias] \
        [layout::macros [list [case_path vbias_cells.lef]]] [vbias::table [case_path vbias_joins.txt] joins 4] \
        [vbias::table [case_path $currents] "base currents" 2]]
}

proc vbias_row {result instance} {
    foreach row [dict get $result rows] {
        if {[lindex $row 0] eq $instance} {
            return $row
        }
    }
    error "no row for $instance"
}

# 4 ohm of five Via2 cuts, 4 um of rail, a Via3 cut, 44.52 um of 1 um Metal4, a Via3 cut,
# 4 um of rail and the tail's 10 ohm of Via2 and 10 ohm of Via1: 70.547 ohm
test vbias_drop_by_hand {
    set result [vbias_case vbias_two_rows.def vbias_currents_within.txt]
    expect_equal vbias [dict get $result net] "net"
    expect_near 2.99827e-3 [lindex [vbias_row $result tail0] 3] 1e-8 "drop to tail0"
}

test vbias_just_past_budget_fails {
    set result [vbias_case vbias_two_rows.def vbias_currents_past.txt]
    expect_error "*drop to tail0 is 3.005 mV, over the 3.0 mV budget*" {vbias::verdict [dict get $result rows]}
}

test vbias_just_within_budget_passes {
    set result [vbias_case vbias_two_rows.def vbias_currents_within.txt]
    lassign [vbias::verdict [dict get $result rows]] instance drop_mv
    expect_equal tail0 $instance "worst tail"
    expect_near 2.998 $drop_mv 0.001 "worst drop"
}

test vbias_worst_tail_either_order {
    set first [vbias_case vbias_near_first.def vbias_currents_within.txt]
    set last [vbias_case vbias_near_last.def vbias_currents_within.txt]
    foreach result [list $first $last] {
        expect_equal tail0 [lindex [dict get $result rows] 0 0] "worst tail"
        expect_error "*drop to tail0 is 3.210 mV*" {vbias::verdict [dict get $result rows]}
    }
    expect_near [lindex [vbias_row $first tail0] 3] [lindex [vbias_row $last tail0] 3] 1e-12 "far drop"
    expect_near [lindex [vbias_row $first near0] 3] [lindex [vbias_row $last near0] 3] 1e-12 "near drop"
    if {[lindex [vbias_row $first near0] 3] >= [lindex [vbias_row $first tail0] 3]} {
        error "the abutting tail drops no less than the far one"
    }
}

test vbias_verdict_either_order {
    set over {a cell 1e-5 0.0031}
    set under {b cell 1e-5 0.0029}
    expect_error "*drop to a is 3.100 mV*" {vbias::verdict [list $over $under]}
    expect_error "*drop to a is 3.100 mV*" {vbias::verdict [list $under $over]}
    set lower {c cell 1e-5 0.0020}
    expect_equal b [lindex [vbias::verdict [list $under $lower]] 0] "worse first"
    expect_equal b [lindex [vbias::verdict [list $lower $under]] 0] "worse last"
}

test vbias_missing_def_fails {
    expect_error "*routed DEF * is missing*" {vbias_case vbias_no_such.def vbias_currents_within.txt}
}

test vbias_garbled_def_fails {
    expect_error "*coordinate of net vbias is '4746O', not a number*" {vbias_case vbias_garbled.def vbias_currents_within.txt}
}

test vbias_truncated_def_fails {
    expect_error "*is no complete DEF*" {vbias_case vbias_truncated.def vbias_currents_within.txt}
}

test vbias_net_without_bias_cell_fails {
    expect_error "*VBIAS of tail0 is on net tail_bias, which no gsk_bias_1 drives*" \
        {vbias_case vbias_foreign_net.def vbias_currents_within.txt}
}

test vbias_two_bias_nets_fail {
    expect_error "*gsk_bias_1 instances are on 2 nets (vbias, vbias_second)*" \
        {vbias_case vbias_two_bias_nets.def vbias_currents_within.txt}
}

test vbias_no_bias_cell_fails {
    expect_error "*places no gsk_bias_1*" {vbias_case vbias_no_bias.def vbias_currents_within.txt}
}

test vbias_unrouted_tail_fails {
    expect_error "*tail tail0 has no path to a bias cell*" {vbias_case vbias_unrouted.def vbias_currents_within.txt}
}

test vbias_garbled_currents_fail {
    expect_error "*expected a cell and 2 numbers*" {vbias_case vbias_two_rows.def vbias_currents_garbled.txt}
}

test vbias_cell_without_current_fails {
    expect_error "*base currents give no line for tail_cell*" {vbias_case vbias_two_rows.def vbias_currents_other_cell.txt}
}

test vbias_missing_via_fails {
    set tech [layout::tech [vbias::kit_lef]]
    set vias [dict remove [dict get $tech vias] Via3_XY]
    expect_error "*uses via Via3_XY, which neither the DEF nor the technology LEF defines*" {
        vbias::drops_with [layout::read_def [case_path vbias_two_rows.def]] $tech $vias \
            [layout::macros [list [case_path vbias_cells.lef]]] [vbias::table [case_path vbias_joins.txt] joins 4] \
            [vbias::table [case_path vbias_currents_within.txt] "base currents" 2]
    }
}

test vbias_kit_resistances {
    set tech [layout::tech [vbias::kit_lef]]
    expect_equal 20 [vbias::resistance $tech Via3] "Via3 a cut"
    expect_equal 0.103 [vbias::resistance $tech Metal4] "Metal4 a square"
    expect_equal 2 [dict get $tech vias Via3_DC1L cuts] "cuts of Via3_DC1L"
    expect_error "*states no RESISTANCE for GatPoly*" {vbias::resistance $tech GatPoly}
}

# a GDS of one structure tail_cell with the given boundaries {layer x0 y0 x1 y1}, in nm
proc vbias_gds {path boxes} {
    set data ""
    append data [binary format SSS 6 0x0002 600] [binary format SS 28 0x0102] [binary format S12 [lrepeat 12 0]]
    append data [binary format SSa4 8 0x0206 LIB\0]
    append data [binary format SSWW 20 0x0305 [gds_real_word 1e-3] [gds_real_word 1e-9]]
    append data [binary format SS 28 0x0502] [binary format S12 [lrepeat 12 0]]
    append data [binary format SSa10 14 0x0606 tail_cell\0]
    foreach box $boxes {
        lassign $box layer x0 y0 x1 y1
        append data [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] [binary format SSS 6 0x0E02 0]
        append data [binary format SSI10 44 0x1003 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
        append data [binary format SS 4 0x1100]
    }
    append data [binary format SS 4 0x0700] [binary format SS 4 0x0400]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

proc gds_real_word {value} {
    set exponent 0
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16}]
        incr exponent -1
    }
    return [expr {(($exponent + 64) << 56) | wide(round($value * (1 << 56)))}]
}

proc vbias_map {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map]
}

test vbias_join_read_from_gds {
    set path [file join $root build tests vbias_join.gds]
    file mkdir [file dirname $path]
    vbias_gds $path {{29 8795 2845 8985 3035} {29 9205 2845 9395 3035} {10 8745 2730 9445 3150}
        {19 8795 2795 8985 2985} {19 9205 2795 9395 2985} {19 20000 2795 20190 2985}}
    lassign [vbias::cell_join $path tail_cell {Metal3 0 2.73 30 3.15} [vbias_map]] x y via2 via1
    expect_near 9.095 $x 1e-9 "join x"
    expect_near 2.94 $y 1e-9 "join y"
    expect_equal 2 $via2 "Via2 cuts"
    expect_equal 2 $via1 "Via1 cuts under them"
}

test vbias_join_off_the_rail_fails {
    set path [file join $root build tests vbias_no_join.gds]
    file mkdir [file dirname $path]
    vbias_gds $path {{29 8795 5845 8985 6035}}
    expect_error "*tail_cell has no Via2 cut on its VBIAS rail*" \
        {vbias::cell_join $path tail_cell {Metal3 0 2.73 30 3.15} [vbias_map]}
}

test vbias_two_joins_in_a_cell_fail {
    set path [file join $root build tests vbias_two_joins.gds]
    file mkdir [file dirname $path]
    vbias_gds $path {{29 8795 2845 8985 3035} {29 10395 2845 10585 3035}}
    expect_error "*tail_cell has 2 joins on its VBIAS rail*" \
        {vbias::cell_join $path tail_cell {Metal3 0 2.73 30 3.15} [vbias_map]}
}

test vbias_garbled_gds_fails {
    set path [file join $root build tests vbias_join.gds]
    vbias_gds $path {{29 8795 2845 8985 3035}}
    set cut [file join $root build tests vbias_cut_short.gds]
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set handle [open $cut wb]
    puts -nonewline $handle [string range $data 0 end-30]
    close $handle
    expect_error "*has a record of * bytes*" {vbias::cell_join $cut tail_cell {Metal3 0 2.73 30 3.15} [vbias_map]}
}

test vbias_joins_of_built_cells {
    set macros [layout::macros [glob -directory [file join $root build lef] *.lef]]
    set count 0
    dict for {cell macro} $macros {
        if {![dict exists $macro pins VBIAS]} continue
        set rail [vbias::rail $macros $cell]
        lassign [vbias::cell_join [file join $root build gds $cell.gds] $cell $rail [vbias_map]] x y via2 via1
        if {$via2 < 1 || $via1 < 1 || $y < [lindex $rail 2] || $y > [lindex $rail 4]} {
            error "$cell: join at $x $y with $via2 Via2 and $via1 Via1 cuts"
        }
        incr count
    }
    if {$count < 2} {
        error "only $count built cells have a VBIAS pin"
    }
}

source block/base_current.tcl

test vbias_base_current_simulated {
    lassign [base::measure gsk_buf_1 [file join $root build tests base_current]] current gain
    if {$current <= 1e-7 || $current >= 1e-4} {
        error "base current of gsk_buf_1 is $current A"
    }
    if {$gain <= 50 || $gain >= 1000} {
        error "current gain of gsk_buf_1 is $gain"
    }
}

test vbias_base_current_without_netlist_fails {
    expect_error "*netlist of no_such_cell from signoff extract * is missing*" \
        {base::measure no_such_cell [file join $root build tests base_current]}
}

# the VBIAS rule in OpenROAD on a case of the block's cells
proc vbias_rule {def} {
    global root
    set folder [file join $root build tests vbias_rule]
    file mkdir $folder
    exec tclsh [file join $root block platform tech_lef.tcl] \
        [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef] [file join $folder tech.lef]
    set script [file join $folder run.tcl]
    set handle [open $script w]
    puts $handle "read_lef [file join $folder tech.lef]"
    puts $handle "read_lef [case_path vbias_cells.lef]"
    puts $handle "read_def [case_path $def]"
    puts $handle "source [file join $root block platform vbias_rule.tcl]"
    close $handle
    if {[catch {exec openroad -no_init -no_splash -exit $script 2>@1} output]} {
        error "openroad failed: $output"
    }
    return $output
}

test vbias_rule_takes_the_bias_cells_net {
    if {![string match "*vbias_wide on net vbias\n*" "[vbias_rule vbias_two_rows.def]\n"]} {
        error "the rule went to another net"
    }
}

test vbias_rule_two_nets_fail {
    expect_error "*gsk_bias_1 instances are on 2 nets*" {vbias_rule vbias_two_bias_nets.def}
}

test vbias_rule_without_bias_cell_fails {
    expect_error "*places no gsk_bias_1*" {vbias_rule vbias_no_bias.def}
}

# the block's netlist as yosys reads it before the flow
proc read_netlist {netlist} {
    global root
    exec tclsh [file join $root block read_netlist.tcl] $netlist [file join $root build lib goskein_tt.lib] 2>@1
}

test block_netlist_reads {
    read_netlist [file join $root block block.v]
}

test block_undeclared_net_fails {
    expect_error "*IN_UNDECLARED' is implicitly declared*" {read_netlist [case_path block_undeclared_net.v]}
}

test block_undriven_net_fails {
    expect_error "*select is used but has no driver*" {read_netlist [case_path block_undriven_net.v]}
}

test block_open_input_fails {
    expect_error "*leaves stage0/VBIAS open*" {read_netlist [case_path block_open_input.v]}
}

# the timing report on a results folder and a Liberty folder
proc block_timing {results libs} {
    global root
    exec env BLOCK_RESULTS=$results BLOCK_LIBS=$libs sta -no_init -no_splash -exit \
        [file join $root block timing.tcl] 2>@1
}

proc timing_case {name netlist} {
    global root
    set folder [file join $root build tests timing $name]
    file delete -force $folder
    file mkdir $folder
    if {$netlist ne ""} {
        file copy $netlist [file join $folder 6_final.v]
    }
    file copy [file join $root block constraint.sdc] [file join $folder 6_final.sdc]
    file copy [case_path timing_empty.spef] [file join $folder 6_final.spef]
    return $folder
}

test block_timing_reports_both_corners {
    set output [block_timing [file join $root build block results ihp-sg13g2 gsk_block base] [file join $root build lib]]
    foreach corner {tt ss} {
        if {![regexp "\n$corner: worst setup slack -?\[0-9.\]+ ps, worst hold slack -?\[0-9.\]+ ps" $output]} {
            error "no slack line for $corner"
        }
    }
}

test block_timing_without_liberty_fails {
    set empty [file join $root build tests timing no_libs]
    file mkdir $empty
    expect_error "*Liberty of corner tt * is missing*" \
        {block_timing [timing_case latch_unused [case_path timing_latch_unused.v]] $empty}
}

test block_timing_without_netlist_fails {
    expect_error "*routed netlist * is missing*" {block_timing [timing_case no_netlist ""] [file join $root build lib]}
}

test block_timing_without_path_group_fails {
    expect_error "*path group from_latch has no setup path at corner tt*" \
        {block_timing [timing_case latch_unused [case_path timing_latch_unused.v]] [file join $root build lib]}
}
