source gen/rules.tcl
source gen/params.tcl
source gen/template.tcl
source gen/devices.tcl
source cells/bias.tcl
rules::load
rules::load_kit

proc check_case {name} {
    set set [params::read [case_path $name] gsk_bias_1]
    params::check gsk_bias_1 $set $topology::bias::spec
    topology::bias::check gsk_bias_1 $set
}

test params_shipped_set_passes {
    check_case ../../params/gsk_bias_1.tcl
}

test params_at_limits_pass {
    check_case params_at_limits.tcl
}

test params_missing_length_fails {
    expect_error "params: gsk_bias_1: key reref l is missing" {check_case params_missing_length.tcl}
}

test params_missing_device_fails {
    expect_error "params: gsk_bias_1: key reref is missing" {check_case params_missing_device.tcl}
}

test params_missing_topology_fails {
    expect_error "params: gsk_bias_1: key topology is missing" {check_case params_no_topology.tcl}
}

test params_unknown_resistor_type_fails {
    expect_error "*gsk_bias_1: rref type is 'rpoly'*" {check_case params_unknown_type.tcl}
}

test params_nx_above_kit_fails {
    expect_error "*gsk_bias_1: qref nx is 11, outside 1 to 10" {check_case params_nx_above.tcl}
}

test params_nx_below_kit_fails {
    expect_error "*gsk_bias_1: qref nx is 0, outside 1 to 10" {check_case params_nx_below.tcl}
}

test params_resistor_just_too_narrow_fails {
    expect_error "*gsk_bias_1: reref w is 0.495 um, below the kit's rppd minimum of 0.5 um" \
        {check_case params_narrow_resistor.tcl}
}

test params_rhigh_just_too_short_fails {
    expect_error "*gsk_bias_1: reref l is 0.95 um, below the kit's rhigh minimum of 0.96 um" \
        {check_case params_short_resistor.tcl}
}

test params_garbled_set_fails {
    expect_error "*gsk_bias_1: parameter set * is not a list of keys and values" \
        {params::read [case_path params_garbled.tcl] gsk_bias_1}
}

test params_missing_file_fails {
    expect_error "*parameter set * is missing or unreadable" {params::read [case_path no_such_set.tcl]}
}

test params_bias_refuses_three_segments {
    expect_error "*rref segments is 3*" {check_case params_three_segments.tcl}
}

test params_missing_target_fails {
    expect_error "params: gsk_bias_1: key reref ohm is missing" {check_case params_missing_target.tcl}
}

test params_zero_target_fails {
    expect_error "params: gsk_bias_1: reref ohm is 0, not above zero" {check_case params_zero_target.tcl}
}

test params_text_target_fails {
    expect_error "params: gsk_bias_1: reref ohm is '135R', not a number" {check_case params_text_target.tcl}
}
