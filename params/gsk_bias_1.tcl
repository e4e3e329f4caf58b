topology bias
drive 1

# reference diode, two emitters for about 2 mA
qref {nx 2}

# 6 um wide so that the contact bars carry the hot reference current;
# RREF is folded into two series segments to fit the upper row
rref {type rppd w 6.0 l 10.44 segments 2 ohm 930}
reref {type rppd w 6.0 l 2.85 ohm 135}
