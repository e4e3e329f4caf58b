topology bias
drive 1
qref {nx 2}
rref {type rppd w 6.0 l 10.44 segments 2 ohm 930}
reref {type rppd w 6.0 l 2.85}
