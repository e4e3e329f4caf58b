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
    return [leaves::row $set $order [nets] [dict get [info $set] ports] \
        {A1 a1_master D A1_N a1_master D_N A0 a0_master D A0_N a0_master D_N Y select Y Y_N select Y_N}]
}
