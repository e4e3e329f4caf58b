* gsk_buf_1's resistors as Magic extracts them, with RL to Y drawn 3.23 um long
.subckt gsk_buf_1 A A_N Y Y_N VBIAS VCC VEE
X0 emitter VEE VEE rppd l=2.85u w=3u b=0
X1 VCC Y VEE rppd l=3.23u w=3u b=0
X2 VCC Y_N VEE rppd l=3.2u w=3u b=0
.ends gsk_buf_1
