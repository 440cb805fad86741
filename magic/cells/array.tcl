# Label the storage nodes and the supplies of a tiled array in the top cell, and give its span and height
proc label_array {array} {
    # STORAGE NODES
    # Plain labels keep the Q names under a layout fault, where LVS matches no net by name
    set square [rules::get M1.a]
    dict for {name spec} [dict get $array nodes] {
        lassign $spec layer x y
        draw::centred $layer $x $y $square $square
        draw::label $name $layer $x $y 0
    }

    # SUPPLIES
    lassign [lindex [dict get $array straps VSS] 0] x y
    draw::label VSS metal4 $x $y
    lassign [dict get $array buses VDD] layer x y
    draw::label VDD $layer $x $y

    lassign [dict get $array bbox] x1 y1 x2 y2
    dict set array span [expr {$x2 - $x1}]
    dict set array height [expr {$y2 - $y1}]
    return $array
}
