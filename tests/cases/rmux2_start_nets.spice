* the inner nets of the retimed mux's start state, for the toggle deck's start line
.subckt gsk_rmux2_1 A0 A0_N A1 A1_N CK CK_N Y Y_N VBIAS VCC VEE
R1 a1m a1m_n 1k
R2 a1s a1s_n 1k
R3 a0m a0m_n 1k
R4 a0s a0s_n 1k
R5 a0l a0l_n 1k
.ends
