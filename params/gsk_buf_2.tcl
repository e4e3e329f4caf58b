topology buf
drive 2

# twice gsk_buf_1: 2.0 mA tail, with emitter counts and resistor widths doubled
pair {nx 2}
diode {nx 2}
tail {nx 2}
rl {type rppd w 6.0 l 3.20 ohm 150}
re {type rppd w 6.0 l 2.85 ohm 135}
