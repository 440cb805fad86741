# SIZES
# Type the widths of the sizing table in doc/cells.md, not the builder's figures, so that LVS
# compares the drawn drivers with the planned ones. Each device is two fingers of half its width.
set stages {
    {WS WSB VSS sg13_lv_nmos 0.50} {WS WSB VDD sg13_lv_pmos 1.00}
    {WSB WL VSS sg13_lv_nmos 2.83} {WSB WL VDD sg13_lv_pmos 5.65}
    {RS RSB VSS sg13_lv_nmos 0.50} {RS RSB VDD sg13_lv_pmos 1.00}
    {RSB RWL VSS sg13_lv_nmos 1.84} {RSB RWL VDD sg13_lv_pmos 3.68}
}
set length 0.13

# NETLIST
set out [open [lindex $argv 0] w]
puts $out ".subckt wldriver_pair WS0 RS0 WL0 RWL0 WS1 RS1 WL1 RWL1 VDD VSS"
foreach row {0 1} {
    set index 0
    foreach stage $stages {
        lassign $stage gate drain supply model width
        set type [expr {$model eq "sg13_lv_nmos" ? "N" : "P"}]
        puts $out [format "XM%s%d_%d %s%d %s%d %s %s %s w=%.2fu l=%.2fu ng=2 m=1" $type $index $row \
            $drain $row $gate $row $supply $supply $model $width $length]
        incr index
    }
}
puts $out ".ends"
close $out
