* gsk_fill_1 with 1 Gohm from VBIAS to VEE and 10 Gohm from VCC to VEE
.subckt gsk_fill_1 VCC VEE VBIAS
R1 VBIAS VEE 1e9
R2 VCC VEE 1e10
.ends gsk_fill_1
