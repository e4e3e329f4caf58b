topology bias
drive 1
qref {nx 2}
rref {type rppd w 6.0 l 10.44 segments 2 ohm 100}
reref {type rhigh w 1.0 l 0.95 ohm 100}
