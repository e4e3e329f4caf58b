topology cml2
function latch
drive 1

# A 1.5 mA tail on RL of 220 ohm gives a 330 mV swing. Each follower runs at about 0.4 mA
# through its pull-down at 27 C.
tail_ma 1.5
upper {nx 1}
lower {nx 1}
tail {nx 1}
follower {nx 1}
rl {type rppd w 4.5 l 3.54 ohm 220}
re {type rppd w 4.5 l 2.85 ohm 180}

# Each follower's rhigh pull-down carries 0.76 mA at the hot point, because rhigh's
# temperature coefficient lowers it by a fifth at 125 C. It is 2.8 um wide to stay within
# the rhigh density budget there and folds into two segments to fit the lower row.
rf {type rhigh w 2.8 l 5.085 segments 2 ohm 5200}
