# the clock drivers first, so that the bias cell's centre takes them where they end
set folder [file dirname [file normalize [info script]]]
source [file join $folder clock_drivers.tcl]
source [file join $folder bias_centre.tcl]
