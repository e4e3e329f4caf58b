# the flow's global connections, as block/platform/keep_cells.tcl adds them
add_global_connection -net {VCC} -pin_pattern {^VCC$} -power
add_global_connection -net {VEE} -pin_pattern {^VEE$} -ground
