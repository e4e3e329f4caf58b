# no tap cells: every cell ties its own substrate through its ptap1 strips, and gsk_fill_1
# closes the strips at both ends of every row
cut_rows -endcap_master gsk_fill_1
place_endcaps -left_edge gsk_fill_1 -right_edge gsk_fill_1
