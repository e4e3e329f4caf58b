topology drv
drive 1

# 12 mA tail from six units of gsk_buf_2's 2 mA tail, each the bias cell's reference device
# and resistor, so that the mirror ratio is 1. The pair and the diode take the PCell's
# largest emitter count. The loads are the 50 ohm back-termination, 34 um wide so that the
# contact bar of each head carries the whole hot tail.
pair {nx 10}
diode {nx 10}
tail {nx 2}
tails 6
unit_ma 2.0
line_ohm 50
rl {type rppd w 34.0 l 6.27 ohm 50}
re {type rppd w 6.0 l 2.85 ohm 135}
