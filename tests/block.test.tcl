source block/vbias.tcl

proc vbias_case {def currents {joins vbias_joins.txt}} {
    set tech [layout::tech [vbias::kit_lef]]
    return [vbias::drops_with [layout::read_def [case_path $def]] $tech [dict get $tech vias] \
        [lef::macros [list [case_path vbias_cells.lef]]] [vbias::joins_table [case_path $joins]] \
        [vbias::table [case_path $currents] "base currents" 3]]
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
    expect_error "*expected a cell and 3 numbers*" {vbias_case vbias_two_rows.def vbias_currents_garbled.txt}
}

test vbias_cell_without_current_fails {
    expect_error "*base currents give no line for tail_cell*" {vbias_case vbias_two_rows.def vbias_currents_other_cell.txt}
}

test vbias_missing_via_fails {
    set tech [layout::tech [vbias::kit_lef]]
    set vias [dict remove [dict get $tech vias] Via3_XY]
    expect_error "*uses via Via3_XY, which neither the DEF nor the technology LEF defines*" {
        vbias::drops_with [layout::read_def [case_path vbias_two_rows.def]] $tech $vias \
            [lef::macros [list [case_path vbias_cells.lef]]] [vbias::joins_table [case_path vbias_joins.txt]] \
            [vbias::table [case_path vbias_currents_within.txt] "base currents" 3]
    }
}

# Two joins of 20 ohm each draw 50 uA of the cell's 100 uA. The bias cell's join of 4 ohm
# carries both, 14 um of 0.42 um rail at 0.103 ohm/sq (3.4333 ohm) both, and the 10 um
# between the joins (2.4524 ohm) the far one's share: 1.7433 mV and 1.8660 mV.
test vbias_split_current_by_hand {
    foreach def {vbias_pair.def vbias_pair_flipped.def} near {pair0.1 pair0.2} far {pair0.2 pair0.1} {
        set result [vbias_case $def vbias_currents_pair.txt]
        expect_equal [list $far $near] [lmap row [dict get $result rows] {lindex $row 0}] "rows of $def, worst first"
        foreach row [dict get $result rows] {
            expect_near 5e-5 [lindex $row 2] 1e-12 "current of [lindex $row 0]"
        }
        expect_near 1.743333e-3 [lindex [vbias_row $result $near] 3] 1e-9 "drop to the near join of $def"
        expect_near 1.865952e-3 [lindex [vbias_row $result $far] 3] 1e-9 "drop to the far join of $def"
        expect_equal $far [lindex [vbias::verdict [dict get $result rows]] 0] "worst join of $def"
    }
}

# A bias cell abuts each end of the pair, as at the retimed mux of the block. Each bias cell's
# 4 ohm join and the rail to the nearer join, 14 um on the left and 6 um on the right, make
# 7.4333 ohm and 5.4714 ohm, and the 10 um between the joins 2.4524 ohm. The two nodal
# equations with 50 uA at each join give 0.32419 mV and 0.30852 mV on the rail, and each
# join's 20 ohm adds 1 mV.
test vbias_fed_from_both_ends_by_hand {
    set result [vbias_case vbias_pair_both_ends.def vbias_currents_pair.txt]
    expect_near 1.324186e-3 [lindex [vbias_row $result pair0.1] 3] 1e-9 "drop to pair0.1"
    expect_near 1.308521e-3 [lindex [vbias_row $result pair0.2] 3] 1e-9 "drop to pair0.2"
    expect_equal pair0.1 [lindex [vbias::verdict [dict get $result rows]] 0] "worst join"
}

# A rail cell passes the rail between the bias cell and the tail: the bias cell's 4 ohm join,
# 28 um of 0.42 um rail at 0.103 ohm/sq (6.8667 ohm) and the tail's 20 ohm carry 42.5 uA.
test vbias_rail_cell_passes_the_rail {
    set result [vbias_case vbias_rail_between.def vbias_currents_within.txt]
    expect_equal {tail0} [lmap row [dict get $result rows] {lindex $row 0}] "rows"
    expect_near 1.311833e-3 [lindex [vbias_row $result tail0] 3] 1e-9 "drop to tail0"
}

# 18 um of rail (4.4143 ohm) between the joins; the rail cell on no net stands apart
test vbias_rail_cell_on_no_net_stands_apart {
    set result [vbias_case vbias_rail_apart.def vbias_currents_within.txt]
    expect_near 1.207607e-3 [lindex [vbias_row $result tail0] 3] 1e-9 "drop to tail0"
}

test vbias_joins_unlike_tails_fail {
    expect_error "*pair_cell has 2 joins in the joins table and 1 tails in the base currents*" \
        {vbias_case vbias_pair.def vbias_currents_pair_one_tail.txt}
}

test vbias_join_given_twice_fails {
    expect_error "*gives the join of pair_cell at (5.000, 2.940) twice*" \
        {vbias_case vbias_pair.def vbias_currents_pair.txt vbias_joins_twice.txt}
}

test vbias_join_off_the_rails_fails {
    expect_error "*join of pair_cell at (25.000, 2.940) lies on no VBIAS rail*" \
        {vbias_case vbias_pair.def vbias_currents_pair.txt vbias_joins_off_rail.txt}
}

test vbias_kit_resistances {
    set tech [layout::tech [vbias::kit_lef]]
    expect_equal 20 [vbias::resistance $tech Via3] "Via3 a cut"
    expect_equal 0.103 [vbias::resistance $tech Metal4] "Metal4 a square"
    expect_equal 2 [dict get $tech vias Via3_DC1L cuts] "cuts of Via3_DC1L"
    expect_error "*states no RESISTANCE for GatPoly*" {vbias::resistance $tech GatPoly}
}

# a GDS of structures {name boxes references}, boxes {layer x0 y0 x1 y1} and references
# {kind name x y records} in nm, kind sref or aref and records the raw records after the name
proc vbias_gds_library {path structures} {
    set data ""
    append data [binary format SSS 6 0x0002 600] [binary format SS 28 0x0102] [binary format S12 [lrepeat 12 0]]
    append data [gds_string 0x0206 LIB]
    append data [binary format SSWW 20 0x0305 [gds_real_word 1e-3] [gds_real_word 1e-9]]
    foreach structure $structures {
        lassign $structure name boxes references
        append data [binary format SS 28 0x0502] [binary format S12 [lrepeat 12 0]]
        append data [gds_string 0x0606 $name]
        foreach box $boxes {
            lassign $box layer x0 y0 x1 y1
            append data [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] [binary format SSS 6 0x0E02 0]
            append data [binary format SSI10 44 0x1003 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
            append data [binary format SS 4 0x1100]
        }
        foreach reference $references {
            lassign $reference kind leaf x y records
            if {$kind eq "sref"} {
                append data [binary format SS 4 0x0A00] [gds_string 0x1206 $leaf] $records
                append data [binary format SSII 12 0x1003 $x $y]
            } else {
                append data [binary format SS 4 0x0B00] [gds_string 0x1206 $leaf] $records
                append data [binary format SSSS 8 0x1302 2 1]
                append data [binary format SSI6 28 0x1003 [list $x $y [expr {$x + 40000}] $y $x [expr {$y + 25200}]]]
            }
            append data [binary format SS 4 0x1100]
        }
        append data [binary format SS 4 0x0700]
    }
    append data [binary format SS 4 0x0400]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# a GDS of one structure tail_cell with the given boundaries {layer x0 y0 x1 y1}, in nm
proc vbias_gds {path boxes} {
    vbias_gds_library $path [list [list tail_cell $boxes {}]]
}

proc gds_string {code text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return [binary format SSa* [expr {4 + [string length $text]}] $code $text]
}

proc gds_real_word {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16}]
        incr exponent -1
    }
    return [expr {(($exponent + 64) << 56) | wide(round($value * (1 << 56)))}]
}

proc vbias_map {} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map]
}

set vbias_rail {{Metal3 0 2.73 30 3.15}}

test vbias_join_read_from_gds {
    set path [file join $root build tests vbias_join.gds]
    file mkdir [file dirname $path]
    vbias_gds $path {{29 8795 2845 8985 3035} {29 9205 2845 9395 3035} {10 8745 2730 9445 3150}
        {19 8795 2795 8985 2985} {19 9205 2795 9395 2985} {19 20000 2795 20190 2985}}
    set joins [vbias::cell_joins $path tail_cell $vbias_rail [vbias_map]]
    expect_equal 1 [llength $joins] "joins"
    lassign [lindex $joins 0] x y via2 via1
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
        {vbias::cell_joins $path tail_cell $vbias_rail [vbias_map]}
}

# cuts 1.01 um apart are two joins, cuts 0.99 um apart one
test vbias_two_joins_in_a_cell {
    set path [file join $root build tests vbias_two_joins.gds]
    file mkdir [file dirname $path]
    vbias_gds $path {{29 9995 2845 10185 3035} {29 8795 2845 8985 3035} {29 11175 2845 11365 3035}}
    set joins [vbias::cell_joins $path tail_cell $vbias_rail [vbias_map]]
    expect_equal 2 [llength $joins] "joins"
    expect_near 8.89 [lindex $joins 0 0] 1e-9 "first join x"
    expect_equal 1 [lindex $joins 0 2] "Via2 cuts of the first join"
    expect_near 10.68 [lindex $joins 1 0] 1e-9 "second join x"
    expect_equal 2 [lindex $joins 1 2] "Via2 cuts of the second join"
}

# the join of vbias_join_read_from_gds as a leaf placed twice, 20 um apart, on two rails
set vbias_leaf {leaf {{29 8795 2845 8985 3035} {29 9205 2845 9395 3035} {10 8745 2730 9445 3150}
    {19 8795 2795 8985 2985} {19 9205 2795 9395 2985}} {}}
set vbias_pair_rails {{Metal3 0 2.73 20 3.15} {Metal3 20 2.73 40 3.15}}

test vbias_joins_of_placed_leaves {
    set path [file join $root build tests vbias_leaves.gds]
    file mkdir [file dirname $path]
    vbias_gds_library $path [list [list pair_cell {{30 0 2730 40000 3150}} {{sref leaf 20000 0 ""} {sref leaf 0 0 ""}}] \
        $vbias_leaf]
    set joins [vbias::cell_joins $path pair_cell $vbias_pair_rails [vbias_map]]
    expect_equal 2 [llength $joins] "joins"
    foreach join $joins x {9.095 29.095} {
        lassign $join jx jy via2 via1
        expect_near $x $jx 1e-9 "join x"
        expect_near 2.94 $jy 1e-9 "join y"
        expect_equal 2 $via2 "Via2 cuts"
        expect_equal 2 $via1 "Via1 cuts under them"
    }
}

# an angle, a mirror or a magnification of a reference, and an array, are refused
test vbias_transformed_reference_fails {
    set path [file join $root build tests vbias_transformed.gds]
    file mkdir [file dirname $path]
    set angle [binary format SSW 12 0x1C05 [gds_real_word 90.0]]
    set mirror [binary format SSS 6 0x1A01 0x8000]
    set magnification [binary format SSW 12 0x1B05 [gds_real_word 2.0]]
    foreach kind {sref sref sref aref} records [list $angle $mirror $magnification ""] \
        pattern {"*pair_cell places leaf rotated by 90.0 degrees*" "*pair_cell places leaf mirrored*"
            "*pair_cell places leaf magnified by 2.0*" "*pair_cell places an array of leaf*"} {
        vbias_gds_library $path [list [list pair_cell {} [list {sref leaf 0 0 ""} [list $kind leaf 20000 0 $records]]] \
            $vbias_leaf]
        expect_error $pattern {vbias::cell_joins $path pair_cell $vbias_pair_rails [vbias_map]}
    }
}

test vbias_unrotated_reference_reads {
    set path [file join $root build tests vbias_unrotated.gds]
    file mkdir [file dirname $path]
    set records [binary format SSS 6 0x1A01 0][binary format SSW 12 0x1B05 [gds_real_word 1.0]][binary format SSW 12 0x1C05 0]
    vbias_gds_library $path [list [list pair_cell {} [list [list sref leaf 0 0 $records]]] $vbias_leaf]
    expect_near 9.095 [lindex [vbias::cell_joins $path pair_cell $vbias_pair_rails [vbias_map]] 0 0] 1e-9 "join x"
}

test vbias_missing_structure_fails {
    set path [file join $root build tests vbias_missing_leaf.gds]
    file mkdir [file dirname $path]
    vbias_gds_library $path [list [list pair_cell {} {{sref leaf 0 0 ""} {sref no_leaf 20000 0 ""}}] $vbias_leaf]
    expect_error "*structure pair_cell places no_leaf, which the file does not hold*" \
        {vbias::cell_joins $path pair_cell $vbias_pair_rails [vbias_map]}
    expect_error "*holds no structure other_cell*" {vbias::cell_joins $path other_cell $vbias_pair_rails [vbias_map]}
}

test vbias_structure_placing_itself_fails {
    set path [file join $root build tests vbias_loop.gds]
    file mkdir [file dirname $path]
    vbias_gds_library $path {{pair_cell {} {{sref leaf 0 0 ""}}} {leaf {} {{sref pair_cell 0 0 ""}}}}
    expect_error "*structure pair_cell places itself through pair_cell and leaf*" \
        {vbias::cell_joins $path pair_cell $vbias_pair_rails [vbias_map]}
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
    expect_error "*has a record of * bytes*" {vbias::cell_joins $cut tail_cell $vbias_rail [vbias_map]}
}

test vbias_rails_join_a_row_cells_ends_across_its_obstruction {
    set ends {{Metal3 0.000 2.730 2.400 3.150} {Metal3 285.600 2.730 288.000 3.150}}
    set middle {Metal3 2.400 2.730 285.600 3.150}
    foreach order [list $ends [lreverse $ends]] {
        set macros [dict create row [dict create pins [dict create VBIAS [dict create rects $order]] \
            obstructions [list {Metal3 10.0 2.0 20.0 2.5} $middle {Metal2 0.0 2.73 288.0 3.15}]]]
        expect_equal {{Metal3 0.000 2.730 288.000 3.150}} [vbias::rails $macros row] "ends in the order $order"
    }
    foreach {what box} {
        "a gap" {Metal3 2.450 2.730 285.600 3.150}
        "another height" {Metal3 2.400 2.700 285.600 3.150}
        "another layer" {Metal4 2.400 2.730 285.600 3.150}
    } {
        set macros [dict create row [dict create pins [dict create VBIAS [dict create rects $ends]] \
            obstructions [list $box]]]
        expect_equal [llength $ends] [llength [vbias::rails $macros row]] "across $what"
    }
    set macros [dict create row [dict create pins [dict create VBIAS [dict create rects \
        [concat $ends {{Metal4 2.0 2.73 286.0 3.15}}]]] obstructions {}]]
    expect_equal [concat $ends {{Metal4 2.000 2.73 286.000 3.15}}] [vbias::rails $macros row] "a port on another layer"
    set macros [dict create row [dict create pins [dict create VBIAS [dict create rects {}]] obstructions {}]]
    expect_error "*has no rectangle*" {vbias::rails $macros row}
    expect_error "*has no VBIAS pin*" {vbias::rails [dict create row [dict create pins {} obstructions {}]] row}
}

source block/base_current.tcl

# every built cell with a VBIAS pin has a join on one of its rails for each tail of its
# extracted netlist
test vbias_joins_of_built_cells {
    set macros [lef::macros [glob -directory [file join $root build lef] *.lef]]
    set count 0
    dict for {cell macro} $macros {
        if {![dict exists $macro pins VBIAS] || [vbias::rail_only $macros $cell]} continue
        set rails [vbias::rails $macros $cell]
        set joins [vbias::cell_joins [file join $root build gds $cell.gds] $cell $rails [vbias_map]]
        foreach join $joins {
            lassign $join x y via2 via1
            vbias::rail_at $rails $cell $x $y
            if {$via2 < 1 || $via1 < 1} {
                error "$cell: join at $x $y with $via2 Via2 and $via1 Via1 cuts"
            }
        }
        if {$cell ne $vbias::bias_cell} {
            set netlist [file join $root build extracted $cell.spice]
            set npns [bench::npns [bench::subcircuits [bench::read_file $netlist "netlist of $cell"]] $cell]
            set tails [llength [lsearch -all -exact -nocase -index 2 $npns VBIAS]]
            expect_equal $tails [llength $joins] "joins of $cell"
        }
        incr count
    }
    if {$count < 2} {
        error "only $count built cells have a VBIAS pin"
    }
    if {[dict exists $macros gsk_dff_1]} {
        set joins [vbias::cell_joins [file join $root build gds gsk_dff_1.gds] gsk_dff_1 \
            [vbias::rails $macros gsk_dff_1] [vbias_map]]
        expect_near 57.6 [expr {[lindex $joins 1 0] - [lindex $joins 0 0]}] 1e-6 "distance of the flip-flop's joins"
    }
    if {[dict exists $macros gsk_rmux2_1]} {
        set joins [vbias::cell_joins [file join $root build gds gsk_rmux2_1.gds] gsk_rmux2_1 \
            [vbias::rails $macros gsk_rmux2_1] [vbias_map]]
        foreach left [lrange $joins 0 end-1] right [lrange $joins 1 end] {
            expect_near 57.6 [expr {[lindex $right 0] - [lindex $left 0]}] 1e-6 "distance of the retimed mux's joins"
        }
    }
}

test vbias_base_current_simulated {
    lassign [base::measure gsk_buf_1 [file join $root build tests base_current]] current gain
    if {$current <= 1e-7 || $current >= 1e-4} {
        error "base current of gsk_buf_1 is $current A"
    }
    if {$gain <= 50 || $gain >= 1000} {
        error "current gain of gsk_buf_1 is $gain"
    }
}

# the flip-flop's two tails draw twice a latch's base current through one VBIAS pin
test vbias_base_current_of_two_tails {
    lassign [base::measure gsk_dlat_1 [file join $root build tests base_current]] latch latch_gain latch_tails
    lassign [base::measure gsk_dff_1 [file join $root build tests base_current]] flop flop_gain flop_tails
    expect_equal 1 $latch_tails "tails of gsk_dlat_1"
    expect_equal 2 $flop_tails "tails of gsk_dff_1"
    expect_near [expr {2 * $latch}] $flop [expr {0.01 * $latch}] "base current of gsk_dff_1"
    expect_near $latch_gain $flop_gain 1.0 "current gain of gsk_dff_1"
}

# the retimed mux's six tails, five latches and a mux of the latch's tail, draw six times a
# latch's base current through one VBIAS pin
test vbias_base_current_of_six_tails {
    lassign [base::measure gsk_dlat_1 [file join $root build tests base_current]] latch latch_gain latch_tails
    lassign [base::measure gsk_rmux2_1 [file join $root build tests base_current]] mux mux_gain mux_tails
    expect_equal 6 $mux_tails "tails of gsk_rmux2_1"
    expect_near [expr {6 * $latch}] $mux [expr {0.01 * $latch}] "base current of gsk_rmux2_1"
    expect_near $latch_gain $mux_gain 1.0 "current gain of gsk_rmux2_1"
}

# The driver's six tail units are each gsk_buf_2's tail, so they draw six times its base
# current, with the line and its termination on the outputs.
test vbias_base_current_of_the_driver {
    lassign [base::measure gsk_buf_2 [file join $root build tests base_current]] unit unit_gain unit_tails
    lassign [base::measure gsk_drv_1 [file join $root build tests base_current]] driver driver_gain driver_tails
    expect_equal 6 $driver_tails "tails of gsk_drv_1"
    expect_near [expr {6 * $unit}] $driver [expr {0.03 * 6 * $unit}] "base current of gsk_drv_1"
    expect_near $unit_gain $driver_gain 5.0 "current gain of gsk_drv_1"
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

test block_missing_netlist_fails {
    expect_error "*block_no_such.v' is missing*" {read_netlist [case_path block_no_such.v]}
}

test block_bias_cells_in_parallel_read {
    read_netlist [case_path block_two_bias_cells.v]
}

test block_two_drivers_fail {
    expect_error "*conflicting drivers for gsk_block.?OUT:*port Y?0? of cell stage1*" \
        {read_netlist [case_path block_two_drivers.v]}
}

test block_bias_net_with_another_driver_fails {
    expect_error "*conflicting drivers for gsk_block.?vbias:*port Y?0? of cell stage0 (gsk_buf_1)*" \
        {read_netlist [case_path block_bias_and_buffer.v]}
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
    expect_error "*path group from_flop has no setup path at corner tt*" \
        {block_timing [timing_case flop_unused [case_path timing_flop_unused.v]] [file join $root build lib]}
}

test block_timing_without_flip_flop_fails {
    expect_error "*routed netlist holds no flip-flop*" \
        {block_timing [timing_case latch_unused [case_path timing_latch_unused.v]] [file join $root build lib]}
}

# the flip-flop into a second latch, a path that no group takes
test block_timing_path_outside_groups_fails {
    expect_error "*1 setup paths at corner tt lie in no path group, the first to latch1/D*" \
        {block_timing [timing_case outside_groups [case_path timing_outside_groups.v]] [file join $root build lib]}
}

# The retimed mux holds flip-flops and a latch. Its A1 from the flip-flop lies in to_flop
# and its output in from_flop; its A0 straight from an input lies in no group, because the
# mux's data pins are no latch's.
test block_timing_retimed_mux_in_groups {
    set output [block_timing [timing_case retimed [case_path timing_retimed.v]] [file join $root build lib]]
    foreach group {to_latch to_flop from_flop through} {
        if {![regexp "\ntt +$group " $output]} {
            error "no row for group $group"
        }
    }
}

test block_timing_retimed_mux_from_input_fails {
    expect_error "*setup paths at corner tt lie in no path group, the first to serial0/A0*" \
        {block_timing [timing_case retimed_from_input [case_path timing_retimed_from_input.v]] [file join $root build lib]}
}

# the block's placement scripts in OpenROAD on a case of rows, with every cell LEF but those
# named in skip; returns each instance as {name x y orientation status}, x and y in database
# units, the net of each VBIAS pin under NAME:VBIAS and the fill script's summary under fill:
proc placement {def scripts {skip {}} {liberty 1}} {
    global root
    set folder [file join $root build tests placement]
    file mkdir $folder
    exec tclsh [file join $root block platform tech_lef.tcl] \
        [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef] [file join $folder tech.lef]
    set script [file join $folder run.tcl]
    set handle [open $script w]
    if {$liberty} {
        puts $handle "read_liberty [file join $root build lib goskein_tt.lib]"
    }
    puts $handle "read_lef [file join $folder tech.lef]"
    foreach lef [lsort [glob -directory [file join $root build lef] *.lef]] {
        if {[file rootname [file tail $lef]] in $skip} continue
        puts $handle "read_lef $lef"
    }
    puts $handle "read_def [case_path $def]"
    foreach name $scripts {
        puts $handle "source [file join $root block $name]"
    }
    puts $handle {foreach inst [[ord::get_db_block] getInsts] {
        puts "placed [$inst getName] [$inst getLocation] [$inst getOrient] [$inst getPlacementStatus]"
        set term [$inst findITerm VBIAS]
        if {$term ne "NULL" && [$term getNet] ne "NULL"} {
            puts "vbias [$inst getName] [[$term getNet] getName]"
        }
    }}
    close $handle
    if {[catch {exec openroad -no_init -no_splash -exit $script 2>@1} output]} {
        error "openroad failed: $output"
    }
    set placed [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "placed"} {
            dict set placed [lindex $line 1] [lrange $line 2 end]
        } elseif {[lindex $line 0] eq "vbias"} {
            dict set placed [lindex $line 1]:VBIAS [lindex $line 2]
        } elseif {[lindex $line 0] eq "fill:"} {
            dict set placed fill: [string range $line 6 end]
        }
    }
    return $placed
}

# bias0, the retimed mux and bias1 abut from one row-end fill in from the lowest row's left edge
test placement_retimed_mux_between_bias_cells {
    set placed [placement placement_rows.def placement.tcl]
    expect_equal {11520 25200 R0 FIRM} [dict get $placed bias0] "bias0"
    expect_equal {28320 25200 R0 FIRM} [dict get $placed serial0] "serial0"
    expect_equal {373920 25200 R0 FIRM} [dict get $placed bias1] "bias1"
    expect_equal PLACED [lindex [dict get $placed bias2] 3] "bias2 left to the placer"
}

# The centre of latch0 (88.8 um) and stage0 (309.12 um) in the row they share, weighted by
# their VBIAS pins' 13.286 fF and 7.099 fF in the typical Liberty, lies at 165.52 um. The
# 16.8 um bias cell starts 307.3 sites from the row's origin, at 307 sites, in the upper or
# the lower of the two free rows.
test placement_third_bias_cell_at_the_centre {
    set placed [placement placement_rows.def {placement.tcl bias_centre.tcl}]
    expect_equal {156960 75600 R0 FIRM} [dict get $placed bias2] "bias2 in the upper row"
    set placed [placement placement_tails_low.def {placement.tcl bias_centre.tcl}]
    expect_equal {156960 50400 MX FIRM} [dict get $placed bias2] "bias2 in the lower row"
}

# The driver's 70.428 fF against the buffer's 7.099 fF puts the centre at 126.42 um with the
# driver on the left (108 um and 309.12 um) and at 277.04 um with it on the right (69.12 um
# and 298 um), 225.9 and 539.7 sites in; the unweighted centres would lie at 208.56 um and
# 183.56 um.
test bias_centre_weighs_the_driver_in_both_orders {
    set placed [placement placement_heavy_left.def {placement.tcl bias_centre.tcl}]
    expect_equal {118080 75600 R0 FIRM} [dict get $placed bias2] "bias2 with the driver on the left"
    set placed [placement placement_heavy_right.def {placement.tcl bias_centre.tcl}]
    expect_equal {268800 75600 R0 FIRM} [dict get $placed bias2] "bias2 with the driver on the right"
}

test bias_centre_without_liberty_fails {
    expect_error "*no Liberty gives the VBIAS pin of gsk_*" \
        {placement placement_rows.def {placement.tcl bias_centre.tcl} {} 0}
}

# 798 sites hold the three and a row-end fill at each end
test placement_tight_row_holds_the_three {
    expect_equal {373920 25200 R0 FIRM} [dict get [placement placement_tight_rows.def placement.tcl] bias1] "bias1"
}

test placement_short_row_fails {
    expect_error "*need 798 sites, and row 0 from the lowest has 797*" {placement placement_short_rows.def placement.tcl}
}

test placement_without_the_row_end_fill_fails {
    foreach script {placement.tcl clock_drivers.tcl bias_centre.tcl} {
        expect_error "*no LEF defines gsk_fill_1, the row-end fill*" {placement placement_rows.def $script gsk_fill_1}
    }
}

test placement_without_retimed_mux_fails {
    expect_error "*places no gsk_rmux2_1 or gsk_demux2_1*" {placement placement_without_retimed_mux.def placement.tcl}
}

# the retimed mux in the lowest row and the demux two rows higher, each between two bias cells
# in the order of their names, and the fifth bias cell left to the placer
test placement_demux_in_the_third_row {
    set placed [placement placement_demux.def placement.tcl]
    expect_equal {28320 25200 R0 FIRM} [dict get $placed serial0] "serial0"
    expect_equal {11520 75600 R0 FIRM} [dict get $placed bias2] "bias2"
    expect_equal {28320 75600 R0 FIRM} [dict get $placed demux0] "demux0"
    expect_equal {316320 75600 R0 FIRM} [dict get $placed bias3] "bias3"
    expect_equal PLACED [lindex [dict get $placed bias4] 3] "bias4 left to the placer"
}

test placement_three_rows_for_two_framed_cells_fail {
    expect_error "*the core has 3 rows, expected 4 or more*" {placement placement_demux_three_rows.def placement.tcl}
}

# The retimed mux's clock pins span 28.895 um to 317.185 um of the cell, so their centre lies at
# 26.4 + 173.04 = 199.44 um, and the 24.96 um buffer starts at 186.96 um, 369.5 sites from
# the row's origin at 9.6 um, which rounds to 370 sites, 187.2 um.
test clock_drivers_over_the_clock_of_the_retimed_mux {
    set placed [placement clock_drivers.def clock_drivers.tcl]
    expect_equal {187200 50400 MX PLACED} [dict get $placed clock0] "clock0"
    expect_equal {26400 25200 R0 FIRM} [dict get $placed serial0] "serial0 as the case fixed it"
}

# The retimed mux's clock centre lies at -163.2 + 173.04 = 9.84 um, left of the core, and the
# driver stops one row-end fill in from the row's left edge.
test clock_drivers_keep_off_the_row_end_fill {
    set placed [placement clock_drivers_row_end.def clock_drivers.tcl]
    expect_equal {11520 50400 MX PLACED} [dict get $placed clock0] "clock0"
}

# stage0 overlaps the row-end fill, as global placement leaves it; the rows that hold only
# row-end fills count as free, and the bias cell stops one fill in from the left edge
test bias_centre_keeps_off_the_row_end_fill {
    set placed [placement bias_centre_row_ends.def bias_centre.tcl]
    expect_equal {11520 75600 R0 FIRM} [dict get $placed bias2] "bias2"
}

test clock_drivers_fail_without_one_movable_driver {
    foreach {case pattern} {
        clock_drivers_fixed.def "*clock0, the clock driver of serial0, is fixed*"
        clock_drivers_two.def "*the clock of serial0 has 2 drivers, expected one*"
        clock_drivers_port.def "*the clock of serial0 comes from a port, not a cell*"
        clock_drivers_open.def "*the clock pin CK of serial0 is on no net*"
        clock_drivers_top_row.def "*serial0 stands in no row with a row above it*"
        clock_drivers_shared.def "*clock0 drives the clock of more than one retimed mux or demux*"
        clock_drivers_none.def "*the block places no gsk_rmux2_1 or gsk_demux2_1*"
    } {
        expect_error $pattern {placement $case clock_drivers.tcl}
    }
}

test placement_too_few_bias_cells_fail {
    expect_error "*places 3 gsk_bias_1, and its 2 retimed muxes and demuxes need 4*" \
        {placement placement_demux_three_bias_cells.def placement.tcl}
}

test placement_two_bias_cells_left_fail {
    expect_error "*2 bias cells are left to place, expected one*" \
        {placement placement_four_bias_cells.def {placement.tcl bias_centre.tcl}}
}

# Row 0 keeps a gap of 3 sites and ends a gap of 19 with 3; row 1 fills a gap of 4 and one of
# 53 with 13 fills and 1 site over. Fills stand from each gap's left end, as their row is turned.
test fill_in_every_gap_of_four_sites {
    set placed [placement fill_gaps.def [list [case_path fill_supplies.tcl] fill.tcl]]
    expect_equal {18 gsk_fill_1 in 3 gaps; 3 gaps of one to three sites stay open} [dict get $placed fill:] "summary"
    foreach site {77 81 85 89} {
        expect_equal [list [expr {9600 + 480 * $site}] 25200 R0 FIRM] [dict get $placed fill_ROW_0_$site] "fill at site $site of row 0"
    }
    expect_equal {11520 50400 MX FIRM} [dict get $placed fill_ROW_1_4] "fill in the gap of four sites"
    expect_equal {53280 50400 MX FIRM} [dict get $placed fill_ROW_1_91] "last fill of row 1"
    foreach name [dict keys $placed fill_ROW_0_*] {
        if {[lindex [dict get $placed $name] 0] < 46560} {
            error "$name stands in the gap of three sites"
        }
    }
}

test fill_without_global_connections_fails {
    expect_error "*VCC of end_left0 is on no net*" {placement fill_gaps.def fill.tcl}
}

test fill_overlap_unplaced_or_without_lef_fails {
    expect_error "*bias1 overlaps bias0 at 27.84 um in row ROW_0*" {placement fill_overlap.def fill.tcl}
    expect_error "*tail0 is not placed*" {placement fill_unplaced.def fill.tcl}
    expect_error "*no LEF defines gsk_fill_1*" {placement placement_rows.def fill.tcl gsk_fill_1}
}

# end_left0, bias0, fill0 and fill1 abut; fill2 stands one site on, and end_right0 alone
test fill_vbias_joins_the_fills_that_abut_a_rail_on_the_net {
    set placed [placement fill_vbias.def fill_vbias.tcl]
    foreach name {end_left0 fill0 fill1} {
        expect_equal vbias [dict get $placed $name:VBIAS] "net of $name"
    }
    foreach name {fill2 end_right0} {
        if {[dict exists $placed $name:VBIAS]} {
            error "$name is on net [dict get $placed $name:VBIAS]"
        }
    }
}

# term0 abuts bias0 and takes its net through its inout rail; term1 stands one gap on. The
# netlist's cells are untouchable in the flow, as here.
test fill_vbias_joins_a_termination_that_abuts_a_rail {
    set placed [placement fill_vbias_term.def {platform/keep_cells.tcl fill_vbias.tcl}]
    expect_equal vbias [dict get $placed term0:VBIAS] "net of term0"
    if {[dict exists $placed term1:VBIAS]} {
        error "term1 is on net [dict get $placed term1:VBIAS]"
    }
}

test fill_vbias_between_two_nets_fails {
    expect_error "*rails of bias0 to bias1 abut on nets vbias, vbias_second*" {placement fill_vbias_two_nets.def fill_vbias.tcl}
}
