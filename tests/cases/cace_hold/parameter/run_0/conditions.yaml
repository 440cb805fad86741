DUT_path: ../../common/sram8t.spice
N: 0
corner: mos_tt
filename: hold_8t
temperature: '-40'
vdd: '0.45'
