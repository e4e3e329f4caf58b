* gsk_term_1 with A 1 % above term_r's 57.5 ohm and A_N 1 % below its 42.5 ohm
.subckt gsk_term_1 A A_N VCC VEE VBIAS
R1 VCC A 58.075
R2 VCC A_N 42.075
Cw0 VBIAS VEE 1e-16
.ends gsk_term_1
