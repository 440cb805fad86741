proc wldriver {args} {
    set o [draw::options wldriver {cell required columns required length "" \
        input_nmos_width 0.50 input_pmos_width 1.00 \
        word_line_nmos_width "" word_line_pmos_width "" read_word_line_nmos_width "" read_word_line_pmos_width "" \
        gate_load 0.51 word_line_wire 3.39 read_word_line_wire 2.36 drive 0.02 \
        origin {0 0} orient N dry 0} $args]

    # COLUMNS
    set columns [dict get $o columns]
    if {![string is integer -strict $columns]} {
        error "wldriver: columns '$columns' is not a whole number"
    }
    set most $::draw::most_lines
    if {$columns < 1 || $columns > $most} {
        error "wldriver: columns $columns is outside 1 to $most, the counts that the driver is sized for"
    }

    # TILE
    set name [dict get $o cell]
    if {![info exists ::tiles] || ![dict exists $::tiles $name]} {
        set known [expr {[info exists ::tiles] ? [join [dict keys $::tiles] {, }] : ""}]
        error "wldriver: cell '$name' is unknown, no builder has described it (known: $known)"
    }
    set tile [dict get $::tiles $name]
    foreach line {WL RWL} {
        if {![dict exists $tile lines $line] || [lindex [dict get $tile lines $line] 1] ne "horizontal"} {
            error "wldriver: cell '$name' has no horizontal $line line to drive (lines)"
        }
    }
    lassign [dict get $tile lines WL] line_layer - word_line_y line_half
    set read_word_line_y [lindex [dict get $tile lines RWL] 2]

    # RULES
    foreach name {Act.a Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Gat.b Gat.c Gat.d M1.c1 M1.d M2.b M2.c M2.c1 M2.d \
            M3.b M3.c1 NW.c NW.d V1.a V1.c V1.c1 V2.a pSD.c pSD.c1 pSD.d1 pSD.i pSD.j grid magic_psd_close} {
        set r($name) [rules::get $name]
    }
    set c $r(Cnt.a)
    set region [draw::snap [expr {$c + 2 * $r(Cnt.c)}]]
    set pad [draw::snap [expr {$c + 2 * $r(Cnt.d)}]]
    set reach [expr {$r(Cnt.e) + $c / 2.0}]

    # LOADS
    foreach key {gate_load word_line_wire read_word_line_wire drive} {
        set value [dict get $o $key]
        if {![string is double -strict $value] || $value < 0} {
            error "wldriver: $key '$value' is not a number of at least 0"
        }
        set $key $value
    }
    if {$drive <= 0} {
        error "wldriver: drive $drive um/fF cannot size an output stage, it must be positive"
    }
    # The WL carries both access gates of each cell and the RWL the upper read gate
    set loads [dict create word_line [expr {$columns * (2 * $gate_load + $word_line_wire)}] \
        read_word_line [expr {$columns * ($gate_load + $read_word_line_wire)}]]

    # SIZES
    # Every device is drawn as two fingers, so a width is at least two Act.a and halves onto the grid
    set least [expr {2 * $r(Act.a)}]
    set step [expr {2 * $r(grid)}]
    set l [dict get $o length]
    if {$l eq ""} {
        set l [rules::get Gat.a]
    }
    set l [draw::size wldriver length $l Gat.a {} 1]
    set sizes [dict create length $l]
    foreach line {word_line read_word_line} {
        set pmos [expr {max($least, ceil($drive * [dict get $loads $line] / $step - 1e-6) * $step)}]
        set nmos [expr {max($least, ceil($pmos / 2.0 / $step - 1e-6) * $step)}]
        foreach {type value} [list pmos $pmos nmos $nmos] {
            if {[dict get $o ${line}_${type}_width] eq ""} {
                dict set o ${line}_${type}_width [draw::snap $value]
            }
        }
    }
    foreach key {input_nmos_width input_pmos_width word_line_nmos_width word_line_pmos_width \
            read_word_line_nmos_width read_word_line_pmos_width} {
        set value [draw::size wldriver $key [dict get $o $key] "Act.a in each of two fingers" $least]
        if {abs($value / $step - round($value / $step)) > 1e-6} {
            error "wldriver: $key $value um is off the [expr {round($step * 1000)}] nm grid that two equal fingers need (grid)"
        }
        dict set sizes $key $value
    }
    draw::point wldriver origin [dict get $o origin]
    draw::orientation wldriver [dict get $o orient]

    # TRACKS
    # Each device has its sources on both row edges, shared with the mirrored row, and its drain at
    # mid-height; a finger narrower than its contacts is a dogbone, whose regions keep Gat.d from the gates
    set narrowest [tcl::mathfunc::min {*}[lmap key [dict keys $sizes *width] {dict get $sizes $key}]]
    set clear [expr {$c / 2.0 + $r(Cnt.f)}]
    if {$narrowest / 2.0 < $region - 1e-9} {
        set clear [expr {max($clear, $c / 2.0 + $r(Cnt.c) + $r(Gat.d))}]
    }
    set height [draw::size wldriver height [dict get $tile height] "the cell's height" [expr {$r(grid)}] 1]
    set middle [expr {$height / 2.0}]
    set low [draw::floor [expr {($middle - $l) / 2.0}]]
    if {$low < $clear - 1e-9 || $middle - $low - $l < $clear - 1e-9} {
        error "wldriver: a row of [draw::show $height] um leaves no room for two gates of [draw::show $l] um,\
            each [draw::show $clear] um from its contacts (Cnt.f, Gat.d)"
    }
    set gates [list $low [expr {$height - $low - $l}]]

    # ISLANDS
    # Along x: WS, N and P of the first WL stage, P and N of the WL output stage, RS, and the same
    # two stages for the RWL. A well tie sits on the upper row edge between the P islands of each
    # line and a substrate tie on the lower edge between the N islands of the two lines.
    set substrate [tapstrap -kind substrate -dry 1]
    set well [tapstrap -kind well -dry 1]
    set substrate_length [dict get $substrate shortest]
    set well_length [dict get $well shortest]
    set poly_gap [expr {$r(Gat.c) + $r(Gat.b) + $pad / 2.0 + $reach}]
    set well_gap [draw::ceil [expr {max(2 * ($r(pSD.i) + $r(pSD.d1)) + $well_length, $poly_gap, \
        2 * $r(pSD.c) + 2 * $r(magic_psd_close) + $r(grid))}]]
    set substrate_gap [draw::ceil [expr {max(2 * ($r(pSD.j) + $r(pSD.c1)) + $substrate_length, $poly_gap)}]]
    set pad_length [draw::ceil [expr {max($c, $r(M1.d) / ($c + 2 * $r(M1.c1)))}]]
    set stages [list \
        WS n [dict get $sizes input_nmos_width] p [dict get $sizes input_pmos_width] $well_gap \
        {} p [dict get $sizes word_line_pmos_width] n [dict get $sizes word_line_nmos_width] $substrate_gap \
        RS n [dict get $sizes input_nmos_width] p [dict get $sizes input_pmos_width] $well_gap \
        {} p [dict get $sizes read_word_line_pmos_width] n [dict get $sizes read_word_line_nmos_width] 0]
    set contact_x [expr {$pad_length - $c / 2.0}]
    set islands {}
    set inverters {}
    foreach {input first first_width second second_width gap} $stages {
        set left [expr {$contact_x + $reach}]
        set members {}
        foreach {type width} [list $first $first_width $second $second_width] {
            set finger [expr {$width / 2.0}]
            set outer [expr {max($finger, $region)}]
            set count [expr {int(floor(($outer - $region) / ($c + $r(Cnt.b)) + 1e-6)) + 1}]
            set contacts {}
            for {set i 0} {$i < $count} {incr i} {
                lappend contacts [expr {$left + $region / 2.0 + $i * ($c + $r(Cnt.b))}]
            }
            lappend islands [dict create type $type left $left finger $finger outer $outer contacts $contacts]
            lappend members [expr {[llength $islands] - 1}]
            set right [expr {$left + $outer}]
            set left [expr {$right + $r(NW.c) + $r(NW.d)}]
        }
        lappend inverters [dict create input $input contact $contact_x islands $members end [expr {$right + $r(Gat.c)}]]
        set contact_x [expr {$right + $gap - $reach}]
    }
    set width [draw::snap [dict get [lindex $inverters end] end]]

    # SUPPLY GROUPS
    # Neighbouring islands of one type share their edge strips and one supply line on Metal2, over
    # the tie between them or over a lone island's middle
    set groups [list {0} {1 2} {3 4} {5 6} {7}]
    # An edge strip holds its via and meets M1.d even over a lone dogbone
    set strip_half [draw::ceil [expr {max($r(V1.a) / 2.0 + $r(V1.c1), $pad_length / 2.0)}]]
    set supplies {}
    foreach group $groups {
        set first [lindex $islands [lindex $group 0]]
        set last [lindex $islands [lindex $group end]]
        set net [expr {[dict get $first type] eq "n" ? "VSS" : "VDD"}]
        set a [expr {[dict get $first left] + [dict get $first outer]}]
        set b [dict get $last left]
        if {[llength $group] == 1} {
            set line_x [draw::floor [expr {[dict get $first left] + [dict get $first outer] / 2.0}]]
            set tie ""
        } else {
            set length [expr {$net eq "VSS" ? $substrate_length : $well_length}]
            set tie_left [draw::floor [expr {($a + $b - $length) / 2.0}]]
            set line_x [draw::floor [expr {$tie_left + $length / 2.0}]]
            set tie [list [expr {$net eq "VSS" ? "substrate" : "well"}] $tie_left $length]
        }
        set from [expr {min([lindex [dict get $first contacts] 0] - $c / 2.0, $line_x - $strip_half)}]
        set to [expr {max([lindex [dict get $last contacts] end] + $c / 2.0, $line_x + $strip_half)}]
        lappend supplies [dict create net $net line_x $line_x tie $tie from $from to $to]
    }

    # OUTPUT LANDINGS
    # The Metal2 landing from the drain bar to the line's Metal3 track sits in the gap between the
    # output stage's islands, grown to M2.d about its middle but kept M2.b/2 inside the row edges
    set half_landing [expr {$r(V1.a) / 2.0 + $r(M2.c)}]
    set landing_end [expr {$r(V1.a) / 2.0 + $r(M2.c1)}]
    set landing_least [expr {$r(M2.d) / (2 * $half_landing)}]
    set outputs {}
    foreach inverter [list 1 3] line_y [list $word_line_y $read_word_line_y] {
        lassign [dict get [lindex $inverters $inverter] islands] one two
        set x [draw::floor [expr {([dict get [lindex $islands $one] left] + [dict get [lindex $islands $one] outer] \
            + [dict get [lindex $islands $two] left]) / 2.0}]]
        set bottom [expr {min($line_y, $middle) - $landing_end}]
        set top [expr {max($line_y, $middle) + $landing_end}]
        if {$top - $bottom < $landing_least} {
            set grow [expr {($landing_least - ($top - $bottom)) / 2.0}]
            set bottom [expr {$bottom - $grow}]
            set top [expr {$top + $grow}]
        }
        set edge [expr {$r(M2.b) / 2.0}]
        if {$top > $height - $edge} {
            set bottom [expr {$bottom - ($top - $height + $edge)}]
            set top [expr {$height - $edge}]
        }
        if {$bottom < $edge} {
            set top [expr {$top + $edge - $bottom}]
            set bottom $edge
        }
        if {$top > $height - $edge + 1e-9} {
            error "wldriver: the output landing to y [draw::show $line_y] um does not fit the row of [draw::show $height] um (M2.d, M2.b)"
        }
        lappend outputs [list $x $line_y [draw::floor $bottom] [draw::ceil $top]]
    }

    # SHAPES
    set shapes {}
    set cuts {}
    set bar [expr {$c / 2.0 + $r(M1.c1)}]
    set region_half [expr {$region / 2.0}]
    foreach island $islands {
        set diffusion [expr {[dict get $island type] eq "n" ? "ndiff" : "pdiff"}]
        set left [dict get $island left]
        lappend shapes [list $diffusion $left [expr {-$region_half}] [expr {$left + [dict get $island finger]}] \
            [expr {$height + $region_half}]]
        foreach y [list 0 $middle $height] {
            lappend shapes [list $diffusion $left [expr {$y - $region_half}] [expr {$left + [dict get $island outer]}] \
                [expr {$y + $region_half}]]
            foreach x [dict get $island contacts] {
                lappend cuts [list ${diffusion}_contact $x $y]
            }
        }
    }
    set next_inputs [list [dict get [lindex $inverters 1] contact] {} [dict get [lindex $inverters 3] contact] {}]
    foreach inverter $inverters next $next_inputs {
        set x [dict get $inverter contact]
        lassign [dict get $inverter islands] one two
        lappend shapes [list poly [expr {$x - $pad / 2.0}] [lindex $gates 0] [expr {$x + $pad / 2.0}] \
            [expr {[lindex $gates 1] + $l}]]
        foreach y $gates {
            lappend shapes [list poly [expr {$x - $pad / 2.0}] $y [dict get $inverter end] [expr {$y + $l}]]
        }
        lappend cuts [list poly_contact $x $middle]
        # A driven input ends the previous drain bar; a row input grows its pad away from the islands to M1.d
        if {[dict get $inverter input] ne ""} {
            lappend shapes [list metal1 [expr {$x + $c / 2.0 - $pad_length}] [expr {$middle - $bar}] \
                [expr {$x + $c / 2.0}] [expr {$middle + $bar}]]
        } else {
            lappend shapes [list metal1 [expr {$x - $c / 2.0}] [expr {$middle - $bar}] [expr {$x + $c / 2.0}] \
                [expr {$middle + $bar}]]
        }
        set start [expr {[lindex [dict get [lindex $islands $one] contacts] 0] - $c / 2.0}]
        set end [expr {[lindex [dict get [lindex $islands $two] contacts] end] + $c / 2.0}]
        if {$next ne ""} {
            set end [expr {$next + $c / 2.0}]
        }
        lappend shapes [list metal1 $start [expr {$middle - $bar}] $end [expr {$middle + $bar}]]
    }
    foreach supply $supplies {
        set x [dict get $supply line_x]
        foreach y [list 0 $height] {
            lappend shapes [list metal1 [dict get $supply from] [expr {$y - $bar}] [dict get $supply to] [expr {$y + $bar}]]
            lappend cuts [list via1 $x $y]
        }
        lappend shapes [list metal2 [expr {$x - $half_landing}] [expr {-$landing_end}] [expr {$x + $half_landing}] \
            [expr {$height + $landing_end}]]
        lappend cuts [list via2 $x [expr {[dict get $supply net] eq "VSS" ? 0 : $height}]]
    }
    set overhang [expr {$r(V2.a) / 2.0 + $r(M3.c1)}]
    foreach output $outputs {
        lassign $output x y bottom top
        lappend cuts [list via1 $x $middle] [list via2 $x $y]
        lappend shapes [list metal2 [expr {$x - $half_landing}] $bottom [expr {$x + $half_landing}] $top]
        lappend shapes [list $line_layer [expr {$x - $overhang}] [expr {$y - $line_half}] $width [expr {$y + $line_half}]]
    }
    # The VDD rail on the upper edge stops M3.b short of the RWL track, which the mirrored row has there too
    set rail_end [draw::floor [expr {[lindex $outputs 1 0] - $overhang - $r(M3.b)}]]
    lappend shapes [list $line_layer 0 [expr {-$line_half}] $width $line_half]
    lappend shapes [list $line_layer 0 [expr {$height - $line_half}] $rail_end [expr {$height + $line_half}]]

    # WELLS
    set wells {}
    foreach group {{1 2} {5 6}} {
        set first [lindex $islands [lindex $group 0]]
        set last [lindex $islands [lindex $group 1]]
        set box [list [expr {[dict get $first left] - $r(NW.c)}] [expr {-$region_half - $r(NW.c)}] \
            [expr {[dict get $last left] + [dict get $last outer] + $r(NW.c)}] [expr {$height + $region_half + $r(NW.c)}]]
        lappend wells $box
        lappend shapes [list nwell {*}$box]
    }

    # DRAWING
    set origin [dict get $o origin]
    set orient [dict get $o orient]
    draw::place $origin $orient
    if {![dict get $o dry]} {
        draw::emit $shapes $cuts
        foreach supply $supplies {
            set tie [dict get $supply tie]
            if {$tie eq ""} {
                continue
            }
            lassign $tie kind left length
            set y [expr {$kind eq "substrate" ? 0 : $height}]
            tapstrap -kind $kind -length $length -origin [draw::map [expr {$left + $region_half}] $y] -orient $orient
            draw::place $origin $orient
        }
    }

    # RESULT
    # The input pins sit on the pad beside the contact, where the label stays on Metal1
    set pin_offset [draw::floor [expr {$pad_length / 2.0}]]
    set pins [dict create \
        WS [list metal1 {*}[draw::map [expr {[dict get [lindex $inverters 0] contact] - $pin_offset}] $middle]] \
        RS [list metal1 {*}[draw::map [expr {[dict get [lindex $inverters 2] contact] - $pin_offset}] $middle]] \
        WL [list $line_layer {*}[draw::map [expr {$width - $line_half}] $word_line_y]] \
        RWL [list $line_layer {*}[draw::map [expr {$width - $line_half}] $read_word_line_y]] \
        VSS [list $line_layer {*}[draw::map [expr {$width / 2.0}] 0]] \
        VDD [list $line_layer {*}[draw::map [expr {$rail_end / 2.0}] $height]]]
    set lines {}
    foreach supply $supplies {
        lappend lines [list [dict get $supply net] {*}[draw::map [dict get $supply line_x] 0]]
    }
    set bottom [expr {-$region_half - $r(NW.c)}]
    return [dict create bbox [draw::box 0 $bottom $width [expr {$height - $bottom}]] pins $pins \
        width $width height $height sizes $sizes loads $loads columns $columns supply_lines $lines \
        wells [lmap box $wells {draw::box {*}$box}] gates $gates]
}
