# Icarus elaborates a netlist of library cells with the shipped models of verilog/, or with the
# models given, and fails on an error, a missing module or any warning but the one that says it
# ignores the flip-flops' timing checks.
proc models_elaborate {name netlist top {models {}}} {
    global root
    if {![llength $models]} {
        set models [lsort [glob -nocomplain [file join $root verilog *.v]]]
        if {![llength $models]} {
            error "models: verilog/ holds no model"
        }
    }
    foreach source [list $netlist {*}$models] {
        if {![file exists $source]} {
            error "models: $source is missing"
        }
    }
    set folder [file join $root build tests models $name]
    file delete -force $folder
    file mkdir $folder
    set code [catch {exec iverilog -g2012 -gspecify -s $top -o [file join $folder $top.vvp] $netlist {*}$models 2>@1} output]
    if {$code} {
        error "models: Icarus did not elaborate $netlist: $output"
    }
    foreach line [split $output \n] {
        if {[string trim $line] eq "" || [regexp {: warning: Timing checks are not supported\.\s*$} $line]} continue
        error "models: Icarus elaborated $netlist with the line '[string trim $line]'"
    }
    return $output
}

# the shipped models less one cell's
proc models_without {cell} {
    global root
    return [lmap path [lsort [glob [file join $root verilog *.v]]] {
        if {[file rootname [file tail $path]] eq $cell} continue
        set path
    }]
}

test models_block_netlist_elaborates {
    models_elaborate block [file join $root block block.v] gsk_block
}

test models_prbs7_netlist_elaborates {
    models_elaborate prbs7 [file join $root prbs7 macro.v] gsk_prbs7
}

test models_routed_block_elaborates {
    models_elaborate routed_block [file join $root build block results ihp-sg13g2 gsk_block base 6_final.v] gsk_block
}

test models_routed_prbs7_elaborates {
    models_elaborate routed_prbs7 [file join $root build prbs7 results ihp-sg13g2 gsk_prbs7 base 6_final.v] gsk_prbs7
}

test models_missing_netlist_fails {
    expect_error "*models_no_such.v is missing" {models_elaborate missing [case_path models_no_such.v] gsk_block}
}

test models_missing_model_fails {
    expect_error "*Unknown module type: gsk_bias_1*" {
        models_elaborate without_bias [file join $root block block.v] gsk_block [models_without gsk_bias_1]
    }
}

test models_unknown_port_fails {
    expect_error "*did not elaborate*port ``VBIAS'' is not a port of shift0*" {
        models_elaborate unknown_port [case_path models_unknown_port.v] gsk_models_case
    }
}

test models_port_width_warning_fails {
    expect_error "*with the line '*Port 1 (A) of module gsk_ef_1 expects 1 bit(s), given 2.'" {
        models_elaborate port_width [case_path models_port_width.v] gsk_models_case
    }
}

test models_garbled_netlist_fails {
    expect_error "*did not elaborate*models_garbled.v:*rror*" {
        models_elaborate garbled [case_path models_garbled.v] gsk_models_case
    }
}

test models_missing_top_fails {
    expect_error "*did not elaborate*gsk_no_such_top*" {models_elaborate missing_top [file join $root block block.v] gsk_no_such_top}
}

# a PATH without Icarus, as on a machine that lacks the package
test models_without_iverilog_fails {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    try {
        expect_error {*did not elaborate*couldn't execute "iverilog"*} {
            models_elaborate without_iverilog [file join $root block block.v] gsk_block
        }
    } finally {
        set ::env(PATH) $path
    }
}
