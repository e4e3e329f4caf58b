* gsk_term_1 with A 1 % below term_r's 57.5 ohm and A_N 1 % above its 42.5 ohm
.subckt gsk_term_1 A A_N VCC VEE VBIAS
R1 VCC A 56.925
R2 VCC A_N 42.925
Cw0 VBIAS VEE 1e-16
.ends gsk_term_1
