proc tapstrap {args} {
    set o [draw::options tapstrap {kind substrate length "" width "" origin {0 0} orient N dry 0} $args]
    set kind [dict get $o kind]
    if {$kind ni {substrate well}} {
        error "tapstrap: kind '$kind' is not substrate or well"
    }

    # RULES
    foreach name {Act.d Cnt.a Cnt.b Cnt.c M1.c1 NW.e pSD.c1 pSD.k} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set width [dict get $o width]
    if {$width eq ""} {
        set width $region
    }
    set width [draw::size tapstrap width $width Cnt.c $region 1]

    # SHORTEST STRAP
    # One contact, grown along the rail until the Activ area and, for a substrate tie, the pSD area are met
    set shortest [expr {max($region, $r(Act.d) / $width)}]
    if {$kind eq "substrate"} {
        set bloat $r(pSD.c1)
        set shortest [expr {max($shortest, $r(pSD.k) / ($width + 2 * $bloat) - 2 * $bloat)}]
    }
    set shortest [draw::ceil $shortest]
    set length [dict get $o length]
    if {$length eq ""} {
        set length $shortest
    }
    set rule [expr {$kind eq "substrate" ? "Act.d, pSD.k" : "Act.d"}]
    set length [draw::size tapstrap length $length $rule $shortest]
    draw::point tapstrap origin [dict get $o origin]
    draw::orientation tapstrap [dict get $o orient]

    # STRAP
    # The strap runs along +x from the contact at the origin
    set count [expr {int(floor(($length - $region + 1e-9) / ($c + $r(Cnt.b)))) + 1}]
    set last [expr {($count - 1) * ($c + $r(Cnt.b))}]
    set left [expr {-$region / 2.0}]
    set right [expr {$length - $region / 2.0}]
    set side [expr {$width / 2.0}]
    set shapes [list [list ${kind}_tie $left [expr {-$side}] $right $side]]
    set cuts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend cuts [list ${kind}_tie_contact [expr {$i * ($c + $r(Cnt.b))}] 0]
    }
    lappend shapes [list metal1 [expr {-$c / 2.0}] [expr {-$c / 2.0 - $r(M1.c1)}] \
        [expr {$last + $c / 2.0}] [expr {$c / 2.0 + $r(M1.c1)}]]
    set bbox [list $left [expr {-$side}] $right $side]
    if {$kind eq "well"} {
        set grow $r(NW.e)
        set bbox [list [expr {$left - $grow}] [expr {-$side - $grow}] [expr {$right + $grow}] [expr {$side + $grow}]]
        lappend shapes [list nwell {*}$bbox]
    }

    draw::place [dict get $o origin] [dict get $o orient]
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
    }
    set contacts {}
    foreach cut $cuts {
        lappend contacts [draw::map [lindex $cut 1] [lindex $cut 2]]
    }
    return [dict create bbox [draw::box {*}$bbox] pins [dict create contacts $contacts] \
        length $length shortest $shortest width $width contacts $count]
}
