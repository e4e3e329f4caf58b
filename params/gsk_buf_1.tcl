topology buf
drive 1

# 1.0 mA tail; 3 um wide so that the contact bars carry the hot tail current
pair {nx 1}
diode {nx 1}
tail {nx 1}
rl {type rppd w 3.0 l 3.20 ohm 300}
re {type rppd w 3.0 l 2.85 ohm 270}
