gsk_demux2_1 delays from the rising edge of CK at 5 ps slew and 10 fF, written apart from the characteriser
* CK rises every 300 ps from 100 ps and falls 150 ps after each rise, with straight ramps of
* 8.33 ps over the level-1 swing. D rises at 325 ps and falls at 625 ps, so that the cell
* takes D = 0 1 0 at the rising edges at 100, 400 and 700 ps and D = 0 1 0 at the falling
* edges at 250, 550 and 850 ps. Y0 then rises after CK rises at 400 ps and falls after it
* rises at 700 ps, and Y1 rises after CK rises at 700 ps and falls after it rises at 1000 ps.
* The bias cell carries 8 dummy tails and one of 0.5 mA besides the cell's 7.5 mA. Delays run
* from the middle of the CK ramp to the middle of each output's settled swing.
.param vdd=3.0
.temp 27
VVCC vcc 0 3.0
VVEE vee 0 0
XBIAS vcc vee vbias gsk_bias_1
BDUMMY dc 0 V=max(V(vcc)-1.75,0)
XQ1 dc vbias e1 vee npn13G2 Nx=1
XR1 e1 vee vee rppd w=3e-6 l=2.85e-6
XQ2 dc vbias e2 vee npn13G2 Nx=1
XR2 e2 vee vee rppd w=3e-6 l=2.85e-6
XQ3 dc vbias e3 vee npn13G2 Nx=1
XR3 e3 vee vee rppd w=3e-6 l=2.85e-6
XQ4 dc vbias e4 vee npn13G2 Nx=1
XR4 e4 vee vee rppd w=3e-6 l=2.85e-6
XQ5 dc vbias e5 vee npn13G2 Nx=1
XR5 e5 vee vee rppd w=3e-6 l=2.85e-6
XQ6 dc vbias e6 vee npn13G2 Nx=1
XR6 e6 vee vee rppd w=3e-6 l=2.85e-6
XQ7 dc vbias e7 vee npn13G2 Nx=1
XR7 e7 vee vee rppd w=3e-6 l=2.85e-6
XQ8 dc vbias e8 vee npn13G2 Nx=1
XR8 e8 vee vee rppd w=3e-6 l=2.85e-6
XQ9 dc vbias e9 vee npn13G2 Nx=1
XR9 e9 vee vee rppd w=1.5e-6 l=2.85e-6
VCK ck 0 PWL(0 2.7 100p 2.7 108.333p 3 250p 3 258.333p 2.7 400p 2.7 408.333p 3 550p 3 558.333p 2.7 700p 2.7 708.333p 3 850p 3 858.333p 2.7 1000p 2.7 1008.33p 3 1150p 3 1158.33p 2.7)
VCKN ckn 0 PWL(0 3 100p 3 108.333p 2.7 250p 2.7 258.333p 3 400p 3 408.333p 2.7 550p 2.7 558.333p 3 700p 3 708.333p 2.7 850p 2.7 858.333p 3 1000p 3 1008.33p 2.7 1150p 2.7 1158.33p 3)
VD d 0 PWL(0 2.7 325p 2.7 333.333p 3 625p 3 633.333p 2.7)
VDN dn 0 PWL(0 3 325p 3 333.333p 2.7 625p 2.7 633.333p 3)
XDUT d dn ck ckn y0 y0n y1 y1n vbias vcc vee gsk_demux2_1
CY0 y0 0 10f
CY0N y0n 0 10f
CY1 y1 0 10f
CY1N y1n 0 10f
.control
tran 0.1p 1150p
meas tran y0_low find v(y0) at=390p
meas tran y0_high find v(y0) at=690p
meas tran y1_low find v(y1) at=690p
meas tran y1_high find v(y1) at=990p
let y0_middle = (y0_low + y0_high) / 2
let y1_middle = (y1_low + y1_high) / 2
meas tran second_y0_rise trig v(ck) val=2.85 td=350p rise=1 targ v(y0) val=$&y0_middle td=350p rise=1
meas tran second_y0_fall trig v(ck) val=2.85 td=650p rise=1 targ v(y0) val=$&y0_middle td=650p fall=1
meas tran second_y1_rise trig v(ck) val=2.85 td=650p rise=1 targ v(y1) val=$&y1_middle td=650p rise=1
meas tran second_y1_fall trig v(ck) val=2.85 td=950p rise=1 targ v(y1) val=$&y1_middle td=950p fall=1
.endc
.end
