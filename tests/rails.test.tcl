source block/rails.tcl

proc rails_case {def folder {vias {}}} {
    return [rails::measure [layout::read_def [case_path $def]] $vias \
        [lef::macros [list [case_path rails_cells.lef]]] [case_path $folder]]
}

proc rails_row {rows net y} {
    foreach row $rows {
        if {[lindex $row 0] eq $net && abs([lindex $row 1] - $y) < 1e-6} {
            return $row
        }
    }
    error "no $net rail at y $y"
}

proc rails_kit_vias {} {
    set path [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef]
    return [dict get [layout::tech $path] vias]
}

test rails_by_hand {
    set rows [rails_case rails_one_row.def rails_within]
    expect_equal 2 [llength $rows] "rails"
    lassign [rails_row $rows VEE 0] net y cells total segment segment_x crossing crossing_x cuts limit
    expect_equal cell0 $cells "cells on the VEE rail"
    expect_near 9.99 $total 1e-9 "VEE total"
    expect_near 9.99 $segment 1e-9 "VEE segment"
    expect_near 50.0 $segment_x 1e-9 "VEE segment beside"
    expect_near 9.99 $crossing 1e-9 "VEE crossing"
    expect_equal 2 $cuts "VEE cuts"
    expect_near 18.9 $limit 1e-9 "rail limit"
    lassign [rails_row $rows VCC 25.2] net y cells total segment segment_x crossing crossing_x
    expect_near 40.0 $crossing_x 1e-9 "VCC crossing"
}

test rails_cut_just_past_fails {
    expect_error "*VEE rail at y 0.000 um and the strap at x 50.000 um carries 5.005 mA a TopVia2 cut, over the 5.0 mA budget*" \
        {rails::verdict [rails_case rails_one_row.def rails_cut_past]}
}

test rails_cut_just_within_passes {
    lassign [rails::verdict [rails_case rails_one_row.def rails_within]] segment limit per_cut
    expect_near 4.995 $per_cut 1e-9 "current a cut"
}

test rails_segment_just_past_fails {
    expect_error "*VEE rail at y 0.000 um beside the strap at x 50.000 um carries 18.910 mA, over the 18.900 mA of the rail*" \
        {rails::verdict [rails_case rails_four_cuts.def rails_segment_past]}
}

test rails_segment_just_within_passes {
    lassign [rails::verdict [rails_case rails_four_cuts.def rails_segment_within]] segment limit per_cut
    expect_near 18.89 $segment 1e-9 "segment"
    expect_near 4.7225 $per_cut 1e-9 "current a cut"
}

# two crossings, the larger current at either
test rails_worst_segment_and_crossing_either_order {
    foreach {stacks x} {{{a 10 3.0} {b 60 4.0}} 50 {{a 10 4.0} {b 60 3.0}} 20} {
        set flow [rails::flow [dict create crossings {{20 2} {50 2}} stacks $stacks]]
        expect_near 7.0 [dict get $flow total] 1e-9 "total"
        expect_equal [list 4.0 $x] [dict get $flow segment] "worst segment"
        expect_equal [list 4.0 $x 2] [dict get $flow crossing] "worst crossing"
    }
    foreach stacks {{{a 15 2.0} {b 25 3.0}} {{a 15 3.0} {b 25 2.0}}} {
        set flow [rails::flow [dict create crossings {{20 2}} stacks $stacks]]
        expect_equal {3.0 20} [dict get $flow segment] "worse side"
        expect_equal {5.0 20 2} [dict get $flow crossing] "both sides"
    }
}

test rails_worst_crossing_by_current_a_cut {
    foreach crossings {{{20 2} {50 4}} {{20 4} {50 2}}} x {20 50} {
        set flow [rails::flow [dict create crossings $crossings stacks {{a 10 3.0} {b 60 3.0}}]]
        expect_equal [list 3.0 $x 2] [dict get $flow crossing] "worst crossing"
    }
}

test rails_equal_distance_splits {
    set flow [rails::flow [dict create crossings {{20 2} {50 2}} stacks {{a 35 3.0}}]]
    expect_equal {1.5 20} [dict get $flow segment] "segment"
    expect_equal {1.5 20 2} [dict get $flow crossing] "crossing"
}

test rails_verdict_either_order {
    set over {VCC 25.2 a 20.0 19.0 40 19.0 40 4 18.9}
    set under {VEE 0 b 9.0 9.0 50 9.0 50 2 18.9}
    expect_error "*VCC rail at y 25.200 um * carries 19.000 mA*" {rails::verdict [list $over $under]}
    expect_error "*VCC rail at y 25.200 um * carries 19.000 mA*" {rails::verdict [list $under $over]}
    set cut {VCC 25.2 a 12.0 6.0 40 10.02 40 2 18.9}
    expect_error "*VCC rail * carries 5.010 mA a TopVia2 cut*" {rails::verdict [list $cut $under]}
    expect_error "*VCC rail * carries 5.010 mA a TopVia2 cut*" {rails::verdict [list $under $cut]}
    set lower {VCC 25.2 a 12.0 6.0 40 8.0 40 2 18.9}
    expect_equal {9.0 18.9 4.5} [rails::verdict [list $under $lower]] "worse first"
    expect_equal {9.0 18.9 4.5} [rails::verdict [list $lower $under]] "worse last"
}

# cell1 in the flipped row keeps its x, cell2 turned by S mirrors it
test rails_flipped_row_mirrored {
    set def [layout::read_def [case_path rails_flip.def]]
    set rails [rails::load $def [rails::supply_rails $def {}] \
        [lef::macros [list [case_path rails_cells.lef]]] [case_path rails_within]]
    set found [dict create]
    foreach rail $rails {
        dict set found "[dict get $rail net] [format %.1f [dict get $rail y]]" \
            [lmap stack [dict get $rail stacks] {list [lindex $stack 0] [format %.3f [lindex $stack 1]]}]
    }
    expect_equal {{cell0 25.000}} [dict get $found "VEE 0.0"] "VEE rail at 0"
    expect_equal {{cell0 15.000} {cell1 15.000} {cell2 49.000}} [dict get $found "VCC 25.2"] "shared VCC rail"
    expect_equal {{cell1 25.000} {cell2 39.000}} [dict get $found "VEE 50.4"] "VEE rail at 50.4"
    set row [rails_row [rails::measure $def {} [lef::macros [list [case_path rails_cells.lef]]] \
        [case_path rails_within]] VCC 25.2]
    expect_equal {cell0 cell1 cell2} [lindex $row 2] "cells on the shared rail"
    expect_near 19.98 [lindex $row 4] 1e-9 "two stacks left of the strap"
    expect_near 29.97 [lindex $row 6] 1e-9 "all three through the strap"
}

# A cell of two leaves gives each rail as two rectangles and lists both leaves' stacks; pair1
# turned by S mirrors the stacks of both.
test rails_cell_of_leaves {
    set def [layout::read_def [case_path rails_pair.def]]
    set macros [lef::macros [list [case_path rails_cells.lef]]]
    set rails [rails::load $def [rails::supply_rails $def {}] $macros [case_path rails_within]]
    set found [dict create]
    foreach rail $rails {
        dict set found "[dict get $rail net] [format %.1f [dict get $rail y]]" \
            [lmap stack [dict get $rail stacks] {list [lindex $stack 0] [format %.3f [lindex $stack 1]] [lindex $stack 2]}]
    }
    expect_equal {{pair0 25.000 1.5000} {pair0 45.000 2.5000}} [dict get $found "VEE 0.0"] "VEE rail at 0"
    expect_equal {{pair0 15.000 1.0000} {pair0 35.000 2.0000} {pair1 45.000 1.0000} {pair1 25.000 2.0000}} \
        [dict get $found "VCC 25.2"] "shared VCC rail"
    expect_equal {{pair1 35.000 1.5000} {pair1 15.000 2.5000}} [dict get $found "VEE 50.4"] "VEE rail at 50.4"
    lassign [rails_row [rails::measure $def {} $macros [case_path rails_within]] VCC 25.2] net y cells total segment - crossing
    expect_equal {pair0 pair1} $cells "cells on the shared rail"
    expect_near 6.0 $total 1e-9 "VCC total"
    expect_near 5.0 $segment 1e-9 "three stacks left of the strap"
    expect_near 6.0 $crossing 1e-9 "all four through the strap"
}

test rails_pin_on_two_rails_fails {
    expect_error "*VCC pin of split_cell has TopMetal1 rectangles on more than one rail*" \
        {rails_case rails_split.def rails_within}
}

test rails_cut_count_from_technology_lef {
    expect_error "*carries 9.990 mA a TopVia2 cut*" {rails::verdict [rails_case rails_lef_via.def rails_within [rails_kit_vias]]}
    expect_error "*uses via TopVia2EWNS, which neither the DEF nor the technology LEF defines*" \
        {rails_case rails_lef_via.def rails_within}
}

test rails_missing_def_fails {
    expect_error "*routed DEF * is missing*" {rails_case rails_no_such.def rails_within}
}

test rails_garbled_def_fails {
    expect_error "*coordinate of net VCC is '4O000', not a number*" {rails_case rails_garbled.def rails_within}
}

test rails_missing_stacks_file_fails {
    expect_error "*orphan_cell has supply pins and no stacks file*" {rails_case rails_orphan.def rails_within}
}

test rails_garbled_stacks_fail {
    expect_error "*line 2 of * reads 'VCC 5.000 9.99O0 8 2'*" {rails_case rails_one_row.def rails_garbled}
}

# a cell without devices adds its stacks of 0 mA and no current
test rails_stacks_of_no_current {
    set rows [rails_case rails_one_row.def rails_no_current]
    expect_near 0.0 [lindex [rails_row $rows VEE 0] 3] 1e-12 "VEE total"
    expect_equal {} [lindex [rails_row $rows VEE 0] 2] "cells that draw on the VEE rail"
    expect_near 0.0 [lindex [rails_row $rows VCC 25.2] 3] 1e-12 "VCC total"
    expect_error "*line 3 of * reads 'VEE 15.000 -0.0100 2 1'*" {rails_case rails_one_row.def rails_negative}
}

test rails_stacks_without_a_net_fail {
    expect_error "*stacks of rail_cell join no VEE rail*" {rails_case rails_one_row.def rails_one_net}
}

test rails_rail_without_strap_fails {
    expect_error "*rail of VEE at y 0.000 um has no strap of its net*" {rails_case rails_no_strap.def rails_within}
}

test rails_crossing_without_cut_fails {
    expect_error "*strap of VEE at x 50.000 um crosses its rail at y 0.000 um without a TopVia2 cut*" \
        {rails_case rails_no_via.def rails_within}
}

# the built flip-flop's stacks are its two latches' stacks, the slave's 57.6 um along
test rails_stacks_of_built_flip_flop {
    set latch [rails::stacks [file join $root build hot gsk_dlat_1.stacks] gsk_dlat_1]
    set flop [rails::stacks [file join $root build hot gsk_dff_1.stacks] gsk_dff_1]
    set expected {}
    foreach x {0.0 57.6} {
        foreach stack $latch {
            lassign $stack net at current
            lappend expected [format "%s %.3f %.4f" $net [expr {$at + $x}] $current]
        }
    }
    set found [lmap stack $flop {format "%s %.3f %.4f" {*}$stack}]
    expect_equal [lsort $expected] [lsort $found] "stacks of gsk_dff_1"
}

# the built retimed mux's stacks are its six leaves' stacks, each leaf beside the last
test rails_stacks_of_built_retimed_mux {
    set macros [lef::macros [glob -directory [file join $root build lef] *.lef]]
    set expected {}
    set x 0.0
    foreach leaf {gsk_dlat_1 gsk_dlat_1 gsk_dlat_1 gsk_mux2_1 gsk_dlat_1 gsk_dlat_1} {
        foreach stack [rails::stacks [file join $root build hot $leaf.stacks] $leaf] {
            lassign $stack net at current
            lappend expected [format "%s %.3f %.4f" $net [expr {$at + $x}] $current]
        }
        set x [expr {$x + [dict get $macros $leaf width]}]
    }
    expect_near 345.6 $x 1e-9 "width of the leaves"
    set found [lmap stack [rails::stacks [file join $root build hot gsk_rmux2_1.stacks] gsk_rmux2_1] {
        format "%s %.3f %.4f" {*}$stack
    }]
    expect_equal [lsort $expected] [lsort $found] "stacks of gsk_rmux2_1"
}

test rails_of_routed_block {
    set def [layout::read_def [file join $root build block results ihp-sg13g2 gsk_block base 6_final.def]]
    set vias [dict get [layout::tech [file join $root build block sg13g2_tech.lef]] vias]
    set rows [rails::measure $def $vias [lef::macros [glob -directory [file join $root build lef] *.lef]] \
        [file join $root build hot]]
    expect_equal 6 [llength $rows] "rails of the five rows"
    expect_equal {VEE VCC VEE VCC VEE VCC} [lmap row $rows {lindex $row 0}] "nets from the bottom"
    set cells {}
    foreach row $rows {
        lappend cells {*}[lindex $row 2]
    }
    set drawing {}
    dict for {name component} [dict get $def components] {
        if {[dict get $component master] ne "gsk_fill_1"} {
            lappend drawing $name
        }
    }
    expect_equal [lsort $drawing] [lsort -unique $cells] "cells that draw on the rails, every one but the fills"
}
