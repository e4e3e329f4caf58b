source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] buf_speed.tcl]

# The ramps drive a gsk_buf_1, whose outputs da and dan drive the cell, and the fixture
# gives the cell's level-2 outputs their stated load.
set speed::pins {da dan y yn vcc vee}
set speed::held {"XDRIVE a an da dan vbias vcc vee gsk_buf_1"}
set speed::load ""

proc ef_speed {cell} {
    set folder [bench::env DIR]
    foreach delay [speed::delays $cell $folder da dan] {
        if {$delay <= 0 || $delay > 100} {
            error "bench: the output crosses [format %.2f $delay] ps after the input, so the cell missed an edge"
        }
        bench::figure delay_ps $delay
    }
    set dc [speed::dc_swing $cell $folder]
    puts [format "* DC swing %.1f mV" [expr {$dc * 1000.0}]]
    bench::figure toggle_ghz [speed::bisect [list speed::passes $cell $folder $dc] \
        $speed::low_ghz $speed::high_ghz $speed::steps]
}

bench::main [info script] ef_speed
