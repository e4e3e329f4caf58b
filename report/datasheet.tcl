#!/usr/bin/env tclsh

package require json
package require sha256
source [file join [file dirname [file dirname [file normalize [info script]]]] char toml.tcl]
if {![namespace exists ::params]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] gen params.tcl]
}

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss}
    variable temperatures {-40 27 125}

    # figure kind, section title, unit, and which value of several stands for the point
    variable kinds {
        swing_mv    {Swing mV least}
        tail_ma     {Tail mA greatest}
        delay_ps    {Delay ps greatest}
        toggle_ghz  {Toggle GHz least}
        fmax_ghz    {Divider GHz least}
        vbias_v     {VBIAS V greatest}
        iref_ma     {IREF mA greatest}
        settle_ns   {Settling ns greatest}
        r_ohm       {Resistance ohm greatest}
    }

    variable record_keys {commit clean signoff verdict values}
}

# [[spec]] rows that name a figure and a cell
proc datasheet::spec_rows {path} {
    set rows {}
    foreach row [toml::blocks $path spec "datasheet:"] {
        if {[dict exists $row name] && [dict exists $row figure] && [dict exists $row cell]} {
            lappend rows $row
        }
    }
    return $rows
}

# row name -> {cell kind} for every row whose figure the datasheet shows
proc datasheet::row_map {paths} {
    variable kinds
    set map [dict create]
    foreach path $paths {
        foreach row [spec_rows $path] {
            set kind [lindex [split [dict get $row figure] .] end]
            if {[dict exists $kinds $kind]} {
                dict set map [dict get $row name] [list [dict get $row cell] $kind]
            }
        }
    }
    return $map
}

# the commit at HEAD, and whether the tree holds any change or untracked file
proc datasheet::tree_state {folder} {
    if {[catch {exec git -C $folder rev-parse --verify HEAD 2>@1} commit] || ![regexp {^[0-9a-f]{40}$} $commit]} {
        error "datasheet: git names no commit of $folder: $commit"
    }
    if {[catch {exec -ignorestderr git -C $folder status --porcelain} changes]} {
        error "datasheet: git can't read the state of $folder: $changes"
    }
    return [dict create commit $commit clean [expr {$changes eq "" ? "yes" : "no"}]]
}

proc datasheet::sha256 {path} {
    return [sha2::sha256 -hex -filename $path]
}

# the run record: the tree's commit and state as the run started, then the sign-off's
# version and verdict and the checksum of the values that the run left
proc datasheet::read_record {path} {
    variable record_keys
    if {![file readable $path]} {
        error "datasheet: $path is missing; make signoff writes it with the run"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set record [dict create]
    foreach line $lines {
        if {![regexp {^(\w+) (\S+)$} $line -> key value] || $key ni $record_keys || [dict exists $record $key]} {
            error "datasheet: $path has the line '$line', which is no entry of a run record"
        }
        dict set record $key $value
    }
    foreach {key pattern} {commit {^[0-9a-f]{40}$} clean {^(yes|no)$}} {
        if {![dict exists $record $key] || ![regexp $pattern [dict get $record $key]]} {
            error "datasheet: $path gives no $key of the run's tree"
        }
    }
    if {![dict exists $record values]} {
        error "datasheet: $path holds no checksum of the values, so its run did not end"
    }
    foreach {key pattern} {signoff {^\S+$} verdict {^(PASS|OPEN)$} values {^[0-9a-f]{64}$}} {
        if {![dict exists $record $key] || ![regexp $pattern [dict get $record $key]]} {
            error "datasheet: $path gives no $key of the run"
        }
    }
    return $record
}

proc datasheet::start_record {path state} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "commit [dict get $state commit]\nclean [dict get $state clean]"
    close $handle
}

# the record is clean only if the tree stayed clean at one commit for the whole run
proc datasheet::finish_record {path values_path report_path state} {
    set handle [open $path r]
    set text [string trim [read $handle]]
    close $handle
    if {![regexp {^commit ([0-9a-f]{40})\nclean (yes|no)$} $text -> commit clean]} {
        error "datasheet: $path does not hold the start of a run record"
    }
    if {$commit ne [dict get $state commit] || [dict get $state clean] ne "yes"} {
        set clean no
    }
    if {![file readable $report_path]} {
        error "datasheet: $report_path is missing"
    }
    set handle [open $report_path r]
    set report [json::json2dict [read $handle]]
    close $handle
    if {![dict exists $report version] || ![dict exists $report verdict]} {
        error "datasheet: $report_path gives no version or verdict"
    }
    set verdict [dict get $report verdict]
    if {$verdict ni {PASS OPEN}} {
        error "datasheet: the run ended SIGNOFF $verdict, and only a PASS or OPEN run makes a datasheet"
    }
    if {![file readable $values_path]} {
        error "datasheet: $values_path is missing"
    }
    set handle [open $path w]
    puts $handle [join [list "commit $commit" "clean $clean" "signoff [dict get $report version]" \
        "verdict $verdict" "values [sha256 $values_path]"] \n]
    close $handle
}

# the run's record against the tree now; returns the record
proc datasheet::check_run {record_path values_path now} {
    set record [read_record $record_path]
    set commit [string range [dict get $record commit] 0 6]
    if {[dict get $now clean] ne "yes"} {
        error "datasheet: the tree has changes that no commit holds; commit them and run make signoff"
    }
    if {[dict get $record clean] ne "yes"} {
        error "datasheet: the run on commit $commit was made on a tree with changes; run make signoff on a clean tree"
    }
    if {[dict get $record commit] ne [dict get $now commit]} {
        error "datasheet: the values come from commit $commit, and the tree is at [string range [dict get $now commit] 0 6]; run make signoff"
    }
    if {![file readable $values_path]} {
        error "datasheet: $values_path is missing; run make signoff"
    }
    if {[sha256 $values_path] ne [dict get $record values]} {
        error "datasheet: $values_path is not the file that the run on commit $commit left"
    }
    return $record
}

# the datasheet of a run that make signoff recorded, on the clean tree of the run's commit
proc datasheet::publish {values_path record_path out now} {
    set record [check_run $record_path $values_path $now]
    set run "``make signoff`` on the tree of commit [string range [dict get $record commit] 0 6]"
    append run " (signoff [dict get $record signoff], SIGNOFF [dict get $record verdict])"
    write $values_path $out $run
}

# The lines of the sign-off's spec/values.csv as {row where corner temperature vdd value
# unit}; the caller names itself in the errors and judges the values.
proc datasheet::value_lines {path who} {
    if {![file readable $path]} {
        error "$who: $path is missing; run make signoff first"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$who: $path does not start with the header of the sign-off's values"
    }
    set parsed {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$who: $path has the line '$line', which is not five fields"
        }
        lassign $fields row where value unit
        if {![regexp {^(\w+) temp=(-?[0-9.]+)(?: vdd=([0-9.]+))?$} $where -> corner temperature vdd]} {
            error "$who: $path has the place '$where' for $row, which can't be read"
        }
        lappend parsed [list $row $where $corner $temperature $vdd $value $unit]
    }
    return $parsed
}

# values of the sign-off's spec/values.csv: {cell kind corner temp vdd} -> values
proc datasheet::read_values {path map} {
    set values [dict create]
    foreach line [value_lines $path datasheet] {
        lassign $line row where corner temperature vdd value
        if {![dict exists $map $row]} continue
        if {![string is double -strict $value]} {
            error "datasheet: $path gives '$value' for $row at $where"
        }
        lassign [dict get $map $row] cell kind
        dict lappend values [list $cell $kind $corner [format %g $temperature] $vdd] $value
    }
    return $values
}

# the one value that stands for a point: the least swing or toggle rate, the greatest of the rest
proc datasheet::pick {kind values} {
    variable kinds
    if {![llength $values]} {
        error "datasheet: no value to pick"
    }
    set rule [lindex [dict get $kinds $kind] 2]
    return [expr {$rule eq "least" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
}

# per cell: its kinds, and per kind the supplies its rows name; every corner and temperature
# must be present for each
proc datasheet::layout {values} {
    variable corners
    variable temperatures
    set cells [dict create]
    foreach key [dict keys $values] {
        lassign $key cell kind corner temperature vdd
        dict set cells $cell $kind $vdd 1
    }
    dict for {cell kinds} $cells {
        dict for {kind supplies} $kinds {
            foreach vdd [dict keys $supplies] {
                foreach corner $corners {
                    foreach temperature $temperatures {
                        if {![dict exists $values [list $cell $kind $corner $temperature $vdd]]} {
                            set at [expr {$vdd eq "" ? "" : " and $vdd V"}]
                            error "datasheet: $cell has no [section_title $kind] at $corner, $temperature C$at; the section of $corner at $temperature C is missing"
                        }
                    }
                }
            }
        }
    }
    return $cells
}

proc datasheet::section_title {kind} {
    variable kinds
    return [string tolower [lindex [dict get $kinds $kind] 0]]
}

# an RST simple table from a header of column lists and rows
proc datasheet::table {header rows} {
    set widths {}
    foreach column [lindex $header 0] {
        lappend widths 0
    }
    foreach row [concat $header $rows] {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach row $header {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]]
    }
    lappend lines $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]]
    }
    lappend lines $rule
    return $lines
}

# swing against temperature, one line for each corner and supply
proc datasheet::plot {path cell values supplies} {
    variable corners
    variable temperatures
    set lines {}
    set all {}
    foreach corner $corners {
        foreach vdd $supplies {
            set points {}
            foreach temperature $temperatures {
                set value [pick swing_mv [dict get $values [list $cell swing_mv $corner $temperature $vdd]]]
                lappend points $temperature $value
                lappend all $value
            }
            lappend lines [list "$corner, $vdd V" $points]
        }
    }
    set low [expr {floor([tcl::mathfunc::min {*}$all] / 10.0) * 10 - 10}]
    set high [expr {ceil([tcl::mathfunc::max {*}$all] / 10.0) * 10 + 10}]
    set width 480
    set height 300
    set left 60
    set right 150
    set top 20
    set bottom 40
    set x [list apply {{t left width right} {expr {$left + ($t + 40.0) / 165.0 * ($width - $left - $right)}}}]
    set svg [list "<!-- generated by report/datasheet.tcl -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    set plot_height [expr {$height - $top - $bottom}]
    set y0 [expr {$top + $plot_height}]
    set x1 [expr {$width - $right}]
    lappend svg "<path d=\"M$left $top V$y0 H$x1\" stroke=\"black\" fill=\"none\"/>"
    foreach temperature $temperatures {
        set px [format %.1f [{*}$x $temperature $left $width $right]]
        lappend svg "<text x=\"$px\" y=\"[expr {$y0 + 16}]\" text-anchor=\"middle\">$temperature</text>"
    }
    lappend svg "<text x=\"[expr {($left + $x1) / 2}]\" y=\"[expr {$height - 6}]\" text-anchor=\"middle\">temperature, C</text>"
    for {set value $low} {$value <= $high} {set value [expr {$value + 20}]} {
        set py [format %.1f [expr {$y0 - ($value - $low) / ($high - $low) * $plot_height}]]
        lappend svg "<text x=\"[expr {$left - 6}]\" y=\"$py\" text-anchor=\"end\">[format %.0f $value]</text>" \
            "<path d=\"M$left $py h-3\" stroke=\"black\"/>"
    }
    lappend svg "<text x=\"14\" y=\"[expr {$top + $plot_height / 2}]\" transform=\"rotate(-90 14 [expr {$top + $plot_height / 2}])\" text-anchor=\"middle\">swing, mV</text>"
    set colours {#1f77b4 #2ca02c #d62728 #ff7f0e}
    set index 0
    foreach line $lines {
        lassign $line name points
        set colour [lindex $colours [expr {$index % 4}]]
        set dash [expr {[string match tt* $name] ? "" : " stroke-dasharray=\"5 3\""}]
        set strokes {}
        foreach {temperature value} $points {
            set px [format %.1f [{*}$x $temperature $left $width $right]]
            set py [format %.1f [expr {$y0 - ($value - $low) / ($high - $low) * $plot_height}]]
            lappend strokes [expr {[llength $strokes] ? "L" : "M"}]$px $py
        }
        lappend svg "<path d=\"[join $strokes]\" stroke=\"$colour\" fill=\"none\" stroke-width=\"1.5\"$dash/>"
        set ly [expr {$top + 10 + 16 * $index}]
        lappend svg "<path d=\"M[expr {$x1 + 10}] $ly h20\" stroke=\"$colour\" stroke-width=\"1.5\"$dash/>" \
            "<text x=\"[expr {$x1 + 36}]\" y=\"[expr {$ly + 4}]\">$name</text>"
        incr index
    }
    lappend svg "</svg>"
    set handle [open $path w]
    puts $handle [join $svg \n]
    close $handle
}

# what a cell whose outputs sit at level 2 may drive, after the design review's DR-3
proc datasheet::level2_note {cell} {
    set outputs {}
    dict for {port info} [dict get [params::interface $cell] ports] {
        if {[dict get $info direction] eq "output" && [dict exists $info level] && [dict get $info level] == 2} {
            lappend outputs $port
        }
    }
    if {![llength $outputs]} {
        return {}
    }
    return [list "Its outputs [join $outputs { and }] sit at level 2, one VBE below level 1. They may" \
        "drive only level-2 inputs or a block port, never gsk_term_1 and never a level-1 input." \
        "The benches load them with the lower pair of a two-level cell." ""]
}

proc datasheet::write {values_path out run} {
    variable corners
    variable temperatures
    variable kinds
    variable root
    set map [row_map [list [file join $root signoff goskein.limits.toml] [file join $root signoff goskein.toml]]]
    set values [read_values $values_path $map]
    set cells [layout $values]
    if {![dict size $cells]} {
        error "datasheet: $values_path holds no figure of the datasheet"
    }
    file mkdir [file join $out datasheet]

    set text [list ".. generated by report/datasheet.tcl from the sign-off's spec values" "" \
        "Datasheet" "=========" "" \
        "The figures below come from $run. They are the sign-off's spec benches on the netlists that" \
        "``signoff extract`` writes, simulated in ngspice 45 at the typical corner and at the slow" \
        "corner, cornerHBT and cornerRES wcs, at -40 C, 27 C and 125 C. Where a bench reports several" \
        "values for one point, the table gives the least swing and toggle rate and the greatest" \
        "tail current, delay, VBIAS, IREF, settling time and resistance. Swing and tail current are given at both" \
        "supplies, and delay and toggle rate at the corner's own supply. Delay and toggle rate are" \
        "taken with ideal level-1 ramps at the inputs and one gsk_buf_1 input on each output" \
        "(Benches, section Speed figures). ``make datasheet`` writes this page again from the values" \
        "of the last ``make signoff``, and refuses values of another commit or of a tree with changes." ""]
    foreach cell [lsort [dict keys $cells]] {
        set columns {}
        set header_top {Corner Temp}
        set header_bottom {{} C}
        foreach kind [dict keys $kinds] {
            if {![dict exists $cells $cell $kind]} continue
            foreach vdd [lsort [dict keys [dict get $cells $cell $kind]]] {
                lappend columns [list $kind $vdd]
                lassign [dict get $kinds $kind] title unit
                lappend header_top [expr {$vdd eq "" ? $title : "$title $vdd V"}]
                lappend header_bottom $unit
            }
        }
        set rows {}
        foreach corner $corners {
            foreach temperature $temperatures {
                set row [list $corner $temperature]
                foreach column $columns {
                    lassign $column kind vdd
                    lappend row [format %.4g [pick $kind [dict get $values [list $cell $kind $corner $temperature $vdd]]]]
                }
                lappend rows $row
            }
        }
        lappend text $cell [string repeat - [string length $cell]] "" \
            {*}[table [list $header_top $header_bottom] $rows] "" {*}[level2_note $cell]
        if {[dict exists $cells $cell swing_mv]} {
            set supplies [lsort [dict keys [dict get $cells $cell swing_mv]]]
            plot [file join $out datasheet ${cell}_swing.svg] $cell $values $supplies
            lappend text ".. image:: datasheet/${cell}_swing.svg" \
                "   :alt: swing of $cell against temperature at both corners and supplies" ""
        }
    }
    set handle [open [file join $out datasheet.rst] w]
    puts $handle [join $text \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [dict create start 1 finish 3 write 3]
    set command [lindex $argv 0]
    if {![dict exists $arguments $command] || [llength $argv] != [dict get $arguments $command] + 1} {
        puts stderr "usage: tclsh report/datasheet.tcl start RECORD | finish RECORD VALUES_CSV REPORT_JSON | write VALUES_CSV RECORD OUT_FOLDER"
        exit 2
    }
    set code [catch {
        set now [datasheet::tree_state $datasheet::root]
        switch $command {
            start {datasheet::start_record [lindex $argv 1] $now}
            finish {datasheet::finish_record {*}[lrange $argv 1 end] $now}
            write {datasheet::publish {*}[lrange $argv 1 end] $now}
        }
    } message]
    if {$code} {
        puts stderr $message
        exit 1
    }
}
