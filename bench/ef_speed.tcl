source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] buf_speed.tcl]

# The ramps drive a gsk_buf_1, whose outputs da and dan drive the cell, and the fixture
# gives the cell's level-2 outputs their stated load.
set speed::pins {da dan y yn vcc vee}
set speed::held {"XDRIVE a an da dan vbias vcc vee gsk_buf_1"}
set speed::load ""

bench::main [info script] speed::behind_driver
