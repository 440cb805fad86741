tb_sram6t write and hold margin
**.subckt tb_sram6t
* The sign-off supplies .lib, .temp and .param vdd, and the sram6t cell
Xdut bl blb wl q qb vdd 0 sram6t
Vdd vdd 0 {vdd}
Vbl bl 0 PWL(0 {vdd} 2n {vdd}
+ 2.05n 0 6n 0 6.05n 1.2)
