name: sram10t
description: Schmitt-trigger 10T retention cell, whose halves each stack two pull-downs with a feedback device from VDD to the node between them, written and read through one access device on each bitline
PDK: ihp-sg13g2
cace_format: 5.2

# Magic measures the area on the drawn cell, as for sram8t, so CACE keeps the GDS that it writes from
# the drawn cell to itself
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
    description: bitline on the Q side
    type: signal
    direction: inout
  BLB:
    description: bitline on the QB side
    type: signal
    direction: inout
  WL:
    description: word line
    type: signal
    direction: input
  Q:
    description: storage node, a labelled port so that a bench can force it
    type: signal
    direction: inout
  QB:
    description: complementary storage node, a labelled port
    type: signal
    direction: inout
  VDD:
    description: cell supply, which also feeds the feedback devices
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
  seed:
    display: Seed
    description: ngspice seed, which draws one mismatch sample under a mismatch corner

# Each spec entry names the row of signoff/bitcells.toml that it carries, as its display.
parameters:
  hold_10t_room:
    display: hold_10t at tt, 27 C
    description: hold_snm_10t, snm_methods_hold_10t, hysteresis_10t and supply_hold_10t at tt and 27 C
    spec:
      snm:
        display: hold_snm_10t
        unit: V
        minimum:
          value: 0.300
      method_delta:
        display: snm_methods_hold_10t
        unit: V
        maximum:
          value: 0.005
      hysteresis:
        display: hysteresis_10t
        unit: V
        minimum:
          value: 0.050
      supply:
        display: supply_hold_10t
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
        template: hold_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta, hysteresis_left, hysteresis_right, hysteresis]
  hold_10t_cold_hot:
    display: hold_10t at -40 and 125 C
    description: hold_snm_10t, snm_methods_hold_10t, hysteresis_10t and supply_hold_10t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: hold_snm_10t
        unit: V
        minimum:
          value: 0.300
      method_delta:
        display: snm_methods_hold_10t
        unit: V
        maximum:
          value: 0.005
      hysteresis:
        display: hysteresis_10t
        unit: V
        minimum:
          value: 0.050
      supply:
        display: supply_hold_10t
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
        template: hold_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta, hysteresis_left, hysteresis_right, hysteresis]
  hold_10t_450mv_room:
    display: hold_10t at 0.45 V at tt, 27 C
    description: retention_snm_10t and supply_retention_snm_10t at 0.45 V at tt and 27 C
    spec:
      snm:
        display: retention_snm_10t
        unit: V
        minimum:
          value: 0.030
      supply:
        display: supply_retention_snm_10t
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
        template: hold_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta, hysteresis_left, hysteresis_right, hysteresis]
  hold_10t_450mv_cold_hot:
    display: hold_10t at 0.45 V at -40 and 125 C
    description: retention_snm_10t and supply_retention_snm_10t at 0.45 V at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: retention_snm_10t
        unit: V
        minimum:
          value: 0.030
      supply:
        display: supply_retention_snm_10t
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
        template: hold_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta, hysteresis_left, hysteresis_right, hysteresis]
  read_10t_room:
    display: read_10t at tt, 27 C
    description: read_snm_10t, snm_methods_read_10t and supply_read_10t at tt and 27 C
    spec:
      snm:
        display: read_snm_10t
        unit: V
        minimum:
          value: 0.120
      method_delta:
        display: snm_methods_read_10t
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_read_10t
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
      seed:
        enumerate: [1]
    tool:
      ngspice:
        template: read_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  read_10t_cold_hot:
    display: read_10t at -40 and 125 C
    description: read_snm_10t, snm_methods_read_10t and supply_read_10t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: read_snm_10t
        unit: V
        minimum:
          value: 0.120
      method_delta:
        display: snm_methods_read_10t
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_read_10t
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
      seed:
        enumerate: [1]
    tool:
      ngspice:
        template: read_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  read_10t_mismatch:
    display: read_10t over 40 mismatch samples at tt, 27 C
    description: read_snm_mc_10t over the seeds 1 to 40 of the sign-off at tt and 27 C, with mean and sigma over the samples
    spec:
      snm_mean_minus_3sigma:
        display: read_snm_mc_10t
        unit: V
        minimum:
          value: 0.040
      snm_mean_plus_3sigma:
        display: read_snm_mc_10t
        unit: V
        minimum:
          value: 0.040
    conditions:
      corner:
        enumerate: [mos_tt_mismatch]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.2]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    tool:
      ngspice:
        template: read_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
        collate: seed
        script: three_sigma.py
        script_variables: [snm_mean_minus_3sigma, snm_mean_plus_3sigma]
  write_10t_room:
    display: write_10t at tt, 27 C
    description: write_margin_10t and supply_write_10t at tt and 27 C
    spec:
      margin:
        display: write_margin_10t
        unit: V
        minimum:
          value: 0.250
      supply:
        display: supply_write_10t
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
        template: write_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip]
  write_10t_cold_hot:
    display: write_10t at -40 and 125 C
    description: write_margin_10t and supply_write_10t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      margin:
        display: write_margin_10t
        unit: V
        minimum:
          value: 0.250
      supply:
        display: supply_write_10t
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
        template: write_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip]
  retention_10t_room:
    display: retention_10t at tt, 27 C
    description: retention_drv_10t, supply_retention_10t and supply_retention_drv_10t at tt and 27 C
    spec:
      drv:
        display: retention_drv_10t
        unit: V
        maximum:
          value: 0.45
      supply:
        display: supply_retention_10t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
      drv_supply_offset:
        display: supply_retention_drv_10t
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
        template: retention_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm_450mv, drv, drv_supply, drv_supply_offset]
  retention_10t_cold_hot:
    display: retention_10t at -40 and 125 C
    description: retention_drv_10t, supply_retention_10t and supply_retention_drv_10t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      drv:
        display: retention_drv_10t
        unit: V
        maximum:
          value: 0.45
      supply:
        display: supply_retention_10t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
      drv_supply_offset:
        display: supply_retention_drv_10t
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
        template: retention_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm_450mv, drv, drv_supply, drv_supply_offset]
  leakage_10t_room:
    display: leakage_10t at tt, 27 C
    description: standby_leakage_10t and supply_leakage_10t at tt and 27 C
    spec:
      standby:
        display: standby_leakage_10t
        unit: A
        maximum:
          value: 200e-12
      supply:
        display: supply_leakage_10t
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
        template: leakage_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb]
  leakage_10t_cold_hot:
    display: leakage_10t at -40 and 125 C
    description: supply_leakage_10t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      supply:
        display: supply_leakage_10t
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
        template: leakage_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb]
  leakage_10t_85c:
    display: leakage_10t at tt, 85 C
    description: leakage_85c_10t at tt and 85 C
    spec:
      standby:
        display: leakage_85c_10t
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
        template: leakage_10t.sch
        format: ascii
        suffix: .data
        variables: [supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb]
  area_10t:
    display: drawn area of sram10t
    description: area_10t, the bounding box of the drawn cell
    spec:
      area:
        display: area_10t
        unit: µm²
        maximum:
          value: 8.0
    tool: magic_area
