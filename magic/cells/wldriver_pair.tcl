source [file join [file dirname [file normalize [info script]]] sram8t.tcl]

proc build_wldriver_pair {} {
    # TILE
    # The bitcell is drawn in a scratch cell only for its tile entry, and never saved
    set parent [cellname list self]
    load wldriver_pair_tile -silent
    build_sram8t
    load $parent -silent
    cellname delete wldriver_pair_tile

    # DRIVERS
    # Row 1 is row 0 mirrored about the shared upper edge, as the tiler mirrors the bitcell rows
    set height [dict get $::tiles sram8t height]
    set rows [list \
        [wldriver -cell sram8t -columns 64] \
        [wldriver -cell sram8t -columns 64 -origin [list 0 [expr {2 * $height}]] -orient FS]]
    draw::place {0 0} N

    # PORTS
    foreach row {0 1} driver $rows {
        foreach pin {WS RS WL RWL} {
            draw::label $pin$row {*}[dict get $driver pins $pin]
        }
    }
    foreach pin {VDD VSS} {
        draw::label $pin {*}[dict get [lindex $rows 0] pins $pin]
    }
    set driver [lindex $rows 0]
    puts "wldriver_pair: sizes [dict get $driver sizes], loads [dict get $driver loads] fF"
    return [dict create span [dict get $driver width] height [expr {2 * $height}] sizes [dict get $driver sizes] \
        loads [dict get $driver loads]]
}
