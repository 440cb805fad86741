v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leakage_10t: two sram10t cells in hold, one storing 0 and one storing 1, each on its own sources} -420 -300 0 0 0.4 0.4 {}
T {Each cell has its own nodeset and its own VDD, BL, BLB and WL sources, so the current of each source is one cell's.} -420 -250 0 0 0.25 0.25 {}
C {sram10t.sym} 0 0 0 0 {name=xhold_zero}
C {lab_pin.sym} -80 -40 0 0 {name=p1 sig_type=std_logic lab=bl_zero}
C {lab_pin.sym} -80 0 0 0 {name=p2 sig_type=std_logic lab=wl_zero}
C {lab_pin.sym} -80 40 0 0 {name=p4 sig_type=std_logic lab=q_zero}
C {lab_pin.sym} 80 -40 0 1 {name=p5 sig_type=std_logic lab=blb_zero}
C {lab_pin.sym} 80 0 0 1 {name=p7 sig_type=std_logic lab=qb_zero}
C {lab_pin.sym} 0 -80 3 0 {name=p8 sig_type=std_logic lab=vdd_zero}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -300 250 0 0 {name=Vvdd_zero value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 220 0 0 {name=p9 sig_type=std_logic lab=vdd_zero}
C {gnd.sym} -300 280 0 0 {name=l2 lab=GND}
C {vsource.sym} -200 250 0 0 {name=Vbl_zero value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -200 220 0 0 {name=p10 sig_type=std_logic lab=bl_zero}
C {gnd.sym} -200 280 0 0 {name=l3 lab=GND}
C {vsource.sym} -100 250 0 0 {name=Vblb_zero value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -100 220 0 0 {name=p11 sig_type=std_logic lab=blb_zero}
C {gnd.sym} -100 280 0 0 {name=l4 lab=GND}
C {vsource.sym} 100 250 0 0 {name=Vwl_zero value=0 savecurrent=false}
C {lab_pin.sym} 100 220 0 0 {name=p13 sig_type=std_logic lab=wl_zero}
C {gnd.sym} 100 280 0 0 {name=l6 lab=GND}
C {sram10t.sym} 900 0 0 0 {name=xhold_one}
C {lab_pin.sym} 820 -40 0 0 {name=p15 sig_type=std_logic lab=bl_one}
C {lab_pin.sym} 820 0 0 0 {name=p16 sig_type=std_logic lab=wl_one}
C {lab_pin.sym} 820 40 0 0 {name=p18 sig_type=std_logic lab=q_one}
C {lab_pin.sym} 980 -40 0 1 {name=p19 sig_type=std_logic lab=blb_one}
C {lab_pin.sym} 980 0 0 1 {name=p21 sig_type=std_logic lab=qb_one}
C {lab_pin.sym} 900 -80 3 0 {name=p22 sig_type=std_logic lab=vdd_one}
C {gnd.sym} 900 80 0 0 {name=l8 lab=GND}
C {vsource.sym} 600 250 0 0 {name=Vvdd_one value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 600 220 0 0 {name=p23 sig_type=std_logic lab=vdd_one}
C {gnd.sym} 600 280 0 0 {name=l9 lab=GND}
C {vsource.sym} 700 250 0 0 {name=Vbl_one value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 700 220 0 0 {name=p24 sig_type=std_logic lab=bl_one}
C {gnd.sym} 700 280 0 0 {name=l10 lab=GND}
C {vsource.sym} 800 250 0 0 {name=Vblb_one value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 800 220 0 0 {name=p25 sig_type=std_logic lab=blb_one}
C {gnd.sym} 800 280 0 0 {name=l11 lab=GND}
C {vsource.sym} 1000 250 0 0 {name=Vwl_one value=0 savecurrent=false}
C {lab_pin.sym} 1000 220 0 0 {name=p27 sig_type=std_logic lab=wl_one}
C {gnd.sym} 1000 280 0 0 {name=l13 lab=GND}
C {code_shown.sym} 260 -620 0 0 {name=CONTROL only_toplevel=true value="
.nodeset v(q_zero)=0 v(qb_zero)=\{vdd\} v(q_one)=\{vdd\} v(qb_one)=0
.control
op
let supply = min(v(vdd_zero), v(vdd_one))
print supply
let leakage_half = supply / 2
let start_q_zero = v(q_zero)
let start_q_one = v(q_one)
print start_q_zero start_q_one
if start_q_zero > leakage_half | v(qb_zero) < leakage_half
  echo leakage_10t: the cell meant to store 0 does not hold Q = 0
  quit 1
end
if start_q_one < leakage_half | v(qb_one) > leakage_half
  echo leakage_10t: the cell meant to store 1 does not hold Q = 1
  quit 1
end

* CURRENT DRAWN FROM EACH SOURCE
let standby_vdd_zero = -i(vvdd_zero)
let standby_bl_zero = -i(vbl_zero)
let standby_blb_zero = -i(vblb_zero)
let standby_zero = standby_vdd_zero + standby_bl_zero + standby_blb_zero
let standby_vdd_one = -i(vvdd_one)
let standby_bl_one = -i(vbl_one)
let standby_blb_one = -i(vblb_one)
let standby_one = standby_vdd_one + standby_bl_one + standby_blb_one
print standby_zero standby_one

* LARGER STATE
if standby_zero >= standby_one
  let standby = standby_zero
  let standby_vdd = standby_vdd_zero
  let standby_bl = standby_bl_zero
  let standby_blb = standby_blb_zero
else
  let standby = standby_one
  let standby_vdd = standby_vdd_one
  let standby_bl = standby_bl_one
  let standby_blb = standby_blb_one
end
print standby standby_vdd standby_bl standby_blb
.endc
"}
