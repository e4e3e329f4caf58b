gsk_drv_1 swing at the toggle rate of bench/drv_speed.tcl, a second deck written apart from it
* The rate comes as the parameter toggle_ghz. A gsk_buf_2 drives the cell, whose outputs drive
* ngspice's lossless T element of 50 ohm and 20 ps into gsk_term_1, with 16 mA of tails on
* VBIAS as in the bench.
VCC vcc 0 {vdd}
VEE vee 0 0
XBIAS vcc vee vbias gsk_bias_1
BDUMMY dc 0 V=max(V(vcc)-1.75,0)
XQD1 dc vbias de1 vee npn13G2 Nx=1
XRD1 de1 vee vee rppd w=3e-6 l=2.85e-6
XQD2 dc vbias de2 vee npn13G2 Nx=1
XRD2 de2 vee vee rppd w=3e-6 l=2.85e-6
* The driver's input holds low until 400 ps and high until 800 ps, where Y's levels are
* read, and from 800 ps toggles with ramps of a fifth of its period, falling first. The swing
* of Y over the last two of twelve cycles is taken against the bench's floor, 80 % of those
* levels' difference and at least 240 mV.
.param period={1e-9/toggle_ghz}
VP p 0 PWL(0 {vdd-0.3} 400p {vdd-0.3} 410p {vdd})
* Linear sources add the toggle and form the complement, because ngspice stopped the deck
* above the rate with a time step too small on behavioural sources doing the same.
VT pt p PULSE(0 -0.3 800p {0.2*period} {0.2*period} {0.3*period} {period})
VR r 0 {2*vdd-0.3}
ENT nt r pt 0 -1
XDRIVE pt nt a an vbias vcc vee gsk_buf_2
XDUT a an y yn vbias vcc vee gsk_drv_1
TY y 0 fy 0 Z0=50 TD=20p
TYN yn 0 fyn 0 Z0=50 TD=20p
XTERM fy fyn vcc vee vbias gsk_term_1
.tran {period/200} {0.8e-9+12*period} 0 1p
.meas tran level_low find v(y) at=390p
.meas tran level_high find v(y) at=790p
.meas tran top max v(y) from={0.8e-9+10*period} to={0.8e-9+12*period}
.meas tran bottom min v(y) from={0.8e-9+10*period} to={0.8e-9+12*period}
.meas tran swing_margin param='(top-bottom)/max(0.8*(level_high-level_low),0.24)'
.end
