source [file join $root checks schematic_sizes.tcl]
set cases [file join $root tests cases]
set sizes_file [file join $root magic cells sizes.tcl]

proc sizes_of {case {cell sram6t}} {
    schematic_sizes::check [file join $::cases $case] $::sizes_file $cell
}

# SCHEMATIC SIZES
test sizes-good {a netlist drawn at the layout's sizes passes} -body {
    sizes_of sram6t_good.spice
} -result {}

test sizes-nano {lengths given in nm are read as such} -body {
    sizes_of sram6t_nano.spice
} -result {}

test sizes-wide {a pull-down 5 nm wider than the layout fails} -body {
    sizes_of sram6t_pulldown_wide.spice
} -result {{sram6t: MPDR w=0.455u but the layout draws 0.45 um}}

test sizes-long {a pull-up 5 nm longer than the layout fails} -body {
    sizes_of sram6t_pullup_long.spice
} -result {{sram6t: MPUL l=0.185u but the layout draws 0.18 um}}

test sizes-garbled {a width that is not a length fails} -body {
    sizes_of sram6t_garbled.spice
} -result {{sram6t: MAXR w=0.30um is not a length}}

test sizes-missing-device {a device left out of the netlist fails} -body {
    sizes_of sram6t_missing_device.spice
} -result {{sram6t: MAXL is missing}}

test sizes-multiplier {a multiplier on a device fails} -body {
    sizes_of sram6t_multiplier.spice
} -result {{sram6t: MPUR has m=2}}

test sizes-truncated {a netlist cut before its subcircuit line fails} -body {
    sizes_of sram6t_truncated.spice
} -result {{no subcircuit sram6t}}

test sizes-missing-file {a netlist that is not there fails} -body {
    sizes_of no_such_netlist.spice
} -match glob -result {{cannot read */no_such_netlist.spice}}

test sizes-unknown-cell {a cell with no device list fails} -body {
    sizes_of sram6t_good.spice sram7t
} -result {{no device list for cell sram7t}}

test sizes-8t-short {the 6T netlist read as the 8T misses the read stack} -body {
    sizes_of sram6t_good.spice sram8t
} -result {{no subcircuit sram8t}}

test sizes-10t-good {the 10T netlist drawn at the layout's sizes passes} -body {
    sizes_of sram10t_good.spice sram10t
} -result {}

test sizes-10t-feedback {a 10T feedback device wider than the layout fails} -body {
    sizes_of sram10t_feedback_wide.spice sram10t
} -result {{sram10t: MFBR w=0.20u but the layout draws 0.15 um}}

test sizes-10t-pullup-length {the 10T pull-up takes the shared length, not the 8T's pull-up length} -body {
    sizes_of sram10t_pullup_long.spice sram10t
} -result {{sram10t: MPUL l=0.18u but the layout draws 0.13 um}}
