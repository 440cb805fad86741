proc access {args} {
    set o [draw::options access {width required length required reach "" origin {0 0} orient N dry 0} $args]
    set w [draw::size access width [dict get $o width] Act.a {} 1]
    set l [draw::size access length [dict get $o length] Gat.a {} 1]
    draw::point access origin [dict get $o origin]
    draw::orientation access [dict get $o orient]

    # RULES
    foreach name {Act.c Gat.c Gat.d Cnt.a Cnt.c Cnt.f} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set clear $r(Cnt.f)
    if {$w < $region} {
        set clear [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    }
    set gate_bottom [expr {$c / 2.0 + $clear}]
    set gate_top [expr {$gate_bottom + $l}]
    set reach_min [expr {$gate_top + $r(Act.c)}]
    set reach [dict get $o reach]
    if {$reach eq ""} {
        set reach $reach_min
    }
    draw::size access reach $reach Act.c $reach_min

    # DEVICE
    set half [expr {$w / 2.0}]
    set wide [expr {max($w, $region) / 2.0}]
    set shapes [list \
        [list ndiff [expr {-$wide}] [expr {-$region / 2.0}] $wide [expr {$region / 2.0}]] \
        [list ndiff [expr {-$half}] [expr {-$region / 2.0}] $half $reach] \
        [list poly [expr {-$half - $r(Gat.c)}] $gate_bottom [expr {$half + $r(Gat.c)}] $gate_top]]
    set cuts [list [list ndiff_contact 0 0] [list via1 0 0]]

    # BITLINE PAD
    lassign [draw::via1_pad] pad_x pad_y
    lappend shapes [list metal1 [expr {-$pad_x}] [expr {-$pad_y}] $pad_x $pad_y]

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    return [dict create \
        bbox [draw::box [expr {-$half - $r(Gat.c)}] [expr {-$pad_y}] [expr {$half + $r(Gat.c)}] $reach] \
        pins [dict create bitline [draw::map 0 0] gate [draw::map 0 [expr {($gate_bottom + $gate_top) / 2.0}]]] \
        gate_bottom $gate_bottom gate_top $gate_top gate_reach [expr {$half + $r(Gat.c)}] \
        reach $reach reach_min $reach_min pad_half_width $pad_x pad_half_height $pad_y]
}
