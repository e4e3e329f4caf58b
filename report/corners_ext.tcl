#!/usr/bin/env tclsh
# tclsh report/corners_ext.tcl OUT_RST RUN

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval corners_ext {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corner, temperature and supply of each run beyond the specification's
    variable points {
        tt 150 3.15
        ss 150 2.85
        ss 150 3.15
        ff -40 3.15
        ff 27 3.15
        ff 125 3.15
        ff 150 3.15
    }

    # the range that the kit states for its HBT model
    variable model_temperature {-40 125}
    variable model_vce {0.4 2.0}
}

# lines 'BENCH CORNER temp=T vdd=V: name=value, ...' of signoff sim
proc corners_ext::parse {text} {
    set runs {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+) temp=(-?[0-9.]+) vdd=([0-9.]+): (.*)$} $line -> bench corner temperature vdd figures]} continue
        set values [dict create]
        foreach pair [split $figures ,] {
            # several values of one point come as least..greatest
            if {![regexp {^\s*(\w+)=([^.\s]+(?:\.[^.\s]+)?)(?:\.\.(\S+))?\s*$} $pair -> name least greatest]
                || ![string is double -strict $least] || ($greatest ne "" && ![string is double -strict $greatest])} {
                error "corners_ext: signoff sim printed '$line', which can't be read"
            }
            if {$greatest eq ""} {
                set greatest $least
            }
            dict set values $name [expr {$name in {swing_mv toggle_ghz vce_min_v} ? $least : $greatest}]
        }
        lappend runs [dict create bench $bench corner $corner temp [format %g $temperature] \
            vdd [format %g $vdd] values $values]
    }
    return $runs
}

# why a run lies outside the HBT model's stated range, or an empty string
proc corners_ext::outside {run} {
    variable model_temperature
    variable model_vce
    lassign $model_temperature cold hot
    set reasons {}
    set temperature [dict get $run temp]
    if {$temperature < $cold || $temperature > $hot} {
        lappend reasons "$temperature C"
    }
    if {[dict exists $run values vce_min_v]} {
        set vce [dict get $run values vce_min_v]
        if {$vce < [lindex $model_vce 0]} {
            lappend reasons "VCE [format %.3f $vce] V"
        }
    }
    if {[dict exists $run values vce_max_v]} {
        set vce [dict get $run values vce_max_v]
        if {$vce > [lindex $model_vce 1]} {
            lappend reasons "VCE [format %.3f $vce] V"
        }
    }
    return [join $reasons ", "]
}

# every bench of the sign-off's configuration that runs on a library cell, as bench -> cell
proc corners_ext::benches {} {
    variable root
    set benches [dict create]
    foreach bench [toml::blocks [file join $root signoff goskein.toml] bench "corners_ext: the sign-off's configuration"] {
        if {[dict exists $bench cell]} {
            dict set benches [dict get $bench name] [dict get $bench cell]
        }
    }
    if {![dict size $benches]} {
        error "corners_ext: the sign-off's configuration names no bench of a cell"
    }
    return $benches
}

# signoff sim of the benches at one corner, every temperature with every supply, into out
proc corners_ext::command {benches corner temperatures vdds out} {
    variable root
    return [list signoff sim [file join $root signoff goskein_ext.toml] {*}$benches --corner $corner \
        --at temp=[join $temperatures ,] --at vdd=[join $vdds ,] --out $out]
}

# What a run printed, from its output and the options of its end. signoff sim exits with 1
# where a row of the specification is missed, which is expected beyond its corners; any
# other end of the run fails.
proc corners_ext::finish {text code options at} {
    if {!$code} {
        return $text
    }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS" || [lindex $status 2] != 1 || ![regexp -line {^Not a sign-off\.} $text]} {
        error "corners_ext: signoff sim failed at $at: [lindex [split [string trim $text] \n] end]"
    }
    return [string map {"child process exited abnormally" ""} $text]
}

proc corners_ext::sim {benches corner temperatures vdds out} {
    file delete -force $out
    set code [catch {exec {*}[command $benches $corner $temperatures $vdds $out] 2>@1} text options]
    return [finish $text $code $options "$corner, [join $temperatures ,] C, [join $vdds ,] V"]
}

proc corners_ext::run_all {} {
    variable points
    variable root
    set benches [dict keys [benches]]
    set runs {}
    foreach {corner temperature vdd} $points {
        set out [file join $root build corners_ext $corner\_$temperature\_$vdd]
        set text [sim $benches $corner $temperature $vdd $out]
        set found [parse $text]
        set names [lsort -unique [lmap run $found {dict get $run bench}]]
        foreach bench $benches {
            if {$bench ni $names} {
                error "corners_ext: bench $bench printed no figure at $corner, $temperature C, $vdd V"
            }
        }
        lappend runs {*}$found
    }
    return $runs
}

# a sentence on one extreme: {value {cell corner temp vdd}}
proc corners_ext::extreme {what format unit entry} {
    lassign $entry value key
    lassign $key cell corner temperature vdd
    return "The $what is [format $format $value] $unit, of $cell at $corner, $temperature C and $vdd V."
}

proc corners_ext::write {path run runs} {
    set cells [benches]
    set rows {}
    set swing {}
    set vce {}
    set least_vce {}
    foreach entry $runs {
        set bench [dict get $entry bench]
        if {![dict exists $cells $bench]} {
            error "corners_ext: signoff sim ran the bench $bench, which runs on no cell"
        }
        set key [list [dict get $cells $bench] [dict get $entry corner] [dict get $entry temp] [dict get $entry vdd]]
        dict for {name value} [dict get $entry values] {
            dict set rows $key $name $value
        }
        if {[dict exists $entry values swing_mv]} {
            lappend swing [list [dict get $entry values swing_mv] $key]
        }
        if {[dict exists $entry values vce_max_v]} {
            lappend vce [list [dict get $entry values vce_max_v] $key]
        }
        if {[dict exists $entry values vce_min_v]} {
            lappend least_vce [list [dict get $entry values vce_min_v] $key]
        }
        set reason [outside $entry]
        if {$reason ne ""} {
            set reasons [expr {[dict exists $rows $key outside] ? [dict get $rows $key outside] : {}}]
            dict set rows $key outside [concat $reasons [split [string map {", " ,} $reason] ,]]
        }
    }
    set lines [list ".. generated by report/corners_ext.tcl" "" "Extended corners" "================" "" \
        "These figures come from $run. ``make corners-ext`` runs the sign-off's benches through" \
        "``signoff sim`` on the extracted netlists at 150 C, at the best-case corner ff with" \
        "cornerHBT, cornerRES and cornerCAP bcs, and at 3.15 V. They are no sign-off, and no" \
        "limit is judged here. The HBT model's stated range is -40 C to 125 C and VCE 0.4 V to" \
        "2.0 V. The last column names what lies outside it. The least VCE is that of the" \
        "conducting devices, as the benches take it (Benches)." ""]
    set header {Cell Corner Temp Vdd Swing "Least VCE" "Largest VCE" Delay Toggle Outside}
    set units {{} {} C V mV V V ps GHz {}}
    set table {}
    foreach key [lsort -index 0 [dict keys $rows]] {
        set values [dict get $rows $key]
        set row $key
        foreach name {swing_mv vce_min_v vce_max_v delay_ps toggle_ghz} {
            lappend row [expr {[dict exists $values $name] ? [format %.4g [dict get $values $name]] : "-"}]
        }
        lappend row [expr {[dict exists $values outside] ? [join [lsort -unique [dict get $values outside]] ", "] : "-"}]
        lappend table $row
    }
    lappend lines {*}[datasheet::table [list $header $units] $table] ""
    foreach {list what} [list $swing swing $vce "largest VCE" $least_vce "least VCE"] {
        if {![llength $list]} {
            error "corners_ext: no run gave a $what"
        }
    }
    lappend lines [extreme "smallest swing" %.1f mV [lindex [lsort -real -index 0 $swing] 0]] \
        [extreme "largest VCE" %.3f V [lindex [lsort -real -index 0 $vce] end]] \
        [extreme "least VCE" %.3f V [lindex [lsort -real -index 0 $least_vce] 0]]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh report/corners_ext.tcl OUT_RST RUN"
        exit 2
    }
    lassign $argv path run
    if {[catch {corners_ext::write $path $run [corners_ext::run_all]} message]} {
        puts stderr $message
        exit 1
    }
}
