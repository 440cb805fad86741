name: sram8t
description: 8T retention cell, a 6T core of 1.2 V devices with a two-transistor read port on RWL and RBL
PDK: ihp-sg13g2
cace_format: 5.2

# Magic measures the area on the drawn cell. Read back from the GDS, the box grows by the layers that
# Magic derives from it, so CACE keeps the GDS that it writes from the drawn cell to itself.
paths:
  root: ..
  schematic: xschem
  magic: build/mag
  layout: build/cace/layout
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/cace/runs

pins:
  BL:
    description: write bitline on the Q side
    type: signal
    direction: inout
  BLB:
    description: write bitline on the QB side
    type: signal
    direction: inout
  WL:
    description: write word line
    type: signal
    direction: input
  RWL:
    description: read word line, the gate of the upper read device
    type: signal
    direction: input
  RBL:
    description: read bitline, pulled low through the read stack when Q holds 0
    type: signal
    direction: inout
  Q:
    description: storage node, a labelled port so that a bench can force it
    type: signal
    direction: inout
  QB:
    description: complementary storage node, a labelled port
    type: signal
    direction: inout
  VDD:
    description: cell supply
    type: power
    direction: inout
  VSS:
    description: ground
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

# Each spec entry names the row of signoff/sram.limits.toml that it carries, as its display.
parameters:
  hold_8t_room:
    display: hold_8t at tt, 27 C
    description: hold_snm, snm_methods_hold and supply_hold_8t at tt and 27 C
    spec:
      snm:
        display: hold_snm
        unit: V
        minimum:
          value: 0.300
      method_delta:
        display: snm_methods_hold
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_hold_8t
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
        template: hold_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  hold_8t_cold_hot:
    display: hold_8t at -40 and 125 C
    description: hold_snm, snm_methods_hold and supply_hold_8t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: hold_snm
        unit: V
        minimum:
          value: 0.300
      method_delta:
        display: snm_methods_hold
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_hold_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: hold_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  hold_8t_450mv_room:
    display: hold_8t at 0.45 V at tt, 27 C
    description: retention_snm and supply_retention at 0.45 V at tt and 27 C
    spec:
      snm:
        display: retention_snm
        unit: V
        minimum:
          value: 0.030
      supply:
        display: supply_retention
        unit: V
        minimum:
          value: 0.449
        maximum:
          value: 0.451
    conditions:
      corner:
        enumerate: [mos_tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [0.45]
    tool:
      ngspice:
        template: hold_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  hold_8t_450mv_cold_hot:
    display: hold_8t at 0.45 V at -40 and 125 C
    description: retention_snm and supply_retention at 0.45 V at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: retention_snm
        unit: V
        minimum:
          value: 0.030
      supply:
        display: supply_retention
        unit: V
        minimum:
          value: 0.449
        maximum:
          value: 0.451
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [0.45]
    tool:
      ngspice:
        template: hold_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  read_8t_room:
    display: read_8t at tt, 27 C
    description: read_snm_8t and supply_read_8t at tt and 27 C
    spec:
      snm:
        display: read_snm_8t
        unit: V
        minimum:
          value: 0.300
      supply:
        display: supply_read_8t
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
        template: read_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm]
  read_8t_cold_hot:
    display: read_8t at -40 and 125 C
    description: read_snm_8t and supply_read_8t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: read_snm_8t
        unit: V
        minimum:
          value: 0.300
      supply:
        display: supply_read_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: read_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm]
  write_8t_room:
    display: write_8t at tt, 27 C
    description: write_margin and supply_write_8t at tt and 27 C
    spec:
      margin:
        display: write_margin
        unit: V
        minimum:
          value: 0.250
      supply:
        display: supply_write_8t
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
        template: write_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip]
  write_8t_cold_hot:
    display: write_8t at -40 and 125 C
    description: write_margin and supply_write_8t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      margin:
        display: write_margin
        unit: V
        minimum:
          value: 0.250
      supply:
        display: supply_write_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: write_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip]
  retention_8t_room:
    display: retention_8t at tt, 27 C
    description: retention_drv, supply_retention_8t and supply_retention_drv at tt and 27 C
    spec:
      drv:
        display: retention_drv
        unit: V
        maximum:
          value: 0.45
      supply:
        display: supply_retention_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
      drv_supply_offset:
        display: supply_retention_drv
        unit: V
        minimum:
          value: -0.001
        maximum:
          value: 0.001
    conditions:
      corner:
        enumerate: [mos_tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: retention_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm_450mv, drv, drv_supply, drv_supply_offset]
  retention_8t_cold_hot:
    display: retention_8t at -40 and 125 C
    description: retention_drv, supply_retention_8t and supply_retention_drv at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      drv:
        display: retention_drv
        unit: V
        maximum:
          value: 0.45
      supply:
        display: supply_retention_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
      drv_supply_offset:
        display: supply_retention_drv
        unit: V
        minimum:
          value: -0.001
        maximum:
          value: 0.001
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: retention_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm_450mv, drv, drv_supply, drv_supply_offset]
  leakage_8t_room:
    display: leakage_8t at tt, 27 C
    description: standby_leakage and supply_leakage_8t at tt and 27 C
    spec:
      standby:
        display: standby_leakage
        unit: A
        maximum:
          value: 200e-12
      supply:
        display: supply_leakage_8t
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
        template: leakage_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb, standby_rbl]
  leakage_8t_cold_hot:
    display: leakage_8t at -40 and 125 C
    description: supply_leakage_8t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      supply:
        display: supply_leakage_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: leakage_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb, standby_rbl]
  leakage_8t_85c:
    display: leakage_8t at tt, 85 C
    description: leakage_85c at tt and 85 C
    spec:
      standby:
        display: leakage_85c
        unit: A
        maximum:
          value: 200e-12
    conditions:
      corner:
        enumerate: [mos_tt]
      temperature:
        enumerate: [85]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: leakage_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb, standby_rbl]
  rbl_8t_room:
    display: rbl_8t at tt, 27 C
    description: rbl_discharge and supply_rbl_8t at tt and 27 C
    spec:
      discharge:
        display: rbl_discharge
        unit: V
        minimum:
          value: 0.100
      supply:
        display: supply_rbl_8t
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
        template: rbl_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, discharge, droop]
  rbl_8t_cold_hot:
    display: rbl_8t at -40 and 125 C
    description: rbl_discharge and supply_rbl_8t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      discharge:
        display: rbl_discharge
        unit: V
        minimum:
          value: 0.100
      supply:
        display: supply_rbl_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.2]
    tool:
      ngspice:
        template: rbl_8t.sch
        format: ascii
        suffix: .data
        variables: [supply, discharge, droop]
  area_8t:
    display: drawn area of sram8t
    description: area_8t, the bounding box of the drawn cell
    spec:
      area:
        display: area_8t
        unit: µm²
        maximum:
          value: 8.0
    tool: magic_area
