* gsk_term_1 with 10 fF on A and 20 fF on A_N beside their 50 ohm to VCC
.subckt gsk_term_1 A A_N VCC VEE VBIAS
R1 VCC A 50
R2 VCC A_N 50
C1 A VEE 10f
C2 A_N VEE 20f
C3 VBIAS VEE 1f
.ends gsk_term_1
