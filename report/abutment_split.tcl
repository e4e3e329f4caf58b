#!/usr/bin/env tclsh
# tclsh report/abutment_split.tcl ?--out DIR? ?CELL ...?

namespace eval abutment {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable site gsk_cml
    variable emitter_limit 4000

    # Groups stand 21 sites apart, twice the widest spacing of the kit's rules outside pads,
    # seal ring and fill (5.0 um between wide TopMetal2 lines), so that no rule sees two
    # groups at once.
    variable gap 10.08

    # two KLayout runs at a time, since others share the machine
    variable parallel 2
}

foreach file {params lef} {
    source [file join $abutment::root gen $file.tcl]
}

# the row cells among cells, by name, each with its LEF width and height
proc abutment::row_cells {lef_folder cells} {
    variable site
    set sizes [dict create]
    foreach cell [lsort $cells] {
        set path [file join $lef_folder $cell.lef]
        set macros [lef::macros [list $path]]
        if {![dict exists $macros $cell]} {
            error "abutment: $path holds no macro $cell"
        }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {![regexp -line "^\\s*SITE\\s+$site\\s*;" $text]} {
            continue
        }
        dict set sizes $cell [list [dict get $macros $cell width] [dict get $macros $cell height]]
    }
    if {![dict size $sizes]} {
        error "abutment: no cell's LEF names the site $site"
    }
    set heights [lsort -unique -real [lmap {cell size} $sizes {lindex $size 1}]]
    if {[llength $heights] != 1} {
        error "abutment: the row cells are of the heights [join $heights {, }] um, not of one"
    }
    return $sizes
}

# The groups of one array, each a run of abutting cells as {cell orientation} items. Each
# neighbour stands on both sides of the cell, as drawn and flipped, which puts each edge of
# the cell against each edge of the neighbour. The pairs with the cell flipped are the
# mirror images of these, so they add no junction. The cell beside itself needs three
# junctions, which one run of four gives.
proc abutment::groups {cell neighbours} {
    set groups [list [list [list $cell N] [list $cell N] [list $cell FN] [list $cell N]]]
    foreach other $neighbours {
        if {$other eq $cell} continue
        lappend groups [list [list $other N] [list $cell N] [list $other FN] [list $cell N] [list $other N]]
    }
    return $groups
}

# The instances of the lower row, of the upper row, which mirrors it about their shared VCC
# rail, and of the row below, which mirrors it about their shared VEE rail, as {cell
# orientation x y left right row group}. x and y place the cell's origin, which lies at the
# right side of a flipped cell, and left and right bound the cell.
proc abutment::placements {groups sizes {rows {lower upper}}} {
    variable gap
    set height [lindex [dict get $sizes [lindex $groups 0 0 0]] 1]
    set instances {}
    foreach row $rows {
        set x 0.0
        set group 0
        foreach items $groups {
            foreach item $items {
                lassign $item cell orientation
                if {![dict exists $sizes $cell]} {
                    error "abutment: $cell is no row cell"
                }
                set width [lindex [dict get $sizes $cell] 0]
                set flipped [expr {$orientation eq "FN"}]
                if {$row ne "lower"} {
                    set orientation [expr {$flipped ? "S" : "FS"}]
                }
                set origin_x [expr {$flipped ? $x + $width : $x}]
                set origin_y [expr {$row eq "upper" ? 2.0 * $height : 0.0}]
                lappend instances [list $cell $orientation [format %.3f $origin_x] [format %.3f $origin_y] \
                    [format %.3f $x] [format %.3f [expr {$x + $width}]] $row $group]
                set x [expr {$x + $width}]
            }
            set x [expr {$x + $gap}]
            incr group
        }
    }
    return $instances
}

# the junctions of the instances, as {x row left right}
proc abutment::junctions {instances} {
    set found {}
    foreach first [lrange $instances 0 end-1] second [lrange $instances 1 end] {
        lassign $first cell orientation - - - right row group
        lassign $second other other_orientation - - left - other_row other_group
        if {$row eq $other_row && $group == $other_group} {
            lappend found [list $right $row "$cell $orientation" "$other $other_orientation"]
        }
    }
    return $found
}

# the junction nearest to a place of the top cell
proc abutment::place_of {junctions height x y} {
    set row [expr {$y < 0.0 ? "below" : $y < $height ? "lower" : "upper"}]
    set best {}
    foreach junction $junctions {
        lassign $junction at junction_row left right
        if {$junction_row ne $row} continue
        set distance [expr {abs($x - $at)}]
        if {![llength $best] || $distance < [lindex $best 0]} {
            set best [list $distance $left $right]
        }
    }
    set place [format "%.3f, %.3f um" $x $y]
    if {![llength $best]} {
        return "at $place, $row row"
    }
    lassign $best distance left right
    return [format "at %s, %s row, %.2f um from %s | %s" $place $row $distance $left $right]
}

proc abutment::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# writes the array's GDS from the cells' own and returns its count of emitter windows
proc abutment::build {instances gds_folder folder top} {
    variable root
    file mkdir $folder
    set listing [file join $folder placements.txt]
    set handle [open $listing w]
    puts $handle "# generated by report/abutment_split.tcl"
    foreach instance $instances {
        puts $handle [join [lrange $instance 0 3] " "]
    }
    close $handle
    set gds [file join $folder $top.gds]
    file delete -force $gds
    if {[catch {exec [python] [file join $root report abutment_array.py] $listing \
            [file normalize $gds_folder] [file normalize $gds] $top 2>@1} output]} {
        error "abutment: $top: the array was not built: [string trim $output]"
    }
    if {![regexp -line {^emitters (\d+)$} $output -> count] || ![file exists $gds]} {
        error "abutment: $top: the array script gave no count of emitters: [string trim $output]"
    }
    return $count
}

# the arrays that hold more emitter windows than the kit recommends for a chip
proc abutment::over_limit {counts} {
    variable emitter_limit
    set over {}
    dict for {array count} $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "abutment: $array: the emitter count '$count' is not a whole number"
        }
        if {$count > $emitter_limit} {
            lappend over $array
        }
    }
    return $over
}

proc abutment::kit_deck {args} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "abutment: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc {*}$args]
    if {![file exists $path]} {
        error "abutment: the kit's deck is not at $path"
    }
    return $path
}

# the sign-off's three runs of the kit's decks, as {name folder command report}
proc abutment::deck_runs {gds top folder} {
    set main [kit_deck ihp-sg13g2.drc]
    set maximal [kit_deck rule_decks sg13g2_maximal.drc]
    set runs {}
    foreach {name deck mode flags} [list \
            front $main deep {no_beol=true no_offgrid=true no_angle=true no_pin=true no_forbidden=true} \
            back $main flat {no_feol=true} \
            extra $maximal flat {}] {
        set run_folder [file join $folder $name]
        set report [file join $run_folder $name.lyrdb]
        set command [list klayout -b -r $deck -rd input=[file normalize $gds] -rd report=[file normalize $report] \
            -rd top_cell=$top -rd topcell=$top -rd thr=1 -rd threads=1 -rd run_mode=$mode -rd log=/dev/null \
            -rd no_recommended=false]
        foreach flag $flags {
            lappend command -rd $flag
        }
        lappend runs [list $name $run_folder $command $report]
    }
    return $runs
}

# Runs each job in its own folder, a few at a time, with its output in run.txt there. Returns
# the exit code of each by its key, or 'killed' for a run that a signal ended.
proc abutment::run_jobs {jobs} {
    variable parallel
    variable queue $jobs
    variable running 0
    variable codes [dict create]
    while {[llength $queue] || $running} {
        while {$running < $parallel && [llength $queue]} {
            set queue [lassign $queue job]
            lassign $job key folder command
            file delete -force $folder
            file mkdir $folder
            set log [open [file join $folder run.txt] w]
            set here [pwd]
            cd $folder
            set channel [open |[concat $command [list 2>@1]] r]
            cd $here
            fconfigure $channel -blocking 0
            fileevent $channel readable [list abutment::job_output $channel $log $key]
            incr running
        }
        vwait ::abutment::running
    }
    return $codes
}

proc abutment::job_output {channel log key} {
    variable running
    variable codes
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS {set code [lindex $status 2]}
            CHILDKILLED {set code killed}
            default {
                if {$status ne "NONE"} {
                    set code error
                }
            }
        }
    }
    close $log
    dict set codes $key $code
    incr running -1
}

# the items of a KLayout report, as {rule cell x y}, with the centre of each item's markers,
# or no x and y where the item gives no place
proc abutment::report_items {path top} {
    if {![file readable $path]} {
        error "abutment: the report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
        error "abutment: the report $path cannot be read: it is no whole report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> cell] || $cell ne $top} {
        error "abutment: the report $path is not of the top cell $top"
    }
    if {[regexp {<items\s*/>} $text]} {
        set body ""
    } elseif {![regexp {<items>(.*)</items>} $text -> body]} {
        error "abutment: the report $path cannot be read: it has no list of items"
    }
    set opened [regexp -all {<item>} $body]
    set items {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $body] {
        if {![regexp {<category>([^<]*)</category>} $item -> rule] || ![regexp {<cell>([^<]*)</cell>} $item -> cell]} {
            error "abutment: the report $path holds an item without a rule or a cell"
        }
        set xs {}
        set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} $item] {
            lappend xs $x
            lappend ys $y
        }
        set rule [string map {' ""} $rule]
        if {![llength $xs]} {
            lappend items [list $rule $cell "" ""]
            continue
        }
        set xs [lsort -real $xs]
        set ys [lsort -real $ys]
        lappend items [list $rule $cell \
            [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]
    }
    if {[llength $items] != $opened} {
        error "abutment: the report $path cannot be read: $opened items open and [llength $items] close"
    }
    return $items
}

proc abutment::wide_command {gds top} {
    variable root
    return [list [python] [file join $root report wide_space.py] [file normalize $gds] $top]
}

# the items of the wide-line check's output, as {rule cell x y} with the space in the rule,
# given the check's exit code
proc abutment::wide_items {path top code} {
    if {![file readable $path]} {
        error "abutment: the output $path of the wide-line check is missing"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    if {![regexp "^wide-space: [string map {. \\.} $top]: (\\d+) items\$" [lindex $lines end] -> total]} {
        error "abutment: the output $path of the wide-line check has no total for $top"
    }
    set items {}
    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^  (\S+) ([0-9.]+) um at \((-?[0-9.]+), (-?[0-9.]+)\)$} $line -> rule space x y]} {
            lappend items [list "$rule $space um" $top $x $y]
        } elseif {![regexp {^\S+: \d+ of '[^']*', least [0-9.]+ um$} $line]} {
            error "abutment: the output $path of the wide-line check has the line '$line'"
        }
    }
    if {[llength $items] != $total || ($total > 0) != $code} {
        error "abutment: the output $path of the wide-line check gives $total items, lists [llength $items] and exits $code"
    }
    return $items
}

# one line for each item, with the junction nearest to it
proc abutment::item_lines {run items top junctions height} {
    set lines {}
    foreach item $items {
        lassign $item rule cell x y
        if {$x eq ""} {
            set place "at no place that the report gives"
        } elseif {$cell eq $top} {
            set place [place_of $junctions $height $x $y]
        } else {
            set place [format "in %s at %.3f, %.3f um of that cell" $cell $x $y]
        }
        lappend lines "$run $rule $place"
    }
    return $lines
}

# Builds and checks the array of each cell in arrays against every row cell of library.
# Returns for each array its emitter count, the count of items of each report and its
# failures.
proc abutment::check {gds_folder lef_folder work library arrays} {
    variable emitter_limit
    set sizes [row_cells $lef_folder $library]
    set height [lindex [dict get $sizes [lindex [dict keys $sizes] 0]] 1]
    set results [dict create]
    set counts [dict create]
    set jobs {}
    set checked {}
    set wide_checked {}
    foreach cell $arrays {
        if {![dict exists $sizes $cell]} {
            error "abutment: $cell is not a row cell of the library"
        }
        set top ${cell}_array
        set folder [file join $work $cell]
        set instances [placements [groups $cell [dict keys $sizes]] $sizes]
        dict set results $cell [dict create emitters - items {} failures {}]
        file delete -force $folder
        if {[catch {build $instances $gds_folder $folder $top} count]} {
            dict with results $cell {
                lappend failures $count
            }
            continue
        }
        dict set counts $cell $count
        dict set results $cell emitters $count
        set gds [file join $folder $top.gds]
        set runs [deck_runs $gds $top $folder]
        set width [lindex $instances end 5]
        foreach deck_run $runs {
            lassign $deck_run name run_folder command
            lappend jobs [list "$cell $name" $run_folder $command [lsearch {front back extra} $name] $width]
        }
        lappend checked [list $cell $top [junctions $instances] $runs]

        # The kit's deck misses two wide lines that face each other across a shared rail.
        # The wide-line check alone runs on three rows that share both rails, since the
        # largest of them hold more than the 4000 emitters of an array for the decks.
        set rows_top ${cell}_rows
        set rows [placements [groups $cell [dict keys $sizes]] $sizes {below lower upper}]
        if {[catch {build $rows $gds_folder [file join $folder rows] $rows_top} built]} {
            dict with results $cell {
                lappend failures $built
            }
            continue
        }
        set rows_gds [file join $folder rows $rows_top.gds]
        set run_folder [file join $folder wide]
        lappend jobs [list "$cell wide" $run_folder [wide_command $rows_gds $rows_top] 3 $width]
        lappend wide_checked [list $cell $rows_top [junctions $rows] $run_folder]
    }

    foreach cell [over_limit $counts] {
        dict with results $cell {
            lappend failures "holds [dict get $counts $cell] emitter windows, above $emitter_limit"
        }
    }

    # The maximal deck takes the longest and the front the shortest, and a run's time grows
    # with the array's width. The longest runs start first, so that none of them starts last.
    set jobs [lsort -decreasing -real -index 4 $jobs]
    set codes [run_jobs [lsort -decreasing -integer -index 3 $jobs]]

    foreach entry $checked {
        lassign $entry cell top junctions runs
        dict with results $cell {
            foreach deck_run $runs {
                lassign $deck_run name run_folder command report
                set code [dict get $codes "$cell $name"]
                if {$code ne "0"} {
                    lappend failures "the $name deck ended with exit $code; see [file join $run_folder run.txt]"
                    lappend items $name -
                } elseif {[catch {report_items $report $top} found]} {
                    lappend failures $found
                    lappend items $name -
                } else {
                    lappend items $name [llength $found]
                    lappend failures {*}[item_lines $name $found $top $junctions $height]
                }
            }
        }
    }
    foreach entry $wide_checked {
        lassign $entry cell top junctions run_folder
        set code [dict get $codes "$cell wide"]
        dict with results $cell {
            if {$code ni {0 1}} {
                lappend failures "the wide-line check ended with exit $code; see [file join $run_folder run.txt]"
                lappend items wide -
            } elseif {[catch {wide_items [file join $run_folder run.txt] $top $code} found]} {
                lappend failures $found
                lappend items wide -
            } else {
                lappend items wide [llength $found]
                lappend failures {*}[item_lines wide $found $top $junctions $height]
            }
        }
    }
    return $results
}

# prints a line for each array and each failure, and returns the number of arrays that fail
proc abutment::run {gds_folder lef_folder work library arrays} {
    set results [check $gds_folder $lef_folder $work $library $arrays]
    set failed 0
    dict for {cell result} $results {
        dict with result {
            set tally [join [lmap {name count} $items {list $name $count}] ", "]
            if {$tally eq ""} {
                set tally "no deck run"
            }
            puts "[expr {[llength $failures] ? "FAIL" : "PASS"}]  $cell: $emitters emitter windows; items $tally"
            foreach failure $failures {
                puts "      $cell: $failure"
            }
            if {[llength $failures]} {
                incr failed
            }
        }
    }
    puts "abutment-split: [dict size $results] arrays, [expr {[dict size $results] - $failed}] passed, $failed failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $abutment::root build]
    set arrays {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--out"} {
            set out [file normalize [lindex $argv [incr index]]]
        } else {
            lappend arrays $word
        }
    }
    set lef_folder [file join $out lef]
    if {[catch {
        if {![llength $arrays]} {
            set arrays [dict keys [abutment::row_cells $lef_folder [params::library]]]
        }
        abutment::run [file join $out gds] $lef_folder [file join $out abutment_split] [params::library] $arrays
    } failed]} {
        puts stderr $failed
        exit 1
    }
    exit [expr {$failed > 0}]
}
