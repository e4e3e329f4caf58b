gsk_demux2_1 CK-to-Y0 and CK-to-Y1 delays by TRIG and TARG, a second deck written apart from bench/demux2_speed.tcl
* Ideal sources with 10 ps edges, Y0 and Y1 each loaded by one gsk_buf_1, and the bias cell
* with 7 dummy tails, the last of 0.5 mA, so that 16 mA of tails hang on VBIAS as in the
* bench.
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

* CK crosses upwards at 105 ps + k x 200 ps and downwards 100 ps later. D rises at 455 ps and
* falls at 855 ps, so the edges take 0 up to the falling edge at 405 ps, 1 from the rising
* edge at 505 ps to the falling edge at 805 ps, and 0 after. The first two rising edges
* leave both outputs at 0 from whatever state the operating point gives. Y0 then rises at
* 505 ps, Y1 rises at 705 ps, Y0 falls at 905 ps and Y1 falls at 1105 ps, each output
* alone.
VCK ck 0 PULSE({vdd-0.3} {vdd} 100p 10p 10p 90p 200p)
VCKN ckn 0 PULSE({vdd} {vdd-0.3} 100p 10p 10p 90p 200p)
VD d 0 PWL(0 {vdd-0.3} 450p {vdd-0.3} 460p {vdd} 850p {vdd} 860p {vdd-0.3})
VDN dn 0 PWL(0 {vdd} 450p {vdd} 460p {vdd-0.3} 850p {vdd-0.3} 860p {vdd})
XDUT d dn ck ckn y0 y0n y1 y1n vbias vcc vee gsk_demux2_1
XLOAD0 y0 y0n ly0 ly0n vbias vcc vee gsk_buf_1
XLOAD1 y1 y1n ly1 ly1n vbias vcc vee gsk_buf_1
BCK ckd 0 V=V(ck)-V(ckn)
BOUT0 dout0 0 V=V(y0)-V(y0n)
BOUT1 dout1 0 V=V(y1)-V(y1n)
.tran 0.1p 1200p
.meas tran rising_to_y0_rising TRIG v(ckd) VAL=0 TD=500p RISE=1 TARG v(dout0) VAL=0 TD=500p RISE=1
.meas tran rising_to_y1_rising TRIG v(ckd) VAL=0 TD=700p RISE=1 TARG v(dout1) VAL=0 TD=700p RISE=1
.meas tran rising_to_y0_falling TRIG v(ckd) VAL=0 TD=900p RISE=1 TARG v(dout0) VAL=0 TD=900p FALL=1
.meas tran rising_to_y1_falling TRIG v(ckd) VAL=0 TD=1100p RISE=1 TARG v(dout1) VAL=0 TD=1100p FALL=1
.end
