source [file join [file dirname [file normalize [info script]]] sram8t.tcl]

proc build_array8x8 {} {
    # BITCELL
    file delete -force sram8t.mag
    load sram8t -silent
    build_sram8t
    save sram8t
    load array8x8 -silent

    # ARRAY
    # Straps of 0.30 um keep the IR drop of a column low without reaching the wide-metal rules
    set array [tiler -cell sram8t -rows 8 -columns 8 -strap_width 0.30]

    # PORTS
    # Each port gets a copy of its line over one cell in the top cell, so the label lies on top-cell paint
    foreach line {WL RWL BL BLB RBL} {
        for {set index 0} {$index < 8} {incr index} {
            lassign [dict get $array pins $line$index] layer x y width height
            draw::centred $layer $x $y $width $height
            draw::label $line$index $layer $x $y
        }
    }
    # STORAGE NODES
    # Plain labels keep the Q names under a layout fault, where LVS matches no net by name
    set square [rules::get M1.a]
    dict for {name spec} [dict get $array nodes] {
        lassign $spec layer x y
        draw::centred $layer $x $y $square $square
        draw::label $name $layer $x $y 0
    }
    lassign [lindex [dict get $array straps VSS] 0] x y
    draw::label VSS metal4 $x $y
    lassign [dict get $array buses VDD] layer x y
    draw::label VDD $layer $x $y

    lassign [dict get $array bbox] x1 y1 x2 y2
    dict set array span [expr {$x2 - $x1}]
    dict set array height [expr {$y2 - $y1}]
    return $array
}
