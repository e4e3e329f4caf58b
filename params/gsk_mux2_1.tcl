topology cml2
function mux
drive 1

# Y is A1 while S is high and A0 while S is low. The sizes are the latch's, whose outputs
# carry the collectors of two pairs as these do.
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
