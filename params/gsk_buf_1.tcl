topology buf
drive 1

# 1.0 mA tail
pair {nx 1}
diode {nx 1}
tail {nx 1}

# The loads and RE are 3.02 um wide, so that each head holds nine contacts for the hot tail.
rl {type rppd w 3.02 l 3.225 ohm 300}
re {type rppd w 3.02 l 2.87 ohm 270}
