v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -170 -20 -150 {lab=VDD}
N -30 -120 -20 -120 {lab=VDD}
N -30 -170 -30 -120 {lab=VDD}
N -30 -170 -20 -170 {lab=VDD}
N -20 -90 -20 -70 {lab=Q}
N -20 -70 -20 -50 {lab=Q}
N -60 -70 -20 -70 {lab=Q}
N -20 10 -20 30 {lab=XL}
N -20 30 -20 50 {lab=XL}
N -60 30 -20 30 {lab=XL}
N -20 110 -20 130 {lab=VSS}
N -30 80 -20 80 {lab=VSS}
N -30 80 -30 130 {lab=VSS}
N -30 130 -20 130 {lab=VSS}
N -30 -20 -20 -20 {lab=VSS}
N -30 -20 -30 80 {lab=VSS}
N 20 -120 20 -20 {lab=QB}
N 20 -20 20 80 {lab=QB}
N 20 -20 90 -20 {lab=QB}
N 260 -170 260 -150 {lab=VDD}
N 260 -120 270 -120 {lab=VDD}
N 270 -170 270 -120 {lab=VDD}
N 260 -170 270 -170 {lab=VDD}
N 260 -90 260 -70 {lab=QB}
N 260 -70 260 -50 {lab=QB}
N 260 -70 300 -70 {lab=QB}
N 260 10 260 30 {lab=XR}
N 260 30 260 50 {lab=XR}
N 260 30 300 30 {lab=XR}
N 260 110 260 130 {lab=VSS}
N 260 80 270 80 {lab=VSS}
N 270 80 270 130 {lab=VSS}
N 260 130 270 130 {lab=VSS}
N 260 -20 270 -20 {lab=VSS}
N 270 -20 270 80 {lab=VSS}
N 220 -120 220 -20 {lab=Q}
N 220 -20 220 80 {lab=Q}
N 150 -20 220 -20 {lab=Q}
N -20 -170 260 -170 {lab=VDD}
N -20 130 260 130 {lab=VSS}
N -140 -30 -140 0 {lab=VDD}
N -140 60 -140 80 {lab=XL}
N -140 30 -130 30 {lab=VSS}
N -130 30 -130 80 {lab=VSS}
N -200 30 -180 30 {lab=Q}
N 380 -30 380 0 {lab=VDD}
N 380 60 380 80 {lab=XR}
N 370 30 380 30 {lab=VSS}
N 370 30 370 80 {lab=VSS}
N 420 30 440 30 {lab=QB}
N -280 -50 -280 -30 {lab=BL}
N -280 30 -280 70 {lab=Q}
N -340 0 -320 0 {lab=WL}
N -280 0 -270 0 {lab=VSS}
N -270 0 -270 50 {lab=VSS}
N -270 50 -220 50 {lab=VSS}
N 520 -50 520 -30 {lab=BLB}
N 520 30 520 70 {lab=QB}
N 560 0 580 0 {lab=WL}
N 510 0 520 0 {lab=VSS}
N 510 0 510 50 {lab=VSS}
N 460 50 510 50 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 1 {name=MPUL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 1 {name=MPDL1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 1 {name=MPDL2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MPUR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 0 0 {name=MPDR1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=MPDR2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 30 0 0 {name=MFBL
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 1 {name=MFBR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MAXL
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 0 0 1 {name=MAXR
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -500 -90 0 1 {name=p1 lab=BL}
C {iopin.sym} -500 -60 0 1 {name=p2 lab=BLB}
C {iopin.sym} -500 -30 0 1 {name=p3 lab=WL}
C {iopin.sym} -500 0 0 1 {name=p4 lab=Q}
C {iopin.sym} -500 30 0 1 {name=p5 lab=QB}
C {iopin.sym} -500 60 0 1 {name=p6 lab=VDD}
C {iopin.sym} -500 90 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} -60 -70 0 0 {name=l1 sig_type=std_logic lab=Q}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=XL}
C {lab_pin.sym} 90 -20 0 1 {name=l3 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 -70 0 1 {name=l4 sig_type=std_logic lab=QB}
C {lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=XR}
C {lab_pin.sym} 150 -20 0 0 {name=l6 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 -170 1 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 130 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -30 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 80 3 0 {name=l10 sig_type=std_logic lab=XL}
C {lab_pin.sym} -130 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 -30 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 80 3 0 {name=l14 sig_type=std_logic lab=XR}
C {lab_pin.sym} 370 80 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l16 sig_type=std_logic lab=QB}
C {lab_pin.sym} -280 -50 1 0 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} -280 70 3 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} -340 0 0 0 {name=l19 sig_type=std_logic lab=WL}
C {lab_pin.sym} -220 50 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -50 1 0 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 70 3 0 {name=l22 sig_type=std_logic lab=QB}
C {lab_pin.sym} 580 0 0 1 {name=l23 sig_type=std_logic lab=WL}
C {lab_pin.sym} 460 50 0 0 {name=l24 sig_type=std_logic lab=VSS}
