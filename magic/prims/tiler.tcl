proc tiler {args} {
    set o [draw::options tiler {cell required rows required columns required ring {} strap_width "" driver 0 dry 0} $args]
    set name [dict get $o cell]
    if {![info exists ::tiles] || ![dict exists $::tiles $name]} {
        set known [expr {[info exists ::tiles] ? [join [dict keys $::tiles] {, }] : ""}]
        error "tiler: cell '$name' is unknown, no builder has described it (known: $known)"
    }
    foreach count {rows columns} {
        set value [dict get $o $count]
        if {![string is integer -strict $value]} {
            error "tiler: $count '$value' is not a whole number"
        }
        if {$value < 1} {
            error "tiler: $count $value is not a positive count"
        }
        if {$value > $::draw::most_lines} {
            error "tiler: $count $value is above $::draw::most_lines, the most that the word-line driver is sized for"
        }
        set $count $value
    }
    set tile [dict get $::tiles $name]
    dict for {supply spec} [dict get $tile columns] {
        if {[llength $spec] != 2 || [lindex $spec 0] ne "metal2"} {
            error "tiler: supply line $supply runs on [lindex $spec 0], but the bus takes a Metal2 line through Via2 (columns)"
        }
    }
    set w [dict get $tile width]
    set h [dict get $tile height]
    set strap [dict get $o strap_width]
    if {$strap eq ""} {
        set strap [rules::get M4.a]
    }
    set strap [draw::size tiler strap_width $strap M4.a]
    set dry [dict get $o dry]
    set driven [dict get $o driver]
    if {$driven ni {0 1}} {
        error "tiler: driver '$driven' is not 0 or 1"
    }
    if {!$dry && [lsearch -exact [cellname list allcells] $name] < 0} {
        error "tiler: cell '$name' is described but not drawn"
    }

    # PLACEMENT
    # Columns mirror about x and rows about y, so that neighbours share their edge shapes
    set at_x {{w column x} {expr {$column % 2 ? ($column + 1) * $w - $x : $column * $w + $x}}}
    set at_y {{h row y} {expr {$row % 2 ? ($row + 1) * $h - $y : $row * $h + $y}}}
    lassign [dict get $tile bbox] bx1 by1 bx2 by2
    set xs [list [apply $at_x $w 0 $bx1] [apply $at_x $w [expr {$columns - 1}] $bx2] \
        [apply $at_x $w [expr {$columns - 1}] $bx1]]
    set box_x1 [tcl::mathfunc::min {*}$xs]
    set box_x2 [tcl::mathfunc::max {*}$xs]

    # DRIVER COLUMN
    # The drivers sit left of the array, their end caps kept from the array's box by the largest
    # space between an NFET and a substrate tie or between two shapes of one layer
    if {$driven} {
        set driver [wldriver -cell $name -columns $columns -dry 1]
        set driver_gap [draw::ceil [expr {max([rules::get pSD.j] + [rules::get pSD.c1], [rules::get Gat.b], \
            [rules::get M1.b], [rules::get M2.b], [rules::get M3.b])}]]
        set driver_x [draw::floor [expr {$box_x1 - $driver_gap - [dict get $driver width]}]]
        set box_x1 $driver_x
    }
    set ring_options [dict get $o ring]
    set probe [guardring -box [list $box_x1 0 $box_x2 [expr {$rows * $h}]] -dry 1 {*}$ring_options]
    set margin [dict get $probe space]

    # TIE ROWS
    # Side rings and tie rows span the array, so an N+ point is covered when it lies within LU.b
    # across of a side ring or along of a tie row; tie rows go in at the shared edges of row pairs
    set reach [rules::get LU.b]
    lassign [dict get $tile nplus] nx1 ny1 nx2 ny2
    set ring_left [expr {$box_x1 - $margin}]
    set ring_right [expr {$box_x2 + $margin}]
    set open 0
    set own [dict get $tile tie_reach]
    if {$own eq "" || $own > $reach} {
        for {set column 0} {$column < $columns} {incr column} {
            set a [apply $at_x $w $column $nx1]
            set b [apply $at_x $w $column $nx2]
            if {max(min($a, $b), $ring_left + $reach) < min(max($a, $b), $ring_right - $reach)} {
                set open 1
            }
        }
    }
    set ties {}
    set clear [dict get $tile tie_clearance]
    set tie_width [dict get [tapstrap -kind substrate -dry 1] width]
    set gap [expr {2 * $clear + $tie_width}]
    if {$open} {
        # Work in unshifted rows: a tie row in its gap reaches LU.b less the clearance either way
        set along [expr {$reach - $clear}]
        set covered [expr {$by1 - $margin + $reach}]
        set last [expr {$rows - 1}]
        set top_cover [expr {max([apply $at_y $h $last $by1], [apply $at_y $h $last $by2]) + $margin - $reach}]
        for {set row 0} {$row < $rows} {incr row} {
            set a [apply $at_y $h $row $ny1]
            set b [apply $at_y $h $row $ny2]
            set high [expr {max($a, $b)}]
            set lowest [expr {max(min($a, $b), $covered)}]
            if {$high <= $covered + 1e-9} {
                continue
            }
            if {$lowest >= $top_cover - 1e-9} {
                break
            }
            set edge ""
            for {set pair 1} {2 * $pair < $rows} {incr pair} {
                set y [expr {2 * $pair * $h}]
                if {$y - $along <= $lowest + 1e-9 && ($ties eq "" || $y > [lindex $ties end])} {
                    set edge $y
                }
            }
            if {$edge eq "" || $edge + $along < $high - 1e-9} {
                error "tiler: no shared edge of a row pair can hold a tie row within LU.b of row $row"
            }
            lappend ties $edge
            set covered [expr {$edge + $along}]
        }
    }

    if {$driven && [llength $ties]} {
        error "tiler: the driver column cannot run across the tie rows that [llength $ties] gaps of $name need"
    }

    # Each row moves up by the gaps of the tie rows below it
    set shifts {}
    for {set row 0} {$row < $rows} {incr row} {
        set below 0
        foreach edge $ties {
            if {$row * $h >= $edge - 1e-9} {
                incr below
            }
        }
        lappend shifts [expr {$below * $gap}]
    }
    set height [expr {$rows * $h + [llength $ties] * $gap}]
    set ys {}
    foreach row [list 0 [expr {$rows - 1}]] {
        foreach y [list $by1 $by2] {
            lappend ys [expr {[apply $at_y $h $row $y] + [lindex $shifts $row]}]
        }
    }
    if {$driven} {
        foreach row [list 0 [expr {$rows - 1}]] {
            foreach y [list [lindex [dict get $driver bbox] 1] [lindex [dict get $driver bbox] 3]] {
                lappend ys [apply $at_y $h $row $y]
            }
        }
    }
    set extent [list $box_x1 [tcl::mathfunc::min {*}$ys] $box_x2 [tcl::mathfunc::max {*}$ys]]
    set ring [guardring -box $extent -dry 1 {*}$ring_options]

    # SUPPLY BUSES
    # A supply that runs up each column on Metal2 crosses the ring and lands on a Metal3 bus below
    # and above it, clear of the landings of the ring's VSS stacks
    set m3 [expr {max([rules::get M3.a], [rules::get V2.a] + 2 * [rules::get M3.c]) / 2.0}]
    set ring_landing [expr {[rules::get V2.a] / 2.0 + [rules::get M3.c]}]
    set offset [draw::ceil [expr {$ring_landing + [rules::get M3.b] + $m3}]]
    set via_end [expr {[rules::get V2.a] / 2.0 + [rules::get M2.c1]}]
    set bus_end [expr {[rules::get V2.a] / 2.0 + [rules::get M3.c1]}]
    lassign [dict get $ring centre_line] cx1 cy1 cx2 cy2
    set bus_ys [list [expr {$cy1 - $offset}] [expr {$cy2 + $offset}]]
    set outer [dict get $ring bbox]
    if {[dict size [dict get $tile columns]]} {
        lset outer 1 [expr {min([lindex $outer 1], [lindex $bus_ys 0] - $m3)}]
        lset outer 3 [expr {max([lindex $outer 3], [lindex $bus_ys 1] + $m3)}]
    }

    # PINS
    set pins [dict create]
    dict for {line spec} [dict get $tile lines] {
        lassign $spec layer direction at half
        if {$direction eq "vertical"} {
            for {set column 0} {$column < $columns} {incr column} {
                dict set pins $line$column [list $layer [apply $at_x $w $column $at] [expr {$h / 2.0}] \
                    [expr {2 * $half}] $h]
            }
        } else {
            for {set row 0} {$row < $rows} {incr row} {
                dict set pins $line$row [list $layer [expr {$w / 2.0}] \
                    [expr {[apply $at_y $h $row $at] + [lindex $shifts $row]}] $w [expr {2 * $half}]]
            }
        }
    }

    # DRIVER PINS
    # The row inputs become the array's ports, and the word lines inner nets between driver and array
    set inner [dict create]
    set drivers {}
    if {$driven} {
        for {set row 0} {$row < $rows} {incr row} {
            set orient [expr {$row % 2 ? "FS" : "N"}]
            set y [expr {$row % 2 ? ($row + 1) * $h : $row * $h}]
            set plan [wldriver -cell $name -columns $columns -origin [list $driver_x $y] -orient $orient -dry 1]
            lappend drivers [list $driver_x $y $orient]
            foreach input {WS RS} {
                dict set pins $input$row [dict get $plan pins $input]
            }
            foreach line {WL RWL} {
                dict set inner $line$row [dict get $pins $line$row]
                dict unset pins $line$row
            }
        }
    }

    # STORAGE NODES
    # Each inner net the tile names is returned for every instance, under the array schematic's name
    set nodes [dict create]
    dict for {node spec} [dict get $tile nodes] {
        lassign $spec layer x y
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                dict set nodes ${node}_row${row}_column$column [list $layer [draw::snap [apply $at_x $w $column $x]] \
                    [draw::snap [expr {[apply $at_y $h $row $y] + [lindex $shifts $row]}]]]
            }
        }
    }
    set result [dict create bbox $outer array $extent width [expr {$columns * $w}] \
        height $height tie_rows [llength $ties] ties $ties ring $ring pins $pins nodes $nodes inner $inner]
    if {$driven} {
        dict set result driver [dict create x $driver_x width [dict get $driver width] sizes [dict get $driver sizes]]
    }
    if {$dry} {
        return $result
    }

    # INSTANCES
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set flip [lindex {{} h v 180} [expr {($column % 2) + 2 * ($row % 2)}]]
            set x [draw::units [apply $at_x $w $column 0]]
            set y [draw::units [expr {[apply $at_y $h $row 0] + [lindex $shifts $row]}]]
            magic::box values $x $y $x $y
            magic::getcell $name {*}$flip child 0 0 parent $x $y
            magic::identify x${row}_$column
        }
    }

    # DRIVERS
    # Each row's WL, RWL and lower-edge VSS rail cross the gap to the array on Metal3
    foreach placement $drivers {
        lassign $placement x y orient
        wldriver -cell $name -columns $columns -origin [list $x $y] -orient $orient
        draw::place [list $x $y] $orient
        dict for {line spec} [dict get $tile lines] {
            lassign $spec layer direction at half
            if {$direction eq "horizontal"} {
                draw::rect $layer [expr {[dict get $driver width] - $half}] [expr {$at - $half}] \
                    [expr {-$driver_x}] [expr {$at + $half}]
            }
        }
        set rail [expr {[rules::get M3.a] / 2.0}]
        draw::rect metal3 [expr {[dict get $driver width] - $rail}] [expr {-$rail}] [expr {-$driver_x}] $rail
        draw::place {0 0} N
    }

    # TIE ROW SHAPES
    # Each tie row carries the vertical lines across its gap
    set tie_centres {}
    set index 0
    foreach edge $ties {
        set bottom [expr {$edge + $index * $gap}]
        incr index
        set y [expr {$bottom + $clear + $tie_width / 2.0}]
        tapstrap -kind substrate -length [expr {$columns * $w}] -width $tie_width \
            -origin [list [expr {$tie_width / 2.0}] $y]
        draw::place {0 0} N
        lappend tie_centres $y
        set crossing [dict get $tile lines]
        dict for {supply spec} [dict get $tile columns] {
            lassign $spec layer at
            dict set crossing $supply [list $layer vertical $at [expr {[rules::get M2.a] / 2.0}]]
        }
        dict for {line spec} $crossing {
            lassign $spec layer direction at half
            if {$direction eq "vertical"} {
                for {set column 0} {$column < $columns} {incr column} {
                    set x [apply $at_x $w $column $at]
                    draw::rect $layer [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $gap}]
                }
            }
        }
    }
    draw::place {0 0} N

    # SUPPLY STRAPS
    # Each column carries one Metal4 strap per railed supply with a via stack onto every rail of
    # that supply. VSS straps reach over the ring and land on its Metal1 and on each tie row, with
    # their landings along the ring so that they stay inside it.
    lassign [dict get $ring centre_line] cx1 cy1 cx2 cy2
    set end [expr {[rules::get V3.a] / 2.0 + [rules::get M4.c1]}]
    set straps {}
    dict for {supply spec} [dict get $tile rails] {
        lassign $spec layer edge
        set rails {}
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {[apply $at_y $h $row [expr {$edge eq "top" ? $h : 0}]] + [lindex $shifts $row]}]
            if {[lsearch -real $rails $y] < 0} {
                lappend rails $y
            }
        }
        set rails [lsort -real $rails]
        for {set column 0} {$column < $columns} {incr column} {
            set x [apply $at_x $w $column [dict get $tile straps $supply]]
            foreach y $rails {
                draw::stack $x $y $layer metal4
            }
            set low [lindex $rails 0]
            set high [lindex $rails end]
            if {$supply eq "VSS"} {
                foreach y [list $cy1 $cy2 {*}$tie_centres] {
                    draw::stack $x $y metal1 metal4 x
                }
                set low $cy1
                set high $cy2
            }
            draw::rect metal4 [expr {$x - $strap / 2.0}] [expr {$low - $end}] \
                [expr {$x + $strap / 2.0}] [expr {$high + $end}]
            dict lappend straps $supply [list $x [expr {($low + $high) / 2.0}]]
        }
    }
    dict set result straps $straps

    # SUPPLY BUS SHAPES
    set buses {}
    dict for {supply spec} [dict get $tile columns] {
        lassign $spec layer at
        set half [expr {[rules::get M2.a] / 2.0}]
        set xs {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend xs [apply $at_x $w $column $at]
        }
        if {$driven} {
            foreach line [dict get $driver supply_lines] {
                lassign $line net x
                if {$net eq $supply} {
                    lappend xs [expr {$driver_x + $x}]
                }
            }
        }
        foreach x $xs {
            draw::rect $layer [expr {$x - $half}] [expr {[lindex $bus_ys 0] - $via_end}] \
                [expr {$x + $half}] [expr {[lindex $bus_ys 1] + $via_end}]
            foreach y $bus_ys {
                draw::cut via2 $x $y
            }
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        # Over a single column the bus is no more than its landing, so it grows along x to M3.d
        set reach [draw::ceil [expr {max($bus_end, [rules::get M3.d] / (4 * $m3) - ($right - $left) / 2.0)}]]
        foreach y $bus_ys {
            draw::rect metal3 [expr {$left - $reach}] [expr {$y - $m3}] [expr {$right + $reach}] [expr {$y + $m3}]
        }
        dict set buses $supply [list metal3 [lindex $xs 0] [lindex $bus_ys 0]]
    }
    dict set result buses $buses

    # GUARD RING
    # The ring goes in a cell of its own, because its contacts split the paint into many tiles
    # and would take the array's own file past 50 KB
    set parent [cellname list self]
    set ring_cell ${parent}_ring
    file delete -force $ring_cell.mag
    magic::load $ring_cell -silent
    guardring -box $extent {*}$ring_options
    draw::place {0 0} N
    magic::save $ring_cell
    magic::load $parent -silent
    magic::box values 0 0 0 0
    magic::getcell $ring_cell child 0 0 parent 0 0
    magic::identify guard_ring
    dict set result ring_cell $ring_cell
    return $result
}
