* a cross-coupled pair whose outputs Q and Q_N hold a bit, on a tail with its emitter resistor
.subckt held Q Q_N VBIAS VCC VEE
X0 VCC Q VEE rppd l=3u w=3u b=0
X1 VCC Q_N VEE rppd l=3u w=3u b=0
XQQa Q_N Q tail VEE npn13g2 nx=1
XQQb Q Q_N tail VEE npn13g2 nx=1
XQQt tail VBIAS emitter VEE npn13g2 nx=1
XRE emitter VEE VEE rppd l=2.85u w=3u b=0
.ends
