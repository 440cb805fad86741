# CYCLE
# Times are in ns from the start of a cycle. Every edge starts at open or close, so a cycle adds
# four source breakpoints however many lines move, and the source breakpoints set the run time.
namespace eval ::pattern {
    variable rows 8
    variable columns 8
    variable words {zeros ones checkerboard}
    variable cycle 10.0
    variable edge 0.1
    variable open 1.0
    variable close 6.0
    variable strobe 5.5
    namespace export ns waveform sampled
}

# BITS
# The checkerboard alternates 0x55 and 0xAA from row to row, so the two cells that share a bitline
# contact across a row edge hold opposite bits
proc ::pattern::bit {word row column} {
    switch -- $word {
        zeros { return 0 }
        ones { return 1 }
        checkerboard { return [expr {($row + $column + 1) % 2}] }
    }
    error "pattern: no word '$word'"
}

proc ::pattern::value {word row} {
    variable columns
    set value 0
    for {set column 0} {$column < $columns} {incr column} {
        incr value [expr {[bit $word $row $column] << $column}]
    }
    return $value
}

# CYCLES
# Each word is written into every row and then read back from every row, as
# {index operation word row} with the cycle's index counted from 0
proc ::pattern::cycles {} {
    variable rows
    variable words
    set result {}
    set index 0
    foreach word $words {
        foreach operation {write read} {
            for {set row 0} {$row < $rows} {incr row} {
                lappend result [list $index $operation $word $row]
                incr index
            }
        }
    }
    return $result
}

# STIMULUS
proc ::pattern::ns {value} {
    return [format %.6gn $value]
}

# A line's level between two instants, as PWL points with the edge starting at each instant
proc ::pattern::waveform {idle active windows} {
    variable edge
    set points [list 0 $idle]
    foreach {start end} $windows {
        lappend points [ns $start] $idle [ns [expr {$start + $edge}]] $active \
            [ns $end] $active [ns [expr {$end + $edge}]] $idle
    }
    return "pwl([join $points])"
}

# The same at the supply, with a point every fine step for the span after each rising edge and every
# coarse step from there to the falling edge. Each PWL point is a breakpoint, so what follows the
# edge is sampled finely, and the open window is stepped no coarser than the coarse step.
proc ::pattern::sampled {windows fine span coarse} {
    variable edge
    set points [list 0 0]
    foreach {start end} $windows {
        set rise [expr {$start + $edge}]
        lappend points [ns $start] 0 [ns $rise] {{vdd}}
        for {set index 1} {$index * $fine < $span - 1e-9} {incr index} {
            lappend points [ns [expr {$rise + $index * $fine}]] {{vdd}}
        }
        for {set at [expr {$rise + $span}]} {$at < $end - 1e-9} {set at [expr {$at + $coarse}]} {
            lappend points [ns $at] {{vdd}}
        }
        lappend points [ns $end] {{vdd}} [ns [expr {$end + $edge}]] 0
    }
    return "pwl([join $points])"
}

proc ::pattern::length {} {
    variable cycle
    return [expr {[llength [cycles]] * $cycle}]
}
