gsk_ef_1 rise and fall delays at 5 ps slew and 10 fF, written apart from the characteriser
* Ideal ramps of 8.33 ps over the level-1 swing and 10 fF on each output, which also drives
* the lower pair of a two-level cell as its stated load. That pair's 1.5 mA tail, 14 dummy
* tails of 1 mA and one of 0.5 mA hang 16 mA on the bias cell. The output threshold is the
* middle of Y's settled swing.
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
XR9 e9 vee vee rppd w=3e-6 l=2.85e-6
XQ10 dc vbias e10 vee npn13G2 Nx=1
XR10 e10 vee vee rppd w=3e-6 l=2.85e-6
XQ11 dc vbias e11 vee npn13G2 Nx=1
XR11 e11 vee vee rppd w=3e-6 l=2.85e-6
XQ12 dc vbias e12 vee npn13G2 Nx=1
XR12 e12 vee vee rppd w=3e-6 l=2.85e-6
XQ13 dc vbias e13 vee npn13G2 Nx=1
XR13 e13 vee vee rppd w=3e-6 l=2.85e-6
XQ14 dc vbias e14 vee npn13G2 Nx=1
XR14 e14 vee vee rppd w=3e-6 l=2.85e-6
XQ15 dc vbias e15 vee npn13G2 Nx=1
XR15 e15 vee vee rppd w=1.5e-6 l=2.85e-6
XLOAD1 c1 y t vee npn13G2 Nx=1
XLOAD2 c2 yn t vee npn13G2 Nx=1
XUPPER1 vcc vcc c1 vee npn13G2 Nx=1
XUPPER2 vcc vcc c2 vee npn13G2 Nx=1
XTAIL t vbias te vee npn13G2 Nx=1
XRTAIL te vee vee rppd w=4.5e-6 l=2.85e-6
VIN a 0 PWL(0 2.7 50p 2.7 58.333p 3.0 250p 3.0 258.333p 2.7)
VINN an 0 PWL(0 3.0 50p 3.0 58.333p 2.7 250p 2.7 258.333p 3.0)
XDUT a an y yn vcc vee gsk_ef_1
CY y 0 10f
CYN yn 0 10f
.control
tran 0.05p 450p
meas tran low find v(y) at=40p
meas tran high find v(y) at=240p
let middle = (low + high) / 2
meas tran second_rise_delay trig v(a) val=2.85 rise=1 targ v(y) val=$&middle rise=1
meas tran second_fall_delay trig v(a) val=2.85 fall=1 targ v(y) val=$&middle fall=1
.endc
.end
