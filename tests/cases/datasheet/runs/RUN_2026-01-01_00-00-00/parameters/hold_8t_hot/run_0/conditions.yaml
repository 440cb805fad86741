N: 0
corner: mos_ff
filename: hold_8t
temperature: '125'
vdd: '1.2'
