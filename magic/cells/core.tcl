# Metal2 landing of a via1 or via2 at x, from y_low to y_high and at least as long as M2.d needs
proc metal2_landing {x y_low y_high} {
    set half [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c]}]
    set end [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c1]}]
    set length [expr {max($y_high - $y_low + 2 * $end, [rules::get M2.d] / (2 * $half))}]
    set middle [expr {($y_low + $y_high) / 2.0}]
    set bottom [draw::floor [expr {$middle - $length / 2.0}]]
    draw::rect metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] [draw::ceil [expr {$bottom + $length}]]
}

# Metal1 strip along a row edge at y from x1 to x2, tall enough for a via1 and ending an endcap past x1 and x2
proc edge_strip {x1 x2 y} {
    set end [expr {max([rules::get Cnt.a] / 2.0 + [rules::get M1.c1], [rules::get V1.a] / 2.0 + [rules::get V1.c1])}]
    set half [expr {[rules::get V1.a] / 2.0 + [rules::get V1.c]}]
    draw::rect metal1 [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]
}

# Least gap from a strip's outer edge to the cell edge, for a word-line contact on the edge and
# for the end caps of back-to-back cells
proc edge_term {} {
    expr {max([rules::get Cnt.e] + [rules::get Cnt.a] / 2.0, [rules::get Gat.c] + [rules::get Gat.b] / 2.0)}
}

# Substrate tie term at a cell edge: half a tie, its pSD and pSD.j to the nearest NFET gate
proc tie_term {} {
    set width [dict get [tapstrap -kind substrate -dry 1] width]
    expr {$width / 2.0 + [rules::get pSD.c1] + [rules::get pSD.j]}
}

# The VDD of the well column, shared by the 6T core and the 10T. The well tie sits over the left
# pull-up's drain head and is shared with the mirrored row, a Metal1 strip on each edge joins a
# pull-up source to the VDD line, and the line runs on Metal2 over the middle of the well.
proc well_supply {pullup_x pullup_right_x vdd_x height region} {
    set landing [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c]}]
    set end [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c1]}]
    set well_strap [tapstrap -kind well -dry 1]
    set tie_x [expr {$pullup_x - ([dict get $well_strap length] - $region) / 2.0}]
    set well_tie [tapstrap -kind well -origin [list $tie_x $height]]
    draw::place {0 0} N
    edge_strip $pullup_x $vdd_x 0
    edge_strip $tie_x $pullup_right_x $height
    foreach y [list 0 $height] {
        draw::cut via1 $vdd_x $y
    }
    draw::rect metal2 [expr {$vdd_x - $landing}] [expr {-$end}] [expr {$vdd_x + $landing}] [expr {$height + $end}]
    return $well_tie
}

# The pull-up's gate length, which is the length of every other device unless the sizes give one
proc pullup_length {sizes} {
    if {[dict exists $sizes pullup_length]} {
        return [dict get $sizes pullup_length]
    }
    return [dict get $sizes length]
}

# The 6T core shared by sram6t and sram8t. Its left strip's outer edge sits at x = left in the
# cell, its left word-line contact at left_reach beyond that edge, and the right cell edge at
# right beyond the right strip. Tracks counts the word-line tracks on Metal3 above the VSS rail.
proc core6t {sizes args} {
    set o [draw::options core6t {left required left_reach required right "" tracks 1} $args]
    foreach name {pulldown_width access_width pullup_width length} {
        set $name [dict get $sizes $name]
    }
    set pullup_length [pullup_length $sizes]
    foreach name {Cnt.a M1.b M1.c1 M2.a M2.b M2.c M3.a M3.b M3.c M3.c1 V1.a V1.c V2.a} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set x0 [dict get $o left]
    set right [dict get $o right]
    if {$right eq ""} {
        set right [edge_term]
    }

    # PLAN
    set plan [xpair -pulldown_width $pulldown_width -pullup_width $pullup_width -length $length \
        -pullup_length $pullup_length -dry 1]
    set span [dict get $plan span]
    set centre [dict get $plan centre]
    set x_node [dict get $plan node_x]
    set m3 [draw::ceil [expr {max($r(M3.a), $r(V2.a) + 2 * $r(M3.c)) / 2.0}]]
    set landing [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
    set via_pad [expr {$r(V1.a) / 2.0 + $r(V1.c)}]

    # HEIGHT
    # The pull-up drain's pSD or the storage contact between the tracks sets the height, unless
    # the Metal1 of the gate contacts or the Metal3 tracks with the shared VSS rail need more
    set m1 [expr {[dict get $plan cross_y] + $c / 2.0 + $r(M1.b) + $via_pad}]
    set metal3 [expr {$m3 + [dict get $o tracks] * ($r(M3.b) + 2 * $m3) + $r(M3.b) / 2.0}]
    set height [draw::ceil [expr {max([dict get $plan height_min], $m1, $metal3)}]]
    set grid [rules::get grid]
    if {round($height / $grid) % 2} {
        set height [expr {$height + $grid}]
    }
    set width [expr {$x0 + $span + $right}]

    # DEVICES
    set pair [xpair -pulldown_width $pulldown_width -pullup_width $pullup_width -length $length \
        -pullup_length $pullup_length -height $height -origin [list $x0 0]]
    set high [lindex [dict get $pair high] 0]
    set word_line [expr {$m3 + $r(M3.b) + $m3}]
    # Each bitline keeps M2.b from the word-line landing beside its strip
    set bitline [expr {max($x_node, -[dict get $o left_reach] + $landing + $r(M2.b) + $r(M2.a) / 2.0)}]
    set bitline [draw::ceil $bitline]
    set left_access [access -width $access_width -length $length -height $height -track $high \
        -reach [dict get $o left_reach] -bitline_x $bitline -word_line $word_line -origin [list $x0 0]]
    set right_access [access -width $access_width -length $length -height $height -track $high \
        -reach $right -bitline_x $bitline -word_line [expr {$height - $word_line}] \
        -origin [list [expr {$x0 + $span}] $height] -orient S]
    draw::place {0 0} N

    # SUPPLIES
    # VSS of the left strip lands on the Metal3 rail of the bottom edge beside the bitline, and VSS
    # of the right strip comes down to the same rail on a Metal2 line; VDD runs on Metal2 over the
    # middle of the well and joins the pull-up contacts of both edges
    set vss_x [expr {$x0 + $bitline + $r(M2.a) / 2.0 + $r(M2.b) + $landing}]
    set vss_right_x [expr {2 * $x0 + $span - $vss_x}]
    set vdd_x [expr {$x0 + $centre}]
    set q_x [expr {$x0 + $x_node}]
    set qb_x [expr {$x0 + $span - $x_node}]
    set pullup_x [expr {$x0 + [dict get $plan pullup_x]}]
    set pullup_right_x [expr {$x0 + $span - [dict get $plan pullup_x]}]
    set end [expr {$r(V1.a) / 2.0 + [rules::get M2.c1]}]

    edge_strip $q_x $vss_x 0
    draw::cut via1 $vss_x 0
    draw::cut via2 $vss_x 0
    metal2_landing $vss_x 0 0
    edge_strip $vss_right_x $qb_x $height
    draw::cut via1 $vss_right_x $height
    draw::cut via2 $vss_right_x 0
    draw::rect metal2 [expr {$vss_right_x - $landing}] [expr {-$end}] [expr {$vss_right_x + $landing}] [expr {$height + $end}]

    set well_tie [well_supply $pullup_x $pullup_right_x $vdd_x $height [dict get $plan contact_region]]

    # METAL3
    set overhang [expr {$r(V2.a) / 2.0 + $r(M3.c1)}]
    draw::rect metal3 0 [expr {-$m3}] $width $m3
    draw::rect metal3 [expr {-$overhang}] [expr {$word_line - $m3}] [expr {$width + $overhang}] [expr {$word_line + $m3}]

    # BITLINES
    set bl_x [expr {$x0 + $bitline}]
    set blb_x [expr {$x0 + $span - $bitline}]
    foreach x [list $bl_x $blb_x] {
        draw::rect metal2 [expr {$x - $r(M2.a) / 2.0}] [expr {-$end}] [expr {$x + $r(M2.a) / 2.0}] [expr {$height + $end}]
    }

    return [dict create span $width height $height left $x0 core_span $span q_x $q_x qb_x $qb_x \
        bl_x $bl_x blb_x $blb_x vdd_x $vdd_x vss_x $vss_x vss_right_x $vss_right_x node_y [expr {$height / 2.0}] \
        word_line_y $word_line metal3_half $m3 pair $pair plan $plan low [dict get $pair low] high [dict get $pair high] \
        well_ties [list $well_tie] left_access $left_access right_access $right_access \
        pullup_x $pullup_x well [dict get $pair well]]
}

# Where each port of the core is labelled, on its own metal
proc core6t_port {core name} {
    set width [dict get $core span]
    set middle [expr {[dict get $core height] / 2.0}]
    switch -- $name {
        BL  { return [list metal2 [dict get $core bl_x] $middle] }
        BLB { return [list metal2 [dict get $core blb_x] $middle] }
        WL  { return [list metal3 [expr {$width / 2.0}] [dict get $core word_line_y]] }
        Q   { return [list metal1 [dict get $core q_x] $middle] }
        QB  { return [list metal1 [dict get $core qb_x] $middle] }
        VDD { return [list metal2 [dict get $core vdd_x] $middle] }
        VSS { return [list metal3 [expr {$width / 2.0}] 0] }
    }
    error "core6t: no port $name"
}

# The substrate tie on the bottom left corner, shared by the four cells that meet there, with
# its Metal1 joined to the VSS strip of the bottom edge up to x
proc corner_tie {x} {
    set strap [tapstrap -kind substrate -dry 1]
    set region [dict get $strap width]
    # An even number of grid steps centres the strap on the corner
    set length [expr {2 * [draw::ceil [expr {[dict get $strap shortest] / 2.0}]]}]
    set tie [tapstrap -kind substrate -length $length -origin [list 0 [expr {-($length - $region) / 2.0}]] -orient R90]
    draw::place {0 0} N
    edge_strip 0 $x 0
    return $tie
}

# Set the abutment box to the tile pitch, so arrays step by it
proc fix_bbox {width height} {
    property FIXED_BBOX [list 0 0 [draw::units $width] [draw::units $height]]
}
