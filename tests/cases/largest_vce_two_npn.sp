largest VCE of two npn13G2 under a supply that peaks at 2.0 V and falls to 1.2 V
* Q1 is held off with its emitter at 0.5 V, so its VCE peaks at 2.0 - 0.5 = 1.5 V and ends at 0.7 V.
* Q2 conducts about 0.1 mA through R3 into R2, so its VCE peaks near 2.0 - 0.1 - 0.39 = 1.51 V.
VCC vcc 0 PWL(0 0 100p 2.0 1n 2.0 1.1n 1.2)
VE1 e1 0 0.5
R1 vcc c1 10k
XQ1 c1 0 e1 0 npn13G2 Nx=1
VB2 b2 0 PWL(0 0 100p 1.2)
R2 vcc c2 1k
R3 e2 0 4k
XQ2 c2 b2 e2 0 npn13G2 Nx=1
