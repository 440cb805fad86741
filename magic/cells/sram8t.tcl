proc build_sram8t {} {
    set core [core6t $::sizes]
    set span [dict get $core span]
    set height [dict get $core height]
    set y0 [dict get $core pulldown_bottom]
    set rise [expr {[dict get $core branch_high] - $y0}]
    foreach name {Act.b Cnt.a M1.c1 M2.a M2.b M2.c V1.a} {
        set r($name) [rules::get $name]
    }

    # READ PORT
    # The read stack shares the right pull-down source contact, and its bitline contact sits on the bottom edge
    set stack [readstack -width [dict get $::sizes read_width] -length [dict get $::sizes length] \
        -drop $y0 -rise $rise -origin [list $span $y0]]
    draw::place {0 0} N
    lassign [dict get $stack pins bitline] rbl_x
    lassign [dict get $stack pins storage] qb_gate_x qb_gate_y
    lassign [dict get $stack pins word_line] rwl_x rwl_y
    set width [draw::ceil [expr {max($span + [dict get $stack right] + $r(Act.b) / 2.0, \
        $rbl_x + $r(M2.a) / 2.0 + $r(M2.b) / 2.0)}]]

    # STORAGE NODE TO READ GATE
    set c $r(Cnt.a)
    draw::rect metal1 [expr {[dict get $core qb_x] - $c / 2.0}] [expr {$qb_gate_y - $c / 2.0}] \
        [expr {$qb_gate_x + $c / 2.0 + $r(M1.c1)}] [expr {$qb_gate_y + $c / 2.0}]

    # READ WORD LINE
    # Land the via stack left of the read bitline so its Metal2 keeps M2.b
    set landing [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
    set via_x [expr {$rbl_x - $r(M2.a) / 2.0 - $r(M2.b) - $landing}]
    metal1_landing $via_x $rwl_y
    draw::rect metal1 $via_x [expr {$rwl_y - $c / 2.0}] $rwl_x [expr {$rwl_y + $c / 2.0}]
    draw::cut via1 $via_x $rwl_y
    metal2_landing $via_x $rwl_y $rwl_y
    draw::cut via2 $via_x $rwl_y
    set m3 [dict get $core metal3_half]
    draw::rect metal3 0 [expr {$rwl_y - $m3}] $width [expr {$rwl_y + $m3}]

    # READ BITLINE
    draw::rect metal2 [expr {$rbl_x - $r(M2.a) / 2.0}] [expr {-$r(V1.a) / 2.0 - [rules::get M2.c1]}] \
        [expr {$rbl_x + $r(M2.a) / 2.0}] $height

    # RAILS AND LINES TO THE CELL EDGE
    set rail [dict get $core rail]
    draw::rect metal1 $span [expr {$height - $rail / 2.0}] $width [expr {$height + $rail / 2.0}]
    draw::rect metal3 $span [expr {-$m3}] $width $m3
    set wl [dict get $core word_line_y]
    draw::rect metal3 $span [expr {$wl - $m3}] $width [expr {$wl + $m3}]

    # PORTS
    set middle [expr {($height + $y0) / 2.0}]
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
    set region [dict get $core pair contact_region]
    set bl [dict get $core bl_x]
    set blb [dict get $core blb_x]
    dict set ::tiles sram8t [dict create width $width height $height bbox $bbox \
        nplus [list [expr {-$region / 2.0}] [expr {-$region / 2.0}] \
            [expr {$span + [dict get $stack right]}] [dict get $core pulldown_top]] \
        tie_reach [expr {hypot($width, $height)}] \
        tie_clearance [expr {-[lindex $bbox 1] + max([rules::get Act.b], [rules::get M1.b], \
            [rules::get pSD.j] + [rules::get pSD.c1])}] \
        rails {VDD {metal1 top} VSS {metal3 bottom}} \
        straps [dict create VDD [expr {($blb + $rbl_x) / 2.0}] VSS [expr {$span / 2.0}]] \
        lines [dict create \
            BL [list metal2 vertical $bl [expr {$r(M2.a) / 2.0}]] \
            BLB [list metal2 vertical $blb [expr {$r(M2.a) / 2.0}]] \
            RBL [list metal2 vertical $rbl_x [expr {$r(M2.a) / 2.0}]] \
            WL [list metal3 horizontal [dict get $core word_line_y] $m3] \
            RWL [list metal3 horizontal $rwl_y $m3]] \
        nodes [dict create Q [core6t_port $core Q]]]
    dict set core span $width
    return $core
}
