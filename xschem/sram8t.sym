v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BL dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=BLB dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=RBL dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=Q dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {BL} -55 -66 0 0 0.2 0.2 {}
T {WL} -55 -26 0 0 0.2 0.2 {}
T {RWL} -55 14 0 0 0.2 0.2 {}
T {Q} -55 54 0 0 0.2 0.2 {}
T {BLB} 55 -66 0 1 0.2 0.2 {}
T {RBL} 55 -26 0 1 0.2 0.2 {}
T {QB} 55 14 0 1 0.2 0.2 {}
T {VDD} -10 -76 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {@symname} 8 -104 0 0 0.25 0.25 {}
T {@name} -60 86 0 0 0.25 0.25 {}
