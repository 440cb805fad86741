source [file join [file dirname [info script]] .. checks schematic_sizes.tcl]

# Write the netlist of a size variant from the drawn cell's netlist, with the widths of each role
# and the length of every device, and check it against the variant's sizes as make checks the
# drawn one
proc variant_netlist {drawn_netlist variant_netlist sizes_file cell overrides} {
    set ::sizes {}
    source $sizes_file
    set sizes [dict merge $::sizes $overrides]
    set handle [open $drawn_netlist]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        foreach {prefix key} [dict get $::schematic_sizes::roles $cell] {
            if {[regexp -nocase "^X$prefix" $line]} {
                regsub -nocase {\sw=\S+} $line " w=[dict get $sizes $key]u" line
                regsub -nocase {\sl=\S+} $line " l=[schematic_sizes::role_length $sizes $key]u" line
            }
        }
        lappend lines $line
    }
    file mkdir [file dirname $variant_netlist]
    set handle [open $variant_netlist w]
    puts -nonewline $handle [join $lines \n]
    close $handle

    set variant_sizes [file join [file dirname $variant_netlist] sizes.tcl]
    set handle [open $variant_sizes w]
    puts $handle "set ::sizes [list $sizes]"
    close $handle
    return [schematic_sizes::check $variant_netlist $variant_sizes $cell]
}

lassign $argv drawn_netlist variant_netlist cell overrides
set sizes_file [file join [file dirname [info script]] .. magic cells sizes.tcl]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh variant_netlist.tcl DRAWN_NETLIST VARIANT_NETLIST CELL \"NAME VALUE ...\""
    exit 1
}
set problems [variant_netlist $drawn_netlist $variant_netlist $sizes_file $cell $overrides]
foreach problem $problems {
    puts stderr "variant_netlist: $problem"
}
exit [expr {[llength $problems] > 0}]
