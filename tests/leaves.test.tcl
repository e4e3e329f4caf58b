source gen/rules.tcl
source gen/template.tcl
source gen/draw.tcl
source gen/leaves.tcl
rules::load

test leaves_via_on_pin_keeps_to_the_pin {
    set pin {21.215 10.480 21.505 11.070}
    expect_near 10.53 [leaves::via_on_pin d $pin 5.0] 1e-9 "below the pin"
    expect_near 10.83 [leaves::via_on_pin d $pin 20.0] 1e-9 "above the pin"
    expect_near 10.7 [leaves::via_on_pin d $pin 10.7] 1e-9 "on the pin"
    expect_error "*too short for a Via2*" {leaves::via_on_pin d {0 0 0.29 0.28} 0.0}
}

test leaves_clash_at_the_wide_spacing_from_a_leaf {
    draw::reset
    set draw::leaf_obstructions {{Metal3 0.0 0.0 1.0 1.0}}
    set others [leaves::others_on Metal3 {}]
    expect_equal "" [leaves::clash n {{1.24 0.0 2.0 1.0}} $others] "0.24 um away"
    expect_error "*comes 0.235 um from*" {error [leaves::clash n {{1.235 0.0 2.0 1.0}} $others]}
    set draw::leaf_pins {{Metal3 0.0 2.0 1.0 3.0 n}}
    expect_equal "" [leaves::clash n {{1.0 2.0 2.0 3.0}} [leaves::others_on Metal3 {}]] "its own net"
    draw::reset
}

test leaves_free_span_between_leaf_shapes_and_a_cover_fails {
    draw::reset
    set draw::leaf_obstructions {{Metal4 0.0 0.0 10.0 0.855} {Metal4 3.0 5.01 4.0 24.0} {Metal5 50.0 0.0 60.0 9.0}}
    expect_equal {1.095 4.770} [leaves::free_span {Metal4 Metal5} 0.0 40.0 2.0] "from both sides"
    expect_error "*covers y = 2.0*" {leaves::free_span {Metal4 Metal5} 0.0 55.0 2.0}
    draw::reset
}

test leaves_bridges_over_one_span_take_two_tracks {
    draw::reset
    set first [list n1 [list {0.0 10.48 0.29 11.07} {20.0 11.28 20.29 16.98}]]
    set second [list n2 [list {10.0 10.48 10.29 11.07} {30.0 11.28 30.29 16.98}]]
    set drawn [leaves::route_bridges [list $first $second] {} 6.5 23.5]
    set tracks {}
    foreach net {n1 n2} {
        foreach {layer box} [dict get $drawn $net] {
            if {$layer eq "Metal5"} {
                lappend tracks [lindex $box 1]
            }
        }
    }
    if {abs([lindex $tracks 0] - [lindex $tracks 1]) < 0.2 + [rules::get Mn_b] - 1e-9} {
        error "the bridges stand at [join $tracks { and }] um"
    }
    draw::reset
}

test leaves_bridge_with_no_free_track_fails {
    draw::reset
    set draw::leaf_obstructions {{Metal5 -5.0 6.0 40.0 24.0}}
    expect_error "*no bridge between 6.5 and 23.5 um keeps n1 clear*" {
        leaves::route_bridges [list [list n1 [list {0.0 10.48 0.29 11.07} {20.0 11.28 20.29 16.98}]]] {} 6.5 23.5
    }
    draw::reset
}

test leaves_trunk_spans_its_pins_and_a_short_pin_fails {
    draw::reset
    set boxes [leaves::trunk ck {{10.0 1.75 10.29 2.55} {100.0 1.75 100.29 2.55}} 1.8 1.095 2.095 {}]
    expect_equal {10.0 1.095 100.29 2.095} [lindex $boxes 1] "the Metal5 trunk"
    expect_error "*does not hold a Via2 at 2.4 um*" {leaves::trunk ck {{10.0 1.75 10.29 2.55}} 2.4 3.0 4.0 {}}
    draw::reset
}

test leaves_trunk_keeps_clear_of_the_other_net {
    draw::reset
    set pins {{10.0 1.75 10.29 2.55} {100.0 1.75 100.29 2.55}}
    set near [dict create ck_n [list Metal4 {10.45 1.0 10.74 3.0}]]
    expect_error "*the metal of ck at 10.0*comes 0.160 um from ck_n's*" {leaves::trunk ck $pins 1.8 1.095 2.095 $near}
    set apart [dict create ck_n [list Metal4 {10.5 3.0 10.79 4.0}]]
    leaves::trunk ck $pins 1.8 1.095 2.095 $apart
    draw::reset
}

