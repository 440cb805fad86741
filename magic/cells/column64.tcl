source [file join [file dirname [file normalize [info script]]] sram8t.tcl]
source [file join [file dirname [file normalize [info script]]] array.tcl]

proc build_column64 {} {
    set rows 64
    set columns 1

    # BITCELL
    file delete -force sram8t.mag
    load sram8t -silent
    build_sram8t
    save sram8t
    load column64 -silent

    # ARRAY
    set array [tiler -cell sram8t -rows $rows -columns $columns -strap_width 0.30]

    # PORTS
    # The bit lines are labelled over row 0, so the bench's periphery meets them at that end and
    # row 63 holds the far cell
    foreach {line count} [list WL $rows RWL $rows BL $columns BLB $columns RBL $columns] {
        for {set index 0} {$index < $count} {incr index} {
            lassign [dict get $array pins $line$index] layer x y width height
            draw::centred $layer $x $y $width $height
            draw::label $line$index $layer $x $y
        }
    }
    set array [label_array $array]
    puts "column64: [dict get $array tie_rows] tie rows"
    return $array
}
