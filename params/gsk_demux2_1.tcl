topology demux2
drive 1

# five latches of one parameter set, two for Y0 and three for Y1
latch gsk_dlat_1
