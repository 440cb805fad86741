source [file join [file dirname [file normalize [info script]]] sram8t.tcl]
source [file join [file dirname [file normalize [info script]]] array.tcl]

proc build_rowpair64 {} {
    set rows 2
    set columns 64

    # BITCELL
    file delete -force sram8t.mag
    load sram8t -silent
    build_sram8t
    save sram8t
    load rowpair64 -silent

    # ARRAY
    set array [tiler -cell sram8t -rows $rows -columns $columns -strap_width 0.30 -driver 1]

    # PORTS
    foreach line {BL BLB RBL} {
        for {set index 0} {$index < $columns} {incr index} {
            lassign [dict get $array pins $line$index] layer x y width height
            draw::centred $layer $x $y $width $height
            draw::label $line$index $layer $x $y
        }
    }
    # WORD LINES
    # Label each word line over its last cell, so that the far end keeps the net's name in the
    # R+C netlist that the word-line bench probes
    set pitch [expr {[dict get $array width] / $columns}]
    set far [expr {($columns - 1) * $pitch}]
    for {set index 0} {$index < $rows} {incr index} {
        foreach input {WS RS} {
            draw::label $input$index {*}[dict get $array pins $input$index]
        }
        foreach line {WL RWL} {
            lassign [dict get $array inner $line$index] layer x y width height
            draw::centred $layer [expr {$x + $far}] $y $width $height
            draw::label $line$index $layer [expr {$x + $far}] $y 0
        }
    }
    set array [label_array $array]
    puts "rowpair64: driver column [draw::show [dict get $array driver width]] um wide, sizes [dict get $array driver sizes]"
    return $array
}
