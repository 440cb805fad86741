proc xpair {args} {
    set o [draw::options xpair {pulldown_width required pullup_width required length required span "" \
        branch_min 0 origin {0 0} orient N dry 0} $args]
    set pd [draw::size xpair pulldown_width [dict get $o pulldown_width] Act.a]
    set pu [draw::size xpair pullup_width [dict get $o pullup_width] Act.a]
    set l [draw::size xpair length [dict get $o length] Gat.a {} 1]
    draw::point xpair origin [dict get $o origin]
    draw::orientation xpair [dict get $o orient]

    # RULES
    foreach name {Act.b Gat.b Gat.c Gat.d Cnt.a Cnt.c Cnt.d Cnt.e Cnt.f M1.c1 NW.c} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]

    # COLUMNS
    # A device narrower than its contact region is a dogbone, so the widened region keeps Gat.d to the gate
    set clear $r(Cnt.f)
    if {$pd < $region || $pu < $region} {
        set clear [expr {max($r(Cnt.f), $r(Cnt.c) + $r(Gat.d))}]
    }
    set xg [expr {$c / 2.0 + $clear + $l / 2.0}]
    set xq [expr {$xg + $l / 2.0 + $r(Gat.b) + $pad / 2.0}]
    set span_min [expr {2 * $xq + $region + $r(Act.b)}]
    set span [dict get $o span]
    if {$span eq ""} {
        set span $span_min
    }
    draw::size xpair span $span Act.b $span_min
    set xqb [expr {$span - $xq}]
    set xgr [expr {$span - $xg}]

    # ROWS
    set nrow [expr {max($pd, $region)}]
    set prow [expr {max($pu, $region)}]
    set yn [draw::floor [expr {$nrow / 2.0}]]
    set riser [expr {max($r(Cnt.e) + $c / 2.0, $r(Gat.d) + $pad / 2.0)}]
    # A neighbour may need the upper branch higher, to land its own contact beside it
    set step [expr {$pad / 2.0 + $r(Gat.b) + $l / 2.0}]
    set branch_min [draw::size xpair branch_min [dict get $o branch_min] grid 0]
    set y1 [expr {max($nrow + $riser, $branch_min - $step)}]
    set y2 [expr {$y1 + $step}]
    set ybp [expr {$y2 + $riser}]
    set yp [expr {$ybp + [draw::floor [expr {$prow / 2.0}]]}]
    set ytp [expr {$ybp + $prow}]
    set gate_top [expr {$ybp + $pu + $r(Gat.c)}]

    set shapes {}
    set cuts {}

    # DIFFUSION
    foreach {role contact y0 width rowh yc} [list ndiff ndiff_contact 0 $pd $nrow $yn pdiff pdiff_contact $ybp $pu $prow $yp] {
        foreach {xs xd} [list 0 $xq $span $xqb] {
            set lo [expr {min($xs, $xd) - $region / 2.0}]
            set hi [expr {max($xs, $xd) + $region / 2.0}]
            lappend shapes [list $role $lo $y0 $hi [expr {$y0 + $width}]]
            foreach x [list $xs $xd] {
                lappend shapes [list $role [expr {$x - $region / 2.0}] $y0 [expr {$x + $region / 2.0}] [expr {$y0 + $rowh}]]
                lappend cuts [list $contact $x $yc]
            }
        }
    }
    lappend shapes [list nwell [expr {-$region / 2.0 - $r(NW.c)}] [expr {$ybp - $r(NW.c)}] \
        [expr {$span + $region / 2.0 + $r(NW.c)}] [expr {$ytp + $r(NW.c)}]]

    # GATES AND CROSS-COUPLING
    set half [expr {$l / 2.0}]
    foreach {x branch_y far pad_x} [list $xg $y2 [expr {$xqb + $pad / 2.0}] $xqb $xgr $y1 [expr {$xq - $pad / 2.0}] $xq] {
        lappend shapes [list poly [expr {$x - $half}] [expr {-$r(Gat.c)}] [expr {$x + $half}] $gate_top]
        lappend shapes [list poly [expr {min($x - $half, $far)}] [expr {$branch_y - $half}] \
            [expr {max($x + $half, $far)}] [expr {$branch_y + $half}]]
        lappend shapes [list poly [expr {$pad_x - $pad / 2.0}] [expr {$branch_y - $pad / 2.0}] \
            [expr {$pad_x + $pad / 2.0}] [expr {$branch_y + $pad / 2.0}]]
        lappend cuts [list poly_contact $pad_x $branch_y]
    }

    # STORAGE NODES
    set end $r(M1.c1)
    foreach x [list $xq $xqb] {
        lappend shapes [list metal1 [expr {$x - $c / 2.0}] [expr {$yn - $c / 2.0 - $end}] \
            [expr {$x + $c / 2.0}] [expr {$yp + $c / 2.0 + $end}]]
    }

    # SUPPLY CONTACT PADS
    foreach x [list 0 $span] {
        lappend shapes [list metal1 [expr {$x - $c / 2.0}] [expr {$yn - $c / 2.0 - $end}] \
            [expr {$x + $c / 2.0}] [expr {$yn + $c / 2.0 + $end}]]
        lappend shapes [list metal1 [expr {$x - $c / 2.0 - $end}] [expr {$yp - $c / 2.0}] \
            [expr {$x + $c / 2.0 + $end}] [expr {$yp + $c / 2.0}]]
    }

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    set pins [dict create]
    foreach {name x y} [list q $xq $yn qb $xqb $yn q_pullup $xq $yp qb_pullup $xqb $yp \
        vss_left 0 $yn vss_right $span $yn vdd_left 0 $yp vdd_right $span $yp \
        gate_left $xg $y2 gate_right $xgr $y1] {
        dict set pins $name [draw::map $x $y]
    }
    return [dict create \
        bbox [draw::box [expr {-$region / 2.0 - $r(NW.c)}] [expr {-$r(Gat.c)}] \
            [expr {$span + $region / 2.0 + $r(NW.c)}] [expr {$ytp + $r(NW.c)}]] \
        pins $pins span $span span_min $span_min q_x $xq gate_x $xg \
        pulldown_top $nrow pullup_bottom $ybp pullup_top $ytp pullup_gate_top [expr {$ybp + $pu}] \
        branch_low $y1 branch_high $y2 contact_region $region]
}
