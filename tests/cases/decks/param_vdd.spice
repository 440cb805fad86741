tb_sram6t write and hold margin
**.subckt tb_sram6t
* The sign-off supplies .lib, .temp and .param vdd, and the sram6t cell
Xdut bl blb wl q qb vdd 0 sram6t
Vdd vdd 0 {vdd}
.param  VDD = 1.2
