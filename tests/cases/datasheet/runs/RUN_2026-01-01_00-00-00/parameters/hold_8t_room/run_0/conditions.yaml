N: 0
corner: mos_tt
filename: hold_8t
temperature: '27'
vdd: '1.2'
