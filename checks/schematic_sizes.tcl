namespace eval ::schematic_sizes {
    # Device name prefix of each sized role in each bitcell schematic
    variable roles {
        sram6t {MPD pulldown_width MPU pullup_width MAX access_width}
        sram8t {MPD pulldown_width MPU pullup_width MAX access_width MRD read_width}
        sram10t {MPD st_pulldown_width MPU st_pullup_width MFB st_feedback_width MAX access_width}
    }
    variable devices {
        sram6t {MPDL MPDR MPUL MPUR MAXL MAXR}
        sram8t {MPDL MPDR MPUL MPUR MAXL MAXR MRDU MRDL}
        sram10t {MPDL1 MPDL2 MPDR1 MPDR2 MPUL MPUR MFBL MFBR MAXL MAXR}
    }
}

# Read a SPICE length such as 0.45u or 450n into um
proc ::schematic_sizes::length {text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n)?$} $text -> number unit]} {
        error "'$text' is not a length"
    }
    switch -nocase -- $unit {
        n { return [expr {$number / 1000.0}] }
        default { return [expr {double($number)}] }
    }
}

# The pull-up takes its own length where the sizes give one, and every other device the length
proc ::schematic_sizes::role_length {sizes role} {
    if {$role eq "pullup_width" && [dict exists $sizes pullup_length]} {
        return [dict get $sizes pullup_length]
    }
    return [dict get $sizes length]
}

# Compare each device of a netlist with the sizes every layout is drawn with; return the problems
proc ::schematic_sizes::check {netlist sizes_file cell} {
    variable roles
    variable devices
    if {![dict exists $devices $cell]} {
        return [list "no device list for cell $cell"]
    }
    if {![file readable $sizes_file]} {
        return [list "cannot read $sizes_file"]
    }
    if {![file readable $netlist]} {
        return [list "cannot read $netlist"]
    }
    set ::sizes {}
    source $sizes_file
    set sizes $::sizes
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    set problems {}
    set seen {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        set name [string toupper [string range [lindex $line 0] 1 end]]
        if {[string toupper [string index $line 0]] ne "X" || $name ni [dict get $devices $cell]} {
            lappend problems "$cell: unexpected line '$line'"
            continue
        }
        if {[dict exists $seen $name]} {
            lappend problems "$cell: $name appears twice"
        }
        dict set seen $name 1
        set role [dict get $roles $cell [string range $name 0 2]]
        foreach {key expected} [list w [dict get $sizes $role] l [role_length $sizes $role]] {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                lappend problems "$cell: $name has no $key="
                continue
            }
            if {[catch {length $value} um]} {
                lappend problems "$cell: $name $key=$value is not a length"
                continue
            }
            if {abs($um - $expected) > 1e-6} {
                lappend problems "$cell: $name $key=$value but the layout draws $expected um"
            }
        }
        if {[regexp -nocase {\sm=(\S+)} $line -> multiplier] && $multiplier ne "1"} {
            lappend problems "$cell: $name has m=$multiplier"
        }
    }
    if {!$found} {
        return [list "no subcircuit $cell"]
    }
    foreach name [dict get $devices $cell] {
        if {![dict exists $seen $name]} {
            lappend problems "$cell: $name is missing"
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv netlist sizes_file cell
    if {$cell eq ""} {
        set cell [file rootname [file tail $netlist]]
    }
    set problems [schematic_sizes::check $netlist $sizes_file $cell]
    foreach problem $problems {
        puts stderr "schematic_sizes: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}
