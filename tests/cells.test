source [file join $root magic cells sizes.tcl]
source [file join $root magic cells core.tcl]
foreach cell {sram6t sram8t} {
    source [file join $root magic cells $cell.tcl]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9 ? "ok" : "$value, not $expected"}
}

# PITCH AGAINST THE SUMS OF THE BITCELL FLOOR PLAN
test pitch-6t-width {6T width is the hand sum of its column rules} -body {
    near [dict get [core6t $::sizes] span] 2.18
} -result ok

test pitch-6t-height {6T height is the hand sum of its row rules} -body {
    near [dict get [core6t $::sizes] height] 2.635
} -result ok

test pitch-8t-width {8T width adds the read stack to the 6T width} -body {
    near [dict get [build_sram8t] span] 3.315
} -result ok
