# The drivers read the row of sram8t from its tile entry, so the cell is drawn again at the drawn
# sizes, since the last pitch test left the entry of a longer pull-up
build_sram8t
set driver {-cell sram8t -columns 64}

# COLUMNS
test wldriver-columns-zero {a column count just below one stops} -body {
    refused wldriver -cell sram8t -columns 0
} -result {{wldriver: columns 0 is outside 1 to 64, the counts that the driver is sized for} painted 0}

test wldriver-columns-one {one column draws, at the least stage} -body {
    list [drawn wldriver -cell sram8t -columns 1] [dict get [wldriver -cell sram8t -columns 1 -dry 1] sizes word_line_pmos_width]
} -result {1 0.3}

test wldriver-columns-most {64 columns draw} -body {
    drawn wldriver {*}$::driver
} -result 1

test wldriver-columns-above {a column count just above 64 stops} -body {
    refused wldriver -cell sram8t -columns 65
} -result {{wldriver: columns 65 is outside 1 to 64, the counts that the driver is sized for} painted 0}

test wldriver-columns-fraction {a column count that is not whole stops} -body {
    refused wldriver -cell sram8t -columns 8.5
} -result {{wldriver: columns '8.5' is not a whole number} painted 0}

test wldriver-columns-word {a column count that is not a number stops} -body {
    refused wldriver -cell sram8t -columns all
} -result {{wldriver: columns 'all' is not a whole number} painted 0}

# SIZES
test wldriver-width-below-active {an input width below Act.a stops} -body {
    refused wldriver {*}$::driver -input_nmos_width 0.145
} -result {{wldriver: input_nmos_width 0.145 um is below 0.3 um (Act.a in each of two fingers)} painted 0}

test wldriver-width-below-fingers {an output width just below two fingers of Act.a stops} -body {
    refused wldriver {*}$::driver -word_line_nmos_width 0.29
} -result {{wldriver: word_line_nmos_width 0.29 um is below 0.3 um (Act.a in each of two fingers)} painted 0}

test wldriver-width-least {two fingers of Act.a draw as dogbones} -body {
    drawn wldriver {*}$::driver -input_nmos_width 0.30 -input_pmos_width 0.30
} -result 1

test wldriver-width-off-grid {an output width off the 5 nm grid stops} -body {
    refused wldriver {*}$::driver -read_word_line_pmos_width 3.682
} -result {{wldriver: read_word_line_pmos_width 3.682 um is off the 5 nm grid (grid)} painted 0}

test wldriver-width-halves {a width whose fingers would be off the grid stops} -body {
    refused wldriver {*}$::driver -word_line_pmos_width 5.655
} -result {{wldriver: word_line_pmos_width 5.655 um is off the 10 nm grid that two equal fingers need (grid)} painted 0}

test wldriver-width-not-number {a width that is not a number stops} -body {
    refused wldriver {*}$::driver -input_pmos_width wide
} -result {{wldriver: input_pmos_width 'wide' is not a number in um (Act.a in each of two fingers)} painted 0}

test wldriver-length-below {a gate length below Gat.a stops} -body {
    refused wldriver {*}$::driver -length 0.125
} -result {{wldriver: length 0.125 um is below 0.13 um (Gat.a)} painted 0}

test wldriver-length-room {a gate too long for two dogbone gates in the row stops} -body {
    refused wldriver {*}$::driver -length 0.14
} -result {{wldriver: a row of 1.14 um leaves no room for two gates of 0.14 um, each 0.22 um from its contacts (Cnt.f, Gat.d)} painted 0}

test wldriver-option {an unknown option stops} -body {
    refused wldriver {*}$::driver -colums 8
} -match glob -result {{wldriver: unknown option '-colums' *} painted 0}

test wldriver-cell-unknown {a cell that no builder has described stops} -body {
    refused wldriver -cell sram9t -columns 8
} -match glob -result {{wldriver: cell 'sram9t' is unknown, no builder has described it (known: *sram8t*)} painted 0}

test wldriver-cell-lines {a tile without a read word line has nothing for the RWL stage to drive} -body {
    refused wldriver -cell bare -columns 8
} -result {{wldriver: cell 'bare' has no horizontal RWL line to drive (lines)} painted 0}

# Hand sums: WL 64 x (2 x 0.51 + 3.39) fF and RWL 64 x (0.51 + 2.36) fF at 0.02 um/fF, pull-downs half as wide
test wldriver-sizes-most {the output stages of 64 columns} -body {
    set plan [wldriver {*}$::driver -dry 1]
    list {*}[lmap line {word_line read_word_line} {format %.2f [dict get $plan loads $line]}] \
        {*}[lmap key {word_line_pmos_width word_line_nmos_width read_word_line_pmos_width read_word_line_nmos_width} {
            dict get $plan sizes $key
        }]
} -result {282.24 183.68 5.65 2.83 3.68 1.84}

test wldriver-sizes-given {a given output width overrides the one from the load} -body {
    dict get [wldriver {*}$::driver -word_line_pmos_width 0.30 -dry 1] sizes word_line_pmos_width
} -result 0.3

# PITCH
test wldriver-height {the driver's row is the row of sram8t, with its outputs on the bitcell's WL and RWL tracks} -body {
    set tile [dict get $::tiles sram8t]
    set plan [wldriver {*}$::driver -dry 1]
    list [expr {abs([dict get $plan height] - [dict get $tile height]) < 1e-9}] [draw::show [dict get $plan height]] \
        [expr {abs([lindex [dict get $plan pins WL] 2] - [lindex [dict get $tile lines WL] 2]) < 1e-9}] \
        [expr {abs([lindex [dict get $plan pins RWL] 2] - [lindex [dict get $tile lines RWL] 2]) < 1e-9}]
} -result {1 1.14 1 1}

test wldriver-mirrored {a driver mirrored onto row 1 puts its lines where the tiler puts row 1's} -body {
    set tile [dict get $::tiles sram8t]
    set h [dict get $tile height]
    set plan [wldriver {*}$::driver -origin [list 0 [expr {2 * $h}]] -orient FS -dry 1]
    lmap line {WL RWL} {
        draw::show [expr {[lindex [dict get $plan pins $line] 2] - (2 * $h - [lindex [dict get $tile lines $line] 2])}]
    }
} -result {0 0}

# TILER WITH DRIVERS
test tiler-driver-flag {a driver option that is not 0 or 1 stops} -body {
    refused tiler -cell sram8t -rows 8 -columns 8 -driver yes -dry 1
} -result {{tiler: driver 'yes' is not 0 or 1} painted 0}

test tiler-driver-lines {a tile without a read word line takes no drivers} -body {
    refused tiler -cell bare -rows 2 -columns 2 -driver 1 -dry 1
} -result {{wldriver: cell 'bare' has no horizontal RWL line to drive (lines)} painted 0}

test tiler-driver-ties {the driver column does not run across tie rows} -body {
    dict set ::tiles bare_driven [dict replace [dict get $::tiles bare] lines \
        {WL {metal3 horizontal 0.4 0.1} RWL {metal3 horizontal 0.9 0.1}}]
    refused tiler -cell bare_driven -rows 16 -columns 16 -driver 1 -dry 1
} -result {{tiler: the driver column cannot run across the tie rows that 1 gaps of bare_driven need} painted 0}

test tiler-driver-ports {with drivers, WS and RS are the row ports and WL and RWL inner nets} -body {
    set array [tiler -cell sram8t -rows 8 -columns 8 -driver 1 -dry 1]
    list [lsort [lsearch -all -inline -regexp [dict keys [dict get $array pins]] {^(WS|RS|WL|RWL)[0-9]}]] \
        [lsort [dict keys [dict get $array inner]]] [dict get $array driver sizes word_line_pmos_width]
} -result {{RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7} {RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7} 0.71}

test tiler-driver-left {the driver column lies left of the array and the ring encloses it} -body {
    set array [tiler -cell sram8t -rows 8 -columns 8 -driver 1 -dry 1]
    set x [dict get $array driver x]
    list [expr {$x + [dict get $array driver width] < 0}] [expr {[lindex [dict get $array ring inner] 0] < $x}]
} -result {1 1}
