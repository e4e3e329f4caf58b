topology cml2
function latch
drive 1

# A 1.5 mA tail on RL of 220 ohm gives a 330 mV swing. The toggle rate at ss and 125 C is
# set by the 240 mV floor, which a 300 mV latch, 250 mV at that corner, reaches below 20 GHz.
# Each follower runs at about 0.4 mA through its rhigh pull-down.
tail_ma 1.5
upper {nx 1}
lower {nx 1}
tail {nx 1}
follower {nx 1}
rl {type rppd w 4.5 l 3.54 ohm 220}
re {type rppd w 4.5 l 2.85 ohm 180}
rf {type rhigh w 1.5 l 5.32 ohm 5200}
