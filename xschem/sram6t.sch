v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -30 -20 0 {lab=Q}
N -20 0 -20 30 {lab=Q}
N -20 -110 -20 -90 {lab=VDD}
N -30 -60 -20 -60 {lab=VDD}
N -30 -110 -30 -60 {lab=VDD}
N -20 90 -20 110 {lab=VSS}
N -30 60 -20 60 {lab=VSS}
N -30 60 -30 110 {lab=VSS}
N 260 -30 260 0 {lab=QB}
N 260 0 260 30 {lab=QB}
N 260 -110 260 -90 {lab=VDD}
N 260 -60 270 -60 {lab=VDD}
N 270 -110 270 -60 {lab=VDD}
N 260 90 260 110 {lab=VSS}
N 260 60 270 60 {lab=VSS}
N 270 60 270 110 {lab=VSS}
N -30 -110 -20 -110 {lab=VDD}
N -20 -110 260 -110 {lab=VDD}
N 260 -110 270 -110 {lab=VDD}
N -30 110 -20 110 {lab=VSS}
N -20 110 260 110 {lab=VSS}
N 260 110 270 110 {lab=VSS}
N 20 -60 20 0 {lab=QB}
N 20 0 20 60 {lab=QB}
N 20 0 90 0 {lab=QB}
N 220 -60 220 0 {lab=Q}
N 220 0 220 60 {lab=Q}
N 150 0 220 0 {lab=Q}
N -60 0 -20 0 {lab=Q}
N 260 0 300 0 {lab=QB}
N -240 -50 -240 -30 {lab=BL}
N -240 30 -240 70 {lab=Q}
N -300 0 -280 0 {lab=WL}
N -240 0 -230 0 {lab=VSS}
N -230 0 -230 50 {lab=VSS}
N -230 50 -180 50 {lab=VSS}
N 480 -50 480 -30 {lab=BLB}
N 480 30 480 70 {lab=QB}
N 520 0 540 0 {lab=WL}
N 470 0 480 0 {lab=VSS}
N 470 0 470 50 {lab=VSS}
N 420 50 470 50 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 1 {name=MPUL
l=0.18u
w=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 1 {name=MPDL
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MPUR
l=0.18u
w=0.20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MPDR
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 0 0 0 {name=MAXL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 1 {name=MAXR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -460 -120 0 1 {name=p1 lab=BL}
C {iopin.sym} -460 -90 0 1 {name=p2 lab=BLB}
C {iopin.sym} -460 -60 0 1 {name=p3 lab=WL}
C {iopin.sym} -460 -30 0 1 {name=p4 lab=Q}
C {iopin.sym} -460 0 0 1 {name=p5 lab=QB}
C {iopin.sym} -460 30 0 1 {name=p6 lab=VDD}
C {iopin.sym} -460 60 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 120 -110 1 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 110 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 90 0 0 1 {name=l3 sig_type=std_logic lab=QB}
C {lab_pin.sym} 150 0 0 0 {name=l4 sig_type=std_logic lab=Q}
C {lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} -240 -50 1 0 {name=l7 sig_type=std_logic lab=BL}
C {lab_pin.sym} -240 70 3 0 {name=l8 sig_type=std_logic lab=Q}
C {lab_pin.sym} -300 0 0 0 {name=l9 sig_type=std_logic lab=WL}
C {lab_pin.sym} -180 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -50 1 0 {name=l11 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 480 70 3 0 {name=l12 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 0 0 1 {name=l13 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 50 0 0 {name=l14 sig_type=std_logic lab=VSS}
