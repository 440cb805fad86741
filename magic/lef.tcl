proc main {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set cell $env(CELL)
    set kit [expr {[info exists env(KIT)] ? $env(KIT) : "ihp-sg13g2"}]
    source [file join $root magic lib rules.tcl]
    rules::load $kit
    set out [expr {[info exists env(BUILD_DIR)] ? $env(BUILD_DIR) : [file join $root build]}]

    # MAGIC SET-UP
    tech load $::rules::tech
    drc off
    file mkdir [file join $out lef]
    cd [file join $out mag]
    # Check for the layout first, since load makes an empty cell of a name it cannot find
    if {![file exists $cell.mag]} {
        error "no layout [file join $out mag $cell.mag]"
    }
    load $cell -silent

    # LEF
    # Only labels made ports become pins, so the array's plain Q labels stay under OBS
    lef write [file join $out lef $cell.lef]
    puts "lef: $cell"
}

# Magic ends with status 0 after an error in a script, so report it and exit 1 here
if {[catch main message]} {
    puts stderr "lef: $env(CELL): $message\n$::errorInfo"
    exit 1
}
quit -noprompt
