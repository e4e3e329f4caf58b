topology buf
drive 2

# twice gsk_buf_1: 2.0 mA tail, emitter counts and resistor widths doubled, RL 150 ohm and RE 135 ohm
pair {nx 2}
diode {nx 2}
tail {nx 2}
rl {type rppd w 6.0 l 3.20}
re {type rppd w 6.0 l 2.85}
