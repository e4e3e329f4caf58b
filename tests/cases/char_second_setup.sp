gsk_dlat_1 setup of a rising D at 5 ps slews on both pairs, written apart from the characteriser
* CK falls through its middle at 300 ps and D rises through its middle gap before that.
* Each trial runs 150 ps past the edge and prints Q - Q_N, which is positive where the
* latch kept the new level. Ramps are 8.33 ps over the 0.3 V swing, 2 fF on each output,
* and the bias cell carries 14 dummy tails and one of 0.5 mA besides the latch's 1.5 mA.
.param vdd=3.0
.param gap=0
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
VD d 0 PWL(0 2.7 {295.8333e-12-gap} 2.7 {304.1667e-12-gap} 3.0)
VDN dn 0 PWL(0 3.0 {295.8333e-12-gap} 3.0 {304.1667e-12-gap} 2.7)
VCK ck 0 PWL(0 3.0 295.8333p 3.0 304.1667p 2.7)
VCKN ckn 0 PWL(0 2.7 295.8333p 2.7 304.1667p 3.0)
XDUT d dn ck ckn q qn vbias vcc vee gsk_dlat_1
CQ q 0 2f
CQN qn 0 2f
.control
foreach value -5e-12 -4.5e-12 -4e-12 -3.5e-12 -3e-12 -2.5e-12 -2e-12 -1.5e-12 -1e-12 -0.5e-12 0 0.5e-12 1e-12
  alterparam gap = $value
  reset
  tran 0.2p 450p
  let difference = v(q) - v(qn)
  meas tran held find difference at=450p
  echo second_trial $value $&held
  destroy all
end
.endc
.end
