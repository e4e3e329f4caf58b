gsk_ef_1 swing at the toggle rate of bench/ef_speed.tcl, a second deck written apart from it
* The rate comes as the parameter toggle_ghz. A gsk_buf_1 drives the cell, whose outputs load
* the lower pair of a two-level cell, with 16 mA of tails on VBIAS as in the bench.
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
XRD7 de7 vee vee rppd w=3e-6 l=2.85e-6
XQD8 dc vbias de8 vee npn13G2 Nx=1
XRD8 de8 vee vee rppd w=3e-6 l=2.85e-6
XQD9 dc vbias de9 vee npn13G2 Nx=1
XRD9 de9 vee vee rppd w=3e-6 l=2.85e-6
XQD10 dc vbias de10 vee npn13G2 Nx=1
XRD10 de10 vee vee rppd w=3e-6 l=2.85e-6
XQD11 dc vbias de11 vee npn13G2 Nx=1
XRD11 de11 vee vee rppd w=3e-6 l=2.85e-6
XQD12 dc vbias de12 vee npn13G2 Nx=1
XRD12 de12 vee vee rppd w=3e-6 l=2.85e-6
XQD13 dc vbias de13 vee npn13G2 Nx=1
XRD13 de13 vee vee rppd w=3e-6 l=2.85e-6
XQD14 dc vbias de14 vee npn13G2 Nx=1
XRD14 de14 vee vee rppd w=1.5e-6 l=2.85e-6
* the load: a lower pair of gsk_dlat_1's sizes on a 1.5 mA tail, its collectors one VBE
* below VCC through diode-connected npn13G2 in place of the upper pairs
XQL1 lc1 y lt vee npn13G2 Nx=1
XQL2 lc2 yn lt vee npn13G2 Nx=1
XQU1 vcc vcc lc1 vee npn13G2 Nx=1
XQU2 vcc vcc lc2 vee npn13G2 Nx=1
XQLT lt vbias le vee npn13G2 Nx=1
XRLE le vee vee rppd w=4.5e-6 l=2.85e-6
* The driver's input holds low until 400 ps and high until 800 ps, where Y's levels are
* read, and from 800 ps toggles with ramps of a fifth of its period, falling first. The swing
* of Y over the last two of twelve cycles is taken as a fraction of those levels.
.param period={1e-9/toggle_ghz}
VP p 0 PWL(0 {vdd-0.3} 400p {vdd-0.3} 410p {vdd})
VT t 0 PULSE(0 -0.3 800p {0.2*period} {0.2*period} {0.3*period} {period})
BPT pt 0 V=V(p)+V(t)
BNT nt 0 V=2*{vdd}-0.3-V(pt)
XDRIVE pt nt a an vbias vcc vee gsk_buf_1
XDUT a an y yn vcc vee gsk_ef_1
.tran {period/200} {0.8e-9+12*period}
.meas tran level_low find v(y) at=390p
.meas tran level_high find v(y) at=790p
.meas tran top max v(y) from={0.8e-9+10*period} to={0.8e-9+12*period}
.meas tran bottom min v(y) from={0.8e-9+10*period} to={0.8e-9+12*period}
.meas tran swing_fraction param='(top-bottom)/(level_high-level_low)'
.end
