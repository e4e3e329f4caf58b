gsk_mux2_1 with a gsk_buf_1 load, 13 dummy tails and one of 0.5 mA, 16 mA on the bias cell
VCC vcc 0 3.0
VEE vee 0 0
VCCDUT vccdut vcc 0
VEEDUT veedut vee 0
XDUT a0 a0_n a1 a1_n s s_n y yn vbias vccdut veedut gsk_mux2_1
XLOAD y yn ly lyn vbias vcc vee gsk_buf_1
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
XQDUMMY11 dummy_c vbias dummy_e11 vee npn13G2 Nx=1
XRDUMMY11 dummy_e11 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY12 dummy_c vbias dummy_e12 vee npn13G2 Nx=1
XRDUMMY12 dummy_e12 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY13 dummy_c vbias dummy_e13 vee npn13G2 Nx=1
XRDUMMY13 dummy_e13 vee vee rppd w=3e-6 l=2.85e-6
XQDUMMY14 dummy_c vbias dummy_e14 vee npn13G2 Nx=1
XRDUMMY14 dummy_e14 vee vee rppd w=1.5e-6 l=2.85e-6
.control
op
.endc
.end
