* gsk_buf_1's resistors with both loads extracted onto Y
.subckt gsk_buf_1 A A_N Y Y_N VBIAS VCC VEE
X0 emitter VEE VEE rppd l=2.85u w=3u b=0
X1 VCC Y VEE rppd l=3.2u w=3u b=0
X2 VCC Y VEE rppd l=3.2u w=3u b=0
.ends gsk_buf_1
