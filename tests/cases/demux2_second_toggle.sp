gsk_demux2_1 swing at the toggle rate of bench/demux2_speed.tcl, a second deck written apart from it
* The rate comes as the parameter toggle_ghz. Y0 and Y1 are each loaded by one gsk_buf_1,
* and the bias cell carries 7 dummy tails, the last of 0.5 mA, so that 16 mA of tails hang
* on VBIAS.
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
XQD7 dc vbias de7 vee npn13G2 Nx=1
XRD7 de7 vee vee rppd w=1.5e-6 l=2.85e-6

* Slow edges first load both outputs with D's 1, which they hold while CK is high until
* 500 ps, then with D's 0, which they hold until 800 ps. From 800 ps CK toggles with ramps of
* a fifth of its period, falling first. D moves a quarter period after each falling edge and
* carries 1 1 0 0 repeated from the first rising edge of the toggling, each rising edge and
* the falling edge after it taking the same bit, so that Y0 carries 1 0 1 0 and Y1 0 1 0 1,
* one bit a clock period. The swing of each output over the last four of twelve cycles is
* taken as a fraction of the levels that it held, and the deck prints the lesser.
.param period={1e-9/toggle_ghz}
VHOLD hold 0 PWL(0 {vdd-0.3} 100p {vdd-0.3} 110p {vdd} 200p {vdd} 210p {vdd-0.3} 300p {vdd-0.3} 310p {vdd}
+ 500p {vdd} 510p {vdd-0.3} 600p {vdd-0.3} 610p {vdd})
VTOGGLE toggle 0 PULSE({vdd} {vdd-0.3} 800p {0.2*period} {0.2*period} {0.3*period} {period})
BCK ck 0 V=V(hold)+V(toggle)-{vdd}
BCKN ckn 0 V=2*{vdd}-0.3-V(ck)
VLOAD load 0 PWL(0 {vdd-0.3} 150p {vdd-0.3} 160p {vdd} 450p {vdd} 460p {vdd-0.3})
VPATTERN pattern 0 PULSE({vdd-0.3} {vdd} {0.8e-9+0.25*period} {0.2*period} {0.2*period} {0.8*period} {2*period})
BD d 0 V=V(load)+V(pattern)-{vdd}+0.3
BDN dn 0 V=2*{vdd}-0.3-V(d)
XDUT d dn ck ckn y0 y0n y1 y1n vbias vcc vee gsk_demux2_1
XLOAD0 y0 y0n ly0 ly0n vbias vcc vee gsk_buf_1
XLOAD1 y1 y1n ly1 ly1n vbias vcc vee gsk_buf_1
.tran {period/200} {0.8e-9+12*period}
.meas tran y0_high find v(y0) at=490p
.meas tran y0_low find v(y0) at=790p
.meas tran y1_high find v(y1) at=490p
.meas tran y1_low find v(y1) at=790p
.meas tran y0_top max v(y0) from={0.8e-9+8*period} to={0.8e-9+12*period}
.meas tran y0_bottom min v(y0) from={0.8e-9+8*period} to={0.8e-9+12*period}
.meas tran y1_top max v(y1) from={0.8e-9+8*period} to={0.8e-9+12*period}
.meas tran y1_bottom min v(y1) from={0.8e-9+8*period} to={0.8e-9+12*period}
.meas tran swing_fraction param='min((y0_top-y0_bottom)/(y0_high-y0_low),(y1_top-y1_bottom)/(y1_high-y1_low))'
.end
