* gsk_fill_1 with 3.119 Gohm from VCC to VEE, 1.01 nA at 3.15 V
.subckt gsk_fill_1 VCC VEE VBIAS
R1 VCC VEE 3.1188e9
Cw0 VBIAS VEE 1.8484e-16
.ends gsk_fill_1
