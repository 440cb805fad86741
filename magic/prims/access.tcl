proc access {args} {
    set o [draw::options access {width required length required height required track required \
        reach "" bitline_x "" word_line "" origin {0 0} orient N dry 0} $args]
    set w [draw::size access width [dict get $o width] Act.a {} 1]
    set l [draw::size access length [dict get $o length] Gat.a {} 1]
    set height [draw::size access height [dict get $o height] Act.a [rules::get Act.a] 1]
    draw::point access origin [dict get $o origin]
    draw::orientation access [dict get $o orient]

    # RULES
    foreach name {Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.e Cnt.f M1.c1 M1.d V1.a V1.c V1.c1 M2.c M2.c1 M2.d V2.a} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # TRACK
    # The gate runs along x on the track, between the storage contact at mid-height and the
    # bitline contact on the top edge
    set track [dict get $o track]
    if {[llength $track] != 1 || ![string is double -strict $track]} {
        error "access: track '$track' is not the y of the gate's lower edge in um (track)"
    }
    draw::on_grid access track $track
    set clear $r(Cnt.f)
    if {$w < $region} {
        set clear [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    }
    set node_y [expr {$height / 2.0}]
    set track_min [expr {$node_y + $c / 2.0 + $clear}]
    set track_max [expr {$height - $c / 2.0 - $clear - $l}]
    if {$track < $track_min - 1e-9} {
        error "access: track [draw::show $track] um is below [draw::show $track_min] um, too close to the storage contact (Cnt.f)"
    }
    if {$track > $track_max + 1e-9} {
        error "access: track [draw::show $track] um is above [draw::show $track_max] um, too close to the bitline contact (Cnt.f)"
    }
    set gate_y [expr {$track + $l / 2.0}]

    # WORD-LINE CONTACT
    # The gate's contact sits beyond the strip's outer edge, at reach from it
    set reach_min [expr {$r(Cnt.e) + $c / 2.0}]
    set reach [dict get $o reach]
    if {$reach eq ""} {
        set reach $reach_min
    }
    set reach [draw::size access reach $reach Cnt.e $reach_min]

    # DEVICE
    if {$w < $region} {
        set strip [list [expr {($region - $w) / 2.0}] [expr {($region + $w) / 2.0}]]
    } else {
        set strip [list 0 $w]
    }
    set x_node [expr {$region / 2.0}]
    set outer [expr {max($w, $region)}]
    set shapes [list \
        [list ndiff {*}[lindex $strip 0] [expr {$node_y + $region / 2.0}] [lindex $strip 1] $height] \
        [list ndiff 0 [expr {$height - $region / 2.0}] $outer [expr {$height + $region / 2.0}]] \
        [list poly [expr {-$reach - $pad / 2.0}] $track [expr {[lindex $strip 1] + $r(Gat.c)}] [expr {$track + $l}]] \
        [list poly [expr {-$reach - $pad / 2.0}] [expr {$gate_y - $pad / 2.0}] [expr {-$reach + $pad / 2.0}] \
            [expr {$gate_y + $pad / 2.0}]]]
    set cuts [list [list ndiff_contact $x_node $height] [list poly_contact [expr {-$reach}] $gate_y]]

    # BITLINE PAD
    lassign [draw::via1_pad] pad_x pad_y
    set bitline_x [dict get $o bitline_x]
    if {$bitline_x eq ""} {
        set bitline_x $x_node
    }
    draw::on_grid access bitline_x $bitline_x
    lappend shapes [list metal1 [expr {min($x_node - $c / 2.0, $bitline_x - $pad_x)}] [expr {$height - $pad_y}] \
        [expr {max($x_node + $c / 2.0, $bitline_x + $pad_x)}] [expr {$height + $pad_y}]]
    lappend cuts [list via1 $bitline_x $height]

    # WORD-LINE STACK
    # The Metal1 pad and the Metal2 landing grow from the track toward the cell centre, away from the mirrored row
    set top [expr {$gate_y + max($c / 2.0 + $r(M1.c1), $r(V1.a) / 2.0 + $r(V1.c1))}]
    lappend shapes [list metal1 [expr {-$reach - $pad_x}] [expr {$top - 2 * $pad_y}] [expr {-$reach + $pad_x}] $top]
    lappend cuts [list via1 [expr {-$reach}] $gate_y]
    set word_line [dict get $o word_line]
    if {$word_line ne ""} {
        set half [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
        set end [expr {$r(V1.a) / 2.0 + $r(M2.c1)}]
        set landing_top [expr {max($gate_y, $word_line) + $end}]
        set landing_bottom [expr {min(min($gate_y, $word_line) - $end, $landing_top - $r(M2.d) / (2 * $half))}]
        lappend shapes [list metal2 [expr {-$reach - $half}] [draw::floor $landing_bottom] [expr {-$reach + $half}] $landing_top]
        lappend cuts [list via2 [expr {-$reach}] $word_line]
    }

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    return [dict create \
        bbox [draw::box [expr {-$reach - $pad / 2.0}] $track [expr {[lindex $strip 1] + $r(Gat.c)}] [expr {$height + $pad_y}]] \
        pins [dict create bitline [draw::map $bitline_x $height] word_line [draw::map [expr {-$reach}] $gate_y] \
            gate [draw::map $x_node $gate_y]] \
        track_min $track_min track_max $track_max reach $reach reach_min $reach_min \
        pad_half_width $pad_x pad_half_height $pad_y]
}
