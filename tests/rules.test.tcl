source gen/rules.tcl

test rules_kit_table_loads {
    rules::load
    expect_equal 0.19 [rules::get V1_a] V1_a
    expect_equal 0.29 [rules::get Vn_b1] Vn_b1
}

test rules_missing_table_fails {
    expect_error "*missing or unreadable*" {rules::load [case_path no_such_table.json]}
}

test rules_truncated_table_fails {
    expect_error "*not valid JSON*" {rules::load [case_path rules_truncated.json]}
}

test rules_table_without_section_fails {
    expect_error "*no drc_rules section*" {rules::load [case_path rules_no_section.json]}
}

test rules_empty_section_fails {
    expect_error "*empty or garbled*" {rules::load [case_path rules_empty.json]}
}

test rules_text_value_is_refused_on_use {
    rules::load [case_path rules_with_text.json]
    expect_equal 0.16 [rules::get M1_a] M1_a
    expect_error "*LBE_h has no numeric value*" {rules::get LBE_h}
    rules::load
}

test rules_unknown_rule_fails {
    rules::load
    expect_error "*M9_z is not in the rule table*" {rules::get M9_z}
}

test rules_kit_lengths_convert {
    rules::load_kit
    expect_near 0.5 [rules::kit rppd_minW] 1e-9 rppd_minW
    expect_near 0.7 [rules::to_um 0.7u x] 1e-9 0.7u
    expect_near 1000 [rules::to_um 1m x] 1e-6 1m
    expect_error "*not a length*" {rules::to_um 0.5q x}
}
