#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {rules params template devices schematic lef hot} {
    source [file join $root gen $file.tcl]
}

proc kit_file {args} {
    return [file join [rules::kit_root] libs.tech {*}$args]
}

proc say {cell step} {
    puts "build: $cell: $step"
    flush stdout
}

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "$what failed: [string range $output end-2000 end]"
    }
    return $output
}

# every output of one cell
proc outputs {out cell} {
    return [list [file join $out gds $cell.gds] [file join $out lef $cell.lef] \
        [file join $out xschem $cell.sch] [file join $out xschem $cell.sym] \
        [file join $out netlist $cell.spice] [file join $out gds $cell.status] \
        [file join $out hot $cell.tsv] [file join $out hot $cell.stacks] [file join $out hot $cell.conductors] \
        [file join $out wires $cell.tsv]]
}

proc checked_set {cell path} {
    set set [params::read $path $cell]
    set topology [params::topology $cell $set]
    params::check $cell $set [set topology::${topology}::spec]
    topology::${topology}::check $cell $set
    return $set
}

proc netlist {out cell} {
    set rc [kit_file xschem xschemrc]
    set folder [file join $out netlist]
    # Set PDK to this kit, because the kit's xschemrc takes its model paths from PDK, which
    # may name another kit here.
    set ::env(PDK) ihp-sg13g2
    run "xschem netlist of $cell" xschem -q -x -n -s -r --rcfile $rc \
        --tcl "set lvs_netlist 1; set top_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $out xschem]" \
        -o $folder -N $cell.spice \
        [file join $out xschem $cell.sch]
    set path [file join $folder $cell.spice]
    if {![file exists $path]} {
        error "xschem wrote no netlist for $cell"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![string match "*.subckt $cell *" $text]} {
        error "xschem netlist of $cell has no .subckt $cell"
    }
}

proc leaves {set} {
    set info [params::topology_info [dict get $set topology] $set]
    return [expr {[dict exists $info leaves] ? [dict get $info leaves] : {}}]
}

# cells of leaves after the cells they place
proc build_order {sets} {
    set ordered [dict create]
    foreach pass {0 1} {
        dict for {cell entry} $sets {
            if {([llength [leaves [lindex $entry 1]]] > 0) == $pass} {
                dict set ordered $cell $entry
            }
        }
    }
    return $ordered
}

proc build {out cells override} {
    global root
    rules::load
    rules::load_kit
    foreach folder {devices gds lef xschem netlist hot wires} {
        file mkdir [file join $out $folder]
    }

    # Check the parameter sets first, so that a cell that fails here gets no file at all.
    set sets [dict create]
    set failed {}
    foreach cell $cells {
        set path [file join $root params $cell.tcl]
        if {$override ne ""} {
            set path $override
        }
        if {[catch {checked_set $cell $path} set]} {
            puts stderr "build: $set"
            lappend failed $cell
            file delete {*}[outputs $out $cell]
            continue
        }
        dict set sets $cell [list $path $set]
        say $cell "parameters checked"
    }
    set sets [build_order $sets]

    # hot-point currents
    if {[dict size $sets]} {
        set bias [checked_set $params::bias_cell [params::path $params::bias_cell]]
    }
    dict for {cell entry} $sets {
        lassign $entry path set
        if {[llength [leaves $set]]} continue

        # a cell without devices draws no current, and its stacks take the least cuts
        if {![llength [topology::[dict get $set topology]::devices $set]]} {
            hot::write [file join $out hot $cell.tsv] [dict create]
            say $cell "no devices, so no hot-point currents"
            continue
        }
        if {[catch {hot::simulate [file join $out hot $cell] $cell $set $bias} table]} {
            puts stderr "build: $cell: $table"
            lappend failed $cell
            file delete {*}[outputs $out $cell]
            dict unset sets $cell
            continue
        }
        hot::write [file join $out hot $cell.tsv] $table
        say $cell "hot-point currents simulated"
    }

    # Kit devices, each parameter set once. The template's device rows follow the npn13G2
    # outline, so the list holds one even where no cell built here places it.
    set lines [list [devices::line {row npn13G2 {Nx 1}}]]
    dict for {cell entry} $sets {
        set set [lindex $entry 1]
        foreach device [topology::[dict get $set topology]::devices $set] {
            lappend lines [devices::line $device]
        }
    }
    if {[dict size $sets]} {
        set listing [file join $out devices list.tsv]
        set handle [open $listing w]
        puts $handle [join [lsort -unique $lines] \n]
        close $handle
        set python python3
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
            set python $::env(PYTHON_EXE)
        }
        run "device script" $python [file join $root devices draw_devices.py] $listing
        puts "build: devices: [llength [lsort -unique $lines]] drawn"
    }

    dict for {cell entry} $sets {
        lassign $entry path set
        if {[catch {cell_views $out $cell $path $set} message]} {
            puts stderr "build: $cell: $message"
            file delete {*}[outputs $out $cell]
            lappend failed $cell
        }
    }
    if {[dict size $sets]} {
        lef::write_site [file join $out lef gsk_cml.lef]
    }
    return $failed
}

proc cell_views {out cell path set} {
    global root
    set ::env(GSK_CELL) $cell
    set ::env(GSK_SET) [file normalize $path]
    set ::env(GSK_OUT) [file normalize $out]
    set ::env(GSK_HOT) [file normalize [file join $out hot $cell.tsv]]
    set status [file join $out gds $cell.status]
    file delete $status
    set output [run "Magic" magic -dnull -noconsole -rcfile [kit_file magic ihp-sg13g2.magicrc] \
        [file join $root gen generate.tcl] < /dev/null]
    if {![file exists $status]} {
        error "Magic stopped before the generator finished"
    }
    set handle [open $status r]
    set outcome [string trim [read $handle]]
    close $handle
    file delete $status
    if {$outcome ne "done"} {
        error "layout $outcome"
    }
    say $cell "layout, LEF and schematic written"
    foreach line [split $output \n] {
        if {[string match "generate: $cell *" $line]} {
            puts "build: [string range $line 10 end]"
        }
    }
    netlist $out $cell
    say $cell "netlist written"
}

set out [file join $root build]
set override ""
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --out {set out [file normalize [lindex $argv [incr index]]]}
        --set {set override [file normalize [lindex $argv [incr index]]]}
        default {lappend cells $word}
    }
}
if {![llength $cells]} {
    set cells [params::library]
}
if {$override ne "" && [llength $cells] != 1} {
    puts stderr "build: --set takes exactly one cell"
    exit 2
}
if {[catch {build $out $cells $override} failed]} {
    puts stderr "build: $failed"
    exit 1
}
if {[llength $failed]} {
    puts stderr "build: failed: [join $failed {, }]"
    exit 1
}
puts "build: [llength $cells] cells built"
