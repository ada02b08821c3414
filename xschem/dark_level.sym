v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vpre dir=inout}
T {vpre} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pre_b dir=inout}
T {pre_b} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=inout}
T {vbp} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
T {vdd} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -72 74 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
