# a refused parameter set must leave no file of that cell

proc build_refused {name pattern} {
    global root
    set out [file join $root build tests build_$name]
    file delete -force $out
    set code [catch {exec tclsh [file join $root gen build.tcl] --out $out --set [case_path $name] gsk_bias_1 2>@1} output]
    if {!$code} {
        error "build accepted $name"
    }
    if {![string match $pattern $output]} {
        error "build said '$output', expected '$pattern'"
    }
    set left [glob -nocomplain -types f [file join $out * *]]
    if {[llength $left]} {
        error "build left [join $left {, }]"
    }
}

test build_missing_key_writes_nothing {
    build_refused params_missing_length.tcl "*gsk_bias_1: key reref l is missing*"
}

test build_unknown_type_writes_nothing {
    build_refused params_unknown_type.tcl "*gsk_bias_1: rref type is 'rpoly'*"
}

test build_nx_outside_kit_writes_nothing {
    build_refused params_nx_above.tcl "*gsk_bias_1: qref nx is 11*"
}

test build_small_resistor_writes_nothing {
    build_refused params_narrow_resistor.tcl "*gsk_bias_1: reref w is 0.495 um*"
}
