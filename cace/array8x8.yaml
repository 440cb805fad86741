name: array8x8
description: 8x8 array of sram8t with Metal4 supply straps and a guard ring
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/runs

pins:
  WL[7:0]:
    description: write word lines of the rows
    type: signal
    direction: input
  RWL[7:0]:
    description: read word lines of the rows
    type: signal
    direction: input
  BL[7:0]:
    description: write bitlines of the columns on the Q side
    type: signal
    direction: inout
  BLB[7:0]:
    description: write bitlines of the columns on the QB side
    type: signal
    direction: inout
  RBL[7:0]:
    description: read bitlines of the columns
    type: signal
    direction: inout
  VDD:
    description: supply, on the Metal4 straps
    type: power
    direction: inout
  VSS:
    description: ground, on the Metal4 straps
    type: ground
    direction: inout

# Names and units only. No condition has a value here, so a parameter that leaves one out fails
# where it would otherwise run at a default.
default_conditions:
  corner:
    display: MOS corner
    description: section of the kit's cornerMOSlv.lib
  temperature:
    display: Temperature
    unit: °C
  vdd:
    display: Supply
    unit: V

# The pattern row runs at tt and the four corners that stress speed, leakage, writability and read
# stability, which no product of conditions gives, so it takes three parameters.
# Each spec entry names the row of signoff/sram.limits.toml that it carries, as its display.
parameters:
  pattern_8x8_room:
    display: pattern_8x8 at tt, 27 C
    description: pattern and supply_pattern_8x8 at tt and 27 C
    spec:
      errors:
        display: pattern
        unit: bits
        maximum:
          value: 0
      supply:
        display: supply_pattern_8x8
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: pattern_8x8.sch
        format: ascii
        suffix: .data
        variables: [supply, errors, read_margin, read_delay]
  pattern_8x8_cold:
    display: pattern_8x8 at ss and sf, -40 C
    description: pattern and supply_pattern_8x8 at ss and sf, each at -40 C
    spec:
      errors:
        display: pattern
        unit: bits
        maximum:
          value: 0
      supply:
        display: supply_pattern_8x8
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_ss, mos_sf]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: pattern_8x8.sch
        format: ascii
        suffix: .data
        variables: [supply, errors, read_margin, read_delay]
  pattern_8x8_hot:
    display: pattern_8x8 at ff and fs, 125 C
    description: pattern and supply_pattern_8x8 at ff and fs, each at 125 C
    spec:
      errors:
        display: pattern
        unit: bits
        maximum:
          value: 0
      supply:
        display: supply_pattern_8x8
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_ff, mos_fs]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: pattern_8x8.sch
        format: ascii
        suffix: .data
        variables: [supply, errors, read_margin, read_delay]
