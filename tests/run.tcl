# Magic leaves its own command line in argv, which tcltest would read as its options
set argv {}
set argc 0
package require tcltest
namespace import ::tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root magic lib rules.tcl]
source [file join $root magic lib draw.tcl]
rules::load ihp-sg13g2
foreach file [lsort [glob [file join $root magic prims *.tcl]]] {
    source $file
}
tech load $::rules::tech
scalegrid 1 2
snap internal
drc off
load tcltest_scratch -silent

# PAINT COUNTER
# Count every paint, so a refused call can be shown to have drawn nothing
# Wrap the one proc that paints; Magic dispatches by command name, so its own commands cannot be renamed
rename ::draw::rect ::draw::rect_counted
proc ::draw::rect {args} {
    incr ::painted
    ::draw::rect_counted {*}$args
}

# Run a call, expect it to fail, and return its message with the paint count
proc refused {args} {
    set ::painted 0
    if {![catch {uplevel 1 $args} message]} {
        return "accepted"
    }
    return [list $message painted $::painted]
}

proc drawn {args} {
    set ::painted 0
    uplevel 1 $args
    return [expr {$::painted > 0}]
}

source [file join $root tests primitives.test]
source [file join $root tests sizes.test]
source [file join $root tests cells.test]

# SUMMARY
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
quit -noprompt
