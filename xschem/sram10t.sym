v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BLB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=WL dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=Q dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=QB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -55 -46 0 0 0.2 0.2 {}
T {WL} -55 -6 0 0 0.2 0.2 {}
T {Q} -55 34 0 0 0.2 0.2 {}
T {BLB} 55 -46 0 1 0.2 0.2 {}
T {QB} 55 -6 0 1 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
T {@symname} 8 -84 0 0 0.25 0.25 {}
T {@name} -60 66 0 0 0.25 0.25 {}
