#!/usr/bin/env tclsh
# tclsh block/rails.tcl DEF STACKS ?RUN?

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval rails {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nets {VCC VEE}
    variable rail_density 7.5
    variable cut_limit 5.0
}

# the stacks of one cell as {net x current}, x in um and current in mA; the cut counts of each
# line are checked and not used. A cell without devices, such as gsk_fill_1, has stacks of 0 mA.
proc rails::stacks {path cell} {
    variable nets
    if {![file exists $path]} {
        error "rails: $cell has supply pins and no stacks file $path"
    }
    set stacks {}
    set number 0
    foreach line [split [layout::read_text $path "stacks file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words net x current via topvia
        if {[llength $words] != 5 || $net ni $nets || ![string is double -strict $x]
            || ![string is double -strict $current] || $current < 0.0
            || ![string is integer -strict $via] || $via < 1
            || ![string is integer -strict $topvia] || $topvia < 1} {
            error "rails: line $number of $path reads '$line', expected a net, x, a current and two cut counts"
        }
        lappend stacks [list $net $x $current]
    }
    if {![llength $stacks]} {
        error "rails: $path holds no stack"
    }
    return $stacks
}

# The TopMetal1 rails of the supply nets, each a dict of net, y, x0, x1, width and the
# crossings of its net's TopMetal2 straps as {x cuts strap_width}, the TopVia2 cuts at each
# crossing counted from the vias that the DEF places there.
proc rails::supply_rails {def vias} {
    variable nets
    set scale [dict get $def scale]
    set rails {}
    foreach net $nets {
        if {![dict exists $def special $net]} {
            error "rails: the DEF has no special net $net"
        }
        set bars [dict create]
        set straps {}
        set cuts {}
        foreach wire [layout::parse_special [dict get $def special $net] $scale] {
            set layer [dict get $wire layer]
            set width [dict get $wire width]
            set points {}
            foreach item [dict get $wire items] {
                switch -- [lindex $item 0] {
                    point {
                        lappend points [lrange $item 1 2]
                    }
                    via {
                        if {![llength $points]} {
                            error "rails: net $net places via [lindex $item 1] before any point"
                        }
                        set name [lindex $item 1]
                        if {[dict exists $def vias $name] && [dict size [dict get $def vias $name]]} {
                            set via [dict get $def vias $name]
                        } elseif {[dict exists $vias $name]} {
                            set via [dict get $vias $name]
                        } else {
                            error "rails: net $net uses via $name, which neither the DEF nor the technology LEF defines by its cuts"
                        }
                        if {[dict get $via cut] eq "TopVia2"} {
                            lappend cuts [list {*}[lindex $points end] [dict get $via cuts]]
                        }
                    }
                    rect {
                        error "rails: net $net has a patch on $layer, which this reader does not read"
                    }
                }
            }
            if {$layer ni {TopMetal1 TopMetal2} || $width <= 0.0} continue
            if {[llength $points] != 2} {
                error "rails: a wire of $net on $layer has [llength $points] points, not two"
            }
            lassign $points first last
            lassign $first x0 y0
            lassign $last x1 y1
            if {$layer eq "TopMetal1"} {
                if {abs($y1 - $y0) > 1e-6} {
                    error "rails: a TopMetal1 wire of $net runs across the rows at x $x0"
                }
                dict lappend bars [list [format %.4f $y0] $width] [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
            } elseif {$layer eq "TopMetal2"} {
                if {abs($x1 - $x0) > 1e-6} {
                    error "rails: a TopMetal2 wire of $net runs along the rows at y $y0"
                }
                lappend straps [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $width]
            }
        }

        # pieces of one rail join end to end
        dict for {key spans} $bars {
            lassign $key y width
            set spans [lsort -real -index 0 $spans]
            lassign [lindex $spans 0] x0 x1
            foreach span [lrange $spans 1 end] {
                if {[lindex $span 0] > $x1 + 1e-6} {
                    error [format "rails: the TopMetal1 rail of %s at y %.3f um has a gap from %.3f to %.3f um" \
                        $net $y $x1 [lindex $span 0]]
                }
                set x1 [expr {max($x1, [lindex $span 1])}]
            }

            set crossings {}
            foreach strap [lsort -real -index 0 $straps] {
                lassign $strap sx sy0 sy1 swidth
                set half [expr {$swidth / 2.0}]
                if {$y < $sy0 - 1e-6 || $y > $sy1 + 1e-6 || $sx + $half < $x0 || $sx - $half > $x1} continue
                set count 0
                foreach cut $cuts {
                    lassign $cut cx cy n
                    if {abs($cx - $sx) <= $half + 1e-6 && abs($cy - $y) <= $width / 2.0 + 1e-6} {
                        incr count $n
                    }
                }
                if {!$count} {
                    error [format "rails: the strap of %s at x %.3f um crosses its rail at y %.3f um without a TopVia2 cut" \
                        $net $sx $y]
                }
                lappend crossings [list $sx $count $swidth]
            }
            if {![llength $crossings]} {
                error [format "rails: the TopMetal1 rail of %s at y %.3f um has no strap of its net" $net $y]
            }
            lappend rails [dict create net $net y [expr {double($y)}] x0 $x0 x1 $x1 width $width \
                crossings $crossings stacks {} cells {}]
        }
    }
    if {![llength $rails]} {
        error "rails: the DEF has no TopMetal1 rail of a supply"
    }
    return [lsort -real -index 3 $rails]
}

# each stack of each placed cell on the rail of its net at its edge, mirrored with the cell
proc rails::load {def rails macros folder} {
    variable nets
    foreach name [lsort -dictionary [dict keys [dict get $def components]]] {
        set component [dict get $def components $name]
        set master [dict get $component master]
        if {![dict exists $macros $master]} {
            error "rails: no cell LEF defines $master"
        }
        set macro [dict get $macros $master]
        set pins {}
        foreach net $nets {
            if {[dict exists $macro pins $net]} {
                lappend pins $net
            }
        }
        if {![llength $pins]} continue

        # The y of each supply pin's TopMetal1 rail as placed. A cell of leaves gives a rail
        # rectangle for each leaf, and all of them must lie on one rail.
        set edges [dict create]
        foreach net $pins {
            foreach rect [dict get $macro pins $net rects] {
                lassign $rect layer rx0 ry0 rx1 ry1
                if {$layer ne "TopMetal1"} continue
                set y [lindex [layout::place $component $macro 0 [expr {($ry0 + $ry1) / 2.0}]] 1]
                if {[dict exists $edges $net] && abs([dict get $edges $net] - $y) > 1e-6} {
                    error "rails: the $net pin of $master has TopMetal1 rectangles on more than one rail"
                }
                dict set edges $net $y
            }
            if {![dict exists $edges $net]} {
                error "rails: the $net pin of $master has no TopMetal1 rail"
            }
        }

        set stacks [stacks [file join $folder $master.stacks] $master]
        foreach net $pins {
            if {[lsearch -exact -index 0 $stacks $net] < 0} {
                error "rails: the stacks of $master join no $net rail"
            }
        }
        foreach stack $stacks {
            lassign $stack net x current
            if {$net ni $pins} {
                error "rails: $master has a $net stack and no $net pin"
            }
            if {$x < 0.0 || $x > [dict get $macro width]} {
                error "rails: the $net stack of $master at x $x um lies outside the cell"
            }
            set ax [lindex [layout::place $component $macro $x 0] 0]
            set ay [dict get $edges $net]
            set found 0
            for {set index 0} {$index < [llength $rails]} {incr index} {
                set rail [lindex $rails $index]
                if {[dict get $rail net] ne $net || abs([dict get $rail y] - $ay) > [dict get $rail width] / 2.0
                    || $ax < [dict get $rail x0] - 1e-6 || $ax > [dict get $rail x1] + 1e-6} continue
                dict lappend rail stacks [list $name $ax $current]
                if {$current > 0.0 && $name ni [dict get $rail cells]} {
                    dict lappend rail cells $name
                }
                lset rails $index $rail
                set found 1
                break
            }
            if {!$found} {
                error [format "rails: the %s stack of %s at x %.3f um, y %.3f um is on no TopMetal1 rail of %s" \
                    $net $name $ax $ay $net]
            }
        }
    }
    return $rails
}

# Each stack's current flows along the rail to the nearest crossing, half to each of two at
# equal distance. Returns the rail's total, its largest segment current with the x of the
# crossing beside it, its largest crossing current with the crossing's x and cuts, and the
# current through each crossing in the order of the crossings.
proc rails::flow {rail} {
    set crossings [dict get $rail crossings]
    set left [lrepeat [llength $crossings] 0.0]
    set right [lrepeat [llength $crossings] 0.0]
    set through [lrepeat [llength $crossings] 0.0]
    set total 0.0
    foreach stack [dict get $rail stacks] {
        lassign $stack - x current
        set total [expr {$total + $current}]
        set distances [lmap crossing $crossings {expr {abs([lindex $crossing 0] - $x)}}]
        set nearest [tcl::mathfunc::min {*}$distances]
        set targets {}
        for {set index 0} {$index < [llength $distances]} {incr index} {
            if {[lindex $distances $index] - $nearest < 1e-6} {
                lappend targets $index
            }
        }
        set share [expr {$current / [llength $targets]}]
        foreach target $targets {
            set cx [lindex $crossings $target 0]
            if {$x < $cx} {
                lset left $target [expr {[lindex $left $target] + $share}]
            } elseif {$x > $cx} {
                lset right $target [expr {[lindex $right $target] + $share}]
            }
            lset through $target [expr {[lindex $through $target] + $share}]
        }
    }
    lassign [lindex $crossings 0] x cuts
    set segment [list 0.0 $x]
    set crossing [list 0.0 $x $cuts]
    foreach entry $crossings a $left b $right c $through {
        lassign $entry x cuts
        foreach side [list $a $b] {
            if {$side > [lindex $segment 0]} {
                set segment [list $side $x]
            }
        }
        if {$c / $cuts > [lindex $crossing 0] / [lindex $crossing 2]} {
            set crossing [list $c $x $cuts]
        }
    }
    return [dict create total $total segment $segment crossing $crossing through $through]
}

# rows {net y cells total segment segment_x crossing crossing_x cuts limit}, lowest rail first;
# cells are those that draw on the rail
proc rails::measure {def vias macros folder} {
    variable rail_density
    set rows {}
    foreach rail [load $def [supply_rails $def $vias] $macros $folder] {
        set flow [flow $rail]
        lassign [dict get $flow segment] segment segment_x
        lassign [dict get $flow crossing] crossing crossing_x cuts
        lappend rows [list [dict get $rail net] [dict get $rail y] [lsort -dictionary [dict get $rail cells]] \
            [dict get $flow total] $segment $segment_x $crossing $crossing_x $cuts \
            [expr {$rail_density * [dict get $rail width]}]]
    }
    return $rows
}

# the largest segment current over its rail's limit and the largest current of a TopVia2 cut,
# failing over either
proc rails::verdict {rows} {
    variable cut_limit
    if {![llength $rows]} {
        error "rails: no rail to judge"
    }
    set segment ""
    set cut ""
    foreach row $rows {
        lassign $row net y - - current segment_x crossing crossing_x cuts limit
        set share [expr {$current / $limit}]
        if {$segment eq "" || $share > [lindex $segment 0]} {
            set segment [list $share $current $limit $net $y $segment_x]
        }
        set per_cut [expr {$crossing / $cuts}]
        if {$cut eq "" || $per_cut > [lindex $cut 0]} {
            set cut [list $per_cut $net $y $crossing_x $cuts]
        }
    }
    lassign $segment share current limit net y x
    if {$current > $limit} {
        error [format "rails: a segment of the %s rail at y %.3f um beside the strap at x %.3f um carries %.3f mA, over the %.3f mA of the rail" \
            $net $y $x $current $limit]
    }
    lassign $cut per_cut net y x cuts
    if {$per_cut > $cut_limit} {
        error [format "rails: the crossing of the %s rail at y %.3f um and the strap at x %.3f um carries %.3f mA a TopVia2 cut, over the %.1f mA budget" \
            $net $y $x $per_cut $cut_limit]
    }
    return [list [lindex $segment 1] [lindex $segment 2] $per_cut]
}

proc rails::report {rows run} {
    variable rail_density
    variable cut_limit
    set lines {}
    lappend lines "TopMetal1 rails of the supplies, $run"
    lappend lines "each stack's current flows along its rail to the nearest strap of its net"
    lappend lines [format "a rail carries %.1f mA/um of its width, a TopVia2 cut %.1f mA" $rail_density $cut_limit]
    set width [tcl::mathfunc::max 5 {*}[lmap row $rows {string length [join [lindex $row 2] {, }]}]]
    set rule [join [list ======== ===== [string repeat = $width] ======== ======== ======== ===== ========]]
    set form "%-8s %-5s %-${width}s %-8s %-8s %-8s %-5s %s"
    lappend lines $rule [format $form Rail Net Cells Total Segment Crossing Cuts "Per cut"] $rule
    foreach row $rows {
        lassign $row net y cells total segment - crossing - cuts
        lappend lines [format $form [format "%.1f um" $y] $net [join $cells {, }] [format "%.2f mA" $total] \
            [format "%.2f mA" $segment] [format "%.2f mA" $crossing] $cuts [format "%.2f mA" [expr {$crossing / $cuts}]]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc rails::main {argv} {
    variable root
    if {[llength $argv] ni {2 3}} {
        error "usage: tclsh block/rails.tcl DEF STACKS ?RUN?"
    }
    lassign $argv def_path folder run
    set def [layout::read_def $def_path]
    set vias [dict get [layout::tech [file join $root build block sg13g2_tech.lef]] vias]
    set lefs [glob -nocomplain -directory [file join $root build lef] *.lef]
    if {![llength $lefs]} {
        error "rails: build/lef holds no cell LEF"
    }
    set rows [measure $def $vias [lef::macros $lefs] $folder]
    puts [report $rows $run]
    lassign [verdict $rows] segment limit per_cut
    puts [format "largest segment %.3f mA against %.3f mA, largest current of a TopVia2 cut %.3f mA" \
        $segment $limit $per_cut]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rails::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
