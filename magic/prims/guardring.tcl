proc guardring {args} {
    set o [draw::options guardring {box required width "" pitch "" space "" dry 0} $args]
    foreach name {Act.b Cnt.a Cnt.b Cnt.c M1.b NW.d pSD.c1 pSD.j} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]

    # BOX
    set box [dict get $o box]
    if {[llength $box] != 4} {
        error "guardring: box '$box' is not {x1 y1 x2 y2} (box)"
    }
    lassign $box x1 y1 x2 y2
    draw::point guardring box [list $x1 $y1]
    draw::point guardring box [list $x2 $y2]
    foreach {side low high} [list width $x1 $x2 height $y1 $y2] {
        if {$high - $low < [rules::get grid] - 1e-9} {
            error "guardring: box $side [draw::show [expr {$high - $low}]] um is too small, it must be positive (box)"
        }
    }

    # SIZES
    set width [dict get $o width]
    if {$width eq ""} {
        set width $region
    }
    set width [draw::size guardring width $width Cnt.c $region 1]
    set least_pitch [expr {$c + $r(Cnt.b)}]
    set pitch [dict get $o pitch]
    if {$pitch eq ""} {
        set pitch $least_pitch
    }
    set pitch [draw::size guardring pitch $pitch Cnt.b $least_pitch]
    # The ring keeps its pSD off the NFET gates and its Activ off the NWell that may reach the box edge
    set least_space [expr {max($r(NW.d), $r(pSD.j) + $r(pSD.c1), $r(Act.b), $r(M1.b))}]
    set space_rule [expr {$r(NW.d) >= $r(pSD.j) + $r(pSD.c1) ? "NW.d" : "pSD.j"}]
    set space [dict get $o space]
    if {$space eq ""} {
        set space [draw::ceil $least_space]
    }
    set space [draw::size guardring space $space $space_rule $least_space]

    # RING
    set ix1 [expr {$x1 - $space}]
    set iy1 [expr {$y1 - $space}]
    set ix2 [expr {$x2 + $space}]
    set iy2 [expr {$y2 + $space}]
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    set shapes {}
    foreach side $sides {
        lappend shapes [list substrate_tie {*}$side] [list metal1 {*}$side]
    }

    # CONTACTS
    # Each side runs from corner contact to corner contact at no more than the pitch
    set half [expr {$width / 2.0}]
    set cx1 [expr {$ox1 + $half}]
    set cy1 [expr {$oy1 + $half}]
    set cx2 [expr {$ox2 - $half}]
    set cy2 [expr {$oy2 - $half}]
    set cuts {}
    set gaps {}
    foreach {horizontal fixed start end} [list 1 $cy1 $cx1 $cx2 1 $cy2 $cx1 $cx2 0 $cx1 $cy1 $cy2 0 $cx2 $cy1 $cy2] {
        set length [expr {$end - $start}]
        set count [expr {max(1, int(ceil($length / $pitch - 1e-9)))}]
        while {$count > 1 && $length / $count < $least_pitch - 1e-9} {
            incr count -1
        }
        set previous ""
        for {set i 0} {$i <= $count} {incr i} {
            set along [expr {$start + [draw::floor [expr {$i * $length / $count}]]}]
            if {$previous ne ""} {
                lappend gaps [expr {$along - $previous}]
            }
            set previous $along
            # Corner contacts belong to the horizontal sides
            if {$horizontal} {
                lappend cuts [list substrate_tie_contact $along $fixed]
            } elseif {$i > 0 && $i < $count} {
                lappend cuts [list substrate_tie_contact $fixed $along]
            }
        }
    }

    draw::place {0 0} N
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    return [dict create bbox [list $ox1 $oy1 $ox2 $oy2] inner [list $ix1 $iy1 $ix2 $iy2] \
        centre_line [list $cx1 $cy1 $cx2 $cy2] pins [dict create vss [list $cx1 $cy1]] \
        width $width pitch $pitch space $space contacts [llength $cuts] \
        largest_gap [tcl::mathfunc::max {*}$gaps] smallest_gap [tcl::mathfunc::min {*}$gaps]]
}
