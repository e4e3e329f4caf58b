gsk_rmux2_1 serialised order at 10 GHz, a second deck written apart from bench/rmux2_speed.tcl
* A1 and A0 carry two different 16-bit patterns from ideal sources, after two bits of lead-in,
* and Y is loaded by one gsk_buf_1. The bias cell carries 6 dummy tails, so that 16 mA of
* tails hang on VBIAS as in the benches.
* A1 from period 2 on: 1011001011100010
* A0 from period 2 on: 0110100011011100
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

* CK rises through its crossing at 55 ps + k x 100 ps, edge k, and falls 50 ps later. Each
* data bit k moves in the middle of the high phase before edge k, with 10 ps ramps.
VCK ck 0 PULSE({vdd-0.3} {vdd} 50p 10p 10p 40p 100p)
VCKN ckn 0 PULSE({vdd} {vdd-0.3} 50p 10p 10p 40p 100p)
VBIT1 bit1 0 PWL(0 0 80p 0 90p 1 280p 1 290p 0 380p 0 390p 1 580p 1 590p 0 780p 0 790p 1 880p 1 890p 0
+ 980p 0 990p 1 1280p 1 1290p 0 1580p 0 1590p 1 1680p 1 1690p 0)
VBIT0 bit0 0 PWL(0 1 80p 1 90p 0 280p 0 290p 1 480p 1 490p 0 580p 0 590p 1 680p 1 690p 0 980p 0 990p 1
+ 1180p 1 1190p 0 1280p 0 1290p 1 1580p 1 1590p 0)
BA1 a1 0 V={vdd}-0.3+0.3*V(bit1)
BA1N a1n 0 V={vdd}-0.3*V(bit1)
BA0 a0 0 V={vdd}-0.3+0.3*V(bit0)
BA0N a0n 0 V={vdd}-0.3*V(bit0)

XDUT a0 a0n a1 a1n ck ckn y yn vbias vcc vee gsk_rmux2_1
XLOAD y yn ly lyn vbias vcc vee gsk_buf_1
BA1D a1d 0 V=V(a1)-V(a1n)
BA0D a0d 0 V=V(a0)-V(a0n)
BOUT dout 0 V=V(y)-V(yn)

* While CK is low after edge k, Y carries A1 of edge k; while CK is high after edge k+1, it
* carries A0 of edge k. Each input is read at its edge, and Y at the clock crossing that ends
* its bit, before Y moves again. A bit of Y with the other sign, or within 100 mV of zero,
* is a mismatch.
.control
tran 0.5p 1950p
linearize v(a1d) v(a0d) v(dout)
let first = 2
let last = 17
let mismatches = 0
let bits = 0
let k = first
while k le last
  let edge = 110 + 200 * k
  let a1_bit = v(a1d)[edge]
  let a0_bit = v(a0d)[edge]
  let y_first = v(dout)[edge + 200]
  let y_second = v(dout)[edge + 300]
  let mismatches = mismatches + ((a1_bit * y_first le 0) or (abs(y_first) lt 0.1))
  let mismatches = mismatches + ((a0_bit * y_second le 0) or (abs(y_second) lt 0.1))
  let bits = bits + 2
  let k = k + 1
end
let order_mismatch_bits = mismatches
let order_bits = bits
print order_mismatch_bits order_bits
.endc
.end
