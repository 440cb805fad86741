DUT_path: ../../common/sram8t.spice
N: 1
corner: mos_ff
filename: hold_8t
temperature: '125'
vdd: '0.45'
