proc stpair {args} {
    set o [draw::options stpair {pulldown_width required foot_width "" feedback_width required \
        pullup_width required length required height "" origin {0 0} orient N dry 0} $args]
    set pd [draw::size stpair pulldown_width [dict get $o pulldown_width] Act.a]
    set foot [dict get $o foot_width]
    if {$foot eq ""} {
        set foot $pd
    }
    set foot [draw::size stpair foot_width $foot Act.a]
    set fb [draw::size stpair feedback_width [dict get $o feedback_width] Act.a {} 1]
    set pu [draw::size stpair pullup_width [dict get $o pullup_width] Act.a {} 1]
    set l [draw::size stpair length [dict get $o length] Gat.a {} 1]
    draw::point stpair origin [dict get $o origin]
    draw::orientation stpair [dict get $o orient]

    # RULES
    foreach name {Act.c Gat.b Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.e Cnt.f M1.c1 NW.c NW.d pSD.c pSD.i grid magic_psd_close} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]
    set dogbone [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]

    # TRACKS
    # NL2 sits on the lower track and NL1 on the upper one, and the feedback bridge leaves the
    # strip between them, Gat.d from each. The node between them needs no contact of its own.
    set lower [expr {$c / 2.0 + $dogbone}]
    set gap [expr {max(2 * $r(Gat.d) + $fb, $r(Gat.b))}]
    # A strip that changes width between the pull-downs keeps the wider one Act.c past its gate,
    # and the step Gat.d from the other gate
    if {abs($pd - $foot) > 1e-9} {
        set gap [expr {max($gap, $r(Act.c) + $r(Gat.d))}]
    }
    # An even number of grid steps centres the feedback drain contact on the bridge
    set gap [expr {2 * [draw::ceil [expr {$gap / 2.0}]]}]
    set upper [expr {$lower + $l + $gap}]
    set bridge [list [expr {$lower + $l + ($gap - $fb) / 2.0}] [expr {$lower + $l + ($gap + $fb) / 2.0}]]
    set middle_y [expr {$lower + $l + $gap / 2.0}]
    set clear_node [expr {$pd < $region ? $dogbone : $r(Cnt.f)}]
    set node_y [expr {$upper + $l + $clear_node + $c / 2.0}]

    # HEIGHT
    # The access device and its bitline contact above the storage contact, or the pull-up drain's
    # pSD clear of Magic's closing, set the least height
    set drain_y [expr {$lower + $l + $dogbone + $c / 2.0}]
    set drain_top [expr {$drain_y + $region / 2.0}]
    set height_min [draw::ceil [expr {max($node_y + $c + 2 * $r(Cnt.f) + $l, \
        $drain_top + $r(pSD.c) + $r(magic_psd_close) + $r(grid))}]]
    set height [dict get $o height]
    if {$height eq ""} {
        set height $height_min
    }
    set height [draw::size stpair height $height "Cnt.f, pSD.c" $height_min]

    # COLUMNS
    set x_node [expr {$region / 2.0}]
    set inner [expr {max($pd, $foot, $region)}]
    set outer [draw::ceil [expr {max($pu, $region) / 2.0}]]
    set x_pullup [expr {$inner + $r(NW.d) + $r(NW.c) + $outer}]
    set x_cross [expr {$x_pullup + [draw::ceil [expr {max($region / 2.0 + $r(Cnt.e) + $c / 2.0, \
        $pu / 2.0 + $r(Gat.d) + $pad / 2.0, \
        (2 * $r(magic_psd_close) + $r(grid) + 2 * [draw::ceil [expr {$pu / 2.0}]] + 2 * $r(pSD.i) - $pad - $r(Gat.b)) / 2.0)}]]}]
    set centre [expr {$x_cross + ($pad + $r(Gat.b)) / 2.0}]
    set span [expr {2 * $centre}]
    set cross_y [expr {$lower + $l + $r(Gat.b) + $pad / 2.0}]
    set join_x [expr {$inner + $r(Gat.d)}]

    # FEEDBACK COLUMN
    # NFL lies outside the strip, its gate Gat.b beyond the end caps of both tracks and its gate
    # contact centred on it; the drain contact takes VDD on the cell edge, shared with the neighbour
    set gate_x [expr {-($r(Gat.c) + $r(Gat.b) + $pad / 2.0)}]
    set clear_feedback [expr {$fb < $region ? $dogbone : $r(Cnt.f)}]
    set feedback_x [expr {$gate_x - $l / 2.0 - $clear_feedback - $c / 2.0}]
    set head [expr {max($fb, $region) / 2.0}]
    set gate_y [expr {max($node_y, $middle_y + $head + max($r(Gat.d) + $pad / 2.0, $r(Cnt.e) + $c / 2.0))}]

    # HALF CELL
    # The left half with its gates on both tracks joined inside the strip, its feedback device
    # outside, the Q bar down the strip to the pull-up drain, and the contact of the QB gate;
    # a half turn about the cell centre draws the right half
    set shapes {}
    set cuts {}
    if {$foot > $pd + 1e-9} {
        set step [expr {$lower + $l + $r(Act.c)}]
    } elseif {$pd > $foot + 1e-9} {
        set step [expr {$upper - $r(Act.c)}]
    } else {
        set step $middle_y
    }
    lappend shapes [list ndiff 0 [expr {-$region / 2.0}] $region [expr {$region / 2.0}]]
    lappend shapes [list ndiff 0 [expr {-$region / 2.0}] $foot $step]
    set pulldown_top [expr {max($node_y, $upper + $l + $r(Act.c))}]
    lappend shapes [list ndiff 0 $step $pd $pulldown_top]
    lappend shapes [list ndiff 0 [expr {$node_y - $region / 2.0}] $region [expr {$node_y + $region / 2.0}]]
    lappend cuts [list ndiff_contact $x_node 0] [list ndiff_contact $x_node $node_y]
    lappend shapes [list ndiff [expr {$feedback_x - $region / 2.0}] [lindex $bridge 0] 0 [lindex $bridge 1]]
    lappend shapes [list ndiff [expr {$feedback_x - $region / 2.0}] [expr {$middle_y - $head}] \
        [expr {$feedback_x + $region / 2.0}] [expr {$middle_y + $head}]]
    lappend cuts [list ndiff_contact $feedback_x $middle_y]
    lappend shapes [list poly [expr {$gate_x - $l / 2.0}] [expr {[lindex $bridge 0] - $r(Gat.c)}] \
        [expr {$gate_x + $l / 2.0}] $gate_y]
    lappend shapes [list poly [expr {$gate_x - $pad / 2.0}] [expr {$gate_y - $pad / 2.0}] \
        [expr {$gate_x + $pad / 2.0}] [expr {$gate_y + $pad / 2.0}]]
    lappend cuts [list poly_contact $gate_x $gate_y]

    set half_pu [expr {$pu / 2.0}]
    lappend shapes [list pdiff [expr {$x_pullup - $half_pu}] [expr {-$region / 2.0}] [expr {$x_pullup + $half_pu}] $drain_top]
    foreach y [list 0 $drain_y] {
        lappend shapes [list pdiff [expr {$x_pullup - $region / 2.0}] [expr {$y - $region / 2.0}] \
            [expr {$x_pullup + $region / 2.0}] [expr {$y + $region / 2.0}]]
        lappend cuts [list pdiff_contact $x_pullup $y]
    }
    set x_gate_contact [expr {$span - $x_cross}]
    set y_gate_contact [expr {$height - $cross_y}]
    lappend shapes [list poly [expr {-$r(Gat.c)}] $lower [expr {$x_gate_contact + $pad / 2.0}] [expr {$lower + $l}]]
    lappend shapes [list poly [expr {-$r(Gat.c)}] $upper [expr {$join_x + $l}] [expr {$upper + $l}]]
    lappend shapes [list poly $join_x $lower [expr {$join_x + $l}] [expr {$upper + $l}]]
    lappend shapes [list poly [expr {$x_gate_contact - $pad / 2.0}] $lower \
        [expr {$x_gate_contact + $pad / 2.0}] [expr {$y_gate_contact + $pad / 2.0}]]
    lappend cuts [list poly_contact $x_gate_contact $y_gate_contact]

    set end $r(M1.c1)
    set half [expr {$c / 2.0}]
    # The Q bar ends flush with the storage contact along y and takes its end along x, so that the
    # bitline pad above keeps M1.b
    lappend shapes [list metal1 [expr {$x_node - $half}] [expr {$drain_y - $half}] \
        [expr {$x_node + $half}] [expr {max($node_y, $gate_y) + $half}]]
    lappend shapes [list metal1 [expr {$gate_x - $half - $end}] [expr {$gate_y - $half}] \
        [expr {$x_node + $half + $end}] [expr {$gate_y + $half}]]
    lappend shapes [list metal1 [expr {$x_node - $half}] [expr {$drain_y - $half}] \
        [expr {$x_pullup + $half + $end}] [expr {$drain_y + $half}]]
    lappend shapes [list metal1 [expr {$x_pullup - $half}] [expr {$cross_y - $half}] \
        [expr {$x_cross + $half + $end}] [expr {$cross_y + $half}]]
    lappend shapes [list metal1 [expr {$x_gate_contact - $half - $end}] [expr {$y_gate_contact - $half}] \
        [expr {$x_gate_contact + $half}] [expr {$y_gate_contact + $half}]]

    # HALF TURN
    foreach shape $shapes {
        lassign $shape role x1 y1 x2 y2
        lappend shapes_turned [list $role [expr {$span - $x2}] [expr {$height - $y2}] [expr {$span - $x1}] [expr {$height - $y1}]]
    }
    foreach cut $cuts {
        lassign $cut role x y
        lappend cuts_turned [list $role [expr {$span - $x}] [expr {$height - $y}]]
    }

    # WELL
    set well [list [expr {$x_pullup - $outer - $r(NW.c)}] [expr {-$region / 2.0 - $r(NW.c)}] \
        [expr {$span - $x_pullup + $outer + $r(NW.c)}] [expr {$height + $region / 2.0 + $r(NW.c)}]]

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit [concat $shapes $shapes_turned] [concat $cuts $cuts_turned]
        draw::rect nwell {*}$well
    }
    set pins [dict create]
    foreach {name x y} [list q $x_node $node_y qb [expr {$span - $x_node}] [expr {$height - $node_y}] \
        vss_left $x_node 0 vss_right [expr {$span - $x_node}] $height \
        vdd_left $x_pullup 0 vdd_right [expr {$span - $x_pullup}] $height \
        feedback_left $feedback_x $middle_y feedback_right [expr {$span - $feedback_x}] [expr {$height - $middle_y}] \
        q_pullup $x_pullup $drain_y qb_pullup [expr {$span - $x_pullup}] [expr {$height - $drain_y}] \
        gate_q $x_cross $cross_y gate_qb $x_gate_contact $y_gate_contact \
        feedback_gate_left $gate_x $gate_y feedback_gate_right [expr {$span - $gate_x}] [expr {$height - $gate_y}]] {
        dict set pins $name [draw::map $x $y]
    }
    set left [expr {$feedback_x - $region / 2.0}]
    return [dict create bbox [draw::box $left [lindex $well 1] [expr {$span - $left}] [lindex $well 3]] \
        pins $pins span $span height $height height_min $height_min \
        lower [list $lower [expr {$lower + $l}]] upper [list $upper [expr {$upper + $l}]] \
        middle_y $middle_y node_x $x_node node_y $node_y pulldown_top $pulldown_top inner $inner join_x $join_x \
        pullup_x $x_pullup drain_y $drain_y drain_top $drain_top cross_x $x_cross cross_y $cross_y centre $centre \
        feedback_x $feedback_x feedback_gate_x $gate_x feedback_gate_y $gate_y \
        well [draw::box {*}$well] contact_region $region pad $pad]
}
