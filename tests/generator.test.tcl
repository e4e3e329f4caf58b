foreach file {rules params template devices draw stack route} {
    source [file join $root gen $file.tcl]
}
source [file join $root cells buf.tcl]

proc generator_build {name args} {
    global root
    set out [file join $root build tests $name]
    file delete -force $out
    if {[catch {exec tclsh [file join $root gen build.tcl] --out $out {*}$args gsk_buf_1 2>@1} output]} {
        error "build of gsk_buf_1 into $out failed: $output"
    }
    return $out
}

# the layout plan alone, without Magic; returns the cell's width
proc generator_plan {table path} {
    rules::load
    rules::load_kit
    set set [params::read $path gsk_buf_1]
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
    set plans [list [generator_plan $table [file join $root params gsk_buf_1.tcl]] [generator_outlines]]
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
