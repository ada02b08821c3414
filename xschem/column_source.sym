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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=col dir=inout}
T {col} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=inout}
T {vbp} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
T {vdd} -72 34 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
