kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "sram8t"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125

[[spec]]
name = "hold_snm"
figure = "hold_8t.snm"
min = 0.300
unit = "V"
cell = "sram8t"
about = "8T hold SNM at 1.2 V"

[[spec]]
name = "supply_hold_8t"
figure = "hold_8t.supply"
min = 1.199
max = 1.201
unit = "V"
cell = "sram8t"
about = "supply at the VDD pin of the cell in hold_8t"
