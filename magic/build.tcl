proc main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set cell $env(CELL)
    set kit [expr {[info exists env(KIT)] ? $env(KIT) : "ihp-sg13g2"}]
    source [file join $root magic lib rules.tcl]
    source [file join $root magic lib draw.tcl]
    rules::load $kit
    foreach file [lsort [glob [file join $root magic prims *.tcl]]] {
        uplevel #0 [list source $file]
    }
    uplevel #0 [list source [file join $root magic cells sizes.tcl]]
    # SIZES overrides the drawn sizes for a study variant, as "name value ..."
    if {[info exists env(SIZES)]} {
        set ::sizes [dict merge $::sizes $env(SIZES)]
    }
    set out [expr {[info exists env(BUILD_DIR)] ? $env(BUILD_DIR) : [file join $root build]}]
    uplevel #0 [list source [file join $root magic cells core.tcl]]
    uplevel #0 [list source [file join $root magic cells $cell.tcl]]

    # MAGIC SET-UP
    tech load $::rules::tech
    scalegrid 1 2
    snap internal
    drc off
    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]
    # Start from an empty cell: load would read a stale .mag left by an earlier build
    file delete -force $cell.mag
    load $cell -silent

    set result [build_$cell]
    puts "build: $cell [draw::show [dict get $result span]] x [draw::show [dict get $result height]] um"
    save $cell
    gds write [file join $out gds $cell.gds]
}

# Magic ends with status 0 after an error in a script, so report it and exit 1 here
if {[catch main message]} {
    if {[info exists env(SIZES)]} {
        append message " (SIZES $env(SIZES))"
    }
    puts stderr "build: $env(CELL): $message\n$::errorInfo"
    exit 1
}
quit -noprompt
