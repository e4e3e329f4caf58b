foreach file {rules params template devices draw stack route hot} {
    source [file join $root gen $file.tcl]
}
foreach topology {bias buf cml2 ef drv term} {
    source [file join $root cells $topology.tcl]
}

# the hot-point table of a parameter set, simulated into the test's own folder
proc generator_hot {name cell path} {
    global root
    rules::load
    rules::load_kit
    set bias [params::read [file join $root params gsk_bias_1.tcl] gsk_bias_1]
    set set [params::read $path $cell]
    set hot::table [hot::simulate [file join $root build tests hot_$name] $cell $set $bias]
}

proc generator_build {name args} {
    global root
    set out [file join $root build tests $name]
    file delete -force $out
    if {[catch {exec tclsh [file join $root gen build.tcl] --out $out {*}$args gsk_buf_1 2>@1} output]} {
        error "build of gsk_buf_1 into $out failed: $output"
    }
    return $out
}

# the layout plan alone, without Magic, on the hot-point table in hot::table; returns the
# cell's width
proc generator_plan {table path {cell gsk_buf_1}} {
    rules::load
    rules::load_kit
    set set [params::read $path $cell]
    draw::read_table $table
    lassign [draw::device_size npn13G2_nx1] - npn_height
    draw::reset
    return [topology::[dict get $set topology]::draw $set [template::rows $npn_height]]
}

# outlines of the placed devices; cells the table does not hold are left out
proc generator_outlines {} {
    set outlines [dict create]
    foreach entry $draw::placed {
        lassign $entry instance device
        if {[dict exists $draw::table $device box]} {
            dict set outlines $instance [draw::outline $instance]
        }
    }
    return $outlines
}

# {gap first second} of the closest pair; the gap is 0 where two outlines touch or overlap
proc generator_smallest_gap {outlines} {
    set least {}
    set names [dict keys $outlines]
    foreach first $names {
        foreach second [lrange $names [expr {[lsearch -exact $names $first] + 1}] end] {
            lassign [dict get $outlines $first] ax0 ay0 ax1 ay1
            lassign [dict get $outlines $second] bx0 by0 bx1 by1
            set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
            set gap [expr {hypot($dx, $dy)}]
            if {$least eq "" || $gap < [lindex $least 0]} {
                set least [list $gap $first $second]
            }
        }
    }
    return $least
}

# instances of the top cell as cell name, origin and bounding box, in um
proc generator_gds_instances {gds cell} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
if top is None:
    sys.exit("no cell %s in %s" % (sys.argv[2], sys.argv[1]))
for inst in top.each_inst():
    box = inst.bbox().to_dtype(layout.dbu)
    origin = inst.dcplx_trans.disp
    values = (origin.x, origin.y, box.left, box.bottom, box.right, box.top)
    print(inst.cell.name, " ".join("%.3f" % value for value in values))
}
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it names the Python with KLayout's module"
    }
    return [exec $::env(PYTHON_EXE) -c $script $gds $cell 2>@1]
}

proc generator_near {expected actual} {
    foreach a $expected b $actual {
        if {abs($a - $b) > 0.001} {
            return 0
        }
    }
    return 1
}

# every instance in the cell GDS lands where the plan placed it, device outlines from the table
proc generator_check_instances {gds cell table path} {
    if {![file exists $gds]} {
        error "generator: $cell: cell GDS $gds is missing"
    }
    generator_hot generator_instances $cell $path
    generator_plan $table $path
    set expected {}
    foreach entry $draw::placed {
        lassign $entry instance device ox oy
        if {[dict exists $draw::table $device box]} {
            lappend expected [list $device [draw::outline $instance]]
        } else {
            lappend expected [list $device [list $ox $oy]]
        }
    }
    set devices 0
    foreach {name x y x0 y0 x1 y1} [generator_gds_instances $gds $cell] {
        set where [list $x $y]
        if {[dict exists $draw::table $name box]} {
            incr devices
            set where [list $x0 $y0 $x1 $y1]
        }
        set found -1
        set index 0
        foreach item $expected {
            if {[lindex $item 0] eq $name && [generator_near [lindex $item 1] $where]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            error "generator: $cell: $name at $where in the GDS is not where the plan placed it"
        }
        set expected [lreplace $expected $found $found]
    }
    if {[llength $expected]} {
        error "generator: $cell: placed by the plan but not in the GDS: $expected"
    }
    set set [params::read $path $cell]
    set wanted [llength [topology::[dict get $set topology]::devices $set]]
    expect_equal $wanted $devices "device instances in $cell"
}

test generator_buf_instances_match_table {
    set out [generator_build generator_buf_1]
    generator_check_instances [file join $out gds gsk_buf_1.gds] gsk_buf_1 \
        [file join $out devices table.tsv] [file join $root params gsk_buf_1.tcl]
}

test generator_missing_gds_fails {
    set out [file join $root build tests generator_no_such_build]
    expect_error "*gsk_buf_1: cell GDS *gsk_buf_1.gds is missing" {
        generator_check_instances [file join $out gds gsk_buf_1.gds] gsk_buf_1 \
            [file join $out devices table.tsv] [file join $root params gsk_buf_1.tcl]
    }
}

test generator_wider_tail_moves_later_devices {
    set path [case_path generator_buf_tail_nx2.tcl]
    set out [generator_build generator_buf_tail_nx2 --set $path]
    set table [file join $out devices table.tsv]
    generator_hot generator_buf_1 gsk_buf_1 [file join $root params gsk_buf_1.tcl]
    set plans [list [generator_plan $table [file join $root params gsk_buf_1.tcl]] [generator_outlines]]
    generator_hot generator_buf_tail_nx2 gsk_buf_1 $path
    lappend plans [generator_plan $table $path] [generator_outlines]
    lassign $plans - before - after
    lassign [draw::device_size npn13G2_nx1] narrow
    lassign [draw::device_size npn13G2_nx2] wide
    set grow [expr {$wide - $narrow}]
    if {$grow <= 0} {
        error "npn13G2_nx2 is $wide um wide, not wider than npn13G2_nx1 at $narrow um"
    }

    # qt grows, re follows, qd stays
    lassign [dict get $before qt] x0 - x1
    lassign [dict get $after qt] u0 - u1
    expect_near [expr {$x1 - $x0 + $grow}] [expr {$u1 - $u0}] 0.001 "qt width"
    lassign [dict get $before re] x0 y0
    lassign [dict get $after re] u0 v0
    expect_near [expr {$x0 + $grow}] $u0 0.001 "re left edge"
    expect_near $y0 $v0 0.001 "re bottom edge"
    if {![generator_near [dict get $before qd] [dict get $after qd]]} {
        error "qd moved from [dict get $before qd] to [dict get $after qd]"
    }

    # gaps and edge margins in both plans
    set gap [template::device_gap]
    set margin [template::edge_margin]
    foreach {width outlines} $plans {
        lassign [generator_smallest_gap $outlines] least first second
        if {$least < $gap - 1e-9} {
            error "$first and $second are [format %.3f $least] um apart, below $gap um"
        }
        dict for {instance box} $outlines {
            lassign $box x0 - x1
            if {$x0 < $margin - 1e-9 || $x1 > $width - $margin + 1e-9} {
                error "$instance spans $x0 to $x1, closer than $margin um to an edge of the $width um cell"
            }
        }
    }
}

test generator_smallest_gap_either_order {
    set first {a {0 0 1 1} b {1.1 0 2 1} c {4 0 5 1} d {7 0 8 1}}
    expect_equal {a b} [lrange [generator_smallest_gap $first] 1 2] "closest pair, listed first"
    expect_near 0.1 [lindex [generator_smallest_gap $first] 0] 1e-9 "gap, listed first"
    set last {a {0 0 1 1} b {3 0 4 1} c {6 0 7 1} d {7.2 0 8 1}}
    expect_equal {c d} [lrange [generator_smallest_gap $last] 1 2] "closest pair, listed last"
    expect_near 0.2 [lindex [generator_smallest_gap $last] 0] 1e-9 "gap, listed last"
}

# The plan with the given terminals raised to one current, which must pass or be refused by
# the check that names the stack. The first refusal names the stack of least capacity that
# the plan reaches first; lowering the current below it until the plan passes finds the
# stack of least capacity overall.
proc generator_plan_at {cell terminals current} {
    global root
    set saved $hot::table
    foreach {instance terminal} $terminals {
        dict set hot::table "$instance $terminal" $current
    }
    set code [catch {generator_plan [file join $root build devices table.tsv] \
        [file join $root params $cell.tcl] $cell} message]
    set hot::table $saved
    return [list $code $message]
}

proc generator_least_capacity {cell terminals} {
    set current [hot::largest $terminals]
    for {set step 0} {$step < 10} {incr step} {
        set current [expr {2.0 * $current}]
        lassign [generator_plan_at $cell $terminals $current] code message
        if {$code} break
    }
    for {set step 0} {$step < 20} {incr step} {
        lassign [generator_plan_at $cell $terminals $current] code message
        if {!$code} {
            return $found
        }
        if {![regexp {: (.+) carries ([0-9.]+) mA at its budget, below the hot} $message -> what capacity]} {
            error "the plan at $current mA failed with '$message'"
        }
        set found [list $what $capacity]
        set current [expr {$capacity - 0.01}]
    }
    error "the plan of $cell did not pass in 20 steps"
}

proc generator_refuses_past_capacity {cell terminals} {
    global root
    generator_hot generator_capacity_$cell $cell [file join $root params $cell.tcl]
    lassign [generator_least_capacity $cell $terminals] what capacity
    lassign [generator_plan_at $cell $terminals [expr {$capacity + 0.01}]] code message
    if {!$code || ![string match "*$what carries*" $message]} {
        error "[expr {$capacity + 0.01}] mA past the $capacity mA of $what gave '$message'"
    }
    lassign [generator_plan_at $cell $terminals [expr {$capacity - 0.01}]] code message
    if {$code} {
        error "[expr {$capacity - 0.01}] mA within the $capacity mA of $what gave '$message'"
    }
}

test generator_buf_tail_past_a_stack_refused {
    generator_refuses_past_capacity gsk_buf_1 {qt C re P rl1 P rl2 P}
}

test generator_latch_follower_past_a_stack_refused {
    generator_refuses_past_capacity gsk_dlat_1 {f1 E f2 E rf1_1 P rf2_1 P}
}

test generator_level_shifter_follower_past_a_stack_refused {
    generator_refuses_past_capacity gsk_ef_1 {f1 E f2 E rf1_1 P rf2_1 P}
}

test generator_driver_tail_past_its_least_capacity_refused {
    generator_refuses_past_capacity gsk_drv_1 {qd E rl1 P rl2 P}
}

# one unit raised alone, which adds to the tail too
test generator_driver_unit_past_its_least_capacity_refused {
    generator_refuses_past_capacity gsk_drv_1 {qt1 C re1 P}
}

test generator_termination_past_its_least_capacity_refused {
    generator_refuses_past_capacity gsk_term_1 {r1 P r2 P}
}

# the four contacts of a 1.5 um rppd head carry 0.60 mA at 0.15 mA each
test generator_resistor_head_contacts_just_past_budget_refused {
    global root
    rules::load
    rules::load_kit
    draw::read_table [file join $root build devices table.tsv]
    draw::reset
    draw::place r rppd_w1p500_l13p850 0 0
    route::head_contacts test r 0.60
    expect_error "*r head contacts carries 0.60 mA at its budget, below the hot 0.61 mA*" {
        route::head_contacts test r 0.61
    }
    expect_error "*no device placed as q*" {route::head_contacts test q 0.1}
}

test generator_latch_tail_past_a_stack_refused {
    generator_refuses_past_capacity gsk_dlat_1 {qt C re P rl1 P rl2 P l1 C l2 C}
}

# each load's VCC stack takes the whole tail, which it carries while its side is on
test generator_loads_take_the_whole_tail {
    global root
    generator_hot generator_loads gsk_dlat_1 [file join $root params gsk_dlat_1.tcl]
    set tail [hot::largest {qt C re P rl1 P rl2 P l1 C l2 C}]
    rename stack::place stack::logged_place
    proc stack::place {edge net x current terminals width {fill 0}} {
        lappend ::generator_placed [list $net $current]
        return [logged_place $edge $net $x $current $terminals $width $fill]
    }
    set ::generator_placed {}
    set code [catch {generator_plan [file join $root build devices table.tsv] \
        [file join $root params gsk_dlat_1.tcl] gsk_dlat_1} message]
    rename stack::place {}
    rename stack::logged_place stack::place
    if {$code} {
        error $message
    }
    set currents [lsort -real -decreasing [lmap entry [lsearch -all -inline -index 0 $::generator_placed VCC] \
        {lindex $entry 1}]]
    expect_equal 4 [llength $currents] "VCC stacks"
    expect_near $tail [lindex $currents 0] 1e-9 "first load's stack current"
    expect_near $tail [lindex $currents 1] 1e-9 "second load's stack current"
}

# A stack given a width to fill takes the cuts that fit in it and keeps its current; a
# width under its own changes nothing.
test generator_stack_fills_its_width {
    rules::load
    rules::load_kit
    draw::reset
    set stack::placed {}
    set pitch [expr {[rules::get V1_a] + [rules::get V1_b1]}]
    lassign [stack::place bottom VEE 10.0 1.0 {re P} 30.0] cuts top x0 x1
    lassign [stack::place bottom VEE 20.0 1.0 {re P} 30.0 [expr {($x1 - $x0) / 2.0}]] same_cuts same_top same_x0 same_x1
    expect_equal [list $cuts $top [expr {$x1 - $x0}]] [list $same_cuts $same_top [expr {$same_x1 - $same_x0}]] "narrower width"
    lassign [stack::place bottom VEE 20.0 1.0 {re P} 30.0 6.0] wide_cuts wide_top wide_x0 wide_x1
    set span [expr {$wide_x1 - $wide_x0}]
    if {$span > 6.0 + 1e-9 || $span < 6.0 - $pitch || $wide_cuts <= $cuts || $wide_top <= $top} {
        error "a stack that fills 6 um spans $span um with $wide_cuts and $wide_top cuts"
    }
    expect_near 1.0 [lindex $stack::placed end 2] 1e-9 "recorded current"
}

# the latch's tail bus and the Metal2 and Metal3 from each lower emitter to it carry the hot tail
test generator_latch_tail_bus_carries_the_tail {
    global root
    generator_hot generator_tail_bus gsk_dlat_1 [file join $root params gsk_dlat_1.tcl]
    set tail [hot::largest {qt C re P rl1 P rl2 P l1 C l2 C}]
    set route::carried {}
    generator_plan [file join $root build devices table.tsv] [file join $root params gsk_dlat_1.tcl] gsk_dlat_1
    foreach what {{tail bus} {l2 emitter to the tail bus} {l1 emitter to the tail bus} {l2 emitter jumper Via2}
        {l1 emitter jumper Via2}} {
        set conductor [lsearch -inline -index 1 $route::carried $what]
        expect_equal conductor [lindex $conductor 0] "table entry of the $what"
        set capacity [route::capacity [lindex $conductor 2]]
        if {$capacity < $tail} {
            error "the $what carries $capacity mA at its budget, below the hot tail of $tail mA"
        }
    }
}

test generator_largest_per_cut_in_either_order {
    foreach placed [list {{VCC 1.0 0.8 4 2} {VEE 2.0 1.9 10 3}} {{VEE 2.0 1.9 10 3} {VCC 1.0 0.8 4 2}}] {
        set stack::placed $placed
        lassign [stack::largest_per_cut] via topvia
        expect_near 0.2 $via 1e-9 "largest per Via cut"
        expect_near [expr {1.9 / 3}] $topvia 1e-9 "largest per TopVia1 cut"
    }
}

# 117 sites give a strip perimeter of 113.32 um, which the ptap1 symbol prints as 113.3
test generator_width_keeps_the_strips_printable {
    expect_equal 18.240 [template::width_of 18.0] "width of an 18 um extent"
    expect_equal 57.600 [template::width_of 55.9] "width of a 55.9 um extent"
    expect_equal 0 [template::prints_exactly 113.32] "113.32 in four digits"
    expect_equal 1 [template::prints_exactly 116.2] "116.2 in four digits"
}

# the buffer's conductor table names the terminals of each stack, tap and sized conductor
test generator_buffer_conductor_table {
    global root
    generator_hot generator_table gsk_buf_1 [file join $root params gsk_buf_1.tcl]
    set route::carried {}
    generator_plan [file join $root build devices table.tsv] [file join $root params gsk_buf_1.tcl]
    set stacks [lmap entry [lsearch -all -inline -index 0 $route::carried stack] {list [lindex $entry 1] [lindex $entry end]}]
    expect_equal {{VCC {rl1 P}} {VCC {rl2 P}} {VEE {re P}}} $stacks "stacks and their terminals"
    set taps [lmap entry [lsearch -all -inline -index 0 $route::carried tap] {list [lindex $entry 1] [lindex $entry end]}]
    expect_equal {{VCC {rl1 P}} {VCC {rl2 P}} {VEE {re P}}} $taps "taps and their terminals"

    # each tap under the stack that carries it, so that no current runs along the Metal1 rail
    foreach tap [lsearch -all -inline -index 0 $route::carried tap] {
        lassign $tap - net t0 t1 terminals
        set over 0
        foreach stack [lsearch -all -inline -index 0 $route::carried stack] {
            lassign $stack - stack_net - s0 s1
            if {$stack_net eq $net && [lindex $stack end] eq $terminals && $s0 <= $t1 && $s1 >= $t0} {
                set over 1
            }
        }
        expect_equal 1 $over "a $net stack of $terminals over its tap from $t0 to $t1 um"
    }
    set conductor [lsearch -inline -index 1 $route::carried {tail collector Via1}]
    expect_equal {qt C} [lindex $conductor 3] "terminals of the tail collector's Via1"
    expect_equal via [lindex $conductor 2 0] "layer of the tail collector's Via1"
}

test generator_stack_without_terminals_refused {
    expect_error "*the VCC stack '1.0 0.5' is not an x, a current and the terminals it carries*" {
        route::frame 10.0 {middle_bottom 8.26 middle_top 8.76} 5.0 {{1.0 0.5}} {} 0
    }
}

# a leaf's table placed at 20 um as the instance master
test generator_leaf_table_taken {
    set route::carried {}
    route::take [case_path generator_leaf.conductors] 20.0 master
    expect_equal {conductor {master tail collector Via1} {via 12} {master/qt C}} [lindex $route::carried 0] "conductor"
    expect_equal {stack VCC 34.240 33.090 35.390 10 3 {master/rl1 P}} [lindex $route::carried 1] "stack"
    expect_equal {tap VEE 49.030 53.490 {master/re P}} [lindex $route::carried 2] "tap"
    expect_error "*route: the conductor table * is missing*" {route::take [case_path no_such.conductors] 0 master}
    expect_error "*has the line 'wire VCC 1 2'*" {route::take [case_path generator_leaf_garbled.conductors] 0 master}
}
