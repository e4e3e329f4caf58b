gsk_drv_1 delay by TRIG and TARG, a second deck written apart from bench/drv_speed.tcl
* A gsk_buf_2 driven from PWL sources of 10 ps edges drives the cell, whose outputs drive
* ngspice's lossless T element of 50 ohm and 20 ps into gsk_term_1, where the bench takes an
* LC ladder. The T element runs here with a time step of at most 1 ps. The cell, the
* gsk_buf_2 and two dummy tails of 1 mA hang 16 mA of tails on VBIAS as in the bench.
VCC vcc 0 {vdd}
VEE vee 0 0
XBIAS vcc vee vbias gsk_bias_1
BDUMMY dc 0 V=max(V(vcc)-1.75,0)
XQD1 dc vbias de1 vee npn13G2 Nx=1
XRD1 de1 vee vee rppd w=3e-6 l=2.85e-6
XQD2 dc vbias de2 vee npn13G2 Nx=1
XRD2 de2 vee vee rppd w=3e-6 l=2.85e-6
VP p 0 PWL(0 {vdd-0.3} 100p {vdd-0.3} 110p {vdd} 300p {vdd} 310p {vdd-0.3})
VN n 0 PWL(0 {vdd} 100p {vdd} 110p {vdd-0.3} 300p {vdd-0.3} 310p {vdd})
XDRIVE p n a an vbias vcc vee gsk_buf_2
XDUT a an y yn vbias vcc vee gsk_drv_1
TY y 0 fy 0 Z0=50 TD=20p
TYN yn 0 fyn 0 Z0=50 TD=20p
XTERM fy fyn vcc vee vbias gsk_term_1
BIN din 0 V=V(a)-V(an)
BOUT dout 0 V=V(y)-V(yn)
.tran 0.05p 500p 0 1p
.meas tran delay_rise TRIG v(din) VAL=0 RISE=1 TARG v(dout) VAL=0 RISE=1
.meas tran delay_fall TRIG v(din) VAL=0 FALL=1 TARG v(dout) VAL=0 FALL=1
.end
