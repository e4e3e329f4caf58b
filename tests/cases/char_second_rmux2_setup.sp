gsk_rmux2_1 setup of a rising A0 at 5 ps slews on both pairs, written apart from the characteriser
* CK passes its middle rising at 100 ps, falling at 250 ps, rising at 400 ps, falling at 550 ps
* and rising at 700 ps. The cell takes A0 = 0 at 100 ps, and A0 rises through its middle gap
* before 400 ps, while A1 stays low. Y shows A0 taken at 400 ps once CK rises at 700 ps, and
* each trial prints Y - Y_N at 850 ps, which is positive where the cell kept the new level.
* Ramps are 8.33 ps over the 0.3 V swing, 2 fF on each output, and the bias cell carries 7
* dummy tails besides the cell's 9 mA.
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
VCK ck 0 PWL(0 2.7 95.8333p 2.7 104.1667p 3 245.8333p 3 254.1667p 2.7 395.8333p 2.7 404.1667p 3 545.8333p 3 554.1667p 2.7 695.8333p 2.7 704.1667p 3)
VCKN ckn 0 PWL(0 3 95.8333p 3 104.1667p 2.7 245.8333p 2.7 254.1667p 3 395.8333p 3 404.1667p 2.7 545.8333p 2.7 554.1667p 3 695.8333p 3 704.1667p 2.7)
VA0 a0 0 PWL(0 2.7 {395.8333e-12-gap} 2.7 {404.1667e-12-gap} 3.0)
VA0N a0n 0 PWL(0 3.0 {395.8333e-12-gap} 3.0 {404.1667e-12-gap} 2.7)
VA1 a1 0 2.7
VA1N a1n 0 3.0
XDUT a0 a0n a1 a1n ck ckn y yn vbias vcc vee gsk_rmux2_1
CY y 0 2f
CYN yn 0 2f
.control
foreach value 1.5e-12 2e-12 2.5e-12 3e-12 3.5e-12 4e-12 4.5e-12 5e-12 5.5e-12 6e-12 6.5e-12 7e-12 7.5e-12
  alterparam gap = $value
  reset
  tran 0.2p 850p
  let difference = v(y) - v(yn)
  meas tran held find difference at=850p
  echo second_trial $value $&held
  destroy all
end
.endc
.end
