# The buffers are Liberty buffers, so the flow's buffer removal and repairs would take them
# out or swap them: every instance is kept as the netlist places it and no cell is added.
# The supply pins are joined first, because global connections skip untouchable instances.
add_global_connection -net {VCC} -pin_pattern {^VCC$} -power
add_global_connection -net {VEE} -pin_pattern {^VEE$} -ground
global_connect
set_dont_touch [get_cells *]
set_dont_use [get_lib_cells *]
