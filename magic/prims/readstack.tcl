proc readstack {args} {
    set o [draw::options readstack {width required length required drop 0 rise "" origin {0 0} orient N dry 0} $args]
    set w [draw::size readstack width [dict get $o width] Act.a]
    set l [draw::size readstack length [dict get $o length] Gat.a {} 1]
    draw::point readstack origin [dict get $o origin]
    draw::orientation readstack [dict get $o orient]

    # RULES
    foreach name {Gat.b Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.f M1.c1} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # COLUMNS
    # The source end butts a supply contact region that may be taller than the row, so the
    # lower gate keeps Gat.d from it as well as Cnt.f from its contact
    set clear [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    set xl [expr {$c / 2.0 + $clear + $l / 2.0}]
    set xu [expr {$xl + $l + $r(Gat.b)}]
    set xd [expr {$xu + $l / 2.0 + $r(Gat.d) + $region / 2.0}]
    set row [expr {max($w, $region)}]

    # ROWS
    set upper_bottom [expr {$row + $r(Gat.d)}]
    set upper_y [expr {$upper_bottom + $pad / 2.0}]
    set rise_min [expr {$upper_bottom + $pad + $r(Gat.b) + $pad / 2.0}]
    set rise [dict get $o rise]
    if {$rise eq ""} {
        set rise $rise_min
    }
    draw::size readstack rise $rise Gat.b $rise_min
    set drop [draw::size readstack drop [dict get $o drop] grid 0]

    # DEVICES
    set half [expr {$l / 2.0}]
    set upper_x [expr {$xu - $half + $pad / 2.0}]
    set shapes [list \
        [list ndiff [expr {-$region / 2.0}] 0 [expr {$xd + $region / 2.0}] $w] \
        [list ndiff [expr {-$region / 2.0}] 0 [expr {$region / 2.0}] $row] \
        [list ndiff [expr {$xd - $region / 2.0}] [expr {-$drop - $region / 2.0}] [expr {$xd + $region / 2.0}] $row] \
        [list poly [expr {$xl - $half}] [expr {-$r(Gat.c)}] [expr {$xl + $half}] [expr {$rise + $pad / 2.0}]] \
        [list poly [expr {$xl - $pad / 2.0}] [expr {$rise - $pad / 2.0}] [expr {$xl + $pad / 2.0}] [expr {$rise + $pad / 2.0}]] \
        [list poly [expr {$xu - $half}] [expr {-$r(Gat.c)}] [expr {$xu + $half}] [expr {$upper_bottom + $pad}]] \
        [list poly [expr {$xu - $half}] $upper_bottom [expr {$xu - $half + $pad}] [expr {$upper_bottom + $pad}]]]
    set cuts [list [list poly_contact $xl $rise] [list poly_contact $upper_x $upper_y] \
        [list ndiff_contact $xd [expr {-$drop}]] [list via1 $xd [expr {-$drop}]]]

    # METAL1
    set end $r(M1.c1)
    foreach {x y} [list $xl $rise $upper_x $upper_y] {
        lappend shapes [list metal1 [expr {$x - $c / 2.0 - $end}] [expr {$y - $c / 2.0}] \
            [expr {$x + $c / 2.0 + $end}] [expr {$y + $c / 2.0}]]
    }
    lassign [draw::via1_pad] pad_x pad_y
    lappend shapes [list metal1 [expr {$xd - $pad_x}] [expr {-$drop - $pad_y}] [expr {$xd + $pad_x}] [expr {-$drop + $pad_y}]]

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    return [dict create \
        bbox [draw::box [expr {-$region / 2.0}] [expr {min(-$drop - $pad_y, -$r(Gat.c))}] \
            [expr {$xd + $region / 2.0}] [expr {$rise + $pad / 2.0}]] \
        pins [dict create source [draw::map 0 0] bitline [draw::map $xd [expr {-$drop}]] \
            word_line [draw::map $upper_x $upper_y] storage [draw::map $xl $rise]] \
        bitline_x $xd right [expr {$xd + $region / 2.0}] rise_min $rise_min \
        pad_half_width $pad_x pad_half_height $pad_y]
}
