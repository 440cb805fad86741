source [file join $root magic cells sizes.tcl]
source [file join $root magic cells core.tcl]
foreach cell {sram6t sram8t sram10t} {
    source [file join $root magic cells $cell.tcl]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9 ? "ok" : "$value, not $expected"}
}

# PITCH AGAINST THE SUMS OF THE BITCELL FLOOR PLAN
test pitch-core-width {the core runs 3.66 um from strip edge to strip edge} -body {
    near [dict get [build_sram6t] core_span] 3.66
} -result ok

test pitch-6t-width {6T width adds the tie term and the edge term to the core} -body {
    near [dict get [build_sram6t] span] 4.41
} -result ok

test pitch-6t-height {6T height is set by the pull-up drain's pSD and Magic's pSD closing} -body {
    near [dict get [build_sram6t] height] 1.14
} -result ok

test pitch-8t-width {8T width adds the read strip and the word-line split to the 6T width} -body {
    near [dict get [build_sram8t] span] 5.44
} -result ok

test pitch-8t-height {8T height is the 6T height, since two Metal3 tracks and the shared rail need only 1.025 um} -body {
    near [dict get [build_sram8t] height] 1.14
} -result ok

test pitch-8t-pullup-length {each 0.05 um of pull-up length moves the height by 0.05 um and not the width} -setup {
    set drawn $::sizes
} -body {
    set found {}
    foreach {length height} {0.13 1.09 0.23 1.19} {
        dict set ::sizes pullup_length $length
        set built [build_sram8t]
        lappend found [near [dict get $built height] $height] [near [dict get $built span] 5.44]
    }
    set found
} -cleanup {
    set ::sizes $drawn
} -result {ok ok ok ok}

test pitch-10t-width {10T width adds a feedback term on each side of the 6T core} -body {
    set built [build_sram10t]
    list [near [dict get $built core_span] 3.66] [near [dict get $built left] 0.795] [near [dict get $built span] 5.25]
} -result {ok ok ok}

test pitch-10t-height {10T height is the storage strip with its three tracks and the feedback bridge} -body {
    near [dict get [build_sram10t] height] 1.47
} -result ok

test pitch-10t-target {the 10T pitch stays within the target of 8 um2} -body {
    set built [build_sram10t]
    expr {[dict get $built span] * [dict get $built height] <= 8.0}
} -result 1
