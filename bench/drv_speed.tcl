source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] buf_speed.tcl]
source [file join [file dirname [info script]] drv.tcl]

# The ramps drive the library cell at level 1, whose outputs da and dan drive the line
# driver, and the fixture gives the driver's outputs their line and gsk_term_1.
set speed::pins {da dan y yn vbias vcc vee}
set speed::held [list "XDRIVE a an da dan vbias vcc vee $drv::driver"]
set speed::loads [list gsk_bias_1 $drv::driver $fanout::termination_cell]
set speed::load ""

bench::main [info script] speed::behind_driver
