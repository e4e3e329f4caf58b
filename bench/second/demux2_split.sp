gsk_demux2_1 split of D into Y0 and Y1 at 10 GHz, a second deck written apart from bench/demux2_speed.tcl
* D carries a 32-bit pattern from ideal sources, a bit each half period after one bit of
* lead-in, and Y0 and Y1 are each loaded by one gsk_buf_1. The bias cell carries 7 dummy
* tails, the last of 0.5 mA, so that 16 mA of tails hang on VBIAS as in the benches.
* D from the first falling edge on: 10110100100111100001101101100011
* Y1 from the second rising edge on: 1100101100110101
* Y0 from the second rising edge on: 0110011001011001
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

* CK rises through its crossing at 55 ps + k x 100 ps, rising edge k, and falls 50 ps later,
* falling edge k. D moves halfway between two edges, with 10 ps ramps, so that bit j is
* stable from 20 ps before edge j to 20 ps after it, the edges counted rising edge 0,
* falling edge 0, rising edge 1 and on.
VCK ck 0 PULSE({vdd-0.3} {vdd} 50p 10p 10p 40p 100p)
VCKN ckn 0 PULSE({vdd} {vdd-0.3} 50p 10p 10p 40p 100p)
VBIT bit 0 PWL(0 0 75p 0 85p 1 125p 1 135p 0 175p 0 185p 1 275p 1 285p 0 325p 0 335p 1 375p 1 385p 0
+ 475p 0 485p 1 525p 1 535p 0 625p 0 635p 1 825p 1 835p 0 1025p 0 1035p 1 1125p 1 1135p 0 1175p 0 1185p 1
+ 1275p 1 1285p 0 1325p 0 1335p 1 1425p 1 1435p 0 1575p 0 1585p 1)
BD d 0 V={vdd}-0.3+0.3*V(bit)
BDN dn 0 V={vdd}-0.3*V(bit)

XDUT d dn ck ckn y0 y0n y1 y1n vbias vcc vee gsk_demux2_1
XLOAD0 y0 y0n ly0 ly0n vbias vcc vee gsk_buf_1
XLOAD1 y1 y1n ly1 ly1n vbias vcc vee gsk_buf_1
BDD dd 0 V=V(d)-V(dn)
BOUT0 dout0 0 V=V(y0)-V(y0n)
BOUT1 dout1 0 V=V(y1)-V(y1n)

* From rising edge k, Y1 carries D of falling edge k-1 and Y0 D of rising edge k. D is read
* at those edges, and both outputs at rising edge k+1, before they move again. A bit of
* either output with the other sign than D's, or within 100 mV of zero, is a mismatch.
.control
tran 0.5p 1800p
linearize v(dd) v(dout0) v(dout1)
let first = 1
let last = 16
let mismatches = 0
let bits = 0
let k = first
while k le last
  let fall_bit = v(dd)[10 + 200 * k]
  let rise_bit = v(dd)[110 + 200 * k]
  let y1_bit = v(dout1)[310 + 200 * k]
  let y0_bit = v(dout0)[310 + 200 * k]
  let mismatches = mismatches + ((fall_bit * y1_bit le 0) or (abs(y1_bit) lt 0.1))
  let mismatches = mismatches + ((rise_bit * y0_bit le 0) or (abs(y0_bit) lt 0.1))
  let bits = bits + 2
  let k = k + 1
end
let split_mismatch_bits = mismatches
let split_bits = bits
print split_mismatch_bits split_bits
.endc
.end
