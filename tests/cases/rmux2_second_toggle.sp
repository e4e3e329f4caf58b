gsk_rmux2_1 swing at the toggle rate of bench/rmux2_speed.tcl, a second deck written apart from it
* The rate comes as the parameter toggle_ghz. A1 is held high and A0 low, Y is loaded by one
* gsk_buf_1, and the bias cell carries 6 dummy tails, so that 16 mA of tails hang on VBIAS.
VCC vcc 0 {vdd}
VEE vee 0 0
XBIAS vcc vee vbias gsk_bias_1
BDUMMY dc 0 V=max(V(vcc)-1.75,0)
XQD1 dc vbias de1 vee npn13G2 Nx=1
XRD1 de1 vee vee rppd w=3e-6 l=2.85e-6
XQD2 dc vbias de2 vee npn13G2 Nx=1
XRD2 de2 vee vee rppd w=3e-6 l=2.85e-6
XQD3 dc vbias de3 vee npn13G2 Nx=1
XRD3 de3 vee vee rppd w=3e-6 l=2.85e-6
XQD4 dc vbias de4 vee npn13G2 Nx=1
XRD4 de4 vee vee rppd w=3e-6 l=2.85e-6
XQD5 dc vbias de5 vee npn13G2 Nx=1
XRD5 de5 vee vee rppd w=3e-6 l=2.85e-6
XQD6 dc vbias de6 vee npn13G2 Nx=1
XRD6 de6 vee vee rppd w=3e-6 l=2.85e-6

* The first edges load the latches, then CK stays low until 1000 ps, where Y holds A1's 1,
* and high until 1600 ps, where Y holds A0's 0. From 1600 ps CK toggles with ramps of a fifth
* of its period, falling first. The swing of Y over the last two of twelve cycles is taken as
* a fraction of the levels that it held.
.param period={1e-9/toggle_ghz}
VHOLD hold 0 PWL(0 {vdd-0.3} 200p {vdd-0.3} 210p {vdd} 400p {vdd} 410p {vdd-0.3} 1000p {vdd-0.3} 1010p {vdd})
VTOGGLE toggle 0 PULSE({vdd} {vdd-0.3} 1600p {0.2*period} {0.2*period} {0.3*period} {period})
BCK ck 0 V=V(hold)+V(toggle)-{vdd}
BCKN ckn 0 V=2*{vdd}-0.3-V(ck)
VA1 a1 0 {vdd}
VA1N a1n 0 {vdd-0.3}
VA0 a0 0 {vdd-0.3}
VA0N a0n 0 {vdd}
XDUT a0 a0n a1 a1n ck ckn y yn vbias vcc vee gsk_rmux2_1
XLOAD y yn ly lyn vbias vcc vee gsk_buf_1
.tran {period/200} {1.6e-9+12*period}
.meas tran level_high find v(y) at=990p
.meas tran level_low find v(y) at=1590p
.meas tran top max v(y) from={1.6e-9+10*period} to={1.6e-9+12*period}
.meas tran bottom min v(y) from={1.6e-9+10*period} to={1.6e-9+12*period}
.meas tran swing_fraction param='(top-bottom)/(level_high-level_low)'
.end
