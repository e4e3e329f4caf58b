# VBIAS is routed as a signal net, wide and with rows of cuts for its drop budget (Routed
# block, VBIAS drop), on whatever net the bias cells' VBIAS pins are on
set biases 0
set nets {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] ne "gsk_bias_1"} continue
    incr biases
    set net [[$inst findITerm VBIAS] getNet]
    if {$net eq "NULL"} {
        error "vbias_rule: VBIAS of [$inst getName] is on no net"
    }
    lappend nets [$net getName]
}
if {!$biases} {
    error "vbias_rule: the block places no gsk_bias_1"
}
set nets [lsort -unique $nets]
if {[llength $nets] != 1} {
    error "vbias_rule: the VBIAS pins of the gsk_bias_1 instances are on [llength $nets] nets\
        ([join $nets {, }]), expected one"
}

create_ndr -name vbias_wide -width {Metal2:Metal5 1.0} -spacing {Metal2:Metal5 0.3} \
    -via {Via2_VBIAS Via3_VBIAS Via4_VBIAS}
assign_ndr -ndr vbias_wide -net [lindex $nets 0]
puts "vbias_rule: vbias_wide on net [lindex $nets 0]"
