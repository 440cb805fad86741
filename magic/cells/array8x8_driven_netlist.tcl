# SIZES
# Type the widths of 8 columns by hand: WL 8 x 4.41 fF and RWL 8 x 2.87 fF at 0.02 um/fF
set stages {
    {WS WSB VSS sg13_lv_nmos 0.50} {WS WSB VDD sg13_lv_pmos 1.00}
    {WSB WL VSS sg13_lv_nmos 0.36} {WSB WL VDD sg13_lv_pmos 0.71}
    {RS RSB VSS sg13_lv_nmos 0.50} {RS RSB VDD sg13_lv_pmos 1.00}
    {RSB RWL VSS sg13_lv_nmos 0.30} {RSB RWL VDD sg13_lv_pmos 0.46}
}

# NETLIST
# The bitcell's subcircuit comes from its built schematic, build/spice/sram8t.spice
set in [open [lindex $argv 0]]
set bitcell [read $in]
close $in
set out [open [lindex $argv 1] w]
puts $out $bitcell
set ports {}
foreach name {WS RS BL BLB RBL} {
    for {set index 0} {$index < 8} {incr index} {
        lappend ports $name$index
    }
}
puts $out ".subckt array8x8_driven [join $ports] VDD VSS"
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        puts $out "Xx${row}_$column BL$column BLB$column WL$row RWL$row RBL$column Q_row${row}_column$column\
            QB_row${row}_column$column VDD VSS sram8t"
    }
    set index 0
    foreach stage $stages {
        lassign $stage gate drain supply model width
        puts $out [format "XM%d_%d %s%d %s%d %s %s %s w=%.2fu l=0.13u ng=2 m=1" $index $row \
            $drain $row $gate $row $supply $supply $model $width]
        incr index
    }
}
puts $out ".ends"
close $out
