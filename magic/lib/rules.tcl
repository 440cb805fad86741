namespace eval ::rules {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ""
    variable layer {}
    variable value {}
    variable cut_border {}
    variable tech ""
}

proc ::rules::load {kit} {
    set file [file join $::rules::root rules $kit.tcl]
    if {![file exists $file]} {
        error "rules: no rules file for kit '$kit' (looked for $file)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "rules: PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set ::rules::kit $kit
    uplevel #0 [list source $file]
    return $kit
}

proc ::rules::get {name} {
    if {![dict exists $::rules::value $name]} {
        error "rules: kit '$::rules::kit' gives no value for rule $name"
    }
    return [dict get $::rules::value $name]
}

proc ::rules::layer {role} {
    if {![dict exists $::rules::layer $role]} {
        error "rules: kit '$::rules::kit' names no layer for $role"
    }
    return [dict get $::rules::layer $role]
}
