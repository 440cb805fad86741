proc xpair {args} {
    set o [draw::options xpair {pulldown_width required pullup_width required length required pullup_length "" \
        height "" origin {0 0} orient N dry 0} $args]
    set pd [draw::size xpair pulldown_width [dict get $o pulldown_width] Act.a]
    set pu [draw::size xpair pullup_width [dict get $o pullup_width] Act.a]
    set l [draw::size xpair length [dict get $o length] Gat.a {} 1]
    # The pull-up gate is the track widened over the PMOS strip, so it is never shorter than the track
    set lp [dict get $o pullup_length]
    if {$lp eq ""} {
        set lp $l
    }
    set lp [draw::size xpair pullup_length $lp "the track's length" $l]
    draw::point xpair origin [dict get $o origin]
    draw::orientation xpair [dict get $o orient]

    # RULES
    foreach name {Act.c Gat.b Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.e Cnt.f M1.c1 NW.c NW.d pSD.c pSD.i grid magic_psd_close} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # TRACKS
    # The strips run up the cell and both gate tracks cross them. A pull-up narrower than its
    # contact region is a dogbone, whose regions keep Gat.d from the gates on the row edges.
    set clear_n $r(Cnt.f)
    set clear_p [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    set track [expr {$c / 2.0 + max($clear_n, $clear_p)}]
    set node_gap [expr {$r(Cnt.f) + $c / 2.0}]
    # The pull-up drain region and its pSD sit above the lower track, and the mirrored row's pSD
    # must stay further than Magic's pSD closing from it, so that the well tie between stays clear
    set drain_y [expr {$track + $lp + $clear_p + $c / 2.0}]
    set drain_top [expr {$drain_y + $region / 2.0}]
    set height_min [draw::ceil [expr {max(2 * ($track + $l + $node_gap), \
        $drain_top + $r(pSD.c) + $r(magic_psd_close) + $r(grid))}]]
    if {[expr {round($height_min / $r(grid))}] % 2} {
        set height_min [expr {$height_min + $r(grid)}]
    }
    set height [dict get $o height]
    if {$height eq ""} {
        set height $height_min
    }
    set height [draw::size xpair height $height "Cnt.f, pSD.c" $height_min 1]
    set low [list $track [expr {$track + $l}]]
    set high [list [expr {$height - $track - $l}] [expr {$height - $track}]]
    set node_y [expr {$height / 2.0}]

    # COLUMNS
    # Each strip is drawn from its outer edge, with the contact column in its outer contact width
    set x_node [expr {$region / 2.0}]
    set inner [expr {max($pd, $region)}]
    set outer [draw::ceil [expr {max($pu, $region) / 2.0}]]
    set x_pullup [expr {$inner + $r(NW.d) + $r(NW.c) + $outer}]
    # The two pull-ups' pSD, which reaches pSD.i past each gate, must also stay further apart than
    # Magic's pSD closing, or the closed gap leaves a neck under pSD.a
    set x_cross [expr {$x_pullup + [draw::ceil [expr {max($region / 2.0 + $r(Cnt.e) + $c / 2.0, \
        $pu / 2.0 + $r(Gat.d) + $pad / 2.0, \
        (2 * $r(magic_psd_close) + $r(grid) + 2 * [draw::ceil [expr {$pu / 2.0}]] + 2 * $r(pSD.i) - $pad - $r(Gat.b)) / 2.0)}]]}]
    set centre [expr {$x_cross + ($pad + $r(Gat.b)) / 2.0}]
    set span [expr {2 * $centre}]
    set cross_y [expr {$track + $lp + $r(Gat.b) + $pad / 2.0}]

    # HALF CELL
    # The left inverter with its gate on the lower track, the Q bar, and the contact of the gate on
    # Q's opposite; a half turn about the cell centre draws the other inverter
    set shapes {}
    set cuts {}
    # The pull-down's full width runs Act.c past its gate before the strip narrows to the access width
    lappend shapes [list ndiff 0 [expr {-$region / 2.0}] $inner [expr {max($node_y, [lindex $low 1] + $r(Act.c))}]]
    lappend shapes [list ndiff 0 [expr {$node_y - $region / 2.0}] $region [expr {$node_y + $region / 2.0}]]
    lappend cuts [list ndiff_contact $x_node 0] [list ndiff_contact $x_node $node_y]
    # Draw the strip from its grid-rounded left edge, so that a width of an odd number of grid steps keeps its width
    set half_pu [draw::ceil [expr {$pu / 2.0}]]
    lappend shapes [list pdiff [expr {$x_pullup - $half_pu}] [expr {-$region / 2.0}] [expr {$x_pullup - $half_pu + $pu}] \
        $drain_top]
    foreach y [list 0 $drain_y] {
        lappend shapes [list pdiff [expr {$x_pullup - $region / 2.0}] [expr {$y - $region / 2.0}] \
            [expr {$x_pullup + $region / 2.0}] [expr {$y + $region / 2.0}]]
        lappend cuts [list pdiff_contact $x_pullup $y]
    }
    set x_gate_contact [expr {$span - $x_cross}]
    set y_gate_contact [expr {$height - $cross_y}]
    lappend shapes [list poly [expr {-$r(Gat.c)}] [lindex $low 0] \
        [expr {$x_gate_contact + $pad / 2.0}] [lindex $low 1]]
    lappend shapes [list poly [expr {$x_gate_contact - $pad / 2.0}] [lindex $low 0] \
        [expr {$x_gate_contact + $pad / 2.0}] [expr {$y_gate_contact + $pad / 2.0}]]
    lappend cuts [list poly_contact $x_gate_contact $y_gate_contact]
    # A longer pull-up widens the track towards its drain, a full end cap past the strip on each side
    if {$lp > $l + 1e-9} {
        set cap [expr {$half_pu + $r(Gat.c)}]
        lappend shapes [list poly [expr {$x_pullup - $cap}] [lindex $low 0] [expr {$x_pullup + $cap}] \
            [expr {[lindex $low 0] + $lp}]]
    }
    set end $r(M1.c1)
    lappend shapes [list metal1 [expr {$x_node - $c / 2.0}] [expr {$node_y - $c / 2.0 - $end}] \
        [expr {$x_node + $c / 2.0}] [expr {$node_y + $c / 2.0 + $end}]]
    lappend shapes [list metal1 [expr {$x_node - $c / 2.0}] [expr {$drain_y - $c / 2.0}] \
        [expr {$x_pullup + $c / 2.0 + $end}] [expr {$drain_y + $c / 2.0}]]
    lappend shapes [list metal1 [expr {$x_pullup - $c / 2.0}] [expr {$cross_y - $c / 2.0}] \
        [expr {$x_cross + $c / 2.0 + $end}] [expr {$cross_y + $c / 2.0}]]
    lappend shapes [list metal1 [expr {$x_gate_contact - $c / 2.0 - $end}] [expr {$y_gate_contact - $c / 2.0}] \
        [expr {$x_gate_contact + $c / 2.0}] [expr {$y_gate_contact + $c / 2.0}]]

    # WELL
    set well [list [expr {$x_pullup - $outer - $r(NW.c)}] [expr {-$region / 2.0 - $r(NW.c)}] \
        [expr {$span - $x_pullup + $outer + $r(NW.c)}] [expr {$height + $region / 2.0 + $r(NW.c)}]]

    lassign [dict get $o origin] ox oy
    if {![dict get $o dry]} {
        foreach {turn place} [list N [list $ox $oy] S [list [expr {$ox + $span}] [expr {$oy + $height}]]] {
            draw::place $place $turn
            draw::emit $shapes $cuts
        }
        draw::place [dict get $o origin] N
        draw::rect nwell {*}$well
    }
    draw::place [dict get $o origin] N
    set pins [dict create]
    foreach {name x y} [list q $x_node $node_y qb [expr {$span - $x_node}] $node_y \
        vss_left $x_node 0 vss_right [expr {$span - $x_node}] $height \
        vdd_left $x_pullup 0 vdd_right [expr {$span - $x_pullup}] $height \
        q_pullup $x_pullup $drain_y qb_pullup [expr {$span - $x_pullup}] [expr {$height - $drain_y}] \
        gate_q $x_cross $cross_y gate_qb $x_gate_contact $y_gate_contact] {
        dict set pins $name [draw::map $x $y]
    }
    return [dict create bbox [draw::box [expr {-$r(Gat.c)}] [lindex $well 1] [expr {$span + $r(Gat.c)}] [lindex $well 3]] \
        pins $pins span $span height $height height_min $height_min low $low high $high \
        node_x $x_node node_y $node_y inner $inner pullup_x $x_pullup drain_y $drain_y drain_top $drain_top \
        cross_x $x_cross cross_y $cross_y centre $centre well [draw::box {*}$well] contact_region $region \
        pad $pad track $track pullup_length $lp]
}
