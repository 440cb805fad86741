name: sram8t
default_conditions:
  corner:
    display: MOS corner
  temperature:
    unit: °C
parameters:
  read_8t_room:
    spec:
      snm:
        display: read_snm_8t
        unit: V
        minimum:
          value: 0.300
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
        variables: [supply, snm]
  area_8t:
    spec:
      area:
        display: area_8t
    tool: magic_area
