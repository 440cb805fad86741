tb_sram6t write and hold margin
**.subckt tb_sram6t
* The sign-off supplies .lib, .temp and .param vdd, and the sram6t cell
Xdut bl blb wl q qb vdd 0 sram6t
Vdd vdd 0 {vdd}
.param wl_rise=50p
+ wl_fall=50p vdd=1.2
