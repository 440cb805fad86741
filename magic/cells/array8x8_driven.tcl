source [file join [file dirname [file normalize [info script]]] sram8t.tcl]

proc build_array8x8_driven {} {
    # BITCELL
    set parent [cellname list self]
    file delete -force sram8t.mag
    load sram8t -silent
    build_sram8t
    save sram8t
    load $parent -silent

    # ARRAY
    set array [tiler -cell sram8t -rows 8 -columns 8 -strap_width 0.30 -driver 1]

    # PORTS
    foreach line {BL BLB RBL} {
        for {set index 0} {$index < 8} {incr index} {
            lassign [dict get $array pins $line$index] layer x y width height
            draw::centred $layer $x $y $width $height
            draw::label $line$index $layer $x $y
        }
    }
    for {set index 0} {$index < 8} {incr index} {
        foreach input {WS RS} {
            draw::label $input$index {*}[dict get $array pins $input$index]
        }
        foreach line {WL RWL} {
            lassign [dict get $array inner $line$index] layer x y width height
            draw::centred $layer $x $y $width $height
            draw::label $line$index $layer $x $y 0
        }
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
