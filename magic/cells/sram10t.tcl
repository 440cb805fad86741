proc build_sram10t {} {
    foreach name {Cnt.a Cnt.c Cnt.e Cnt.f Gat.d M2.a M2.b M2.c M3.a M3.b M3.c M3.c1 V1.a V2.a} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set access_width [dict get $::sizes access_width]
    set length [dict get $::sizes length]
    set pair_sizes [list -pulldown_width [dict get $::sizes st_pulldown_width] \
        -feedback_width [dict get $::sizes st_feedback_width] \
        -pullup_width [dict get $::sizes st_pullup_width] -length $length]

    # PLAN
    # The feedback drain contacts sit on the left and right cell edges, shared with the neighbours
    set plan [stpair {*}$pair_sizes -dry 1]
    set left [expr {-[dict get $plan feedback_x]}]
    set span [dict get $plan span]
    set width [expr {2 * $left + $span}]
    set m3 [draw::ceil [expr {max($r(M3.a), $r(V2.a) + 2 * $r(M3.c)) / 2.0}]]
    set metal3 [expr {$m3 + 2 * ($r(M3.b) + 2 * $m3) + $r(M3.b) / 2.0}]
    set height [draw::ceil [expr {max([dict get $plan height_min], $metal3)}]]
    set node_y [dict get $plan node_y]
    set middle_y [dict get $plan middle_y]
    set landing [expr {$r(V1.a) / 2.0 + $r(M2.c)}]

    # METAL3 TRACKS
    # VSS on the shared bottom edge, WL on the first track and VDD on the second, where the landing
    # of the right feedback drain keeps M2.b from the substrate tie's bar
    set pitch [expr {2 * $m3 + $r(M3.b)}]
    set vdd_y [expr {2 * $pitch}]
    set word_line $pitch

    # DEVICES
    set pair [stpair {*}$pair_sizes -height $height -origin [list $left 0]]
    # Each access device is drawn on a strip of twice the distance from its storage contact to its
    # bitline edge, so that the contact lands at the middle as access expects, and mirrored so that
    # its word-line contact sits inside the strip, clear of the feedback gate contact outside it
    set strip [expr {2 * ($height - $node_y)}]
    set clear [expr {$access_width < $region ? max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d)) : $r(Cnt.f)}]
    set track [expr {$strip / 2.0 + $c / 2.0 + $clear}]
    # The word-line contact keeps Cnt.e from the full width of NL1, which runs Act.c past its gate
    # and so beside the access gate's contact
    set reach [expr {[dict get $plan inner] - $region + $r(Cnt.e) + $c / 2.0}]
    set word_line_x [expr {$left + $region + $reach}]
    set bl_x [draw::floor [expr {min($left + $region / 2.0, $word_line_x - $landing - $r(M2.b) - $r(M2.a) / 2.0)}]]
    set blb_x [expr {$width - $bl_x}]
    set bitline [expr {$left + $region - $bl_x}]
    set left_origin [list [expr {$left + $region}] [expr {2 * $node_y - $height}]]
    set left_access [access -width $access_width -length $length -height $strip -track $track -reach $reach \
        -bitline_x $bitline -word_line [expr {$word_line - [lindex $left_origin 1]}] -origin $left_origin -orient FN]
    set right_origin [list [expr {$left + $span - $region}] $strip]
    set right_access [access -width $access_width -length $length -height $strip -track $track -reach $reach \
        -bitline_x $bitline -word_line [expr {$strip - $word_line}] -origin $right_origin -orient FS]
    draw::place {0 0} N

    # VSS
    # The left strip's VSS drops to the rail outside BL; the right strip's comes down a Metal2 line
    set vss_x [expr {$bl_x - $r(M2.a) / 2.0 - $r(M2.b) - $landing}]
    set vss_right_x [expr {$width - $vss_x}]
    set end [expr {$r(V1.a) / 2.0 + [rules::get M2.c1]}]
    edge_strip $vss_x [expr {$left + [dict get $plan node_x]}] 0
    draw::cut via1 $vss_x 0
    draw::cut via2 $vss_x 0
    metal2_landing $vss_x 0 0
    edge_strip [expr {$width - $left - [dict get $plan node_x]}] $vss_right_x $height
    draw::cut via1 $vss_right_x $height
    draw::cut via2 $vss_right_x 0
    draw::rect metal2 [expr {$vss_right_x - $landing}] [expr {-$end}] [expr {$vss_right_x + $landing}] [expr {$height + $end}]

    # SUBSTRATE TIE
    # Centred on the bottom right corner and shared by the four cells that meet there; a Metal2
    # bar joins it to the right VSS line
    set shortest [dict get [tapstrap -kind substrate -dry 1] shortest]
    set tie_length [expr {2 * [draw::ceil [expr {$shortest / 2.0}]]}]
    set tie [tapstrap -kind substrate -length $tie_length -origin [list [expr {$width - ($tie_length - $region) / 2.0}] 0]]
    draw::place {0 0} N
    draw::cut via1 $width 0
    draw::rect metal2 [expr {$vss_right_x - $landing}] [expr {-$landing}] [expr {$width + $end}] $landing

    # VDD
    # The pull-up sources join the Metal2 line over the middle of the well on each edge, as in the
    # 6T core, and the feedback drains on the cell edges reach the VDD track through Via1 and Via2
    set vdd_x [expr {$left + [dict get $plan centre]}]
    set pullup_x [expr {$left + [dict get $plan pullup_x]}]
    set pullup_right_x [expr {$width - $pullup_x}]
    set well_tie [well_supply $pullup_x $pullup_right_x $vdd_x $height $region]
    draw::cut via2 $vdd_x $vdd_y
    lassign [draw::via1_pad] pad_x pad_y
    foreach {x y} [list 0 $middle_y $width [expr {$height - $middle_y}]] {
        draw::rect metal1 [expr {$x - $pad_y}] [expr {$y - $pad_x}] [expr {$x + $pad_y}] [expr {$y + $pad_x}]
        draw::cut via1 $x $y
        metal2_landing $x [expr {min($y, $vdd_y)}] [expr {max($y, $vdd_y)}]
        draw::cut via2 $x $vdd_y
    }

    # METAL3
    set overhang [expr {$r(V2.a) / 2.0 + $r(M3.c1)}]
    foreach y [list 0 $vdd_y $word_line] {
        draw::rect metal3 [expr {-$overhang}] [expr {$y - $m3}] [expr {$width + $overhang}] [expr {$y + $m3}]
    }

    # BITLINES
    foreach x [list $bl_x $blb_x] {
        draw::rect metal2 [expr {$x - $r(M2.a) / 2.0}] [expr {-$end}] [expr {$x + $r(M2.a) / 2.0}] [expr {$height + $end}]
    }

    # PORTS
    set middle [expr {$height / 2.0}]
    set q [dict get $pair pins q]
    set qb [dict get $pair pins qb]
    foreach {port layer x y} [list BL metal2 $bl_x $middle BLB metal2 $blb_x $middle \
        WL metal3 [expr {$width / 2.0}] $word_line Q metal1 {*}$q QB metal1 {*}$qb \
        VDD metal2 $vdd_x $middle VSS metal3 [expr {$width / 2.0}] 0] {
        draw::label $port $layer $x $y
    }
    fix_bbox $width $height

    return [dict create span $width height $height left $left core_span $span pair $pair plan $plan \
        bl_x $bl_x blb_x $blb_x vdd_x $vdd_x vss_x $vss_x vss_right_x $vss_right_x \
        word_line_y $word_line vdd_y $vdd_y metal3_half $m3 left_access $left_access right_access $right_access \
        substrate_ties [list $tie] well_ties [list $well_tie] well [dict get $pair well]]
}
