tb_sram6t write and hold margin
**.subckt tb_sram6t
* The sign-off supplies .lib, .temp and .param vdd, and the sram6t cell
Xdut bl blb wl q qb vdd 0 sram6t
Vdd vdd 0 {vdd}
Vwl wl 0 PULSE(0 1.2 1n 50p 50p 4n 10n)
