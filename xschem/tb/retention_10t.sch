v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retention_10t: sram10t in hold while the search lowers VDD, BL and BLB together, WL low} -420 -260 0 0 0.4 0.4 {}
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
* Tighten gmin and abstol to 1e-18, because below 0.25 V at -40 C the cell currents fall under
* the defaults of 1e-12, and a sweep then settles where gmin holds it and reads a false monostable cell.
option gmin=1e-18 abstol=1e-18
op
let supply = v(vdd)
print supply
set retention_floor = 0.03
set retention_top = $&supply
set retention_level = $&supply
set retention_pass = 0
set retention_fail = 0
set retention_found = 0
set retention_halvings = 0
set retention_lowest = 0

* SEARCH
* Step down by 50 mV from the corner's supply to the first level that fails, then halve the
* interval five times. The count of levels is fixed at 24 steps and 5 halvings.
repeat 30
  set cell_supply = $retention_level
  alter vdd dc = $cell_supply
  alter vbl dc = $cell_supply
  alter vblb dc = $cell_supply
  .include $ROOT/benches/snm_rotated.inc
  if abs($cell_supply - 0.45) < 1e-4
    let snm_450mv = snm_value
    print snm_450mv
  end
  if snm_value >= $retention_floor
    set retention_pass = $cell_supply
    * Read the pin now, from this step's second sweep, because the search may end on a later,
    * failing step and leave that step's plot current.
    let retention_pin = v(vdd)[0]
    set retention_pass_supply = $&retention_pin
  else
    if $cell_supply = $retention_top
      echo retention_10t: the hold SNM is below 30 mV at the supply of the corner, so there is no drv
      quit 1
    end
    set retention_fail = $cell_supply
    set retention_found = 1
  end
  if $retention_found = 0
    let retention_next = $cell_supply - 50m
  else
    if $retention_halvings = 5
      break
    end
    let retention_next = ($retention_pass + $retention_fail) / 2
    let retention_halving_count = $retention_halvings + 1
    set retention_halvings = $&retention_halving_count
  end
  if retention_next <= 0
    echo retention_10t: the hold SNM is still above 30 mV at 50 mV and drv is that lowest step as an upper bound
    set retention_lowest = 1
    break
  end
  set retention_level = $&retention_next
end
if $retention_lowest = 0
  if $retention_halvings < 5
    echo retention_10t: the search ran out of levels before its fifth halving
    quit 1
  end
end

* RESULTS
let drv = $retention_pass
print drv
let drv_supply = $retention_pass_supply
print drv_supply
let drv_supply_offset = drv_supply - drv
print drv_supply_offset
.endc
"}
