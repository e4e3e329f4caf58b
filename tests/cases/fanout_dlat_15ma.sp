two gsk_dlat_1 with two gsk_buf_1 loads and 10 dummy tails, 15 mA on the bias cell
VCC vcc 0 3.0
VEE vee 0 0
VCC1 vcc1 vcc 0
VEE1 vee1 vee 0
XDUT1 d1 dn1 ck1 ckn1 q1 qn1 vbias vcc1 vee1 gsk_dlat_1
XLOAD1 q1 qn1 lq1 lqn1 vbias vcc vee gsk_buf_1
VCC0 vcc0 vcc 0
VEE0 vee0 vee 0
XDUT0 d0 dn0 ck0 ckn0 q0 qn0 vbias vcc0 vee0 gsk_dlat_1
XLOAD0 q0 qn0 lq0 lqn0 vbias vcc vee gsk_buf_1
XBIAS vcc vee vbias gsk_bias_1
BDUMMY dummy_c 0 V=max(V(vcc)-1.75,0)
XQDUMMY1 dummy_c vbias dummy_e1 vee npn13G2 Nx=1
XRDUMMY1 dummy_e1 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY2 dummy_c vbias dummy_e2 vee npn13G2 Nx=1
XRDUMMY2 dummy_e2 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY3 dummy_c vbias dummy_e3 vee npn13G2 Nx=1
XRDUMMY3 dummy_e3 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY4 dummy_c vbias dummy_e4 vee npn13G2 Nx=1
XRDUMMY4 dummy_e4 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY5 dummy_c vbias dummy_e5 vee npn13G2 Nx=1
XRDUMMY5 dummy_e5 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY6 dummy_c vbias dummy_e6 vee npn13G2 Nx=1
XRDUMMY6 dummy_e6 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY7 dummy_c vbias dummy_e7 vee npn13G2 Nx=1
XRDUMMY7 dummy_e7 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY8 dummy_c vbias dummy_e8 vee npn13G2 Nx=1
XRDUMMY8 dummy_e8 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY9 dummy_c vbias dummy_e9 vee npn13G2 Nx=1
XRDUMMY9 dummy_e9 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY10 dummy_c vbias dummy_e10 vee npn13G2 Nx=1
XRDUMMY10 dummy_e10 vee vee rppd w=3e-6 l=2.85e-6
.control
op
.endc
.end
