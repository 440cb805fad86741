proc build_sram8t {} {
    foreach name {Gat.b M2.a M2.c1 M3.b V1.a V2.a M3.c1} {
        set r($name) [rules::get $name]
    }
    set read_width [dict get $::sizes read_width]
    set length [dict get $::sizes length]

    # PLAN
    # The read strip keeps the tie term from the read-side edge, and the split word line puts the
    # left word-line contact between the read strip's end cap and the left strip
    set edge [tie_term]
    set region [expr {[rules::get Cnt.a] + 2 * [rules::get Cnt.c]}]
    set pad [expr {[rules::get Cnt.a] + 2 * [rules::get Cnt.d]}]
    set reach [expr {[rules::get Cnt.e] + [rules::get Cnt.a] / 2.0}]
    set end_cap [expr {$edge + max($read_width, $region) + [rules::get Gat.c]}]
    set left [draw::snap [expr {$end_cap + $r(Gat.b) + $pad / 2.0 + $reach}]]
    set core [core6t $::sizes -left $left -left_reach $reach -tracks 2]
    set width [dict get $core span]
    set height [dict get $core height]
    set m3 [dict get $core metal3_half]
    set rwl_y [expr {[dict get $core word_line_y] + 2 * $m3 + $r(M3.b)}]

    # READ PORT
    set stack [readstack -width $read_width -length $length -height $height \
        -tracks [list [lindex [dict get $core low] 0] [lindex [dict get $core high] 0]] -edge $edge \
        -join [expr {$left - [rules::get Gat.c]}] -word_line $rwl_y]
    draw::place {0 0} N
    set rbl_x [dict get $stack bitline_x]
    set tie [corner_tie [dict get $core q_x]]
    dict set core substrate_ties [list $tie]
    set end [expr {$r(V1.a) / 2.0 + $r(M2.c1)}]
    draw::rect metal2 [expr {$rbl_x - $r(M2.a) / 2.0}] [expr {-$end}] [expr {$rbl_x + $r(M2.a) / 2.0}] [expr {$height + $end}]
    set overhang [expr {$r(V2.a) / 2.0 + $r(M3.c1)}]
    draw::rect metal3 [expr {-$overhang}] [expr {$rwl_y - $m3}] [expr {$width + $overhang}] [expr {$rwl_y + $m3}]

    # PORTS
    set middle [expr {$height / 2.0}]
    foreach port {BL BLB WL RWL RBL Q QB VDD VSS} {
        switch -- $port {
            RWL { draw::label RWL metal3 [expr {$width / 2.0}] $rwl_y }
            RBL { draw::label RBL metal2 $rbl_x $middle }
            default { draw::label $port {*}[core6t_port $core $port] }
        }
    }
    fix_bbox $width $height

    # TILE
    # Every N+ point lies within one cell diagonal of the cell's own corner tie
    magic::select top cell
    set bbox {}
    foreach value [magic::box values] {
        lappend bbox [expr {$value * [rules::get grid]}]
    }
    magic::select clear
    dict set ::tiles sram8t [dict create width $width height $height bbox $bbox \
        nplus [list $edge [expr {-$region / 2.0}] [expr {$width - [edge_term]}] [expr {$height + $region / 2.0}]] \
        tie_reach [expr {hypot($width, $height)}] \
        tie_clearance [expr {-[lindex $bbox 1] + max([rules::get Act.b], [rules::get M1.b], \
            [rules::get pSD.j] + [rules::get pSD.c1])}] \
        rails {VSS {metal3 bottom}} \
        columns [dict create VDD [list metal2 [dict get $core vdd_x]]] \
        straps [dict create VSS [dict get $core vss_right_x]] \
        lines [dict create \
            BL [list metal2 vertical [dict get $core bl_x] [expr {$r(M2.a) / 2.0}]] \
            BLB [list metal2 vertical [dict get $core blb_x] [expr {$r(M2.a) / 2.0}]] \
            RBL [list metal2 vertical $rbl_x [expr {$r(M2.a) / 2.0}]] \
            WL [list metal3 horizontal [dict get $core word_line_y] $m3] \
            RWL [list metal3 horizontal $rwl_y $m3]] \
        nodes [dict create Q [core6t_port $core Q]]]
    dict set core rbl_x $rbl_x
    dict set core rwl_y $rwl_y
    return $core
}
