v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_10t: two sram10t cells, one written with 0 from Q = 1 and one with 1 from Q = 0, by a DC sweep of each word line} -420 -300 0 0 0.4 0.4 {}
T {Each cell has its own word line, bitline sources and nodeset, because a nodeset cannot change between two sweeps.} -420 -250 0 0 0.25 0.25 {}
C {sram10t.sym} 0 0 0 0 {name=xwrite_zero}
C {lab_pin.sym} -80 -40 0 0 {name=p1 sig_type=std_logic lab=bl_zero}
C {lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=wl_zero}
C {lab_pin.sym} -80 40 0 0 {name=p4 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 80 -40 0 1 {name=p5 sig_type=std_logic lab=blb_zero}
C {lab_pin.sym} 80 0 0 1 {name=p7 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 0 -80 3 0 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -200 250 0 0 {name=Vbl_zero value=0 savecurrent=false}
C {lab_pin.sym} -200 220 0 0 {name=p9 sig_type=std_logic lab=bl_zero}
C {gnd.sym} -200 280 0 0 {name=l2 lab=GND}
C {vsource.sym} -100 250 0 0 {name=Vblb_zero value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 220 0 0 {name=p10 sig_type=std_logic lab=blb_zero}
C {gnd.sym} -100 280 0 0 {name=l3 lab=GND}
C {vsource.sym} 0 250 0 0 {name=Vwl_zero value=0 savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=p11 sig_type=std_logic lab=wl_zero}
C {gnd.sym} 0 280 0 0 {name=l4 lab=GND}
C {sram10t.sym} 700 0 0 0 {name=xwrite_one}
C {lab_pin.sym} 620 -40 0 0 {name=p12 sig_type=std_logic lab=bl_one}
C {lab_pin.sym} 620 0 0 0 {name=p13 sig_type=std_logic lab=wl_one}
C {lab_pin.sym} 620 40 0 0 {name=p15 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 780 -40 0 1 {name=p16 sig_type=std_logic lab=blb_one}
C {lab_pin.sym} 780 0 0 1 {name=p18 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 700 -80 3 0 {name=p19 sig_type=std_logic lab=vdd}
C {gnd.sym} 700 80 0 0 {name=l5 lab=GND}
C {vsource.sym} 500 250 0 0 {name=Vbl_one value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 500 220 0 0 {name=p20 sig_type=std_logic lab=bl_one}
C {gnd.sym} 500 280 0 0 {name=l6 lab=GND}
C {vsource.sym} 600 250 0 0 {name=Vblb_one value=0 savecurrent=false}
C {lab_pin.sym} 600 220 0 0 {name=p21 sig_type=std_logic lab=blb_one}
C {gnd.sym} 600 280 0 0 {name=l7 lab=GND}
C {vsource.sym} 700 250 0 0 {name=Vwl_one value=0 savecurrent=false}
C {lab_pin.sym} 700 220 0 0 {name=p22 sig_type=std_logic lab=wl_one}
C {gnd.sym} 700 280 0 0 {name=l8 lab=GND}
C {vsource.sym} -400 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 220 0 0 {name=p23 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 280 0 0 {name=l9 lab=GND}
C {code_shown.sym} 260 -520 0 0 {name=CONTROL only_toplevel=true value="
.nodeset v(q_zero)=\{vdd\} v(qb_zero)=0 v(q_one)=0 v(qb_one)=\{vdd\}
.control
op
let supply = v(vdd)
print supply
set cell_supply = $&supply
let write_step = supply / 1200
set write_step = $&write_step
set wordline_top = $cell_supply

* WRITE 0 INTO A CELL HOLDING 1
dc vwl_zero 0 $wordline_top $write_step
set write_zero_plot = $curplot
let write_half = $cell_supply / 2
let start_q_write_zero = v(q_zero)[0]
print start_q_write_zero
if start_q_write_zero < write_half | v(qb_zero)[0] > write_half
  echo write_10t: the cell written with 0 does not start at Q = 1
  quit 1
end
let trip_difference = v(q_zero) - v(qb_zero)
let trip_word_line = v(wl_zero)
.include $ROOT/benches/write_trip.inc
let trip_write_zero = trip_value

* WRITE 1 INTO A CELL HOLDING 0
dc vwl_one 0 $wordline_top $write_step
let write_half = $cell_supply / 2
let start_q_write_one = v(q_one)[0]
print start_q_write_one
if start_q_write_one > write_half | v(qb_one)[0] < write_half
  echo write_10t: the cell written with 1 does not start at Q = 0
  quit 1
end
let trip_difference = v(qb_one) - v(q_one)
let trip_word_line = v(wl_one)
.include $ROOT/benches/write_trip.inc
let trip_write_one = trip_value

* MARGINS
let margin_write_zero = $cell_supply - \{$write_zero_plot\}.trip_write_zero
let margin_write_one = $cell_supply - trip_write_one
let trip = max(\{$write_zero_plot\}.trip_write_zero, trip_write_one)
let margin = $cell_supply - trip
print margin_write_zero margin_write_one
print margin trip
.endc
"}
