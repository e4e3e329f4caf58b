* gsk_buf_1's devices as Magic extracts them, with RL to Y drawn 3.25 um long instead of 3.225 um
.subckt gsk_buf_1 A A_N Y Y_N VBIAS VCC VEE
X0 emitter VEE VEE rppd l=2.87u w=3.02u b=0
X1 VCC Y VEE rppd l=3.25u w=3.02u b=0
X2 VCC Y_N VEE rppd l=3.225u w=3.02u b=0
XQQq1 Y_N A pair VEE npn13g2 nx=1
XQQq2 Y A_N pair VEE npn13g2 nx=1
XQQqd pair pair tail VEE npn13g2 nx=1
XQQqt tail VBIAS emitter VEE npn13g2 nx=1
.ends gsk_buf_1
