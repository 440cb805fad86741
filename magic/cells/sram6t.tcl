proc build_sram6t {} {
    # TIE SITE
    # The substrate tie sits on the left edge, so the left strip keeps pSD.j from it, and the
    # left word-line contact shares that edge
    set left [tie_term]
    set core [core6t $::sizes -left $left -left_reach $left]
    set tie [corner_tie [dict get $core q_x]]
    dict set core substrate_ties [list $tie]
    foreach port {BL BLB WL Q QB VDD VSS} {
        draw::label $port {*}[core6t_port $core $port]
    }
    fix_bbox [dict get $core span] [dict get $core height]
    return $core
}
