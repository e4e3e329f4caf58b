gsk_rmux2_1 CK-to-Y delays by TRIG and TARG, a second deck written apart from bench/rmux2_speed.tcl
* Ideal sources with 10 ps edges, Y loaded by one gsk_buf_1, and the bias cell with 6 dummy
* tails, so that 16 mA of tails hang on VBIAS as in the bench.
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

* CK crosses upwards at 105, 405, 705 and 1005 ps and downwards 150 ps later. A1 and A0 take
* 0 1, then 1 0, 1 1 and 0 0 at those rising edges, each set in the high phase before. Y rises
* at 405 ps, falls at 705 ps, rises at 855 ps and falls at 1155 ps.
VCK ck 0 PULSE({vdd-0.3} {vdd} 100p 10p 10p 140p 300p)
VCKN ckn 0 PULSE({vdd} {vdd-0.3} 100p 10p 10p 140p 300p)
VA1 a1 0 PWL(0 {vdd-0.3} 170p {vdd-0.3} 180p {vdd} 770p {vdd} 780p {vdd-0.3})
VA1N a1n 0 PWL(0 {vdd} 170p {vdd} 180p {vdd-0.3} 770p {vdd-0.3} 780p {vdd})
VA0 a0 0 PWL(0 {vdd} 170p {vdd} 180p {vdd-0.3} 470p {vdd-0.3} 480p {vdd} 770p {vdd} 780p {vdd-0.3})
VA0N a0n 0 PWL(0 {vdd-0.3} 170p {vdd-0.3} 180p {vdd} 470p {vdd} 480p {vdd-0.3} 770p {vdd-0.3} 780p {vdd})
XDUT a0 a0n a1 a1n ck ckn y yn vbias vcc vee gsk_rmux2_1
XLOAD y yn ly lyn vbias vcc vee gsk_buf_1
BCK ckd 0 V=V(ck)-V(ckn)
BOUT dout 0 V=V(y)-V(yn)
.tran 0.1p 1300p
.meas tran rising_to_rising TRIG v(ckd) VAL=0 TD=400p RISE=1 TARG v(dout) VAL=0 TD=400p RISE=1
.meas tran rising_to_falling TRIG v(ckd) VAL=0 TD=700p RISE=1 TARG v(dout) VAL=0 TD=700p FALL=1
.meas tran falling_to_rising TRIG v(ckd) VAL=0 TD=850p FALL=1 TARG v(dout) VAL=0 TD=850p RISE=1
.meas tran falling_to_falling TRIG v(ckd) VAL=0 TD=1150p FALL=1 TARG v(dout) VAL=0 TD=1150p FALL=1
.end
