package require json

namespace eval rules {
    variable table [dict create]
    variable text [dict create]
    variable kit [dict create]
    variable source ""
}

proc rules::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "rules: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc rules::default_table {} {
    return [file join [kit_root] libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
}

proc rules::default_kit_params {} {
    return [file join [kit_root] libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
}

proc rules::read_json {path what} {
    if {![file readable $path]} {
        error "rules: $what $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} data]} {
        error "rules: $what $path is not valid JSON: $data"
    }
    return $data
}

# rule table of the kit's KLayout DRC deck
proc rules::load {{path ""}} {
    variable table
    variable text
    variable source
    if {$path eq ""} {
        set path [default_table]
    }
    set data [read_json $path "rule table"]
    if {[catch {dict exists $data drc_rules} has] || !$has} {
        error "rules: rule table $path has no drc_rules section"
    }
    set found [dict get $data drc_rules]
    if {[catch {dict size $found} count] || $count == 0} {
        error "rules: rule table $path has an empty or garbled drc_rules section"
    }
    set numbers [dict create]
    set words [dict create]
    dict for {name value} $found {
        if {[string is double -strict $value]} {
            dict set numbers $name $value
        } else {
            dict set words $name $value
        }
    }
    if {[dict size $numbers] == 0} {
        error "rules: rule table $path holds no numeric rule"
    }
    set table $numbers
    set text $words
    set source $path
    return $count
}

proc rules::get {name} {
    variable table
    variable text
    if {[dict size $table] == 0} {
        error "rules: no rule table loaded"
    }
    if {[dict exists $text $name]} {
        error "rules: rule $name has no numeric value in the rule table: '[dict get $text $name]'"
    }
    if {![dict exists $table $name]} {
        error "rules: rule $name is not in the rule table"
    }
    return [dict get $table $name]
}

proc rules::has {name} {
    variable table
    return [dict exists $table $name]
}

proc rules::names {} {
    variable table
    return [dict keys $table]
}

# device limits of the kit's PCell library, such as rppd_minW
proc rules::load_kit {{path ""}} {
    variable kit
    if {$path eq ""} {
        set path [default_kit_params]
    }
    set data [read_json $path "PCell parameter table"]
    if {![dict exists $data techParams]} {
        error "rules: PCell parameter table $path has no techParams section"
    }
    set kit [dict get $data techParams]
    return [dict size $kit]
}

proc rules::kit {name} {
    variable kit
    if {![dict exists $kit $name]} {
        error "rules: kit parameter $name is not in the PCell parameter table"
    }
    return [to_um [dict get $kit $name] $name]
}

# counts and sheet resistances, as the table states them and not converted to um
proc rules::kit_stated {name} {
    variable kit
    if {![dict exists $kit $name]} {
        error "rules: kit parameter $name is not in the PCell parameter table"
    }
    return [dict get $kit $name]
}

# "0.50u" and "1m" are metres with an SI suffix, returned in um
proc rules::to_um {text name} {
    set scale {f 1e-9 p 1e-6 n 1e-3 u 1 m 1e3}
    if {![regexp {^\s*([-+0-9.eE]+)\s*([fpnum]?)\s*$} $text -> number suffix]
        || ![string is double -strict $number]} {
        error "rules: kit parameter $name is not a length: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {$number * 1e6}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}
