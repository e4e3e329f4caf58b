topology buf
drive 1

# gsk_buf_1 with a tail of two emitters
pair {nx 1}
diode {nx 1}
tail {nx 2}
rl {type rppd w 3.02 l 3.225 ohm 300}
re {type rppd w 3.02 l 2.87 ohm 270}
