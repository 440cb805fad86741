namespace eval ::draw {
    variable origin {0 0}
    variable orient N
    # Magic crashes without a message on a shape of about 2 m, where its GDS writer overflows, so
    # the builder refuses any size above the largest and any shape beyond the reach, both in um
    variable largest 1000
    variable reach 100000
    # The word-line driver is sized for at most this many columns, so the tiler takes no more
    # rows or columns than this either
    variable most_lines 64
}

# PARAMETER CHECKS

# Stop on a size that is not a number, is below its rule or is off the grid; a size
# centred on a contact must be on twice the grid, so that both its edges are on the grid
proc ::draw::size {prim name value rule {minimum ""} {centred 0}} {
    if {![string is double -strict $value]} {
        error "$prim: $name '$value' is not a number in um ($rule)"
    }
    if {$minimum eq ""} {
        set minimum [rules::get $rule]
    }
    if {$value < $minimum - 1e-9} {
        error "$prim: $name [draw::show $value] um is below [draw::show $minimum] um ($rule)"
    }
    if {$value > $::draw::largest} {
        error "$prim: $name $value um is above the largest size of $::draw::largest um that the builder draws"
    }
    draw::on_grid $prim $name $value
    if {$centred} {
        draw::on_grid $prim $name $value 2
    }
    return [draw::snap $value]
}

# Round a length to the grid, so that sums of rule values compare exactly
proc ::draw::snap {value} {
    set grid [rules::get grid]
    return [expr {round($value / $grid) * $grid}]
}

# Print a length without the float noise of sums of rule values
proc ::draw::show {value} {
    return [format %.6g $value]
}

proc ::draw::on_grid {prim name value {times 1}} {
    set grid [expr {$times * [rules::get grid]}]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        set what [expr {$times == 1 ? "grid" : "grid that centring on a contact needs"}]
        error "$prim: $name $value um is off the [expr {round($grid * 1000)}] nm $what (grid)"
    }
}

# Round a centre down, or an extent up, to the grid
proc ::draw::floor {value} {
    set grid [rules::get grid]
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc ::draw::ceil {value} {
    set grid [rules::get grid]
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc ::draw::point {prim name value} {
    if {[llength $value] != 2} {
        error "$prim: $name '$value' is not a point {x y}"
    }
    foreach coordinate $value {
        if {![string is double -strict $coordinate]} {
            error "$prim: $name '$value' is not a point {x y} in um"
        }
        draw::on_grid $prim $name $coordinate
    }
    return $value
}

proc ::draw::orientation {prim value} {
    if {$value ni {N S FN FS R90 R270}} {
        error "$prim: orientation '$value' is not one of N S FN FS R90 R270"
    }
    return $value
}

# PLACEMENT

proc ::draw::place {origin orient} {
    set ::draw::origin $origin
    set ::draw::orient $orient
}

# Map a local point to the cell: FN mirrors x, FS mirrors y, S, R90 and R270 turn counter-clockwise
proc ::draw::map {x y} {
    lassign $::draw::origin ox oy
    switch -- $::draw::orient {
        N  { return [list [expr {$ox + $x}] [expr {$oy + $y}]] }
        FN { return [list [expr {$ox - $x}] [expr {$oy + $y}]] }
        FS { return [list [expr {$ox + $x}] [expr {$oy - $y}]] }
        S  { return [list [expr {$ox - $x}] [expr {$oy - $y}]] }
        R90  { return [list [expr {$ox - $y}] [expr {$oy + $x}]] }
        R270 { return [list [expr {$ox + $y}] [expr {$oy - $x}]] }
    }
}

proc ::draw::box {x1 y1 x2 y2} {
    lassign [draw::map $x1 $y1] ax ay
    lassign [draw::map $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                 [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc ::draw::units {value} {
    if {abs($value) > $::draw::reach} {
        error "draw: a shape reaches $value um, beyond the $::draw::reach um from the origin that the builder draws"
    }
    return [expr {round($value / [rules::get grid])}]
}

# PAINTING

proc ::draw::rect {role x1 y1 x2 y2} {
    lassign [draw::box $x1 $y1 $x2 $y2] ax ay bx by
    magic::box values [draw::units $ax] [draw::units $ay] [draw::units $bx] [draw::units $by]
    magic::paint [rules::layer $role]
}

# Paint a cut of its rule width centred on x y, with the border Magic strips
proc ::draw::cut {role x y} {
    switch -- $role {
        via1 { set width [rules::get V1.a] }
        via2 { set width [rules::get V2.a] }
        via3 { set width [rules::get V3.a] }
        default { set width [rules::get Cnt.a] }
    }
    set half [expr {$width / 2.0 + [dict get $::rules::cut_border $role]}]
    draw::rect $role [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a rectangle given by its centre and size
proc ::draw::centred {role x y width height} {
    draw::rect $role [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Half sizes of a Metal1 pad around a via1, grown along y until it meets M1.d
proc ::draw::via1_pad {} {
    set half_x [expr {[rules::get V1.a] / 2.0 + [rules::get V1.c]}]
    set half_y [expr {max([rules::get V1.a] / 2.0 + [rules::get V1.c1], [rules::get M1.d] / (4 * $half_x))}]
    return [list $half_x [draw::ceil $half_y]]
}

# Paint a list of local shapes {role x1 y1 x2 y2} and cuts {role x y}
proc ::draw::emit {shapes cuts} {
    foreach shape $shapes {
        draw::rect {*}$shape
    }
    foreach cut $cuts {
        draw::cut {*}$cut
    }
}

# Parse -name value options against a dict of defaults, refusing unknown names and
# any option whose default is the word required
proc ::draw::options {prim defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$prim: options must come in -name value pairs"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "$prim: unknown option '$name' (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "required"} {
            error "$prim: option -$key is required"
        }
    }
    return $result
}

# A plain label names a net for probes and LVS without making it a port
proc ::draw::label {text role x y {port 1}} {
    lassign [draw::map $x $y] cx cy
    set u [draw::units $cx]
    set v [draw::units $cy]
    magic::box values $u $v $u $v
    magic::label $text c [rules::layer $role]
    if {$port} {
        magic::port make
    }
}

# Paint the cuts from a shape on layer from up to layer to at x y, with a landing on each
# layer between them, long enough along x or y to meet that layer's area rule
proc ::draw::stack {x y from to {along y}} {
    set levels {metal1 metal2 metal3 metal4}
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high <= $low} {
        error "draw: no via stack from $from to $to"
    }
    for {set level [expr {$low + 1}]} {$level <= $high} {incr level} {
        draw::cut via$level $x $y
        if {$level < $high} {
            set metal M[expr {$level + 1}]
            set half_x [expr {[rules::get V$level.a] / 2.0 + [rules::get $metal.c]}]
            set half_y [expr {max([rules::get V$level.a] / 2.0 + [rules::get $metal.c1], \
                [rules::get $metal.d] / (4 * $half_x))}]
            set half_y [draw::ceil $half_y]
            if {$along eq "x"} {
                lassign [list $half_y $half_x] half_x half_y
            }
            draw::rect [lindex $levels $level] [expr {$x - $half_x}] [expr {$y - $half_y}] \
                [expr {$x + $half_x}] [expr {$y + $half_y}]
        }
    }
}
