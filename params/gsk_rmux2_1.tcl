topology rmux2
drive 1

# five latches of one parameter set and the mux that CK selects
latch gsk_dlat_1
mux gsk_mux2_1
