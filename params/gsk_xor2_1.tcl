topology cml2
function xor
drive 1

# Y is A exclusive-or B, with B on the lower pair. The sizes are the latch's, whose outputs
# carry the collectors of two pairs as these do.
tail_ma 1.5
upper {nx 1}
lower {nx 1}
tail {nx 1}
follower {nx 1}
rl {type rppd w 4.5 l 3.54 ohm 220}
re {type rppd w 4.5 l 2.85 ohm 180}
rf {type rhigh w 1.5 l 5.32 ohm 5200}
