namespace eval topology::fill {
    variable spec {}
}

# VBIAS is only the rail that a row's VBIAS joins through, so it neither drives nor loads,
# and the cell states a tail of 0 mA, so that a bench's fixture counts it with its bias cell
proc topology::fill::info {set} {
    set ports {
        VCC   {direction inout use power}
        VEE   {direction inout use ground}
        VBIAS {direction inout use signal}
    }
    return [dict create ports $ports pairs {} functions {} tail_ma 0.0]
}

proc topology::fill::check {cell set} {
    if {![dict exists $set sites]} {
        error "params: $cell: key sites is missing"
    }
    set sites [dict get $set sites]
    if {![string is integer -strict $sites] || $sites < $template::least_sites} {
        error "params: $cell: sites is '$sites', not a whole number from $template::least_sites"
    }
    set width [expr {$sites * $template::site}]
    if {[template::width_of $width] != [format %.3f $width]} {
        error "params: $cell: $sites sites give strips whose area or perimeter the kit's ptap1 symbol rounds"
    }
}

proc topology::fill::devices {set} {
    return {}
}

proc topology::fill::netlist {set} {
    return {}
}

# rails, strips and a stack on each rail, which no device of the cell loads
proc topology::fill::draw {set rows} {
    set width [format %.3f [expr {[dict get $set sites] * $template::site}]]
    set middle [template::grid [expr {$width / 2.0}]]
    set tie [template::grid [expr {($width - $route::tie_width) / 2.0}]]
    route::frame $width $rows $tie [list [list $middle 0.0 {}]] [list [list $middle 0.0 {}]]
    return $width
}
