name: sram8t
parameters:
  parameter:
    tool:
      ngspice:
        template: hold_8t.sch
        variables: [supply, snm, snm_square, method_delta]
