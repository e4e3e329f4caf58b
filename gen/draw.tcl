namespace eval draw {
    # Shapes are kept here and painted only at commit, so that the LEF writer sees what was drawn.
    variable shapes {}
    variable pins {}
    variable cuts {}
    variable labels {}
    variable table [dict create]
    variable placed {}
    variable leaf_pins {}
    variable leaf_obstructions {}

    # the build folder, where a cell of leaves finds their abstracts and stacks
    variable out ""

    # Magic contact type, cut size and the border Magic keeps around one cut
    variable cut_types {
        cont    {type ptapc size Cnt_a border 0}
        via1    {type via1 size V1_a border 0.005}
        via2    {type via2 size Vn_a border 0.005}
        via3    {type via3 size Vn_a border 0.005}
        via4    {type via4 size Vn_a border 0.005}
        topvia1 {type via5 size TV1_a border 0.1}
    }
    variable lef_layers {
        metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 metal6 TopMetal1
    }
}

proc draw::reset {} {
    variable shapes {}
    variable pins {}
    variable cuts {}
    variable labels {}
    variable placed {}
    variable leaf_pins {}
    variable leaf_obstructions {}
}

proc draw::box {x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
            error "draw: $value um is off the 5 nm grid"
        }
    }
    if {[catch {magic::box ${x0}um ${y0}um ${x1}um ${y1}um} message]} {
        error "draw: Magic refused the box $x0 $y0 $x1 $y1: $message"
    }
}

# net is a port name, a local net, or empty for metal that belongs to no pin
proc draw::rect {layer x0 y0 x1 y1 {net ""}} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "draw: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    set x0 [template::grid $x0]
    set y0 [template::grid $y0]
    set x1 [template::grid $x1]
    set y1 [template::grid $y1]
    lappend shapes [list $layer $x0 $y0 $x1 $y1 $net]
}

# metal that the LEF gives to a pin; all other metal is an obstruction
proc draw::pin_rect {layer x0 y0 x1 y1 net} {
    variable pins
    rect $layer $x0 $y0 $x1 $y1 $net
    lappend pins [lindex $draw::shapes end]
}

# Keep cuts apart and paint them after all metal, because Magic replaces a contact that
# metal is painted over.
proc draw::cut {kind x0 y0 net} {
    variable cuts
    variable cut_types
    set size [rules::get [dict get $cut_types $kind size]]
    lappend cuts [list $kind [template::grid $x0] [template::grid $y0] $size $net]
    return [expr {$x0 + $size}]
}

# Via1 to Via4 take the wide spacing in an array of more than V1_b1_nr rows and
# columns, or where the enclosing metal is as wide as four cuts at the narrow spacing
proc draw::via_space {kind rows columns metal} {
    if {$kind eq "via1"} {
        set prefix V1
    } else {
        set prefix Vn
    }
    set most [rules::get ${prefix}_b1_nr]
    set wide [expr {4 * [rules::get ${prefix}_a] + 3 * [rules::get ${prefix}_b] + 2 * [rules::get ${prefix}_c1]}]
    if {($rows > $most && $columns > $most) || $metal >= $wide - 1e-9} {
        return [rules::get ${prefix}_b1]
    }
    return [rules::get ${prefix}_b]
}

proc draw::fit {length size space} {
    return [expr {int(floor(($length + $space) / ($size + $space) + 1e-6))}]
}

# centred cut array at the spacing the rules ask for, returning its count
proc draw::cut_array {kind x0 y0 x1 y1 net {metal ""}} {
    variable cut_types
    set size [rules::get [dict get $cut_types $kind size]]
    if {$metal eq ""} {
        set metal [expr {min($x1 - $x0, $y1 - $y0)}]
    }
    if {$kind in {via1 via2 via3 via4}} {
        set space [via_space $kind 1 1 $metal]
        set columns [fit [expr {$x1 - $x0}] $size $space]
        set rows [fit [expr {$y1 - $y0}] $size $space]
        set wide [via_space $kind $rows $columns $metal]
        if {$wide != $space} {
            set space $wide
            set columns [fit [expr {$x1 - $x0}] $size $space]
            set rows [fit [expr {$y1 - $y0}] $size $space]
        }
    } elseif {$kind eq "topvia1"} {
        set space [rules::get TV1_b]
    } else {
        set space [rules::get Cnt_b]
    }
    set columns [fit [expr {$x1 - $x0}] $size $space]
    set rows [fit [expr {$y1 - $y0}] $size $space]
    if {$columns < 1 || $rows < 1} {
        return 0
    }
    set pitch [expr {$size + $space}]
    set left [template::grid [expr {($x0 + $x1 - $columns * $pitch + $space) / 2.0}]]
    set bottom [template::grid [expr {($y0 + $y1 - $rows * $pitch + $space) / 2.0}]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            cut $kind [expr {$left + $column * $pitch}] [expr {$bottom + $row * $pitch}] $net
        }
    }
    return [expr {$rows * $columns}]
}

proc draw::label {name layer x0 y0 x1 y1} {
    variable labels
    lappend labels [list $name $layer $x0 $y0 $x1 $y1]
}

# device table written by devices/draw_devices.py
proc draw::read_table {path} {
    variable table
    if {![file readable $path]} {
        error "draw: device table $path is missing; run the device script first"
    }
    set handle [open $path r]
    set table [dict create]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            device {
                if {[llength $fields] != 7} {
                    error "draw: $path:$number: garbled device line"
                }
                dict set table [lindex $fields 1] kind [lindex $fields 2]
                dict set table [lindex $fields 1] box [lrange $fields 3 6]
            }
            layer {
                dict set table [lindex $fields 1] layer [lindex $fields 2] [lrange $fields 3 6]
            }
            terminal {
                dict set table [lindex $fields 1] terminal [lindex $fields 2] [lrange $fields 3 7]
            }
            default {
                error "draw: $path:$number: unknown line '[lindex $fields 0]'"
            }
        }
    }
    close $handle
    return [dict size $table]
}

proc draw::device_box {device} {
    variable table
    if {![dict exists $table $device box]} {
        error "draw: device $device is not in the device table"
    }
    return [dict get $table $device box]
}

proc draw::device_size {device} {
    lassign [device_box $device] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# place a device so that the lower left corner of its true outline lands on x y
proc draw::place {instance device x y} {
    variable placed
    lassign [device_box $device] bx0 by0 bx1 by1
    set ox [template::grid [expr {$x - $bx0}]]
    set oy [template::grid [expr {$y - $by0}]]
    lappend placed [list $instance $device $ox $oy]
    return [list $ox $oy]
}

# place a cell by its origin, for cells that the device table does not hold
proc draw::place_at {instance cell x y} {
    variable placed
    lappend placed [list $instance $cell $x $y]
}

# A library cell placed whole at x, its abstract shifted along: the pins that nets names
# join the parent's net of that name, and every other pin is an obstruction.
proc draw::leaf {instance cell x abstract nets} {
    variable leaf_pins
    variable leaf_obstructions
    place_at $instance $cell $x 0
    dict for {pin port} [dict get $abstract pins] {
        foreach box [dict get $port rects] {
            lassign $box layer x0 y0 x1 y1
            set shifted [list $layer [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
            if {[dict exists $nets $pin]} {
                lappend leaf_pins [concat $shifted [list [dict get $nets $pin]]]
            } else {
                lappend leaf_obstructions $shifted
            }
        }
    }
    foreach box [dict get $abstract obstructions] {
        lassign $box layer x0 y0 x1 y1
        lappend leaf_obstructions [list $layer [expr {$x0 + $x}] $y0 [expr {$x1 + $x}] $y1]
    }
}

# a placed device's terminal in cell coordinates, as {layer x0 y0 x1 y1}
proc draw::terminal {instance name} {
    variable placed
    variable table
    foreach entry $placed {
        lassign $entry id device ox oy
        if {$id ne $instance} continue
        if {![dict exists $table $device terminal $name]} {
            error "draw: device $device has no terminal $name"
        }
        lassign [dict get $table $device terminal $name] layer x0 y0 x1 y1
        return [list $layer [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    }
    error "draw: no device placed as $instance"
}

proc draw::outline {instance} {
    variable placed
    foreach entry $placed {
        lassign $entry id device ox oy
        if {$id eq $instance} {
            lassign [device_box $device] x0 y0 x1 y1
            return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
        }
    }
    error "draw: no device placed as $instance"
}

# metal of a placed device on one GDS layer, for the LEF's obstructions
proc draw::device_metal {instance gds} {
    variable placed
    variable table
    foreach entry $placed {
        lassign $entry id device ox oy
        if {$id ne $instance} continue
        if {![dict exists $table $device layer $gds]} {
            return {}
        }
        lassign [dict get $table $device layer $gds] x0 y0 x1 y1
        return [list [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
    }
    error "draw: no device placed as $instance"
}

# everything kept, painted into the Magic cell
proc draw::commit {cell} {
    variable shapes
    variable cuts
    variable labels
    variable placed
    variable cut_types
    magic::load $cell
    magic::select top cell
    foreach entry $placed {
        lassign $entry id device ox oy
        magic::getcell $device child 0 0 parent ${ox}um ${oy}um
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        magic::paint $layer
    }
    foreach entry $cuts {
        lassign $entry kind x0 y0 size
        set border [dict get $cut_types $kind border]
        box [template::grid [expr {$x0 - $border}]] [template::grid [expr {$y0 - $border}]] \
            [template::grid [expr {$x0 + $size + $border}]] [template::grid [expr {$y0 + $size + $border}]]
        magic::paint [dict get $cut_types $kind type]
    }
    foreach entry $labels {
        lassign $entry name layer x0 y0 x1 y1
        box $x0 $y0 $x1 $y1
        magic::label $name c $layer
        magic::port make
    }
}

# the cell's own metal and cuts with their nets, as the clock-skew study reads them
proc draw::write_wires {path} {
    variable shapes
    variable cuts
    variable placed
    set lines {}
    foreach entry $placed {
        lassign $entry instance cell x y
        lappend lines [join [list place $instance $cell $x $y] \t]
    }
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1 net
        if {$net ne ""} {
            lappend lines [join [list rect $layer $x0 $y0 $x1 $y1 $net] \t]
        }
    }
    foreach entry $cuts {
        lassign $entry kind x0 y0 size net
        if {$net ne ""} {
            lappend lines [join [list cut $kind $x0 $y0 $size $net] \t]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
