v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_10t: sram10t in hold, WL low, BL and BLB at VDD} -420 -260 0 0 0.4 0.4 {}
T {Bforce_q and Bforce_qb force one storage node along the rotated axis u.
Vsweep_q and Vsweep_qb force it along the plain axes for the square search.
The control script joins one of them at a time through its 1 mOhm resistor.} -420 380 0 0 0.25 0.25 {}
C {sram10t.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -40 0 0 {name=p1 sig_type=std_logic lab=bl}
C {lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=wl}
C {lab_pin.sym} -80 40 0 0 {name=p4 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 -40 0 1 {name=p5 sig_type=std_logic lab=blb}
C {lab_pin.sym} 80 0 0 1 {name=p7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 0 -80 3 0 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -400 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 220 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 280 0 0 {name=l2 lab=GND}
C {vsource.sym} -300 250 0 0 {name=Vbl value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 220 0 0 {name=p10 sig_type=std_logic lab=bl}
C {gnd.sym} -300 280 0 0 {name=l3 lab=GND}
C {vsource.sym} -200 250 0 0 {name=Vblb value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 220 0 0 {name=p11 sig_type=std_logic lab=blb}
C {gnd.sym} -200 280 0 0 {name=l4 lab=GND}
C {vsource.sym} 0 250 0 0 {name=Vwl value=0 savecurrent=false}
C {lab_pin.sym} 0 220 0 0 {name=p13 sig_type=std_logic lab=wl}
C {gnd.sym} 0 280 0 0 {name=l6 lab=GND}
C {vsource.sym} -400 500 0 0 {name=Vu value=0 savecurrent=false}
C {lab_pin.sym} -400 470 0 0 {name=p15 sig_type=std_logic lab=u}
C {gnd.sym} -400 530 0 0 {name=l8 lab=GND}
C {bsource.sym} -280 500 0 0 {name=Bforce_q VAR=V FUNC="v(qb)+sqrt(2)*v(u)"}
C {lab_pin.sym} -280 470 0 0 {name=p16 sig_type=std_logic lab=force_q}
C {gnd.sym} -280 530 0 0 {name=l9 lab=GND}
C {res.sym} -180 500 0 0 {name=rforce_q value=1e15 m=1}
C {lab_pin.sym} -180 470 0 0 {name=p17 sig_type=std_logic lab=force_q}
C {lab_pin.sym} -180 530 0 0 {name=p18 sig_type=std_logic lab=q}
C {bsource.sym} -60 500 0 0 {name=Bforce_qb VAR=V FUNC="v(q)-sqrt(2)*v(u)"}
C {lab_pin.sym} -60 470 0 0 {name=p19 sig_type=std_logic lab=force_qb}
C {gnd.sym} -60 530 0 0 {name=l10 lab=GND}
C {res.sym} 40 500 0 0 {name=rforce_qb value=1e15 m=1}
C {lab_pin.sym} 40 470 0 0 {name=p20 sig_type=std_logic lab=force_qb}
C {lab_pin.sym} 40 530 0 0 {name=p21 sig_type=std_logic lab=qb}
C {vsource.sym} 160 500 0 0 {name=Vsweep_q value=0 savecurrent=false}
C {lab_pin.sym} 160 470 0 0 {name=p22 sig_type=std_logic lab=sweep_q}
C {gnd.sym} 160 530 0 0 {name=l11 lab=GND}
C {res.sym} 260 500 0 0 {name=rplain_q value=1e15 m=1}
C {lab_pin.sym} 260 470 0 0 {name=p23 sig_type=std_logic lab=sweep_q}
C {lab_pin.sym} 260 530 0 0 {name=p24 sig_type=std_logic lab=q}
C {vsource.sym} 380 500 0 0 {name=Vsweep_qb value=0 savecurrent=false}
C {lab_pin.sym} 380 470 0 0 {name=p25 sig_type=std_logic lab=sweep_qb}
C {gnd.sym} 380 530 0 0 {name=l12 lab=GND}
C {res.sym} 480 500 0 0 {name=rplain_qb value=1e15 m=1}
C {lab_pin.sym} 480 470 0 0 {name=p26 sig_type=std_logic lab=sweep_qb}
C {lab_pin.sym} 480 530 0 0 {name=p27 sig_type=std_logic lab=qb}
C {code_shown.sym} 260 -220 0 0 {name=CONTROL only_toplevel=true value="
.control
op
let supply = v(vdd)
print supply
set cell_supply = $&supply
.include $ROOT/benches/snm_rotated.inc
let snm = snm_value
print snm
.include $ROOT/benches/butterfly_raw.inc

* HYSTERESIS OF EACH HALF
* Force the input of one half up and then down through the plain sweep sources, and take the
* input where the output crosses half the supply on each way. Forcing Q gives the right half,
* whose output is QB, and forcing QB the left half.
let trip_half = $cell_supply / 2
set trip_half = $&trip_half
alter rplain_q = 1e-3
dc vsweep_q 0 $cell_supply 1m
let trip_difference = v(qb) - $trip_half
let trip_input = v(q)
.include $ROOT/benches/trip_point.inc
set trip_up_right = $&trip_value
dc vsweep_q $cell_supply 0 -1m
let trip_difference = $trip_half - v(qb)
let trip_input = v(q)
.include $ROOT/benches/trip_point.inc
set trip_down_right = $&trip_value
alter rplain_q = 1e15
alter rplain_qb = 1e-3
dc vsweep_qb 0 $cell_supply 1m
let trip_difference = v(q) - $trip_half
let trip_input = v(qb)
.include $ROOT/benches/trip_point.inc
set trip_up_left = $&trip_value
dc vsweep_qb $cell_supply 0 -1m
let trip_difference = $trip_half - v(q)
let trip_input = v(qb)
.include $ROOT/benches/trip_point.inc
set trip_down_left = $&trip_value
alter rplain_qb = 1e15
let hysteresis_left = $trip_up_left - $trip_down_left
let hysteresis_right = $trip_up_right - $trip_down_right
let hysteresis = min(hysteresis_left, hysteresis_right)
print hysteresis_left hysteresis_right
print hysteresis
.endc
"}
