source gen/corners_ext.tcl

proc ext_run {temperature {vce ""}} {
    set values [dict create swing_mv 300]
    if {$vce ne ""} {
        dict set values vce_max_v $vce
    }
    return [dict create bench buf corner ff temp $temperature vdd 3.15 values $values]
}

test corners_ext_temperature_range {
    expect_equal "" [corners_ext::outside [ext_run 125]] "at the hot end"
    expect_equal "125.1 C" [corners_ext::outside [ext_run 125.1]] "just past the hot end"
    expect_equal "" [corners_ext::outside [ext_run -40]] "at the cold end"
    expect_equal "-40.1 C" [corners_ext::outside [ext_run -40.1]] "just past the cold end"
}

test corners_ext_vce_range {
    expect_equal "" [corners_ext::outside [ext_run 27 2.0]] "at the model's largest VCE"
    expect_equal "VCE 2.001 V" [corners_ext::outside [ext_run 27 2.001]] "just past it"
    expect_equal "150 C, VCE 2.100 V" [corners_ext::outside [ext_run 150 2.1]] "both"
}

test corners_ext_reads_ranges {
    set runs [corners_ext::parse "buf_speed tt temp=150.0 vdd=3.15: delay_ps=3.9094..4.0724, toggle_ghz=43.1..43.419"]
    expect_equal 4.0724 [dict get [lindex $runs 0] values delay_ps] "greatest delay"
    expect_equal 43.1 [dict get [lindex $runs 0] values toggle_ghz] "least toggle rate"
}

test corners_ext_garbled_figure_fails {
    expect_error "*can't be read*" {corners_ext::parse "buf tt temp=150.0 vdd=3.15: swing_mv=abc"}
    expect_error "*can't be read*" {corners_ext::parse "buf tt temp=150.0 vdd=3.15: swing_mv"}
}
