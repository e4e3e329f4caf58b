topology ef
drive 1

# Each follower runs at about 0.4 mA at 3.0 V and 27 C through a pull-down of two rppd
# segments that fill the upper row. The hot point raises it to about 0.54 mA, which the four
# contacts of a 1.5 um head carry.
follower {nx 1}
rf {type rppd w 1.5 l 13.85 segments 2 ohm 4880}
