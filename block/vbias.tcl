#!/usr/bin/env tclsh
# tclsh block/vbias.tcl joins OUT
# tclsh block/vbias.tcl drop DEF JOINS CURRENTS ?RUN?

source [file join [file dirname [file normalize [info script]]] layout.tcl]

namespace eval vbias {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bias_cell gsk_bias_1
    variable limit_mv 3.0
}

proc vbias::kit_lef {} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "vbias: FLOW_HOME is not set"
    }
    return [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef]
}

# the resistance of a layer, per square or per cut, as the kit's technology LEF states it
proc vbias::resistance {tech layer} {
    if {![dict exists $tech layers $layer]} {
        error "vbias: the kit's technology LEF has no layer $layer"
    }
    set value [dict get $tech layers $layer resistance]
    if {$value eq ""} {
        error "vbias: the kit's technology LEF states no RESISTANCE for $layer"
    }
    return $value
}

# the GDS layer of a kit layer's drawn shapes, from the kit's layer map
proc vbias::gds_layer {map_path name} {
    foreach line [split [layout::read_text $map_path "layer map"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4 && [lindex $words 0] eq $name && "VIA" in [split [lindex $words 1] ,]} {
            return [lrange $words 2 3]
        }
    }
    error "vbias: the layer map $map_path gives no drawn layer for $name"
}

# The structures of a GDS file, each a dict of its boundaries {layer datatype points} and its
# references {name x y}, coordinates in database units, with the size of a unit in um. A
# reference is read only as a translation, so one with a rotation, a mirror or a
# magnification, and an array reference, stop the reader.
proc vbias::gds_library {path} {
    set data [read_binary $path]
    set size [string length $data]
    set position 0
    set kind -1
    set micron ""
    set current ""
    set element ""
    set structures [dict create]
    while {$position < $size} {
        if {$position + 4 > $size || ![binary scan $data @${position}Sucucu length kind type]} {
            error "vbias: $path is cut short at byte $position"
        }
        if {$length < 4 || $position + $length > $size} {
            error "vbias: $path has a record of $length bytes at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $kind {
            3 {
                set micron [expr {[gds_real [string range $body 8 15]] / 1e-6}]
            }
            6 {
                set current [string trimright $body \0]
                if {[dict exists $structures $current]} {
                    error "vbias: $path defines structure $current twice"
                }
                dict set structures $current [dict create shapes {} references {}]
            }
            7 {
                set current ""
            }
            8 - 45 {
                set element [dict create kind shape layer "" datatype "" points {}]
            }
            10 {
                set element [dict create kind reference name "" flags 0 magnification 1.0 angle 0.0 points {}]
            }
            11 {
                set element [dict create kind array name ""]
            }
            13 - 14 - 46 {
                if {$element ne ""} {
                    binary scan $body S value
                    dict set element [expr {$kind == 13 ? "layer" : "datatype"}] $value
                }
            }
            16 {
                if {$element ne ""} {
                    if {$micron eq ""} {
                        error "vbias: $path gives coordinates before its units"
                    }
                    binary scan $body I* values
                    dict set element points $values
                }
            }
            18 {
                if {$element ne ""} {
                    dict set element name [string trimright $body \0]
                }
            }
            26 {
                if {$element ne ""} {
                    binary scan $body Su flags
                    dict set element flags $flags
                }
            }
            27 {
                if {$element ne ""} {
                    dict set element magnification [gds_real $body]
                }
            }
            28 {
                if {$element ne ""} {
                    dict set element angle [gds_real $body]
                }
            }
            17 {
                if {$element ne "" && $current ne ""} {
                    set structures [add_element $path $structures $current $element]
                }
                set element ""
            }
            4 {
                break
            }
        }
    }
    if {$kind != 4} {
        error "vbias: $path has no end of library"
    }
    return [dict create micron $micron structures $structures]
}

proc vbias::add_element {path structures current element} {
    switch -- [dict get $element kind] {
        shape {
            dict with structures $current {
                lappend shapes [list [dict get $element layer] [dict get $element datatype] [dict get $element points]]
            }
        }
        array {
            error "vbias: $path: structure $current places an array of [dict get $element name], which this reader does not read"
        }
        reference {
            set name [dict get $element name]
            if {[dict get $element flags] & 0x8000} {
                error "vbias: $path: structure $current places $name mirrored; only translated references are read"
            }
            if {abs([dict get $element angle]) > 1e-9} {
                error "vbias: $path: structure $current places $name rotated by [dict get $element angle] degrees; only translated references are read"
            }
            if {abs([dict get $element magnification] - 1.0) > 1e-9} {
                error "vbias: $path: structure $current places $name magnified by [dict get $element magnification]; only translated references are read"
            }
            if {[llength [dict get $element points]] != 2} {
                error "vbias: $path: structure $current places $name without one point"
            }
            dict with structures $current {
                lappend references [list $name {*}[dict get $element points]]
            }
        }
    }
    return $structures
}

# the boundaries of one structure and of every structure it places, as {layer datatype points},
# points in um
proc vbias::gds_shapes {path structure} {
    set library [gds_library $path]
    set structures [dict get $library structures]
    if {![dict exists $structures $structure]} {
        error "vbias: $path holds no structure $structure"
    }
    set micron [dict get $library micron]
    set shapes {}
    foreach shape [flatten $path $structures $structure 0 0 {}] {
        lassign $shape layer datatype points
        lappend shapes [list $layer $datatype [lmap value $points {expr {$value * $micron}}]]
    }
    return $shapes
}

proc vbias::flatten {path structures structure dx dy above} {
    if {$structure in $above} {
        error "vbias: $path: structure $structure places itself through [join $above { and }]"
    }
    set shapes {}
    foreach shape [dict get $structures $structure shapes] {
        lassign $shape layer datatype points
        set moved {}
        foreach {x y} $points {
            lappend moved [expr {$x + $dx}] [expr {$y + $dy}]
        }
        lappend shapes [list $layer $datatype $moved]
    }
    foreach reference [dict get $structures $structure references] {
        lassign $reference name x y
        if {![dict exists $structures $name]} {
            error "vbias: $path: structure $structure places $name, which the file does not hold"
        }
        lappend shapes {*}[flatten $path $structures $name [expr {$dx + $x}] [expr {$dy + $y}] \
            [linsert $above end $structure]]
    }
    return $shapes
}

proc vbias::read_binary {path} {
    if {![file readable $path]} {
        error "vbias: the layout $path is missing"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc vbias::gds_real {bytes} {
    binary scan $bytes cu8 values
    set first [lindex $values 0]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0
    foreach value [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256 + $value}]
    }
    set fraction [expr {$mantissa / double(1 << 56)}]
    return [expr {$sign * $fraction * pow(16.0, $exponent)}]
}

proc vbias::bounds {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc vbias::inside {points x y} {
    set count [expr {[llength $points] / 2}]
    set in 0
    for {set index 0; set other [expr {$count - 1}]} {$index < $count} {set other $index; incr index} {
        set xi [lindex $points [expr {2 * $index}]]
        set yi [lindex $points [expr {2 * $index + 1}]]
        set xj [lindex $points [expr {2 * $other}]]
        set yj [lindex $points [expr {2 * $other + 1}]]
        if {($yi > $y) != ($yj > $y) && $x < ($xj - $xi) * ($y - $yi) / ($yj - $yi) + $xi} {
            set in [expr {!$in}]
        }
    }
    return $in
}

# A cell's join is the stack from its VBIAS rail down to a tail: the Via2 cuts on the rail
# and the Via1 cuts under them in the same Metal2, found in the cell's GDS, its leaves
# included, because the LEF abstract shows only the rails. Cuts on one rail less than 1 um
# apart belong to one join. Returns the joins as {x y via2 via1} in the cell's frame, by rail
# and then by x.
proc vbias::cell_joins {gds_path cell rails map_path} {
    set layers [dict create]
    foreach name {Metal2 Via1 Via2} {
        dict set layers [join [gds_layer $map_path $name] /] $name
    }
    set found [dict create Metal2 {} Via1 {} Via2 {}]
    foreach shape [gds_shapes $gds_path $cell] {
        lassign $shape layer datatype points
        set key $layer/$datatype
        if {[dict exists $layers $key]} {
            dict lappend found [dict get $layers $key] $points
        }
    }

    # the Via2 cuts of each rail, in columns along it
    set groups {}
    foreach rail $rails {
        lassign $rail - rx0 ry0 rx1 ry1
        set cuts {}
        foreach points [dict get $found Via2] {
            lassign [bounds $points] x0 y0 x1 y1
            if {$x0 >= $rx0 - 1e-6 && $x1 <= $rx1 + 1e-6 && $y0 >= $ry0 - 1e-6 && $y1 <= $ry1 + 1e-6} {
                lappend cuts [list $x0 $y0 $x1 $y1]
            }
        }
        set group {}
        foreach cut [lsort -real -index 0 $cuts] {
            if {[llength $group] && [lindex $cut 0] - [lindex $group end 2] > 1.0} {
                lappend groups $group
                set group {}
            }
            lappend group $cut
        }
        if {[llength $group]} {
            lappend groups $group
        }
    }
    if {![llength $groups]} {
        error "vbias: $cell has no Via2 cut on its VBIAS rail in $gds_path"
    }

    set joins {}
    foreach cuts $groups {
        set x0 [lindex $cuts 0 0]
        set x1 [tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 2}]]
        set y0 [tcl::mathfunc::min {*}[lmap cut $cuts {lindex $cut 1}]]
        set y1 [tcl::mathfunc::max {*}[lmap cut $cuts {lindex $cut 3}]]
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]

        # Via1 cuts in the join's columns and in the Metal2 that holds its Via2 cuts
        set metal {}
        foreach points [dict get $found Metal2] {
            if {[inside $points $x $y]} {
                lappend metal $points
            }
        }
        set lower 0
        foreach points [dict get $found Via1] {
            lassign [bounds $points] cx0 cy0 cx1 cy1
            if {$cx0 < $x0 - 1e-6 || $cx1 > $x1 + 1e-6} continue
            set cx [expr {($cx0 + $cx1) / 2.0}]
            set cy [expr {($cy0 + $cy1) / 2.0}]
            foreach shape $metal {
                if {[inside $shape $cx $cy]} {
                    incr lower
                    break
                }
            }
        }
        lappend joins [list $x $y [llength $cuts] $lower]
    }
    return $joins
}

# The VBIAS rails of a macro, each {layer x0 y0 x1 y1}. A row cell's rail is a port only at
# its ends and an obstruction of the same height between them, so a port rectangle grows
# along every port rectangle and obstruction of its layer and height that joins it end to end.
proc vbias::rails {macros cell} {
    if {![dict exists $macros $cell pins VBIAS]} {
        error "vbias: the LEF of $cell has no VBIAS pin"
    }
    set rects [dict get $macros $cell pins VBIAS rects]
    if {![llength $rects]} {
        error "vbias: the VBIAS pin of $cell has no rectangle"
    }
    set obstructions [dict get $macros $cell obstructions]
    set rails {}
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        set pieces [lsort -real -index 1 [lmap box [concat $rects $obstructions] {
            lassign $box box_layer - box_y0 - box_y1
            if {$box_layer ne $layer || abs($box_y0 - $y0) > 1e-6 || abs($box_y1 - $y1) > 1e-6} continue
            set box
        }]]
        set grown 1
        while {$grown} {
            set grown 0
            foreach piece $pieces {
                lassign $piece - px0 - px1
                if {$px0 <= $x1 + 1e-6 && $px1 >= $x0 - 1e-6 && ($px0 < $x0 - 1e-6 || $px1 > $x1 + 1e-6)} {
                    set x0 [expr {min($x0, $px0)}]
                    set x1 [expr {max($x1, $px1)}]
                    set grown 1
                }
            }
        }
        set rail [list $layer [format %.3f $x0] $y0 [format %.3f $x1] $y1]
        if {$rail ni $rails} {
            lappend rails $rail
        }
    }
    return $rails
}

# A cell whose VBIAS pin is an inout, such as gsk_fill_1, only passes the rail along its row.
# It has no join, and where its rail abuts no other it stands on no net.
proc vbias::rail_only {macros cell} {
    return [expr {[dict exists $macros $cell pins VBIAS direction]
        && [dict get $macros $cell pins VBIAS direction] eq "INOUT"}]
}

# the rail of a macro that holds a point of the cell's frame
proc vbias::rail_at {rails cell x y} {
    foreach rail $rails {
        lassign $rail - x0 y0 x1 y1
        if {$x >= $x0 - 1e-6 && $x <= $x1 + 1e-6 && $y >= $y0 - 1e-6 && $y <= $y1 + 1e-6} {
            return $rail
        }
    }
    error [format "vbias: the join of %s at (%.3f, %.3f) lies on no VBIAS rail of its LEF" $cell $x $y]
}

# joins of every macro with a VBIAS pin: cell x y via2 via1, one line a join
proc vbias::write_joins {out lefs gds_folder map_path} {
    set macros [lef::macros $lefs]
    set lines [list "# generated by block/vbias.tcl joins from the cells' LEF and GDS" \
        "# cell, join position in the cell (um), Via2 cuts on the rail, Via1 cuts under them; one line a join"]
    foreach cell [lsort [dict keys $macros]] {
        if {![dict exists $macros $cell pins VBIAS] || [rail_only $macros $cell]} continue
        foreach join [cell_joins [file join $gds_folder $cell.gds] $cell [rails $macros $cell] $map_path] {
            lassign $join x y via2 via1
            lappend lines [format "%s %.3f %.3f %d %d" $cell $x $y $via2 $via1]
        }
    }
    if {[llength $lines] == 2} {
        error "vbias: no cell LEF has a VBIAS pin"
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
}

# the joins table: cell -> its joins as {x y via2 via1}, in the order of its lines
proc vbias::joins_table {path} {
    set table [dict create]
    set number 0
    foreach line [split [layout::read_text $path "joins table"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "vbias: line $number of $path reads '$line', expected a cell and 4 numbers"
        }
        foreach value [lrange $words 1 end] {
            layout::number $value "a value of line $number of $path"
        }
        set cell [lindex $words 0]
        set join [lrange $words 1 end]
        if {[dict exists $table $cell]} {
            foreach other [dict get $table $cell] {
                if {abs([lindex $other 0] - [lindex $join 0]) < 1e-6 && abs([lindex $other 1] - [lindex $join 1]) < 1e-6} {
                    error "vbias: $path gives the join of $cell at ([lindex $join 0], [lindex $join 1]) twice"
                }
            }
        }
        dict lappend table $cell $join
    }
    if {![dict size $table]} {
        error "vbias: $path holds no line"
    }
    return $table
}

# a table of one line a cell: cell and numbers; columns gives the count of numbers
proc vbias::table {path what columns} {
    set table [dict create]
    set number 0
    foreach line [split [layout::read_text $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns + 1} {
            error "vbias: line $number of $path reads '$line', expected a cell and $columns numbers"
        }
        foreach value [lrange $words 1 end] {
            layout::number $value "a value of line $number of $path"
        }
        if {[dict exists $table [lindex $words 0]]} {
            error "vbias: $path gives [lindex $words 0] twice"
        }
        dict set table [lindex $words 0] [lrange $words 1 end]
    }
    if {![dict size $table]} {
        error "vbias: $path holds no line"
    }
    return $table
}

namespace eval vbias::graph {
    variable parent
    variable resistors
}

proc vbias::graph::reset {} {
    variable parent
    variable resistors
    array unset parent
    array set parent {}
    set resistors {}
}

proc vbias::graph::find {key} {
    variable parent
    if {![info exists parent($key)]} {
        set parent($key) $key
        return $key
    }
    set top $key
    while {$parent($top) ne $top} {
        set top $parent($top)
    }
    while {$parent($key) ne $top} {
        set next $parent($key)
        set parent($key) $top
        set key $next
    }
    return $top
}

proc vbias::graph::merge {a b} {
    variable parent
    set a [find $a]
    set b [find $b]
    if {$a ne $b} {
        set parent($a) $b
    }
}

proc vbias::graph::resistor {a b ohms} {
    variable resistors
    if {$ohms <= 0.0} {
        merge $a $b
    } else {
        lappend resistors [list $a $b $ohms]
    }
}

proc vbias::key {layer x y} {
    return [format "%s %.4f %.4f" $layer $x $y]
}

# a conductor is {layer axis a0 a1 position width}: a wire or rail along axis x or y between
# a0 and a1 with its centre at position across it
proc vbias::conductor {layer x0 y0 x1 y1 width} {
    if {abs($y1 - $y0) < 1e-9} {
        return [list $layer x [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y0 $width]
    }
    if {abs($x1 - $x0) < 1e-9} {
        return [list $layer y [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $x0 $width]
    }
    error "vbias: a wire on $layer runs from ($x0, $y0) to ($x1, $y1), not along an axis"
}

# where a point lies along a conductor, or "" when it lies off it
proc vbias::along {conductor x y} {
    lassign $conductor layer axis a0 a1 position width
    set half [expr {$width / 2.0}]
    if {$axis eq "x"} {
        lassign [list $x $y] a across
    } else {
        lassign [list $y $x] a across
    }
    if {$a < $a0 - $half - 1e-6 || $a > $a1 + $half + 1e-6 || abs($across - $position) > $half + 1e-6} {
        return ""
    }
    return [expr {min(max($a, $a0), $a1)}]
}

# The network of the net that the bias cells' VBIAS pins are on: routed wires and vias,
# each cell's rails from its LEF, and each cell's joins from the joins table. The bias cells'
# joins end in the node source. Returns the net, the tails as {row cell node joins}, joins
# being the count of the cell's joins, and the count of patches left out.
proc vbias::network {def tech vias macros joins} {
    variable bias_cell
    set scale [dict get $def scale]
    set components [dict get $def components]

    # the net of the bias cells' VBIAS pins, and every VBIAS pin on it
    set by_pin [dict create]
    dict for {name statement} [dict get $def nets] {
        foreach connection [dict get [layout::parse_net $statement $scale] connections] {
            lassign $connection instance pin
            if {$pin eq "VBIAS"} {
                dict set by_pin $instance $name
            }
        }
    }
    set biases [lsort [dict keys [dict filter $components script {name component} {
        expr {[dict get $component master] eq $bias_cell}
    }]]]
    if {![llength $biases]} {
        error "vbias: the DEF places no $bias_cell"
    }
    set nets {}
    foreach instance $biases {
        if {![dict exists $by_pin $instance]} {
            error "vbias: VBIAS of $instance is on no net"
        }
        lappend nets [dict get $by_pin $instance]
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] != 1} {
        error "vbias: the VBIAS pins of the $bias_cell instances are on [llength $nets] nets ([join $nets {, }])"
    }
    set net [lindex $nets 0]
    dict for {name component} $components {
        set master [dict get $component master]
        if {[dict exists $macros $master pins VBIAS] && ![dict exists $by_pin $name] && ![rail_only $macros $master]} {
            error "vbias: VBIAS of $name is on no net"
        }
    }
    dict for {instance other} $by_pin {
        if {$other ne $net} {
            error "vbias: VBIAS of $instance is on net $other, which no $bias_cell drives"
        }
    }
    if {[dict exists $def special $net]} {
        error "vbias: net $net has special wiring, which this reader does not read"
    }
    set parsed [layout::parse_net [dict get $def nets $net] $scale 1]
    set rule [dict get $parsed rule]
    if {$rule ne "" && ![dict exists $def rules $rule]} {
        error "vbias: net $net takes rule $rule, which the DEF does not define"
    }

    graph::reset
    set conductors {}
    set points {}
    set patches 0

    # routed wires and vias
    foreach path [dict get $parsed paths] {
        set head [lindex $path 0]
        set layer [dict get $head layer]
        set last ""
        foreach item [lrange $path 1 end] {
            switch -- [lindex $item 0] {
                point {
                    lassign $item - x y ext
                    if {![dict exists $tech layers $layer]} {
                        error "vbias: net $net is routed on $layer, which the technology LEF does not define"
                    }
                    if {[dict get $head taper] || $rule eq "" || ![dict exists $def rules $rule $layer]} {
                        set width [dict get $tech layers $layer width]
                    } else {
                        set width [dict get $def rules $rule $layer]
                    }
                    lappend points [list $layer $x $y]
                    if {$last ne "" && [lrange $last 0 2] ne [list $layer $x $y]} {
                        lappend conductors [conductor $layer [lindex $last 1] [lindex $last 2] $x $y $width]
                    }
                    set last [list $layer $x $y]
                }
                via {
                    set name [lindex $item 1]
                    if {[dict exists $def vias $name]} {
                        set via [dict get $def vias $name]
                        if {![dict size $via]} {
                            error "vbias: net $net uses via $name, which the DEF gives by rectangles"
                        }
                    } elseif {[dict exists $vias $name]} {
                        set via [dict get $vias $name]
                    } else {
                        error "vbias: net $net uses via $name, which neither the DEF nor the technology LEF defines"
                    }
                    lassign $last - x y
                    set bottom [dict get $via bottom]
                    set top [dict get $via top]
                    if {$layer ni [list $bottom $top]} {
                        error "vbias: via $name stands on $layer, which it does not join"
                    }
                    set ohms [expr {[resistance $tech [dict get $via cut]] / double([dict get $via cuts])}]
                    graph::resistor [key $bottom $x $y] [key $top $x $y] $ohms
                    lappend points [list $bottom $x $y] [list $top $x $y]
                    set layer [expr {$layer eq $bottom ? $top : $bottom}]
                    set last [list $layer $x $y]
                }
                rect {
                    incr patches
                }
            }
        }
    }

    # rails and joins of the cells on the net
    set tails {}
    dict for {instance other} $by_pin {
        set component [dict get $components $instance]
        set master [dict get $component master]
        if {![dict exists $macros $master]} {
            error "vbias: no cell LEF defines $master"
        }
        set macro [dict get $macros $master]
        set rails [rails $macros $master]
        foreach rail $rails {
            lassign $rail layer x0 y0 x1 y1
            lassign [layout::place $component $macro $x0 $y0] ax ay
            lassign [layout::place $component $macro $x1 $y1] bx by
            if {abs($bx - $ax) >= abs($by - $ay)} {
                set y [expr {($ay + $by) / 2.0}]
                lappend conductors [conductor $layer $ax $y $bx $y [expr {abs($by - $ay)}]]
                lappend points [list $layer $ax $y] [list $layer $bx $y]
            } else {
                set x [expr {($ax + $bx) / 2.0}]
                lappend conductors [conductor $layer $x $ay $x $by [expr {abs($bx - $ax)}]]
                lappend points [list $layer $x $ay] [list $layer $x $by]
            }
        }

        if {[rail_only $macros $master]} continue

        # Each join of a tail cell feeds one tail and is its own row, named by the instance
        # and the join's place in the joins table when the cell has more than one.
        if {![dict exists $joins $master]} {
            error "vbias: the joins table has no line for $master"
        }
        set count [llength [dict get $joins $master]]
        set index 0
        foreach join [dict get $joins $master] {
            incr index
            lassign $join jx jy via2 via1
            if {$via2 < 1} {
                error "vbias: the joins table gives $master no Via2 cut"
            }
            set layer [lindex [rail_at $rails $master $jx $jy] 0]
            lassign [layout::place $component $macro $jx $jy] jx jy
            lappend points [list $layer $jx $jy]
            set ohms [expr {[resistance $tech Via2] / double($via2)}]
            if {$master eq $bias_cell} {
                graph::resistor [key $layer $jx $jy] source $ohms
                continue
            }
            if {$via1 < 1} {
                error "vbias: the joins table gives $master no Via1 cut"
            }
            set ohms [expr {$ohms + [resistance $tech Via1] / double($via1)}]
            set name [expr {$count == 1 ? $instance : "$instance.$index"}]
            graph::resistor [key $layer $jx $jy] "tail $name" $ohms
            lappend tails [list $name $master "tail $name" $count]
        }
    }

    # crossings of perpendicular wires on one layer join them
    set count [llength $conductors]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $conductors $i] layer axis a0 a1 position
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set other [lindex $conductors $j]
            if {[lindex $other 0] ne $layer || [lindex $other 1] eq $axis} continue
            lassign [expr {$axis eq "x" ? [list [lindex $other 4] $position] : [list $position [lindex $other 4]]}] x y
            if {[along [lindex $conductors $i] $x $y] ne "" && [along $other $x $y] ne ""} {
                lappend points [list $layer $x $y]
            }
        }
    }

    # each conductor in pieces between the points on it
    set index 0
    foreach conductor $conductors {
        lassign $conductor layer axis a0 a1 position width
        set stops [list $a0 $a1]
        foreach point [lsort -unique $points] {
            lassign $point point_layer x y
            if {$point_layer ne $layer} continue
            set a [along $conductor $x $y]
            if {$a eq ""} continue
            lappend stops $a
            graph::merge [key $layer $x $y] [format "c%d %.4f" $index $a]
        }
        set stops [lsort -real -unique [lmap a $stops {format %.4f $a}]]
        set sheet [resistance $tech $layer]
        foreach a [lrange $stops 0 end-1] b [lrange $stops 1 end] {
            graph::resistor [format "c%d %.4f" $index $a] [format "c%d %.4f" $index $b] \
                [expr {$sheet * ($b - $a) / $width}]
        }
        incr index
    }
    return [dict create net $net tails $tails patches $patches]
}

# node voltages of the network with source at 0 V and each node's injected current;
# Gaussian elimination with partial pivoting on the nodes that reach the source
proc vbias::solve {injections} {
    set resistors $graph::resistors
    set source [graph::find source]
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        set a [graph::find $a]
        set b [graph::find $b]
        if {$a eq $b} continue
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set reached [dict create $source 1]
    set queue [list $source]
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![dict exists $neighbours $node]} continue
        foreach next [dict get $neighbours $node] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    dict for {key current} $injections {
        if {![dict exists $reached [graph::find $key]]} {
            error "vbias: $key has no path to a bias cell"
        }
    }
    set nodes [lsearch -all -inline -not -exact [dict keys $reached] $source]
    set size [llength $nodes]
    set number [dict create]
    for {set i 0} {$i < $size} {incr i} {
        dict set number [lindex $nodes $i] $i
    }
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        set a [graph::find $a]
        set b [graph::find $b]
        if {$a eq $b || ![dict exists $reached $a]} continue
        set g [expr {1.0 / $ohms}]
        set i [expr {$a eq $source ? -1 : [dict get $number $a]}]
        set j [expr {$b eq $source ? -1 : [dict get $number $b]}]
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        }
    }
    dict for {key current} $injections {
        set node [graph::find $key]
        if {$node eq $source} continue
        set i [dict get $number $node]
        lset matrix $i $size [expr {[lindex $matrix $i $size] + $current}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            error "vbias: the network is singular at [lindex $nodes $column]"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set top [lindex $matrix $column]
        set lead [lindex $top $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0.0} continue
            set line [lindex $matrix $row]
            for {set k $column} {$k <= $size} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset matrix $row $line
        }
    }
    set voltages [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $matrix $row]
        set sum [lindex $line $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $line $k] * [lindex $voltages $k]}]
        }
        lset voltages $row [expr {$sum / [lindex $line $row]}]
    }
    set result [dict create]
    dict for {key current} $injections {
        set node [graph::find $key]
        dict set result $key [expr {$node eq $source ? 0.0 : [lindex $voltages [dict get $number $node]]}]
    }
    return $result
}

# the drop from the bias cells to each tail: rows {tail cell current_a drop_v}, worst first
proc vbias::drops {def_path tech_path cell_lefs joins_path currents_path} {
    set def [layout::read_def $def_path]
    set tech [layout::tech [kit_lef]]
    set vias [dict get [layout::tech $tech_path] vias]
    return [drops_with $def $tech $vias [lef::macros $cell_lefs] [joins_table $joins_path] \
        [table $currents_path "base currents" 3]]
}

# Each join draws an equal share of its cell's base current, so a cell must have as many
# joins in its GDS as tails in its netlist.
proc vbias::drops_with {def tech vias macros joins currents} {
    set network [network $def $tech $vias $macros $joins]
    set injections [dict create]
    set rows {}
    foreach tail [dict get $network tails] {
        lassign $tail row cell node count
        if {![dict exists $currents $cell]} {
            error "vbias: the base currents give no line for $cell"
        }
        lassign [dict get $currents $cell] current - tails
        if {$current <= 0.0} {
            error "vbias: the base current of $cell is $current A"
        }
        if {![string is integer -strict $tails] || $tails < 1} {
            error "vbias: the base currents give $cell '$tails' tails"
        }
        if {$tails != $count} {
            error "vbias: $cell has $count joins in the joins table and $tails tails in the base currents"
        }
        set share [expr {$current / $count}]
        dict set injections $node [expr {-$share}]
        lappend rows [list $row $cell $share $node]
    }
    if {![dict size $injections]} {
        error "vbias: net [dict get $network net] has no tail"
    }
    set voltages [solve $injections]
    set rows [lmap row $rows {
        lassign $row name cell share node
        list $name $cell $share [expr {-[dict get $voltages $node]}]
    }]
    return [dict create net [dict get $network net] patches [dict get $network patches] \
        rows [lsort -real -decreasing -index 3 $rows]]
}

# the worst drop in mV, failing above the limit
proc vbias::verdict {rows} {
    variable limit_mv
    if {![llength $rows]} {
        error "vbias: no tail to judge"
    }
    set worst [lindex [lsort -real -decreasing -index 3 $rows] 0]
    set drop_mv [expr {[lindex $worst 3] * 1000.0}]
    if {$drop_mv > $limit_mv} {
        error [format "vbias: the drop to %s is %.3f mV, over the %.1f mV budget" [lindex $worst 0] $drop_mv $limit_mv]
    }
    return [list [lindex $worst 0] $drop_mv]
}

proc vbias::report {result tech currents run} {
    set lines {}
    lappend lines "VBIAS drop on net [dict get $result net], $run"
    set sheets {}
    foreach layer {Metal2 Metal3 Metal4 Metal5} {
        lappend sheets "$layer [resistance $tech $layer] ohm/sq"
    }
    set cuts {}
    foreach layer {Via1 Via2 Via3 Via4} {
        lappend cuts "$layer [resistance $tech $layer] ohm"
    }
    lappend lines "kit's technology LEF: [join $sheets {, }]; a cut of [join $cuts {, }]"
    set gains [lmap {cell values} $currents {lindex $values 1}]
    lappend lines [format "current gain of the tails %.1f to %.1f" [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains]]
    if {[dict get $result patches]} {
        lappend lines "[dict get $result patches] patch rectangles of the route left out"
    }
    set rule "========== ============ ============ =========="
    lappend lines $rule [format "%-10s %-12s %-12s %-10s" Tail Cell "Base current" Drop] $rule
    foreach row [dict get $result rows] {
        lassign $row instance cell current drop
        lappend lines [format "%-10s %-12s %-12s %-10s" $instance $cell \
            [format "%.2f uA" [expr {$current * 1e6}]] [format "%.3f mV" [expr {$drop * 1000.0}]]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc vbias::main {argv} {
    variable root
    set command [lindex $argv 0]
    if {$command eq "joins" && [llength $argv] == 2} {
        set map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map]
        write_joins [lindex $argv 1] [glob -nocomplain -directory [file join $root build lef] *.lef] \
            [file join $root build gds] $map
        return
    }
    if {$command eq "drop" && [llength $argv] in {4 5}} {
        lassign $argv - def_path joins_path currents_path run
        set tech_path [file join $root build block sg13g2_tech.lef]
        set lefs [glob -nocomplain -directory [file join $root build lef] *.lef]
        set result [drops $def_path $tech_path $lefs $joins_path $currents_path]
        puts [report $result [layout::tech [kit_lef]] [table $currents_path "base currents" 3] $run]
        lassign [verdict [dict get $result rows]] tail drop_mv
        puts [format "largest drop %.3f mV, to %s" $drop_mv $tail]
        return
    }
    error "usage: tclsh block/vbias.tcl joins OUT | drop DEF JOINS CURRENTS ?RUN?"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vbias::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
