# no tap cells: every cell ties its own substrate through its ptap1 strips
cut_rows
