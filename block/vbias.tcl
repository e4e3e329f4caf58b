#!/usr/bin/env tclsh
# tclsh block/vbias.tcl joins OUT
# tclsh block/vbias.tcl drop DEF JOINS CURRENTS ?RUN?

namespace eval vbias {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bias_cell gsk_bias_1
    variable limit_mv 3.0
}

proc vbias::read_text {path what} {
    if {![file readable $path]} {
        error "vbias: the $what $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc vbias::number {value what} {
    if {![string is double -strict $value]} {
        error "vbias: $what is '$value', not a number"
    }
    return $value
}

proc vbias::kit_lef {} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "vbias: FLOW_HOME is not set"
    }
    return [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_tech.lef]
}

# the layers of a technology LEF in order, with type, default width and resistance, and its vias
# with the cuts of each; a layer's RESISTANCE is per square on a routing layer and per cut on a
# cut layer
proc vbias::tech {path} {
    set layers [dict create]
    set vias [dict create]
    set block ""
    set name ""
    set via_layer ""
    foreach line [split [read_text $path "technology LEF"] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {$block eq ""} {
            if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
                set block layer
                dict set layers $name [dict create order [dict size $layers] type "" width "" resistance ""]
            } elseif {[regexp -nocase {^VIA\s+(\S+)} $line -> name]} {
                set block via
                set via_layer ""
                dict set vias $name [dict create layers {}]
            } elseif {[regexp -nocase {^VIARULE\s+(\S+)} $line -> name]} {
                set block skip
            } elseif {[regexp {^(SITE|MACRO|PROPERTYDEFINITIONS|UNITS|SPACING|NONDEFAULTRULE)(?:\s+(\S+))?} $line -> keyword name]} {
                set block skip
                if {$name eq ""} {
                    set name $keyword
                }
            }
            continue
        }
        if {[regexp {^END\s+(\S+)$} $line -> ended] && $ended eq $name} {
            set block ""
            continue
        }
        if {$block eq "layer"} {
            if {[regexp {^TYPE\s+(\S+)\s*;$} $line -> type]} {
                dict set layers $name type $type
            } elseif {[regexp {^WIDTH\s+(\S+)\s*;$} $line -> width]} {
                dict set layers $name width [number $width "the width of $name"]
            } elseif {[regexp {^RESISTANCE\s+RPERSQ\s+(\S+)\s*;$} $line -> value]} {
                dict set layers $name resistance [number $value "the sheet resistance of $name"]
            } elseif {[regexp {^RESISTANCE\s+(\S+)\s*;$} $line -> value]} {
                dict set layers $name resistance [number $value "the cut resistance of $name"]
            }
        } elseif {$block eq "via"} {
            if {[regexp {^LAYER\s+(\S+)\s*;$} $line -> via_layer]} {
                set via_layers [dict get $vias $name layers]
                if {$via_layer ni $via_layers} {
                    dict set vias $name layers [lappend via_layers $via_layer]
                }
            } elseif {[regexp {^RECT\s} $line] && $via_layer ne ""} {
                dict set vias $name rects $via_layer \
                    [expr {[dict exists $vias $name rects $via_layer] ? [dict get $vias $name rects $via_layer] + 1 : 1}]
            }
        }
    }
    if {$block ne ""} {
        error "vbias: $path ends inside $block $name"
    }
    if {![dict size $layers]} {
        error "vbias: $path defines no layer"
    }
    dict for {name via} $vias {
        dict set vias $name [via_entry $layers $name [dict get $via layers] \
            [expr {[dict exists $via rects] ? [dict get $via rects] : {}}]]
    }
    return [dict create layers $layers vias $vias]
}

# bottom, cut and top layer of a via from its layers, and the count of its cuts
proc vbias::via_entry {layers name via_layers rects} {
    set cut ""
    set metals {}
    foreach layer $via_layers {
        if {![dict exists $layers $layer]} {
            error "vbias: via $name is on layer $layer, which the technology LEF does not define"
        }
        if {[dict get $layers $layer type] eq "CUT"} {
            set cut $layer
        } else {
            lappend metals $layer
        }
    }
    if {$cut eq "" || [llength $metals] != 2 || ![dict exists $rects $cut]} {
        error "vbias: via $name has no cut between two metals"
    }
    set metals [lsort -command [list vbias::by_order $layers] $metals]
    return [dict create bottom [lindex $metals 0] cut $cut top [lindex $metals 1] cuts [dict get $rects $cut]]
}

proc vbias::by_order {layers a b} {
    return [expr {[dict get $layers $a order] - [dict get $layers $b order]}]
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

# size and pins of each macro of the cell LEFs; a pin holds its direction and its port rectangles
proc vbias::macros {paths} {
    set macros [dict create]
    foreach path $paths {
        set macro ""
        set pin ""
        set layer ""
        foreach line [split [read_text $path "cell LEF"] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {[regexp {^MACRO\s+(\S+)$} $line -> macro]} {
                dict set macros $macro [dict create width "" height "" pins {}]
            } elseif {$macro eq ""} {
                continue
            } elseif {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]} {
                dict set macros $macro width [number $width "the width of $macro"]
                dict set macros $macro height [number $height "the height of $macro"]
            } elseif {[regexp {^PIN\s+(\S+)$} $line -> pin]} {
                dict set macros $macro pins $pin [dict create direction "" rects {}]
            } elseif {$pin ne "" && [regexp {^DIRECTION\s+(\S+)\s*;$} $line -> direction]} {
                dict set macros $macro pins $pin direction $direction
            } elseif {$pin ne "" && [regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
            } elseif {$pin ne "" && [regexp {^RECT\s+(.*);$} $line -> numbers]} {
                set numbers [regexp -all -inline {\S+} $numbers]
                if {[llength $numbers] != 4} {
                    error "vbias: $path: pin $pin of $macro has the rectangle '$line'"
                }
                foreach value $numbers {
                    number $value "a coordinate of pin $pin of $macro"
                }
                set rects [dict get $macros $macro pins $pin rects]
                dict set macros $macro pins $pin rects [lappend rects [list $layer {*}$numbers]]
            } elseif {$pin ne "" && $line eq "END $pin"} {
                set pin ""
            } elseif {$line eq "END $macro"} {
                set macro ""
            }
        }
    }
    return $macros
}

# the GDS layer of a kit layer's drawn shapes, from the kit's layer map
proc vbias::gds_layer {map_path name} {
    foreach line [split [read_text $map_path "layer map"] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 4 && [lindex $words 0] eq $name && "VIA" in [split [lindex $words 1] ,]} {
            return [lrange $words 2 3]
        }
    }
    error "vbias: the layer map $map_path gives no drawn layer for $name"
}

# the boundaries of one structure of a GDS file as {layer datatype points}, points in um
proc vbias::gds_shapes {path structure} {
    set data [read_binary $path]
    set size [string length $data]
    set position 0
    set kind -1
    set micron ""
    set current ""
    set element ""
    set shapes {}
    set found 0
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
                if {$current eq $structure} {
                    set found 1
                }
            }
            7 {
                set current ""
            }
            8 - 45 {
                set element [dict create layer "" datatype "" points {}]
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
                    set points {}
                    foreach {x y} $values {
                        lappend points [expr {$x * $micron}] [expr {$y * $micron}]
                    }
                    dict set element points $points
                }
            }
            17 {
                if {$element ne "" && $current eq $structure} {
                    lappend shapes [list [dict get $element layer] [dict get $element datatype] [dict get $element points]]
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
    if {!$found} {
        error "vbias: $path holds no structure $structure"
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

# A cell's join is the stack from its VBIAS rail down to the device: the Via2 cuts on the
# rail and the Via1 cuts under them in the same Metal2, found in the cell's own GDS because
# the LEF abstract shows only the rail. Returns {x y via2 via1} in the cell's frame.
proc vbias::cell_join {gds_path cell rail map_path} {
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
    lassign $rail - rx0 ry0 rx1 ry1
    set cuts {}
    foreach points [dict get $found Via2] {
        lassign [bounds $points] x0 y0 x1 y1
        if {$x0 >= $rx0 - 1e-6 && $x1 <= $rx1 + 1e-6 && $y0 >= $ry0 - 1e-6 && $y1 <= $ry1 + 1e-6} {
            lappend cuts [list $x0 $y0 $x1 $y1]
        }
    }
    if {![llength $cuts]} {
        error "vbias: $cell has no Via2 cut on its VBIAS rail in $gds_path"
    }
    # cuts less than 1 um apart belong to one join
    set cuts [lsort -real -index 0 $cuts]
    set joins 1
    foreach previous [lrange $cuts 0 end-1] next [lrange $cuts 1 end] {
        if {[lindex $next 0] - [lindex $previous 2] > 1.0} {
            incr joins
        }
    }
    if {$joins != 1} {
        error "vbias: $cell has $joins joins on its VBIAS rail; the drop is computed for one join a cell"
    }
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
    return [list $x $y [llength $cuts] $lower]
}

# the VBIAS rail of a macro: its one horizontal port rectangle {layer x0 y0 x1 y1}
proc vbias::rail {macros cell} {
    if {![dict exists $macros $cell pins VBIAS]} {
        error "vbias: the LEF of $cell has no VBIAS pin"
    }
    set rects [dict get $macros $cell pins VBIAS rects]
    if {[llength $rects] != 1} {
        error "vbias: the VBIAS pin of $cell has [llength $rects] rectangles, expected one rail"
    }
    return [lindex $rects 0]
}

# joins of every macro with a VBIAS pin: cell x y via2 via1, one line each
proc vbias::write_joins {out lefs gds_folder map_path} {
    set macros [macros $lefs]
    set lines [list "# generated by block/vbias.tcl joins from the cells' LEF and GDS" \
        "# cell, join position in the cell (um), Via2 cuts on the rail, Via1 cuts under them"]
    foreach cell [lsort [dict keys $macros]] {
        if {![dict exists $macros $cell pins VBIAS]} continue
        set rail [rail $macros $cell]
        lassign [cell_join [file join $gds_folder $cell.gds] $cell $rail $map_path] x y via2 via1
        lappend lines [format "%s %.3f %.3f %d %d" $cell $x $y $via2 $via1]
    }
    if {[llength $lines] == 2} {
        error "vbias: no cell LEF has a VBIAS pin"
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
}

# a table of one line a cell: cell and numbers; columns gives the count of numbers
proc vbias::table {path what columns} {
    set table [dict create]
    set number 0
    foreach line [split [read_text $path $what] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns + 1} {
            error "vbias: line $number of $path reads '$line', expected a cell and $columns numbers"
        }
        foreach value [lrange $words 1 end] {
            number $value "a value of line $number of $path"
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

# the statements of one section of a DEF, each a list of tokens without its ';'
proc vbias::def_section {tokens name} {
    set start [lsearch -exact $tokens $name]
    if {$start < 0} {
        return {}
    }
    if {![string is integer -strict [lindex $tokens $start+1]] || [lindex $tokens $start+2] ne ";"} {
        error "vbias: the DEF's $name section opens with '[lrange $tokens $start $start+2]'"
    }
    set statements {}
    set statement {}
    for {set index [expr {$start + 3}]} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {$token eq "END" && [lindex $tokens $index+1] eq $name} {
            if {[llength $statement]} {
                error "vbias: the DEF's $name section ends inside a statement"
            }
            return $statements
        }
        if {$token eq ";"} {
            lappend statements $statement
            set statement {}
        } else {
            lappend statement $token
        }
    }
    error "vbias: the DEF's $name section has no end"
}

# components, nets, vias and rules of a routed DEF; coordinates in um
proc vbias::read_def {path} {
    set text [read_text $path "routed DEF"]
    set text [regsub -all -line {^\s*#.*$} $text ""]
    set tokens [regexp -all -inline {\S+} [string map {";" " ; "} $text]]
    if {[lsearch -exact $tokens DESIGN] < 0 || ![regexp {\mEND\s+DESIGN\M} $text]} {
        error "vbias: $path is no complete DEF"
    }
    set at [lsearch -exact $tokens UNITS]
    if {$at < 0 || [lrange $tokens $at $at+2] ne {UNITS DISTANCE MICRONS}} {
        error "vbias: $path gives no distance units"
    }
    set scale [number [lindex $tokens $at+3] "the DEF's units"]

    set components [dict create]
    foreach statement [def_section $tokens COMPONENTS] {
        lassign $statement dash name master
        set at [lsearch -regexp $statement {^(PLACED|FIXED|COVER)$}]
        if {$dash ne "-" || $at < 0 || [lindex $statement $at+1] ne "(" || [lindex $statement $at+4] ne ")"} {
            error "vbias: component '[join $statement]' of $path is not placed"
        }
        set x [number [lindex $statement $at+2] "the x of $name"]
        set y [number [lindex $statement $at+3] "the y of $name"]
        dict set components $name [dict create master $master x [expr {$x / double($scale)}] \
            y [expr {$y / double($scale)}] orient [lindex $statement $at+5]]
    }
    if {![dict size $components]} {
        error "vbias: $path places no component"
    }

    set rules [dict create]
    foreach statement [def_section $tokens NONDEFAULTRULES] {
        set name [lindex $statement 1]
        dict set rules $name [dict create]
        foreach at [lsearch -all -exact $statement LAYER] {
            set layer [lindex $statement $at+1]
            if {[lindex $statement $at+2] eq "WIDTH"} {
                dict set rules $name $layer [expr {[number [lindex $statement $at+3] "a width of $name"] / double($scale)}]
            }
        }
    }

    set vias [dict create]
    foreach statement [def_section $tokens VIAS] {
        set name [lindex $statement 1]
        set at [lsearch -exact $statement LAYERS]
        set rowcol [lsearch -exact $statement ROWCOL]
        if {$at < 0 || $rowcol < 0} {
            dict set vias $name {}
            continue
        }
        lassign [lrange $statement $at+1 $at+3] bottom cut top
        set cuts [expr {[lindex $statement $rowcol+1] * [lindex $statement $rowcol+2]}]
        dict set vias $name [dict create bottom $bottom cut $cut top $top cuts $cuts]
    }

    set nets [dict create]
    foreach statement [def_section $tokens NETS] {
        dict set nets [lindex $statement 1] $statement
    }
    set special {}
    foreach statement [def_section $tokens SPECIALNETS] {
        lappend special [lindex $statement 1]
    }
    return [dict create scale $scale components $components rules $rules vias $vias nets $nets special $special]
}

# connections, rule and, when asked, routing of one net statement; routing is a list of
# paths, each a list of items {point x y ext}, {via name} or {rect} after a head {layer taper}
proc vbias::parse_net {statement scale {routing 0}} {
    set connections {}
    set rule ""
    set paths {}
    set index 2
    set count [llength $statement]
    while {$index < $count} {
        set token [lindex $statement $index]
        if {$token eq "("} {
            lappend connections [lrange $statement $index+1 $index+2]
            if {[lindex $statement $index+3] ne ")"} {
                error "vbias: net [lindex $statement 1] has the connection '[lrange $statement $index $index+3]'"
            }
            incr index 4
        } elseif {$token eq "+"} {
            set keyword [lindex $statement $index+1]
            incr index 2
            if {$keyword eq "NONDEFAULTRULE"} {
                set rule [lindex $statement $index]
                incr index
            } elseif {$keyword in {ROUTED FIXED COVER NOSHIELD}} {
                set end [lsearch -exact -start $index $statement +]
                if {$end < 0} {
                    set end $count
                }
                if {$routing} {
                    lappend paths {*}[parse_routing [lrange $statement $index $end-1] $scale [lindex $statement 1]]
                }
                set index $end
            } else {
                set end [lsearch -exact -start $index $statement +]
                set index [expr {$end < 0 ? $count : $end}]
            }
        } else {
            error "vbias: net [lindex $statement 1] holds '$token' where a connection or a '+' belongs"
        }
    }
    return [dict create connections $connections rule $rule paths $paths]
}

proc vbias::parse_routing {tokens scale net} {
    set paths {}
    set path {}
    set index 0
    set count [llength $tokens]
    set x ""
    set y ""
    while {$index < $count} {
        set token [lindex $tokens $index]
        if {$token eq "NEW" || $index == 0} {
            if {$token eq "NEW"} {
                incr index
            }
            if {[llength $path]} {
                lappend paths $path
            }
            set path [list [list layer [lindex $tokens $index] taper 0]]
            incr index
            set x ""
            set y ""
            continue
        }
        switch -- $token {
            TAPER {
                lset path 0 [list layer [dict get [lindex $path 0] layer] taper 1]
                incr index
            }
            ( {
                set close [lsearch -exact -start $index $tokens )]
                set values [lrange $tokens $index+1 $close-1]
                if {$close < 0 || [llength $values] < 2 || [llength $values] > 3} {
                    error "vbias: net $net has the point '[lrange $tokens $index $index+4]'"
                }
                lassign $values vx vy ext
                set x [expr {$vx eq "*" ? $x : [number $vx "a coordinate of net $net"] / double($scale)}]
                set y [expr {$vy eq "*" ? $y : [number $vy "a coordinate of net $net"] / double($scale)}]
                if {$x eq "" || $y eq ""} {
                    error "vbias: net $net starts a path with '*'"
                }
                if {$ext ne ""} {
                    set ext [expr {[number $ext "an extension of net $net"] / double($scale)}]
                }
                lappend path [list point $x $y $ext]
                set index [expr {$close + 1}]
            }
            RECT {
                if {[lindex $tokens $index+1] ne "(" || [lindex $tokens $index+6] ne ")"} {
                    error "vbias: net $net has the patch '[lrange $tokens $index $index+6]'"
                }
                lappend path [list rect]
                incr index 7
            }
            TAPERRULE - STYLE - MASK - VIRTUAL {
                error "vbias: net $net uses $token, which this reader does not read"
            }
            default {
                if {$x eq ""} {
                    error "vbias: net $net places via $token before any point"
                }
                lappend path [list via $token]
                incr index
                if {[lindex $tokens $index] in {N S E W FN FS FE FW}} {
                    incr index
                }
            }
        }
    }
    if {[llength $path]} {
        lappend paths $path
    }
    return $paths
}

# a point of a macro placed at x y with a DEF orientation
proc vbias::place {component macro px py} {
    set width [dict get $macro width]
    set height [dict get $macro height]
    set x [dict get $component x]
    set y [dict get $component y]
    switch -- [dict get $component orient] {
        N {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        S {return [list [expr {$x + $width - $px}] [expr {$y + $height - $py}]]}
        FN {return [list [expr {$x + $width - $px}] [expr {$y + $py}]]}
        FS {return [list [expr {$x + $px}] [expr {$y + $height - $py}]]}
        default {error "vbias: orientation [dict get $component orient] is not a row's"}
    }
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
# each cell's rail from its LEF, and each cell's join from the joins table. The bias cells'
# joins end in the node source. Returns the net, the tails as {instance cell node} and the
# count of patches left out.
proc vbias::network {def tech vias macros joins} {
    variable bias_cell
    set scale [dict get $def scale]
    set components [dict get $def components]

    # the net of the bias cells' VBIAS pins, and every VBIAS pin on it
    set by_pin [dict create]
    dict for {name statement} [dict get $def nets] {
        foreach connection [dict get [parse_net $statement $scale] connections] {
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
        if {[dict exists $macros $master pins VBIAS] && ![dict exists $by_pin $name]} {
            error "vbias: VBIAS of $name is on no net"
        }
    }
    dict for {instance other} $by_pin {
        if {$other ne $net} {
            error "vbias: VBIAS of $instance is on net $other, which no $bias_cell drives"
        }
    }
    if {$net in [dict get $def special]} {
        error "vbias: net $net has special wiring, which this reader does not read"
    }
    set parsed [parse_net [dict get $def nets $net] $scale 1]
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
        lassign [rail $macros $master] layer x0 y0 x1 y1
        lassign [place $component $macro $x0 $y0] ax ay
        lassign [place $component $macro $x1 $y1] bx by
        if {abs($bx - $ax) >= abs($by - $ay)} {
            set y [expr {($ay + $by) / 2.0}]
            lappend conductors [conductor $layer $ax $y $bx $y [expr {abs($by - $ay)}]]
            lappend points [list $layer $ax $y] [list $layer $bx $y]
        } else {
            set x [expr {($ax + $bx) / 2.0}]
            lappend conductors [conductor $layer $x $ay $x $by [expr {abs($bx - $ax)}]]
            lappend points [list $layer $x $ay] [list $layer $x $by]
        }

        if {![dict exists $joins $master]} {
            error "vbias: the joins table has no line for $master"
        }
        lassign [dict get $joins $master] jx jy via2 via1
        if {$via2 < 1} {
            error "vbias: the joins table gives $master no Via2 cut"
        }
        lassign [place $component $macro $jx $jy] jx jy
        lappend points [list $layer $jx $jy]
        set ohms [expr {[resistance $tech Via2] / double($via2)}]
        if {$master eq $bias_cell} {
            graph::resistor [key $layer $jx $jy] source $ohms
        } else {
            if {$via1 < 1} {
                error "vbias: the joins table gives $master no Via1 cut"
            }
            set ohms [expr {$ohms + [resistance $tech Via1] / double($via1)}]
            graph::resistor [key $layer $jx $jy] "tail $instance" $ohms
            lappend tails [list $instance $master "tail $instance"]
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

# the drop from the bias cells to each tail: rows {instance cell current_a drop_v}, worst first
proc vbias::drops {def_path tech_path cell_lefs joins_path currents_path} {
    set def [read_def $def_path]
    set tech [tech [kit_lef]]
    set vias [dict get [tech $tech_path] vias]
    return [drops_with $def $tech $vias [macros $cell_lefs] [table $joins_path "joins table" 4] \
        [table $currents_path "base currents" 2]]
}

proc vbias::drops_with {def tech vias macros joins currents} {
    set network [network $def $tech $vias $macros $joins]
    set injections [dict create]
    foreach tail [dict get $network tails] {
        lassign $tail instance cell node
        if {![dict exists $currents $cell]} {
            error "vbias: the base currents give no line for $cell"
        }
        set current [lindex [dict get $currents $cell] 0]
        if {$current <= 0.0} {
            error "vbias: the base current of $cell is $current A"
        }
        dict set injections $node [expr {-$current}]
    }
    if {![dict size $injections]} {
        error "vbias: net [dict get $network net] has no tail"
    }
    set voltages [solve $injections]
    set rows {}
    foreach tail [dict get $network tails] {
        lassign $tail instance cell node
        lappend rows [list $instance $cell [lindex [dict get $currents $cell] 0] [expr {-[dict get $voltages $node]}]]
    }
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
    lappend lines $rule [format "%-10s %-12s %-12s %-10s" Instance Cell "Base current" Drop] $rule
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
        puts [report $result [tech [kit_lef]] [table $currents_path "base currents" 2] $run]
        lassign [verdict [dict get $result rows]] instance drop_mv
        puts [format "largest drop %.3f mV, to %s" $drop_mv $instance]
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
