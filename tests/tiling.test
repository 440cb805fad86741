set ring_box {0 0 10 8}

# GUARD RING
test guardring-box-flat {a box of no height stops} -body {
    refused guardring -box {0 0 10 0}
} -result {{guardring: box height 0 um is too small, it must be positive (box)} painted 0}

test guardring-box-shape {a box that is not four numbers stops} -body {
    refused guardring -box {0 0 10}
} -result {{guardring: box '0 0 10' is not {x1 y1 x2 y2} (box)} painted 0}

test guardring-box-off-grid {a box corner off the grid stops} -body {
    refused guardring -box {0 0 10.002 8}
} -result {{guardring: box 10.002 um is off the 5 nm grid (grid)} painted 0}

test guardring-width-below {a ring narrower than a contacted Activ stops} -body {
    refused guardring -box $::ring_box -width 0.29
} -result {{guardring: width 0.29 um is below 0.3 um (Cnt.c)} painted 0}

test guardring-width-off-grid {a ring width that cannot centre its contacts on the grid stops} -body {
    refused guardring -box $::ring_box -width 0.305
} -result {{guardring: width 0.305 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test guardring-width-not-number {a ring width that is not a number stops} -body {
    refused guardring -box $::ring_box -width wide
} -result {{guardring: width 'wide' is not a number in um (Cnt.c)} painted 0}

test guardring-pitch-below {a contact pitch below the contact space stops} -body {
    refused guardring -box $::ring_box -pitch 0.335
} -result {{guardring: pitch 0.335 um is below 0.34 um (Cnt.b)} painted 0}

test guardring-space-below {a ring closer to the box than pSD.j allows stops} -body {
    refused guardring -box $::ring_box -space 0.325
} -result {{guardring: space 0.325 um is below 0.33 um (pSD.j)} painted 0}

# Whole contacts from corner to corner put the gaps of each side within 5 nm of its length over the count
test guardring-draws {a ring at the least sizes draws, with its contacts 0.34 to 0.35 um apart} -body {
    set ring [guardring -box $::ring_box]
    list [expr {$::painted > 0}] [dict get $ring bbox] \
        [expr {[dict get $ring smallest_gap] >= 0.34 - 1e-9}] [expr {[dict get $ring largest_gap] < 0.35}]
} -result {1 {-0.63 -0.63 10.63 8.63} 1 1}

# TILER
# A bare 3.3 x 2.6 um cell with no ties of its own and N+ 0.2 um inside its edges
dict set ::tiles bare [dict create width 3.3 height 2.6 bbox {0 0 3.3 2.6} nplus {0.2 0.2 3.1 2.4} \
    tie_reach "" tie_clearance 0.3 rails {VSS {metal3 bottom}} columns {VDD {metal2 2.3}} \
    straps {VSS 1.0} lines {BL {metal2 vertical 0.6 0.1} WL {metal3 horizontal 0.4 0.1}} \
    nodes {Q {metal1 0.9 1.1}}]

proc tie_rows {rows columns} {
    dict get [tiler -cell bare -rows $rows -columns $columns -dry 1] tie_rows
}

test tiler-rows-zero {a row count of zero stops} -body {
    refused tiler -cell bare -rows 0 -columns 8
} -result {{tiler: rows 0 is not a positive count} painted 0}

test tiler-columns-negative {a negative column count stops} -body {
    refused tiler -cell bare -rows 8 -columns -2
} -result {{tiler: columns -2 is not a positive count} painted 0}

test tiler-rows-above {a row count just above 64 stops} -body {
    refused tiler -cell bare -rows 65 -columns 8
} -result {{tiler: rows 65 is above 64, the most that the word-line driver is sized for} painted 0}

test tiler-columns-above {a column count just above 64 stops} -body {
    refused tiler -cell bare -rows 8 -columns 65
} -result {{tiler: columns 65 is above 64, the most that the word-line driver is sized for} painted 0}

test tiler-columns-one {a single row of a single column is planned} -body {
    dict get [tiler -cell bare -rows 1 -columns 1 -dry 1] width
} -result 3.3

test tiler-rows-fraction {a row count that is not whole stops} -body {
    refused tiler -cell bare -rows 2.5 -columns 8
} -result {{tiler: rows '2.5' is not a whole number} painted 0}

test tiler-cell-unknown {a cell that no builder has described stops} -body {
    refused tiler -cell sram9t -rows 8 -columns 8
} -match glob -result {{tiler: cell 'sram9t' is unknown, no builder has described it (known: *bare*)} painted 0}

# Hand counts, with the ring's Activ 0.33 um outside the array and a tie row reaching 20 - 0.3 um
# either way. The bottom ring covers N+ up to 19.67 um and a tie row goes in at a multiple of 5.2 um.
test tiler-column-layer {a supply line on Metal1 cannot land on the Metal3 bus} -body {
    dict set ::tiles bare_metal1 [dict replace [dict get $::tiles bare] columns {VDD {metal1 2.3}}]
    refused tiler -cell bare_metal1 -rows 2 -columns 2 -dry 1
} -result {{tiler: supply line VDD runs on metal1, but the bus takes a Metal2 line through Via2 (columns)} painted 0}

test tiler-ties-small {8 x 8: every N+ point lies within 20 um of a side ring} -body {
    tie_rows 8 8
} -result 0

test tiler-ties-narrow {16 rows of 11 columns: 36.3 um wide, so the side rings reach every point} -body {
    tie_rows 16 11
} -result 0

test tiler-ties-twelve {16 rows of 12 columns: N+ of column 5 ends at 19.6 um and column 6 starts past 19.93 um} -body {
    tie_rows 16 12
} -result 0

test tiler-ties-thirteen {16 rows of 13 columns: N+ of column 6 at 20 to 22.9 um is out of reach across} -body {
    tie_rows 16 13
} -result 1

test tiler-ties-fifteen {15 rows of 16 columns: the top ring reaches down to 19.33 um, below the bottom ring's 19.67} -body {
    tie_rows 15 16
} -result 0

test tiler-ties-sixteen {16 x 16: row 7 reaches 20.6 um, and the top ring only 21.93 um, so one tie row at 36.4 um} -body {
    tiler -cell bare -rows 16 -columns 16 -dry 1
} -match glob -result {*tie_rows 1 ties 36.4 *}

test tiler-ties-large {64 x 64: tie rows at 36.4, 72.8, 109.2 and 145.6 um, and the top ring reaches from 146.73 um} -body {
    dict get [tiler -cell bare -rows 64 -columns 64 -dry 1] ties
} -result {36.4 72.8 109.2 145.6}

test tiler-ties-drawn {16 x 16 of a cell without ties draws its tie row, raising the rows above by its gap} -setup {
    load bare -silent
    load tcltest_scratch -silent
} -body {
    set array [tiler -cell bare -rows 16 -columns 16]
    list [expr {$::painted > 0}] [dict get $array tie_rows] [format %.3f [dict get $array height]]
} -result {1 1 42.500}

test tiler-sram8t {8 x 8 of sram8t needs no tie row, because the cell carries its own corner ties} -body {
    dict get [tiler -cell sram8t -rows 8 -columns 8 -dry 1] tie_rows
} -result 0

# Hand positions of Q at 0.9, 1.1 um in a 3.3 x 2.6 um tile, mirrored in odd columns and rows
test tiler-nodes-mirrored {Q of row 1, column 1 of 2 x 2 lies at 2 x 3.3 - 0.9 and 2 x 2.6 - 1.1 um} -body {
    set nodes [dict get [tiler -cell bare -rows 2 -columns 2 -dry 1] nodes]
    lmap name {Q_row0_column0 Q_row0_column1 Q_row1_column1} {
        lassign [dict get $nodes $name] layer x y
        format "%s %.3f %.3f" $layer $x $y
    }
} -result {{metal1 0.900 1.100} {metal1 5.700 1.100} {metal1 5.700 4.100}}

test tiler-nodes-shifted {Q of row 15 in 16 x 16 lies 0.9 um higher, by the gap of the tie row below it} -body {
    lassign [dict get [tiler -cell bare -rows 16 -columns 16 -dry 1] nodes Q_row15_column0] layer x y
    format "%s %.3f %.3f" $layer $x $y
} -result {metal1 0.900 41.400}
