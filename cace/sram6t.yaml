name: sram6t
description: 6T cell with the core of sram8t, which carries the read-stability rows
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
  seed:
    display: Seed
    description: ngspice seed, which draws one mismatch sample under a mismatch corner

# Each spec entry names the row of signoff/sram.limits.toml that it carries, as its display.
parameters:
  read_6t_room:
    display: read_6t at tt, 27 C
    description: read_snm_6t, snm_methods_read and supply_read_6t at tt and 27 C
    spec:
      snm:
        display: read_snm_6t
        unit: V
        minimum:
          value: 0.120
      method_delta:
        display: snm_methods_read
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_read_6t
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
        template: read_6t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  read_6t_cold_hot:
    display: read_6t at -40 and 125 C
    description: read_snm_6t, snm_methods_read and supply_read_6t at tt, ss, ff, sf and fs, each at -40 and 125 C
    spec:
      snm:
        display: read_snm_6t
        unit: V
        minimum:
          value: 0.120
      method_delta:
        display: snm_methods_read
        unit: V
        maximum:
          value: 0.005
      supply:
        display: supply_read_6t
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
        template: read_6t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
  read_6t_mismatch:
    display: read_6t over 40 mismatch samples at tt, 27 C
    description: read_snm_6t_mc over the seeds 1 to 40 of the sign-off at tt and 27 C, with mean and sigma over the samples
    spec:
      snm_mean_minus_3sigma:
        display: read_snm_6t_mc
        unit: V
        minimum:
          value: 0.040
      snm_mean_plus_3sigma:
        display: read_snm_6t_mc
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
        template: read_6t.sch
        format: ascii
        suffix: .data
        variables: [supply, snm, snm_square, method_delta]
        collate: seed
        script: three_sigma.py
        script_variables: [snm_mean_minus_3sigma, snm_mean_plus_3sigma]
