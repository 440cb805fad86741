source [file join [file dirname [file normalize [info script]]] sram8t.tcl]
source [file join [file dirname [file normalize [info script]]] array.tcl]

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
    return [label_array $array]
}
