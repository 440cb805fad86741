include = "signoff/sram.limits.toml"

[library]
cells = ["sram8t", "sram10t"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

parasitics = "rc"

[[cell]]
name = "sram8t"
ports = "BL BLB WL RWL RBL Q QB VDD VSS"

[[cell]]
name = "sram10t"
ports = "BL BLB WL Q QB VDD VSS"

[[bench]]
name = "write_8t_reversed"
deck = "tests/cases/benches/write_8t_reversed.spice"
cell = "sram8t"

[[bench]]
name = "write_8t_one_reversed"
deck = "tests/cases/benches/write_8t_one_reversed.spice"
cell = "sram8t"

[[bench]]
name = "leakage_8t_zero_reversed"
deck = "tests/cases/benches/leakage_8t_zero_reversed.spice"
cell = "sram8t"

[[bench]]
name = "leakage_8t_one_reversed"
deck = "tests/cases/benches/leakage_8t_one_reversed.spice"
cell = "sram8t"

[[bench]]
name = "write_10t_reversed"
deck = "tests/cases/benches/write_10t_reversed.spice"
cell = "sram10t"

[[bench]]
name = "write_10t_one_reversed"
deck = "tests/cases/benches/write_10t_one_reversed.spice"
cell = "sram10t"

[[bench]]
name = "leakage_10t_zero_reversed"
deck = "tests/cases/benches/leakage_10t_zero_reversed.spice"
cell = "sram10t"

[[bench]]
name = "leakage_10t_one_reversed"
deck = "tests/cases/benches/leakage_10t_one_reversed.spice"
cell = "sram10t"
