gsk_rmux2_1 delays from both edges of CK at 5 ps slew and 10 fF, written apart from the characteriser
* CK rises every 300 ps from 100 ps and falls 150 ps after each rise, with straight ramps of
* 8.33 ps over the level-1 swing. A1 and A0 turn 75 ps before a rising edge, so that the cell
* takes A1 = 0 1 0 0 and A0 = 0 0 1 0 at the rising edges at 100, 400, 700 and 1000 ps. Y then
* rises after CK falls at 550 ps, falls after CK rises at 700 ps, rises after CK rises at 1000 ps
* and falls after CK falls at 1150 ps. The bias cell carries 7 dummy tails besides the cell's
* 9 mA. Delays run from the middle of the CK ramp to the middle of Y's settled swing.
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
VCK ck 0 PWL(0 2.7 100p 2.7 108.333p 3 250p 3 258.333p 2.7 400p 2.7 408.333p 3 550p 3 558.333p 2.7 700p 2.7 708.333p 3 850p 3 858.333p 2.7 1000p 2.7 1008.33p 3 1150p 3 1158.33p 2.7 1300p 2.7 1308.33p 3 1450p 3 1458.33p 2.7)
VCKN ckn 0 PWL(0 3 100p 3 108.333p 2.7 250p 2.7 258.333p 3 400p 3 408.333p 2.7 550p 2.7 558.333p 3 700p 3 708.333p 2.7 850p 2.7 858.333p 3 1000p 3 1008.33p 2.7 1150p 2.7 1158.33p 3 1300p 3 1308.33p 2.7 1450p 2.7 1458.33p 3)
VA1 a1 0 PWL(0 2.7 325p 2.7 333.333p 3 625p 3 633.333p 2.7)
VA1N a1n 0 PWL(0 3 325p 3 333.333p 2.7 625p 2.7 633.333p 3)
VA0 a0 0 PWL(0 2.7 625p 2.7 633.333p 3 925p 3 933.333p 2.7)
VA0N a0n 0 PWL(0 3 625p 3 633.333p 2.7 925p 2.7 933.333p 3)
XDUT a0 a0n a1 a1n ck ckn y yn vbias vcc vee gsk_rmux2_1
CY y 0 10f
CYN yn 0 10f
.control
tran 0.1p 1300p
meas tran low find v(y) at=540p
meas tran high find v(y) at=690p
let middle = (low + high) / 2
meas tran second_falling_rise trig v(ck) val=2.85 td=500p fall=1 targ v(y) val=$&middle td=500p rise=1
meas tran second_rising_fall trig v(ck) val=2.85 td=650p rise=1 targ v(y) val=$&middle td=650p fall=1
meas tran second_rising_rise trig v(ck) val=2.85 td=950p rise=1 targ v(y) val=$&middle td=950p rise=1
meas tran second_falling_fall trig v(ck) val=2.85 td=1100p fall=1 targ v(y) val=$&middle td=1100p fall=1
.endc
.end
