# Metal2 landing of a via1 or via2, grown along y to meet the area rule
proc metal2_landing {x y_low y_high} {
    set half [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c]}]
    set end [expr {[rules::get V1.a] / 2.0 + [rules::get M2.c1]}]
    set bottom [expr {$y_low - $end}]
    set top [draw::ceil [expr {max($y_high + $end, $bottom + [rules::get M2.d] / (2 * $half))}]]
    draw::rect metal2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Metal1 landing of a via1, raised where needed so that its bottom stays at or above floor
proc metal1_landing {x y {floor ""}} {
    lassign [draw::via1_pad] half_x half_y
    set bottom [expr {$y - $half_y}]
    if {$floor ne "" && $bottom < $floor} {
        set bottom $floor
    }
    draw::rect metal1 [expr {$x - $half_x}] $bottom [expr {$x + $half_x}] [expr {$bottom + 2 * $half_y}]
}

# The 6T core shared by sram6t and sram8t, drawn with its origin at the lower left cell corner
proc core6t {sizes} {
    foreach name {pulldown_width access_width pullup_width read_width length} {
        set $name [dict get $sizes $name]
    }
    foreach name {Act.b Gat.b Gat.c Cnt.a Cnt.c Cnt.d Cnt.e Gat.d M1.a M1.b M1.c1 M2.a M2.b M2.c M2.c1 \
        M3.a M3.b M3.c M3.c1 pSD.c1 pSD.j V1.a V2.a V1.c V1.c1 pSD.c pSD.d1 pSD.i} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # PLAN
    # Word-line gates sit on the bottom edge contacts, and the pull-down gate ends keep Gat.b above them
    set probe [access -width $access_width -length $length -dry 1]
    set gate_bottom [dict get $probe gate_bottom]
    set gate_top [dict get $probe gate_top]
    # Both cells keep room for the read stack's storage gate contact beside the upper branch, so the core is one
    set branch_min [dict get [readstack -width $read_width -length $length -dry 1] rise_min]
    set plan [xpair -pulldown_width $pulldown_width -pullup_width $pullup_width -length $length \
        -branch_min $branch_min -dry 1]
    set xq [dict get $plan q_x]
    # A wide access strip grows toward the cell centre, so the corner tie keeps its room
    set strip [expr {max($access_width, $region) / 2.0}]
    set xbl [expr {$xq + $strip - $region / 2.0}]
    set landing [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
    set half [draw::ceil [expr {max( \
        [dict get $plan span_min] / 2.0, \
        $xbl + $strip + $r(Cnt.e) + $c / 2.0, \
        $xbl + $strip + $r(Gat.d) + $pad / 2.0, \
        $xbl + $r(M2.a) / 2.0 + $r(M2.b) + $landing, \
        $xbl + [dict get $probe pad_half_width] + $r(M1.b) + $r(V1.a) / 2.0 + $r(V1.c))}]]
    set span [expr {2 * $half}]
    set xqb [expr {$span - $xq}]
    set xblb [expr {$span - $xbl}]

    # The substrate tie keeps pSD.j from the word-line gates beside it and from the pull-down gates above it
    set tie_width [expr {2 * ($xq - $region / 2.0 - $r(pSD.j) - $r(pSD.c1))}]
    set tie_width [expr {2 * [draw::floor [expr {$tie_width / 2.0}]]}]
    set tie [tapstrap -kind substrate -width $tie_width -orient R90 -dry 1]
    set tie_top [lindex [dict get $tie bbox] 3]
    set y0 [draw::ceil [expr {max($gate_top + $r(Gat.b) + $r(Gat.c), $tie_top + $r(pSD.c1) + $r(pSD.j))}]]

    # DEVICES
    set pair [xpair -pulldown_width $pulldown_width -pullup_width $pullup_width -length $length \
        -branch_min $branch_min -span $span -origin [list 0 $y0]]
    foreach x [list $xbl $xblb] {
        access -width $access_width -length $length -reach $y0 -origin [list $x 0]
    }
    draw::place {0 0} N
    set yn [lindex [dict get $pair pins vss_left] 1]
    set yp [lindex [dict get $pair pins vdd_left] 1]
    set prow_top [expr {$y0 + [dict get $pair pullup_top]}]
    set pgate_top [expr {$y0 + [dict get $pair pullup_gate_top]}]

    # HEIGHT
    # The well tie keeps pSD.c and pSD.d1 from the pull-up diffusion and pSD.i from its gate
    set well_tie [expr {$region / 2.0 + $r(pSD.d1)}]
    set rail [draw::ceil [expr {max($c + 2 * $r(M1.c1), $r(M1.a))}]]
    set height [expr {max($prow_top + $r(pSD.c) + $well_tie, $prow_top + $r(Act.b) + $region / 2.0)}]
    set dx [expr {[dict get $pair gate_x] - $length / 2.0 - $well_tie}]
    if {$dx < $r(pSD.i)} {
        set height [expr {max($height, $pgate_top + sqrt($r(pSD.i) ** 2 - $dx ** 2) + $well_tie)}]
    }
    set height [draw::ceil [expr {max($height, $yp + $c / 2.0 + $r(M1.c1) + $r(M1.b) + $rail / 2.0)}]]
    # Magic's GDS writer closes pSD gaps across cells, and a closed gap around the mirrored row's
    # well ties leaves pSD slivers, so the pull-up pSD stays further than that from the top edge
    set height [expr {max($height, $prow_top + $r(pSD.c) + [rules::get magic_psd_close] + [rules::get grid])}]

    # WELL
    # The NWell reaches the top edge across the pair, so mirrored rows leave no notch between their wells
    set well [dict get $pair bbox]
    draw::rect nwell [lindex $well 0] [expr {$y0 + [dict get $pair pullup_bottom]}] [lindex $well 2] $height

    # TIES
    set substrate_ties {}
    foreach x [list 0 $span] {
        lappend substrate_ties [tapstrap -kind substrate -width $tie_width -origin [list $x 0] -orient R90]
    }
    set well_ties [list [tapstrap -kind well -origin [list 0 $height] -orient N] \
        [tapstrap -kind well -origin [list $span $height] -orient FN]]
    draw::place {0 0} N

    # SUPPLIES
    set m1 [expr {$c / 2.0}]
    draw::rect metal1 0 [expr {$height - $rail / 2.0}] $span [expr {$height + $rail / 2.0}]
    set m3 [expr {max($r(M3.a), $r(V2.a) + 2 * $r(M3.c)) / 2.0}]
    set m3 [draw::ceil $m3]
    set overhang [expr {$r(V2.a) / 2.0 + $r(M3.c1)}]
    draw::rect metal3 [expr {-$overhang}] [expr {-$m3}] [expr {$span + $overhang}] $m3
    foreach x [list 0 $span] {
        draw::rect metal1 [expr {$x - $m1}] $yp [expr {$x + $m1}] $height
        draw::rect metal1 [expr {$x - $m1}] 0 [expr {$x + $m1}] $yn
        metal1_landing $x 0
        metal2_landing $x 0 0
        draw::cut via1 $x 0
        draw::cut via2 $x 0
    }

    # WORD LINE
    set wl_y [expr {($gate_bottom + $gate_top) / 2.0}]
    set reach [dict get $probe gate_reach]
    draw::rect poly [expr {$xbl - $reach}] $gate_bottom [expr {$xblb + $reach}] $gate_top
    draw::centred poly $half $wl_y $pad $pad
    draw::cut poly_contact $half $wl_y
    set wl_m3 [expr {$m3 + $r(M3.b) + $m3}]
    # The mirrored row below lands its own pad on the other side of the edge
    metal1_landing $half $wl_y [expr {$r(M1.b) / 2.0}]
    draw::cut via1 $half $wl_y
    metal2_landing $half $wl_y $wl_m3
    draw::cut via2 $half $wl_m3
    draw::rect metal3 0 [expr {$wl_m3 - $m3}] $span [expr {$wl_m3 + $m3}]

    # BITLINES
    set bitline [expr {$r(M2.a) / 2.0}]
    foreach x [list $xbl $xblb] {
        draw::rect metal2 [expr {$x - $bitline}] [expr {-$r(V1.a) / 2.0 - $r(M2.c1)}] \
            [expr {$x + $bitline}] $height
    }

    return [dict create span $span height $height y0 $y0 q_x $xq qb_x $xqb bl_x $xbl blb_x $xblb node_y $yn \
        substrate_ties $substrate_ties well_ties $well_ties \
        pullup_y $yp rail $rail metal3_half $m3 word_line_y $wl_m3 pair $pair \
        branch_high [expr {$y0 + [dict get $pair branch_high]}] \
        pulldown_bottom $y0 pulldown_top [expr {$y0 + [dict get $pair pulldown_top]}] \
        gate_x [dict get $pair gate_x]]
}

# Where each port of the core is labelled, on its own metal
proc core6t_port {core name} {
    set span [dict get $core span]
    set middle [expr {([dict get $core height] + [dict get $core pulldown_bottom]) / 2.0}]
    set node [expr {([dict get $core node_y] + [dict get $core pullup_y]) / 2.0}]
    switch -- $name {
        BL  { return [list metal2 [dict get $core bl_x] $middle] }
        BLB { return [list metal2 [dict get $core blb_x] $middle] }
        WL  { return [list metal3 [expr {$span / 2.0}] [dict get $core word_line_y]] }
        Q   { return [list metal1 [dict get $core q_x] $node] }
        QB  { return [list metal1 [dict get $core qb_x] $node] }
        VDD { return [list metal1 [expr {$span / 2.0}] [dict get $core height]] }
        VSS { return [list metal3 [expr {$span / 2.0}] 0] }
    }
    error "core6t: no port $name"
}

# Set the abutment box to the tile pitch, so arrays step by it
proc fix_bbox {width height} {
    property FIXED_BBOX [list 0 0 [draw::units $width] [draw::units $height]]
}
