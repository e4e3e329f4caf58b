# The library has no buffer that the resizer may insert, so its repair stands down here;
# every net is a point-to-point CML connection sized by the cells themselves.
proc repair_design_helper {} {
    puts "goskein: no repair_design, the library has no buffer to insert"
}

# The clock runs from its port to the registers, and CTS would look for clock buffers that
# the library lacks.
proc clock_tree_synthesis {args} {
    puts "goskein: no clock tree, the clock drives its cells from its port"
}
