namespace eval topology::rmux2 {
    variable spec {}

    # The leaves from left to right as {instance parameter}. A0 enters at the left end and
    # A1 at the right end, so that A0's wires reach the mux's A0 pins, which stand left of
    # its A1 pins, without crossing A1's.
    variable order {
        a0_master latch
        a0_slave latch
        a0_late latch
        select mux
        a1_slave latch
        a1_master latch
    }
}

# A1 passes a flip-flop on the rising edge of CK, A0 the same flip-flop and a latch that is
# transparent while CK is low. The mux passes A0's latch while CK is high and A1's flip-flop
# while CK is low, so each input is selected only while its last latch holds, and Y carries
# A1 and then A0 in each period from a falling edge. With no reset, every latch starts at 0.
proc topology::rmux2::info {set} {
    set ports {
        A0    {direction input use signal level 1}
        A0_N  {direction input use signal level 1}
        A1    {direction input use signal level 1}
        A1_N  {direction input use signal level 1}
        CK    {direction input use signal level 1}
        CK_N  {direction input use signal level 1}
        Y     {direction output use signal level 1}
        Y_N   {direction output use signal level 1}
        VBIAS {direction input use signal}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    set latch [params::interface [dict get $set latch]]
    set mux [params::interface [dict get $set mux]]
    set start {Y 0 Y_N 1}
    foreach net {a1m a1s a0m a0s a0l} {
        lappend start $net 0 ${net}_n 1
    }
    return [dict create ports $ports pairs {{A0 A0_N} {A1 A1_N} {CK CK_N}} functions {} \
        serialiser {first A1 second A0 clock CK} start $start \
        tail_ma [expr {5 * [dict get $latch tail_ma] + [dict get $mux tail_ma]}] \
        leaves [list [dict get $set latch] [dict get $set mux]]]
}

proc topology::rmux2::check {cell set} {
    foreach key {latch mux} {
        if {![dict exists $set $key]} {
            error "params: $cell: key $key is missing"
        }
    }
    if {![dict exists [params::interface [dict get $set latch]] latch]} {
        error "params: $cell: [dict get $set latch] is no latch"
    }
    set mux [params::interface [dict get $set mux]]
    if {[lsort [dict keys [dict get $mux ports]]] ne [lsort {A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VCC VEE}]} {
        error "params: $cell: [dict get $set mux] is no 2:1 mux"
    }
}

proc topology::rmux2::devices {set} {
    return {}
}

# each leaf's nets; a latch transparent while CK is low takes CK_N on its CK pin
proc topology::rmux2::nets {} {
    set low {CK CK_N CK_N CK}
    set high {CK CK CK_N CK_N}
    set supplies {VBIAS VBIAS VCC VCC VEE VEE}
    return [dict map {instance nets} [dict create \
        a1_master [concat {D A1 D_N A1_N Q a1m Q_N a1m_n} $low] \
        a1_slave [concat {D a1m D_N a1m_n Q a1s Q_N a1s_n} $high] \
        select {A0 a0l A0_N a0l_n A1 a1s A1_N a1s_n S CK_N S_N CK Y Y Y_N Y_N} \
        a0_late [concat {D a0s D_N a0s_n Q a0l Q_N a0l_n} $low] \
        a0_slave [concat {D a0m D_N a0m_n Q a0s Q_N a0s_n} $high] \
        a0_master [concat {D A0 D_N A0_N Q a0m Q_N a0m_n} $low]] {
        dict merge $nets $supplies
    }]
}

# the leaves as {instance cell {pin net ...}}
proc topology::rmux2::netlist {set} {
    variable order
    set nets [nets]
    return [lmap {instance parameter} $order {
        list $instance [dict get $set $parameter] [dict get $nets $instance]
    }]
}

proc topology::rmux2::draw {set rows} {
    variable order
    set nets [nets]
    set ports [dict get [info $set] ports]
    set x 0.0
    set places [dict create]
    foreach {instance parameter} $order {
        set cell [dict get $set $parameter]
        set abstract [leaves::abstract $cell]
        set ported [dict filter [dict get $nets $instance] script {pin net} {dict exists $ports $net}]
        draw::leaf $instance $cell $x $abstract $ported
        stack::take [file join $draw::out hot $cell.stacks] $x
        dict set places $instance [list $abstract $x]
        set x [expr {$x + [dict get $abstract width]}]
    }
    set width $x

    # The clock's ports stand in the middle of the cell, on Metal2 as the leaves' clock pins
    # are and one pin pitch apart, so that its wires reach both ends with the least skew.
    lassign [dict get $places a1_master] abstract
    set clock_pin [leaves::pin_box $abstract CK 0]
    lassign $clock_pin x0 y0 x1 y1
    set offset [expr {$x0 - $template::site * floor($x0 / $template::site)}]
    set middle [expr {round($width / 2.0 / $template::site) * $template::site}]
    set clock_ports [dict create]
    foreach port {CK CK_N} left [list [expr {$middle - $template::pin_pitch + $offset}] [expr {$middle + $offset}]] {
        dict set clock_ports $port [list [format %.3f $left] $y0 [format %.3f [expr {$left + $x1 - $x0}]] $y1]
    }

    # Clock trunks on Metal5 across every leaf, CK's at the foot of the cell and CK_N's under
    # the leaves' Metal4 risers, over one pin pitch apart so that they couple little. Each
    # clock pin takes its stack at the foot of the clock pins, CK's lower than CK_N's.
    set pins [dict create CK {} CK_N {}]
    dict for {net box} $clock_ports {
        dict lappend pins $net $box
    }
    foreach {instance parameter} $order {
        lassign [dict get $places $instance] abstract left
        dict for {pin pin_net} [dict get $nets $instance] {
            if {$pin_net in {CK CK_N}} {
                dict lappend pins $pin_net [leaves::pin_box $abstract $pin $left]
            }
        }
    }
    set low [expr {$y0 + [rules::get Vn_c1]}]
    lassign [leaves::rail $abstract VBIAS Metal3] - vbias_bottom
    set high [expr {min($y1 - [rules::get Vn_c1], $vbias_bottom - [rules::get Mn_e] - [rules::get Vn_c]) - [rules::get Vn_a]}]
    lassign [leaves::free_span {Metal4 Metal5} [lindex $clock_pin 0] [expr {$width - [lindex $clock_pin 0]}] $low] foot head
    set trunk_width 1.0
    set drawn [dict create]
    dict set drawn CK [leaves::trunk CK [dict get $pins CK] $low $foot [expr {$foot + $trunk_width}] $drawn]
    dict set drawn CK_N [leaves::trunk CK_N [dict get $pins CK_N] $high [expr {$head - $trunk_width}] $head $drawn]

    # each internal net from its driver to the next leaf's input, the input's pin first
    set connections {}
    foreach {instance parameter} $order {
        lassign [dict get $places $instance] abstract left
        dict for {pin net} [dict get $nets $instance] {
            if {[dict exists $ports $net] || [dict get $abstract pins $pin direction] ne "INPUT"} continue
            dict set connections $net [list [leaves::pin_box $abstract $pin $left]]
        }
    }
    foreach {instance parameter} $order {
        lassign [dict get $places $instance] abstract left
        dict for {pin net} [dict get $nets $instance] {
            if {![dict exists $connections $net]} continue
            if {[dict get $abstract pins $pin direction] ne "OUTPUT"} continue
            dict lappend connections $net [leaves::pin_box $abstract $pin $left]
        }
    }
    set routed {}
    dict for {net pins} $connections {
        if {[llength $pins] != 2} {
            error "rmux2: $net joins [llength $pins] pins, not a driver and an input"
        }
        lappend routed [list $net $pins]
    }
    leaves::route_bridges $routed $drawn 6.5 23.5

    # ports over the leaves' pins, the clock's own and the rails
    foreach {port instance pin} {A1 a1_master D A1_N a1_master D_N A0 a0_master D A0_N a0_master D_N \
        Y select Y Y_N select Y_N} {
        lassign [dict get $places $instance] abstract left
        leaves::port $port [leaves::pin_box $abstract $pin $left]
    }
    dict for {port box} $clock_ports {
        leaves::port $port $box
    }
    leaves::supply_ports [lindex [dict get $places a1_master] 0]
    return $width
}
