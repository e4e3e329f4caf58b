# VBIAS is routed as a signal net, wide enough for its drop budget (doc/block.rst)
create_ndr -name vbias_wide -width {Metal2:Metal5 1.0} -spacing {Metal2:Metal5 0.3}
assign_ndr -ndr vbias_wide -net vbias
