namespace eval topology::demux2 {
    variable spec {}

    # The leaves from left to right as {instance parameter}. D enters between the two
    # chains, Y0 leaves at the left end and Y1 at the right end. The middle leaf is a latch
    # transparent while CK is high, so the clock ports in the middle of the row sit on its
    # own CK and CK_N pins.
    variable order {
        y0_slave latch
        y0_master latch
        y1_first latch
        y1_second latch
        y1_third latch
    }
}

# Y0 passes a flip-flop on the rising edge of CK. Y1 passes a latch that holds D from the
# falling edge, then a flip-flop on the rising edge, so both outputs change as CK rises and
# Y1 carries the bit that D held half a period before Y0's. With no reset, every latch starts
# at 0.
proc topology::demux2::info {set} {
    set ports {
        D     {direction input use signal level 1}
        D_N   {direction input use signal level 1}
        CK    {direction input use signal level 1}
        CK_N  {direction input use signal level 1}
        Y0    {direction output use signal level 1}
        Y0_N  {direction output use signal level 1}
        Y1    {direction output use signal level 1}
        Y1_N  {direction output use signal level 1}
        VBIAS {direction input use signal}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    set latch [params::interface [dict get $set latch]]
    set start {Y0 0 Y0_N 1 Y1 0 Y1_N 1 y0m 0 y0m_n 1 y1f 0 y1f_n 1 y1s 0 y1s_n 1}
    return [dict create ports $ports pairs {{D D_N} {CK CK_N}} functions {} \
        deserialiser {data D clock CK rising Y0 falling Y1} start $start \
        tail_ma [expr {5 * [dict get $latch tail_ma]}] leaves [list [dict get $set latch]]]
}

proc topology::demux2::check {cell set} {
    if {![dict exists $set latch]} {
        error "params: $cell: key latch is missing"
    }
    if {![dict exists [params::interface [dict get $set latch]] latch]} {
        error "params: $cell: [dict get $set latch] is no latch"
    }
}

proc topology::demux2::devices {set} {
    return {}
}

# each leaf's nets; a latch transparent while CK is low takes CK_N on its CK pin
proc topology::demux2::nets {} {
    set low {CK CK_N CK_N CK}
    set high {CK CK CK_N CK_N}
    set supplies {VBIAS VBIAS VCC VCC VEE VEE}
    return [dict map {instance nets} [dict create \
        y0_slave [concat {D y0m D_N y0m_n Q Y0 Q_N Y0_N} $high] \
        y0_master [concat {D D D_N D_N Q y0m Q_N y0m_n} $low] \
        y1_first [concat {D D D_N D_N Q y1f Q_N y1f_n} $high] \
        y1_second [concat {D y1f D_N y1f_n Q y1s Q_N y1s_n} $low] \
        y1_third [concat {D y1s D_N y1s_n Q Y1 Q_N Y1_N} $high]] {
        dict merge $nets $supplies
    }]
}

# the leaves as {instance cell {pin net ...}}
proc topology::demux2::netlist {set} {
    variable order
    set nets [nets]
    return [lmap {instance parameter} $order {
        list $instance [dict get $set $parameter] [dict get $nets $instance]
    }]
}

proc topology::demux2::draw {set rows} {
    variable order
    return [leaves::row $set $order [nets] [dict get [info $set] ports] \
        {D y0_master D D_N y0_master D_N Y0 y0_slave Q Y0_N y0_slave Q_N Y1 y1_third Q Y1_N y1_third Q_N}]
}
