gsk_demux2_1 setup of a rising D against the falling edge of CK at 5 ps slews on both pairs, written apart from the characteriser
* CK is high from the start, falls through its middle at 200 ps and rises through it at 350 ps.
* D is low from the start and rises through its middle gap before the falling edge. Y1 shows D
* taken at 200 ps once CK rises, and each trial prints Y1 - Y1_N at 500 ps, which is positive
* where the cell kept the new level. The operating point has CK high, so that the tails'
* self-heating, whose time constant is some 5 ns, is that of a clock held high, as in the
* characteriser's trials. Ramps are 8.33 ps over the 0.3 V swing, 2 fF on each output, and the
* bias cell carries 8 dummy tails and one of 0.5 mA besides the cell's 7.5 mA.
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
XR9 e9 vee vee rppd w=1.5e-6 l=2.85e-6
VCK ck 0 PWL(0 3 195.8333p 3 204.1667p 2.7 345.8333p 2.7 354.1667p 3)
VCKN ckn 0 PWL(0 2.7 195.8333p 2.7 204.1667p 3 345.8333p 3 354.1667p 2.7)
VD d 0 PWL(0 2.7 {195.8333e-12-gap} 2.7 {204.1667e-12-gap} 3.0)
VDN dn 0 PWL(0 3.0 {195.8333e-12-gap} 3.0 {204.1667e-12-gap} 2.7)
XDUT d dn ck ckn y0 y0n y1 y1n vbias vcc vee gsk_demux2_1
CY0 y0 0 2f
CY0N y0n 0 2f
CY1 y1 0 2f
CY1N y1n 0 2f
.control
foreach value -2.5e-12 -2e-12 -1.5e-12 -1e-12 -0.5e-12 0 0.5e-12 1e-12 1.5e-12 2e-12 2.5e-12 3e-12 3.5e-12
  alterparam gap = $value
  reset
  tran 0.2p 500p
  let difference = v(y1) - v(y1n)
  meas tran held find difference at=500p
  echo second_trial $value $&held
  destroy all
end
.endc
.end
