tb_sram6t write and hold margin
**.subckt tb_sram6t
* The sign-off supplies .lib, .temp and .param vdd, and the sram6t cell
Xdut bl blb wl q qb vdd 0 sram6t
Vdd vdd 0 {vdd}
Vbl bl 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 6n 0
+ 6.05n {vdd})
Vblb blb 0 dc {vdd} $ held high
Vwl wl 0 PULSE(0 {vdd} 1n 50p 50p 4n 10n) ; one write pulse
Vu u 0
Vsense sense 0 DC=0V ac 1
rforce_q q u 1e15
rforce_qb qb u 1e15
rsense sense 0 1k
**** begin user architecture code
.control
option tnom=27
tran 10p 10n
print v(q) v(qb)
op
let cell_supply_value = v(vdd)
set cell_supply = "$&cell_supply_value"
.include $ROOT/benches/snm_rotated.inc
print snm_value
dc vu $snm_low $snm_high $snm_step
wrdata $ROOT/build/benches/tb_sram6t_butterfly.txt v(q) v(qb)
.endc
**** end user architecture code
**.ends
.end
