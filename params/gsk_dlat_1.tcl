topology dlat
drive 1

# 1.0 mA tail as in gsk_buf_1; each follower runs at about 0.4 mA through its rhigh pull-down
upper {nx 1}
lower {nx 1}
tail {nx 1}
follower {nx 1}
rl {type rppd w 3.0 l 3.20}
re {type rppd w 3.0 l 2.85}
rf {type rhigh w 1.5 l 5.5}
