name: sram8t
description: 8T retention cell
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ..
  scripts: cace/scripts
pins:
  VDD:
    description: cell supply
    type: power
    direction: inout
parameters:
  hold_8t_room:
    spec:
      snm:
        display: hold_snm
        unit: V
        minimum:
          value: 0.300
      supply:
        display: supply_hold_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    tool:
      ngspice:
        template: hold_8t.sch
        variables: [supply, snm]
  hold_8t_hot:
    spec:
      snm:
        display: hold_snm
        unit: V
        minimum:
          value: 0.300
      supply:
        display: supply_hold_8t
        unit: V
        minimum:
          value: 1.199
        maximum:
          value: 1.201
    tool:
      ngspice:
        template: hold_8t.sch
        variables: [supply, snm]
