namespace eval topology::dff {
    variable spec {}
}

# Two latches of one parameter set, so the tail is twice the latch's. With no reset, the
# flip-flop starts in state 0, the master's outputs m and m_n with the slave's.
proc topology::dff::info {set} {
    set ports {
        D     {direction input use signal level 1}
        D_N   {direction input use signal level 1}
        CK    {direction input use signal level 1}
        CK_N  {direction input use signal level 1}
        Q     {direction output use signal level 1}
        Q_N   {direction output use signal level 1}
        VBIAS {direction input use signal}
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
    }
    set latch [params::interface [dict get $set latch]]
    return [dict create ports $ports pairs {{D D_N} {CK CK_N}} functions {} \
        flop {data D clock CK} start {Q 0 Q_N 1 m 0 m_n 1} tail_ma [expr {2 * [dict get $latch tail_ma]}] \
        leaves [list [dict get $set latch]]]
}

proc topology::dff::check {cell set} {
    if {![dict exists $set latch]} {
        error "params: $cell: key latch is missing"
    }
    set latch [params::interface [dict get $set latch]]
    if {![dict exists $latch latch]} {
        error "params: $cell: [dict get $set latch] is no latch"
    }
}

proc topology::dff::devices {set} {
    return {}
}

# the leaves as {instance cell {pin net ...}}; the master is transparent while CK is low
proc topology::dff::netlist {set} {
    set latch [dict get $set latch]
    set supplies {VBIAS VBIAS VCC VCC VEE VEE}
    return [list \
        [list master $latch [dict merge {D D D_N D_N CK CK_N CK_N CK Q m Q_N m_n} $supplies]] \
        [list slave $latch [dict merge {D m D_N m_n CK CK CK_N CK_N Q Q Q_N Q_N} $supplies]]]
}

proc topology::dff::draw {set rows} {
    set latch [dict get $set latch]
    set abstract [leaves::abstract $latch]
    set width [dict get $abstract width]
    set supplies {VBIAS VBIAS VCC VCC VEE VEE}
    draw::leaf master $latch 0 $abstract [dict merge {D D D_N D_N CK CK_N CK_N CK} $supplies]
    draw::leaf slave $latch $width $abstract [dict merge {CK CK CK_N CK_N Q Q Q_N Q_N} $supplies]
    foreach instance {master slave} x [list 0 $width] {
        stack::take [file join $draw::out hot $latch.stacks] $x
        route::take [file join $draw::out hot $latch.conductors] $x $instance
    }

    # clock bands at the foot of the clock pins, one above the other
    set step [expr {[rules::get Vn_a] + 2 * [rules::get Vn_c] + [rules::get Mn_b]}]
    lassign [leaves::pin_box $abstract CK 0] - clock_y0
    set low [expr {$clock_y0 + [rules::get Vn_c1]}]
    set drawn [dict create]
    dict set drawn CK [leaves::band CK [list [leaves::pin_box $abstract CK_N 0] [leaves::pin_box $abstract CK $width]] $low]
    dict set drawn CK_N [leaves::band CK_N [list [leaves::pin_box $abstract CK 0] [leaves::pin_box $abstract CK_N $width]] [expr {$low + $step}]]

    # Q to the slave's D at the foot of D, Q_N to D_N one band higher, so that neither stub
    # crosses the other net's band
    lassign [leaves::pin_box $abstract D $width] - data_y0
    set low [expr {$data_y0 + [rules::get Vn_c1]}]
    dict set drawn m [leaves::band m [list [leaves::pin_box $abstract Q 0] [leaves::pin_box $abstract D $width]] $low]
    dict set drawn m_n [leaves::band m_n [list [leaves::pin_box $abstract Q_N 0] [leaves::pin_box $abstract D_N $width]] [expr {$low + $step}]]
    leaves::check_metal3 $drawn

    # ports over the leaves' pins and rails
    foreach {port instance pin} {D 0 D D_N 0 D_N CK 0 CK_N CK_N 0 CK Q 1 Q Q_N 1 Q_N} {
        leaves::port $port [leaves::pin_box $abstract $pin [expr {$instance * $width}]]
    }
    leaves::supply_ports $abstract
    return [expr {2 * $width}]
}
