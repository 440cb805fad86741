# Magic leaves its own command line in argv, which tcltest would read as its options
set argv {}
set argc 0
package require tcltest
namespace import ::tcltest::test

# SET-UP
set root [file dirname [file dirname [file normalize [info script]]]]
proc set_up {} {
    source [file join $::root magic lib rules.tcl]
    source [file join $::root magic lib draw.tcl]
    rules::load ihp-sg13g2
    foreach file [lsort [glob [file join $::root magic prims *.tcl]]] {
        uplevel #0 [list source $file]
    }
    tech load $::rules::tech
    scalegrid 1 2
    snap internal
    drc off
    # Run in a scratch folder, since the tiler saves the guard ring of a scratch array beside it
    file mkdir [file join $::root build test magic]
    cd [file join $::root build test magic]
    load tcltest_scratch -silent
}

# PAINT COUNTER
# Wrap the one proc that paints; Magic dispatches by command name, so its own commands cannot be renamed
proc count_paint {} {
    rename ::draw::rect ::draw::rect_counted
    proc ::draw::rect {args} {
        incr ::painted
        ::draw::rect_counted {*}$args
    }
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

# Magic ends with status 0 after an error in a script, so report it and exit 1 here
if {[catch {
    set_up
    count_paint
    foreach file {primitives.test sizes.test cells.test tiling.test wldriver.test} {
        source [file join $root tests $file]
    }
} message]} {
    puts stderr "tests: $message\n$::errorInfo"
    exit 1
}

# SUMMARY
puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
quit -noprompt
