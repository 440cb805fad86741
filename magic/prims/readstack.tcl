proc readstack {args} {
    set o [draw::options readstack {width required length required height required tracks required \
        edge "" join "" word_line "" origin {0 0} orient N dry 0} $args]
    set w [draw::size readstack width [dict get $o width] Act.a]
    set l [draw::size readstack length [dict get $o length] Gat.a {} 1]
    set height [draw::size readstack height [dict get $o height] Act.a [rules::get Act.a] 1]
    draw::point readstack origin [dict get $o origin]
    draw::orientation readstack [dict get $o orient]

    # RULES
    foreach name {Gat.b Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.e Cnt.f M1.c1 V1.a V1.c1 M2.c M2.c1 M2.d} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # TRACKS
    # The strip runs up the cell from its VSS contact on the bottom edge to its RBL contact on the
    # top edge; the lower gate is on the storage track and the upper gate on the read word-line track
    set tracks [dict get $o tracks]
    if {[llength $tracks] != 2} {
        error "readstack: tracks '$tracks' is not {lower upper}, the y of each gate's lower edge (tracks)"
    }
    lassign $tracks low high
    foreach y $tracks {
        if {![string is double -strict $y]} {
            error "readstack: tracks '$tracks' is not {lower upper} in um (tracks)"
        }
        draw::on_grid readstack tracks $y
    }
    set clear $r(Cnt.f)
    if {$w < $region} {
        set clear [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    }
    set low_min [expr {$c / 2.0 + $clear}]
    if {$low < $low_min - 1e-9} {
        error "readstack: lower track [draw::show $low] um is below [draw::show $low_min] um, too close to the VSS contact (Cnt.f)"
    }
    if {$high < $low + $l + $r(Gat.b) - 1e-9} {
        error "readstack: upper track [draw::show $high] um is less than Gat.b above the lower gate (Gat.b)"
    }
    set high_max [expr {$height - $c / 2.0 - $clear - $l}]
    if {$high > $high_max + 1e-9} {
        error "readstack: upper track [draw::show $high] um is above [draw::show $high_max] um, too close to the RBL contact (Cnt.f)"
    }
    set rwl_y [expr {$high + $l / 2.0}]

    # COLUMNS
    # The read word-line contact sits on the cell edge at x = 0, shared with the mirrored neighbour
    set edge_min [expr {$r(Cnt.e) + $c / 2.0}]
    set edge [dict get $o edge]
    if {$edge eq ""} {
        set edge $edge_min
    }
    set edge [draw::size readstack edge $edge Cnt.e $edge_min]
    set outer [expr {max($w, $region)}]
    set x_strip [expr {$edge + $region / 2.0}]
    set right [expr {$edge + $outer}]
    set join [dict get $o join]
    if {$join eq ""} {
        set join [expr {$right + $r(Gat.c)}]
    }
    draw::size readstack join $join Gat.c [expr {$right + $r(Gat.c)}]

    # DEVICES
    if {$w < $region} {
        set strip [list [expr {$x_strip - $w / 2.0}] [expr {$x_strip + $w / 2.0}]]
    } else {
        set strip [list $edge [expr {$edge + $w}]]
    }
    set shapes [list \
        [list ndiff [lindex $strip 0] 0 [lindex $strip 1] $height] \
        [list ndiff $edge [expr {-$region / 2.0}] $right [expr {$region / 2.0}]] \
        [list ndiff $edge [expr {$height - $region / 2.0}] $right [expr {$height + $region / 2.0}]] \
        [list poly [expr {$edge - $r(Gat.c)}] $low $join [expr {$low + $l}]] \
        [list poly [expr {-$pad / 2.0}] $high [expr {$right + $r(Gat.c)}] [expr {$high + $l}]] \
        [list poly [expr {-$pad / 2.0}] [expr {$rwl_y - $pad / 2.0}] [expr {$pad / 2.0}] [expr {$rwl_y + $pad / 2.0}]]]
    set cuts [list [list ndiff_contact $x_strip 0] [list ndiff_contact $x_strip $height] [list poly_contact 0 $rwl_y]]

    # READ BITLINE PAD
    lassign [draw::via1_pad] pad_x pad_y
    lappend shapes [list metal1 [expr {$x_strip - $pad_x}] [expr {$height - $pad_y}] [expr {$x_strip + $pad_x}] [expr {$height + $pad_y}]]
    lappend cuts [list via1 $x_strip $height]

    # READ WORD-LINE STACK
    # The Metal1 pad and the Metal2 landing grow from the track toward the cell centre, away from the mirrored row
    set top [expr {$rwl_y + max($c / 2.0 + $r(M1.c1), $r(V1.a) / 2.0 + $r(V1.c1))}]
    lappend shapes [list metal1 [expr {-$pad_x}] [expr {$top - 2 * $pad_y}] $pad_x $top]
    lappend cuts [list via1 0 $rwl_y]
    set word_line [dict get $o word_line]
    if {$word_line ne ""} {
        set half [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
        set end [expr {$r(V1.a) / 2.0 + $r(M2.c1)}]
        set landing_top [expr {max($rwl_y, $word_line) + $end}]
        set landing_bottom [expr {min(min($rwl_y, $word_line) - $end, $landing_top - $r(M2.d) / (2 * $half))}]
        lappend shapes [list metal2 [expr {-$half}] [draw::floor $landing_bottom] $half $landing_top]
        lappend cuts [list via2 0 $word_line]
    }

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    return [dict create \
        bbox [draw::box [expr {-$pad / 2.0}] [expr {-$pad_y}] $join [expr {$height + $pad_y}]] \
        pins [dict create source [draw::map $x_strip 0] bitline [draw::map $x_strip $height] \
            word_line [draw::map 0 $rwl_y] storage [draw::map [expr {($right + $join) / 2.0}] [expr {$low + $l / 2.0}]]] \
        bitline_x $x_strip right $right edge $edge edge_min $edge_min end_cap [expr {$right + $r(Gat.c)}] \
        pad_half_width $pad_x pad_half_height $pad_y]
}
