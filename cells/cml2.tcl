namespace eval topology::cml2 {
    variable spec {upper npn lower npn tail npn follower npn rl resistor re resistor rf resistor}

    # per function: the data inputs, the select pair of the lower level, the outputs, each
    # upper device's base, collector and the lower device that feeds its emitter, and the
    # outputs' Liberty functions; the latch's outputs follow its state while CK is high
    variable kinds {
        latch {
            inputs {D D_N} select {CK CK_N} outputs {Q Q_N}
            upper {u1 {D Q_N one} u2 {Q Q_N zero} u3 {Q_N Q zero} u4 {D_N Q one}}
            functions {} latch {data D enable CK}
        }
        mux {
            inputs {A0 A0_N A1 A1_N} select {S S_N} outputs {Y Y_N}
            upper {u1 {A1 Y_N one} u2 {A0 Y_N zero} u3 {A0_N Y zero} u4 {A1_N Y one}}
            functions {Y "(A1&S)|(A0&!S)" Y_N "!((A1&S)|(A0&!S))"}
        }
        xor {
            inputs {A A_N} select {B B_N} outputs {Y Y_N}
            upper {u1 {A_N Y_N one} u2 {A Y_N zero} u3 {A_N Y zero} u4 {A Y one}}
            functions {Y "A^B" Y_N "!(A^B)"}
        }
    }

    # layout choices, not rules of the kit
    variable narrowest_riser 0.5
    variable column_inset 0.1
}

proc topology::cml2::kind {set} {
    variable kinds
    return [dict get $kinds [dict get $set function]]
}

proc topology::cml2::info {set} {
    set kind [kind $set]
    set ports {}
    foreach {true complement} [concat [dict get $kind inputs] [dict get $kind select]] {
        lappend ports $true {direction input use signal level 1} $complement {direction input use signal level 1}
    }
    foreach pin [dict get $kind outputs] {
        lappend ports $pin {direction output use signal level 1}
    }
    lappend ports VBIAS {direction input use signal} VCC {direction inout use power} VEE {direction inout use ground}
    set pairs {}
    foreach {true complement} [concat [dict get $kind inputs] [dict get $kind select]] {
        lappend pairs [list $true $complement]
    }
    set info [dict create ports $ports pairs $pairs functions [dict get $kind functions] \
        tail_ma [dict get $set tail_ma]]
    if {[dict exists $kind latch]} {
        dict set info latch [dict get $kind latch]
    }
    return $info
}

proc topology::cml2::check {cell set} {
    variable kinds
    set rf [dict get $set rf]
    if {![dict exists $rf segments] || [dict get $rf segments] != 2} {
        error "params: $cell: rf segments must be 2; the layout folds each pull-down into two segments"
    }
    if {![dict exists $set tail_ma] || ![string is double -strict [dict get $set tail_ma]]} {
        error "params: $cell: key tail_ma is missing or not a number"
    }
    if {![dict exists $set function] || ![dict exists $kinds [dict get $set function]]} {
        error "params: $cell: key function is missing or not one of [join [dict keys $kinds] {, }]"
    }
}

proc topology::cml2::devices {set} {
    set devices {}
    foreach {instance role} {u1 upper u2 upper u3 upper u4 upper l1 lower l2 lower qt tail f1 follower f2 follower} {
        lappend devices [list $instance npn13G2 [dict create Nx [dict get $set $role nx]]]
    }
    foreach {instance role} {rl1 rl rl2 rl re re rf1_1 rf rf1_2 rf rf2_1 rf rf2_2 rf} {
        set values [dict get $set $role]
        lappend devices [list $instance [dict get $values type] \
            [dict create w [dict get $values w] l [dict get $values l]]]
    }
    return $devices
}

# u1 and u4 hang on the lower device l1, which the true select input turns on
proc topology::cml2::netlist {set} {
    set kind [kind $set]
    set nets {}
    dict for {instance wiring} [dict get $kind upper] {
        lassign $wiring base collector node
        lappend nets [list $instance [list C $collector B $base E $node S sub]]
    }
    lassign [dict get $kind select] select select_n
    lassign [dict get $kind outputs] out out_n
    lappend nets {l1 {C one B level E tail S sub}} {l2 {C zero B level_n E tail S sub}} \
        {qt {C tail B VBIAS E emitter S sub}} \
        [list f1 [list C VCC B $select_n E level_n S sub]] [list f2 [list C VCC B $select E level S sub]] \
        [list rl1 [list P VCC M $out_n]] [list rl2 [list P VCC M $out]] \
        {re {P emitter M VEE}} \
        {rf1_1 {P level_n M pull_n}} {rf1_2 {P pull_n M VEE}} \
        {rf2_1 {P level M pull}} {rf2_2 {P pull M VEE}}
    return $nets
}

# the hot tail, which one load and one side of the lower pair carry whole while they are on,
# and the hot follower current
proc topology::cml2::hot_currents {set} {
    return [dict create tail [hot::largest {qt C re P rl1 P rl2 P l1 C l2 C}] \
        follower [hot::largest {f1 E f2 E rf1_1 P rf2_1 P}]]
}

# the name that the current checks give the cell
proc topology::cml2::label {set} {
    return "cml2 [dict get $set function]"
}

proc topology::cml2::draw {set rows} {
    variable name [label $set]
    set kind [kind $set]
    set function [dict get $set function]
    set currents [hot_currents $set]
    set current [dict get $currents tail]
    set follower [dict get $currents follower]
    set extent [place $set $rows]
    set strap_top [loads $kind $current]
    set tracks [input_tracks $kind]
    lassign [input_channels $kind $function $tracks] channel_y0 pin_bottom
    signal_pins $kind $function $tracks $strap_top $channel_y0 $pin_bottom $current
    followers $follower
    select_pins $kind
    tail $current
    lower_collectors $current
    return [supply $extent $rows $current $follower]
}

proc topology::cml2::base_net {kind instance} {
    return [lindex [dict get $kind upper $instance] 0]
}

proc topology::cml2::centre {instance terminal} {
    lassign [draw::terminal $instance $terminal] - x0 - x1
    return [expr {($x0 + $x1) / 2.0}]
}

proc topology::cml2::strap_width {current} {
    return [template::up [expr {$current / [template::budget metal1]}]]
}

# The pull-downs stand higher than the rest of the lower row, so that the lower head of the
# inner segment keeps the wide Metal1 space from the VEE rail.
proc topology::cml2::place {set rows} {
    set gap [template::device_gap]
    set names {}
    foreach device [devices $set] {
        dict set names [lindex $device 0] [devices::name $device]
    }

    # lower row
    set lower [dict get $rows lower_bottom]
    set segment [dict get $names rf1_1]
    lassign [draw::device_box $segment] - box_y0
    lassign [dict get $draw::table $segment terminal A] - - head_y0
    set raised [template::up [expr {max($lower, $template::rail_metal1 / 2.0 + [rules::get M1_e] \
        - ($head_y0 - $box_y0))}]]
    set x [template::edge_margin]
    foreach instance {f1 rf1_2 rf1_1 l2 qt re l1 rf2_1 rf2_2 f2} {
        set y [expr {[string match rf* $instance] ? $raised : $lower}]
        draw::place $instance [dict get $names $instance] $x $y
        lassign [draw::device_size [dict get $names $instance]] w
        set x [expr {$x + $w + $gap}]
    }
    lassign [draw::outline rf1_1] - - - segment_top
    if {$segment_top > [dict get $rows lower_top] + 1e-9} {
        error "cml2: the pull-down segments reach above the lower row"
    }
    set lower_extent [expr {$x - $gap}]

    # upper row, clear of the followers' risers at both ends
    lassign [draw::outline f1] - - f1_x1
    set x [template::up [expr {$f1_x1 + $gap}]]
    foreach instance {u1 u2 u3 u4} {
        draw::place $instance [dict get $names $instance] $x [dict get $rows upper_bottom]
        lassign [draw::device_size [dict get $names $instance]] w
        set x [expr {$x + $w + $gap}]
    }
    set upper_extent [expr {$x - $gap}]
    lassign [draw::outline f2] f2_x0
    if {$upper_extent > $f2_x0 - $gap} {
        error "cml2: the upper row reaches over the second follower"
    }

    # loads over the two pairs
    lassign [draw::outline u1] - - - pair_top
    foreach {load left right} {rl1 u1 u2 rl2 u3 u4} {
        lassign [draw::terminal $left C] - x0
        lassign [draw::terminal $right C] - - - x1
        lassign [draw::device_size [dict get $names $load]] w h
        draw::place $load [dict get $names $load] [template::grid [expr {($x0 + $x1 - $w) / 2.0}]] \
            [template::grid [expr {[dict get $rows upper_top] - $h}]]
        lassign [draw::outline $load] - load_bottom
        if {$load_bottom < $pair_top + $gap - 1e-9} {
            error "cml2: load $load overlaps the upper pairs"
        }
    }
    return [expr {max($lower_extent, $upper_extent)}]
}

# collector straps onto the loads
proc topology::cml2::loads {kind current} {
    variable name
    lassign [dict get $kind outputs] out out_n
    set strap [strap_width $current]
    lassign [draw::terminal u1 C] - c1x0 cy0
    lassign [draw::terminal u2 C] - - - c2x1
    lassign [draw::terminal u3 C] - c3x0
    lassign [draw::terminal u4 C] - - - c4x1
    set strap_top [template::up [expr {$cy0 + $strap}]]
    draw::rect metal1 $c1x0 $cy0 $c2x1 $strap_top $out_n
    draw::rect metal1 $c3x0 $cy0 $c4x1 $strap_top $out
    foreach {load x0 x1 net} [list rl1 $c1x0 $c2x1 $out_n rl2 $c3x0 $c4x1 $out] {
        lassign [draw::terminal $load A] - - - - ay1
        set middle [expr {($x0 + $x1) / 2.0}]
        draw::rect metal1 [expr {$middle - $strap / 2.0}] $cy0 [expr {$middle + $strap / 2.0}] $ay1 $net
        route::require $name "$load collector strap" [list metal1 $strap] $current [list $load P]
        route::head_to_rail $load B VCC
    }
    return $strap_top
}

# four pin tracks between u2 and u3
proc topology::cml2::input_tracks {kind} {
    set half [route::pin_half]
    set wide_space [rules::get Mn_e]
    set metal1_space [rules::get M1_e]
    lassign [draw::terminal u2 E] - - - e2x1
    lassign [draw::terminal u3 E] - e3x0
    lassign [draw::terminal u2 C] - - - c2x1
    set x1 [route::track [expr {max($e2x1 + $wide_space + $half, $c2x1 + $metal1_space + $half)}]]
    if {$x1 - $half < $c2x1 + $metal1_space - 1e-9} {
        set x1 [expr {$x1 + $template::site}]
    }
    set x2 [expr {$x1 + $template::pin_pitch}]
    set x3 [expr {$x2 + $template::pin_pitch}]
    set x4 [expr {$x3 + $template::pin_pitch}]
    if {$x4 + $half + $wide_space > $e3x0 + 1e-9} {
        error "cml2: the four pins do not fit between u2 and u3"
    }

    # u2's and u3's bases
    lassign [draw::terminal u2 B] - - by0 b2x1 by1
    lassign [draw::terminal u3 B] - b3x0
    draw::rect metal1 $b2x1 $by0 [expr {$x1 + $half}] $by1 [base_net $kind u2]
    draw::rect metal1 [expr {$x2 - $half}] $by0 $b3x0 $by1 [base_net $kind u3]
    route::via1_at $x1 $by0 $by1 [base_net $kind u2]
    route::via1_at $x2 $by0 $by1 [base_net $kind u3]
    return [list $x1 $x2 $x3 $x4]
}

# Metal1 channel from a track to a base
proc topology::cml2::channel {instance side x y0 y1 net} {
    set bar [route::bar]
    set half [route::pin_half]
    lassign [draw::terminal $instance B] - bx0 - bx1 by1
    set stub [expr {$side eq "left" ? $bx0 : $bx1 - $bar}]
    draw::rect metal1 $stub $y0 [expr {$stub + $bar}] $by1 $net
    if {$side eq "left"} {
        draw::rect metal1 $stub $y0 [expr {$x + $half}] $y1 $net
    } else {
        draw::rect metal1 [expr {$x - $half}] $y0 [expr {$stub + $bar}] $y1 $net
    }
    route::via1_at $x $y0 $y1 $net
}

# Channels below the base bars carry the inputs of u1 and u4. The XOR's u1 takes the
# complement input on the second track and its u4 the true one on the first, so that their
# channels cross and run at two heights.
proc topology::cml2::input_channels {kind function tracks} {
    lassign $tracks x1 x2 x3 x4
    set bar [route::bar]
    set space [rules::get M1_e]
    lassign [draw::terminal u2 B] - - by0
    set first_y1 [template::grid [expr {$by0 - $space - $bar}]]
    set first_y0 [template::grid [expr {$first_y1 - $bar}]]
    set second_y1 [template::grid [expr {$first_y0 - $space}]]
    set second_y0 [template::grid [expr {$second_y1 - $bar}]]
    if {$function eq "xor"} {
        channel u1 left $x2 $second_y0 $second_y1 [base_net $kind u1]
        channel u4 right $x1 $first_y0 $first_y1 [base_net $kind u4]
        return [list $first_y0 $second_y0]
    }
    channel u1 left $x3 $first_y0 $first_y1 [base_net $kind u1]
    channel u4 right $x4 $first_y0 $first_y1 [base_net $kind u4]
    return [list $first_y0 $first_y0]
}

# input pins and output crossovers
proc topology::cml2::signal_pins {kind function tracks strap_top channel_y0 pin_bottom current} {
    lassign $tracks x1 x2 x3 x4
    lassign [dict get $kind outputs] out out_n
    lassign [draw::terminal u2 B] - - by0 - by1
    if {$function eq "latch"} {
        hold_outputs $out $out_n $x1 $x2 $by0 $strap_top
    } else {
        route::pin [base_net $kind u2] $x1 $pin_bottom $by1
        route::pin [base_net $kind u3] $x2 $pin_bottom $by1
    }
    if {$function in {latch mux}} {
        foreach {x instance} [list $x3 u1 $x4 u4] {
            route::pin [base_net $kind $instance] $x $channel_y0 [template::grid [expr {$by0 - [rules::get Mn_b]}]]
        }
    }
    if {$function ne "latch"} {
        set strap [strap_width $current]
        set left_strap [expr {[centre rl1 A] + $strap / 2.0}]
        set right_strap [expr {[centre rl2 A] - $strap / 2.0}]
        set left [route::track [expr {($left_strap + $right_strap) / 2.0 - $template::pin_pitch / 2.0}]]
        route::cross_outputs u1 rl1 $left $left_strap $right_strap $out $out_n
    }
}

# latch outputs onto the holding bases
proc topology::cml2::hold_outputs {out out_n x1 x2 by0 strap_top} {
    set bar [route::bar]
    set half [route::pin_half]
    lassign [draw::terminal u1 C] - - cy0
    lassign [draw::terminal u2 C] - - - c2x1
    lassign [draw::terminal u3 C] - c3x0
    set q_y0 [template::grid [expr {$strap_top - $bar}]]
    draw::rect metal1 [expr {$x1 - $half}] $q_y0 $c3x0 $strap_top $out
    draw::rect metal1 $c2x1 $cy0 [expr {$x2 + $half}] [expr {$cy0 + $bar}] $out_n
    route::via1_at $x1 $q_y0 $strap_top $out
    route::via1_at $x2 $cy0 [expr {$cy0 + $bar}] $out_n
    route::pin $out $x1 $by0 $strap_top
    route::pin $out_n $x2 $by0 [expr {$cy0 + $bar}]
}

# Each follower's emitter and the base of the lower device it drives join the inner
# segment's lower head. The upper heads are bridged, and the outer segment's lower head
# goes into the VEE rail.
proc topology::cml2::followers {follower} {
    variable name
    variable column_inset
    set inset [route::inset]
    foreach {f inner outer l net} {f1 rf1_1 rf1_2 l2 level_n f2 rf2_1 rf2_2 l1 level} {
        lassign [draw::terminal $f E] - fex0 fey0 fex1 fey1
        lassign [draw::terminal $inner A] - rax0 ray0 rax1 ray1
        lassign [draw::terminal $l B] - lbx0 lby0 lbx1 lby1
        set column0 [expr {$rax0 + $column_inset}]
        set column1 [expr {$rax1 - $column_inset}]
        if {$f eq "f1"} {
            draw::rect metal2 $fex0 $fey0 $column1 $fey1 $net
            draw::rect metal1 $column0 $lby0 $lbx0 $lby1 $net
        } else {
            draw::rect metal2 $column0 $fey0 $fex1 $fey1 $net
            draw::rect metal1 $lbx1 $lby0 $column1 $lby1 $net
        }
        draw::rect metal2 $column0 $ray0 $column1 [expr {max($fey1, $lby1)}] $net
        draw::rect metal2 $rax0 $ray0 $rax1 $ray1 $net
        route::carries "$f emitter column" [list metal2 [format %.3f [expr {$column1 - $column0}]]] [list $f E]
        set cuts [draw::cut_array via1 [expr {$rax0 + $inset}] $ray0 [expr {$rax1 - $inset}] $ray1 $net]
        route::require $name "$inner head Via1" [list via $cuts] $follower [list $inner P]
        draw::cut_array via1 [expr {$column0 + $inset}] $lby0 [expr {$column1 - $inset}] $lby1 $net

        # upper heads bridged, outer head into VEE
        route::bridge_heads $name $inner $outer [dict get {f1 pull_n f2 pull} $f] $follower
        route::head_to_rail $outer A VEE
    }
}

# The true select input reaches f2 and the complement f1 along two channels under the
# lower row.
proc topology::cml2::select_pins {kind} {
    lassign [dict get $kind select] select select_n
    set bar [route::bar]
    set space [rules::get M1_e]
    lassign [draw::terminal qt B] - - tby0
    set first_y1 [template::grid [expr {$tby0 - $space}]]
    set first_y0 [template::grid [expr {$first_y1 - $bar}]]
    set second_y1 [template::grid [expr {$first_y0 - $space}]]
    set second_y0 [template::grid [expr {$second_y1 - $bar}]]
    lassign [draw::terminal rf1_1 A] - - - - head_top
    if {$second_y0 < $head_top + $space - 1e-9} {
        error "cml2: the clock channels do not fit above the pull-downs' heads"
    }
    lassign [draw::outline re] re_x0
    set x [route::track [expr {$re_x0 - $template::pin_pitch}]]
    set x_n [expr {$x + $template::pin_pitch}]
    channel f2 right $x $first_y0 $first_y1 $select
    channel f1 left $x_n $second_y0 $second_y1 $select_n
    route::pin $select $x $second_y0 $first_y1
    route::pin $select_n $x_n $second_y0 $first_y1
}

# lower emitters onto the tail's collector
proc topology::cml2::tail {current} {
    variable name
    set inset [route::inset]
    set bus_y0 [template::up [route::above_vbias]]
    lassign [draw::terminal l2 E] - l2ex0 l2ey0 l2ex1 l2ey1
    lassign [draw::terminal l1 E] - l1ex0 - l1ex1
    draw::rect metal3 $l2ex0 $bus_y0 $l1ex1 $l2ey1 tail
    foreach instance {l2 l1} {
        lassign [draw::terminal $instance E] - ex0 - ex1
        set cuts [draw::cut_array via2 [expr {$ex0 + $inset}] [expr {$bus_y0 + $inset}] \
            [expr {$ex1 - $inset}] [expr {$l2ey1 - $inset}] tail]
        route::require $name "$instance emitter Via2" [list via $cuts] $current [list $instance E]
    }

    # The bus grows taller only between the lower devices' risers, whose Metal3 stands over
    # their emitters, so Metal2 beside each emitter carries its current past the riser. It
    # takes no Metal4 or Metal5, because the cells of leaves run their clock trunks there.
    set clearance [expr {[rules::get Mn_b] + $route::bus_margin}]
    set raised_x0 [expr {[lindex [riser_span l2 $current] 1] + $clearance}]
    set raised_x1 [expr {[lindex [riser_span l1 $current] 0] - $clearance}]
    set raised_y1 [template::up [expr {$bus_y0 + $current / [template::budget metal3]}]]
    draw::rect metal3 $raised_x0 $bus_y0 $raised_x1 $raised_y1 tail
    route::require $name "tail bus" [list metal3 [format %.3f [expr {$raised_y1 - $bus_y0}]]] $current {qt C}
    set length [jumper_length $bus_y0 $l2ey1 $current]
    foreach {instance x0 x1 cuts_x0} [list l2 $l2ex1 [expr {$raised_x0 + $length}] $raised_x0 \
        l1 [expr {$raised_x1 - $length}] $l1ex0 [expr {$raised_x1 - $length}]] {
        draw::rect metal2 $x0 $l2ey0 $x1 $l2ey1 tail
        set cuts [draw::cut_array via2 [expr {$cuts_x0 + $inset}] [expr {$bus_y0 + $inset}] \
            [expr {$cuts_x0 + $length - $inset}] [expr {$l2ey1 - $inset}] tail]
        route::require $name "$instance emitter jumper Via2" [list via $cuts] $current [list $instance E]
        route::require $name "$instance emitter to the tail bus" [list metal2 [format %.3f [expr {$l2ey1 - $l2ey0}]] \
            metal3 [format %.3f [expr {$l2ey1 - $bus_y0}]]] $current [list $instance E]
    }

    # tail collector
    set tail_pad [route::collector_pad qt tail $current]
    lassign $tail_pad tx0 ty0 tx1 ty1
    draw::rect metal2 $tx0 $ty0 $tx1 $ty1 tail
    draw::rect metal3 $tx0 $bus_y0 $tx1 $ty1 tail
    route::require $name "tail collector Via1" [list via [route::via1_on $tail_pad tail]] $current {qt C}
    set cuts [draw::cut_array via2 [expr {$tx0 + $inset}] [expr {$ty0 + $inset}] [expr {$tx1 - $inset}] [expr {$ty1 - $inset}] tail]
    route::require $name "tail collector Via2" [list via $cuts] $current {qt C}
    route::tail $name $current
}

# length of a Via2 array between Metal2 and Metal3 from y0 to y1 that carries the current
proc topology::cml2::jumper_length {y0 y1 current} {
    set inset [route::inset]
    set size [rules::get Vn_a]
    set space [rules::get Vn_b]
    set rows [draw::fit [expr {$y1 - $y0 - 2 * $inset}] $size $space]
    if {$rows < 1} {
        error "cml2: no Via2 row fits between $y0 and $y1 um"
    }
    set columns [expr {int(ceil(double([template::cuts_for $current via]) / $rows))}]
    set space [draw::via_space via2 $rows $columns [expr {$y1 - $y0}]]
    return [template::up [expr {$columns * ($size + $space) - $space + 2 * $inset}]]
}

# x span of the riser over a lower device's collector
proc topology::cml2::riser_span {instance current} {
    variable narrowest_riser
    set riser [template::up [expr {max($current / [template::budget metal2], $narrowest_riser)}]]
    set middle [centre $instance C]
    return [list [template::grid [expr {$middle - $riser / 2.0}]] [template::grid [expr {$middle + $riser / 2.0}]]]
}

# A riser runs on Metal4 from a Metal1 pad in the lower row to a Metal5 bus in the upper
# row. Where it meets the Metal4 of an emitter stack of its own net, it takes that stack's
# Via4 instead of its own, because two arrays on different grids would break V4.b.
proc topology::cml2::riser {x0 x1 pad_y0 pad_y1 bus_y0 bus_y1 net current stacks terminals} {
    variable name
    set cuts [route::via_stack $x0 $pad_y0 $x1 $pad_y1 1 4 $net]
    route::require $name "$net riser" [list via $cuts] $current $terminals
    route::carries "$net riser Metal4" [list metal4 [format %.3f [expr {$x1 - $x0}]]] $terminals
    draw::rect metal4 $x0 $pad_y0 $x1 $bus_y1 $net
    draw::rect metal5 $x0 $bus_y0 $x1 $bus_y1 $net
    foreach box $stacks {
        lassign $box sx0 - sx1
        if {$x1 > $sx0 - [rules::get Mn_e] && $x0 < $sx1 + [rules::get Mn_e]} {
            draw::rect metal4 [expr {min($x0, $sx0)}] $bus_y0 [expr {max($x1, $sx1)}] $bus_y1 $net
            return
        }
    }
    set inset [route::inset]
    set cuts [draw::cut_array via4 [expr {$x0 + $inset}] [expr {$bus_y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$bus_y1 - $inset}] $net]
    route::require $name "$net riser Via4" [list via $cuts] $current $terminals
}

# collector buses of the lower pair
proc topology::cml2::lower_collectors {current} {
    variable name
    variable narrowest_riser
    set inset [route::inset]
    set stacks [dict create]
    set riser [template::up [expr {max($current / [template::budget metal2], $narrowest_riser)}]]
    lassign [draw::terminal u1 E] - - - - uey1
    set track_y0 [template::grid [expr {$uey1 - $riser}]]
    set track_y1 $uey1
    set hold_y0 [template::grid [expr {$track_y1 + [rules::get Mn_b] + $route::bus_margin}]]
    set hold_y1 [template::grid [expr {$hold_y0 + $riser}]]

    # emitter stacks of the upper pairs
    foreach {instance net y0 y1} [list u1 one $track_y0 $track_y1 u4 one $track_y0 $track_y1 \
        u2 zero $hold_y0 $hold_y1 u3 zero $hold_y0 $hold_y1] {
        lassign [draw::terminal $instance E] - ex0 ey0 ex1 ey1
        set cuts [route::via_stack $ex0 $ey0 $ex1 $ey1 2 4 $net]
        route::require $name "$instance emitter stack" [list via $cuts] $current [list $instance E]
        dict lappend stacks $net [list $ex0 $ey0 $ex1 $ey1]
        draw::rect metal4 $ex0 [expr {min($ey0, $y0)}] $ex1 [expr {max($ey1, $y1)}] $net
        draw::rect metal5 $ex0 $y0 $ex1 $y1 $net
        draw::cut_array via4 [expr {$ex0 + $inset}] [expr {$y0 + $inset}] [expr {$ex1 - $inset}] [expr {$y1 - $inset}] $net
    }

    # risers from the lower pair's collectors
    set risers [dict create]
    foreach {instance net y0 y1} [list l1 one $track_y0 $track_y1 l2 zero $hold_y0 $hold_y1] {
        set pad [route::collector_pad $instance $net $current]
        lassign $pad px0 py0 px1 py1
        set middle [expr {($px0 + $px1) / 2.0}]
        riser {*}[riser_span $instance $current] $py0 $py1 $y0 $y1 $net $current [dict get $stacks $net] [list $instance C]
        route::carries "$net bus" [list metal5 [format %.3f [expr {$y1 - $y0}]]] [list $instance C]
        dict set risers $net $middle
    }

    # buses
    lassign [draw::terminal u1 E] - u1x0
    lassign [draw::terminal u4 E] - - - u4x1
    lassign [draw::terminal u2 E] - u2x0
    lassign [draw::terminal u3 E] - - - u3x1
    set track_middle [dict get $risers one]
    set hold_middle [dict get $risers zero]
    draw::rect metal5 [expr {min($u1x0, $track_middle - $riser / 2.0)}] $track_y0 \
        [expr {max($u4x1, $track_middle + $riser / 2.0)}] $track_y1 one
    draw::rect metal5 [expr {min($u2x0, $hold_middle - $riser / 2.0)}] $hold_y0 \
        [expr {max($u3x1, $hold_middle + $riser / 2.0)}] $hold_y1 zero
}

# The followers' collectors rise on Metal4 to a VCC stack above each, and each riser ends
# in the middle of its stack's Metal4 pad.
proc topology::cml2::supply {extent rows current follower} {
    variable name
    set width [template::width_of [expr {$extent + [template::device_gap] + $route::tie_width \
        + [template::edge_margin]}]]
    set vcc {}
    foreach instance {f1 f2} {
        lappend vcc [list [route::collector_riser $name $instance $follower] $follower [list $instance C]]
    }
    foreach load {rl1 rl2} {
        lappend vcc [list [centre $load B] $current [list $load P]]
    }
    set vee [list [list [centre re A] $current {re P}] [list [centre rf1_2 A] $follower {rf1_2 P}] \
        [list [centre rf2_2 A] $follower {rf2_2 P}]]
    route::frame $width $rows [route::tie_after f2] $vcc $vee
    return $width
}
