set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {rules params template devices draw stack route lef leaves schematic hot} {
    source [file join $root gen $file.tcl]
}

proc generate {cell path out hot} {
    global root
    rules::load
    rules::load_kit
    set set [params::read $path $cell]
    set topology [dict get $set topology]
    source [file join $root cells $topology.tcl]
    params::check $cell $set [set topology::${topology}::spec]
    topology::${topology}::check $cell $set
    set info [params::topology_info $topology $set]
    set leaves [expr {[dict exists $info leaves] ? [dict get $info leaves] : {}}]

    # a cell of leaves draws no device of its own and takes its stacks from them
    if {![llength $leaves]} {
        hot::read $hot
    }

    draw::read_table [file join $out devices table.tsv]
    set npn_height 0
    dict for {device entry} $draw::table {
        if {[dict get $entry kind] eq "npn13G2"} {
            lassign [draw::device_size $device] - npn_height
        }
    }
    if {$npn_height <= 0} {
        error "the device table holds no npn13G2, whose outline sets the device rows and the middle strip"
    }
    set rows [template::rows $npn_height]

    magic::gds readonly true
    magic::gds rescale false
    if {[llength $leaves]} {
        foreach leaf $leaves {
            magic::gds read [file join $out gds $leaf.gds]
        }
    } else {
        magic::gds read [file join $out devices devices.gds]
    }
    set draw::out $out
    draw::reset
    set stack::placed {}
    set route::carried {}
    set width [topology::${topology}::draw $set $rows]
    draw::commit $cell
    magic::select top cell
    magic::gds write [file join $out gds $cell.gds]
    draw::write_wires [file join $out wires $cell.tsv]
    set ports [dict get $info ports]
    lef::write [file join $out lef $cell.lef] $cell $width $ports

    # schematic and symbol, where only the strips' length follows the cell's width
    if {[llength $leaves]} {
        set devices {}
        set wiring {}
        foreach entry [topology::${topology}::netlist $set] {
            lassign $entry instance leaf nets
            schematic::leaf_symbol $leaf [dict get [params::interface $leaf] ports]
            lappend devices [list $instance $leaf {}]
            lappend wiring $instance $nets
        }
    } else {
        set devices [topology::${topology}::devices $set]
        set wiring [topology::${topology}::netlist $set]
        lappend devices {*}[devices::strips $width]
        lappend wiring {*}[devices::strip_wiring]
    }
    if {![llength $leaves]} {
        set wiring [join $wiring]
    }
    schematic::write [file join $out xschem $cell.sch] $cell $devices [dict create {*}$wiring] $ports
    schematic::write_symbol [file join $out xschem $cell.sym] $cell $ports
    stack::write [file join $out hot $cell.stacks]
    route::write [file join $out hot $cell.conductors]
    lassign [stack::largest_per_cut] via topvia
    puts "generate: $cell [format %.2f $width] x [format %.2f $template::height] um,\
largest hot current [format %.3f $via] mA a Via1 to Via4 cut and [format %.3f $topvia] mA a TopVia1 cut"
}

# Write the outcome to a file, because Magic's exit status says nothing of the script.
set cell $env(GSK_CELL)
set status [file join $env(GSK_OUT) gds $cell.status]
set code [catch {generate $cell $env(GSK_SET) $env(GSK_OUT) $env(GSK_HOT)} message]
set handle [open $status w]
if {$code} {
    puts $handle "failed: $message"
    puts stderr "generate: $cell: $message\n$::errorInfo"
} else {
    puts $handle "done"
}
close $handle
quit -noprompt
