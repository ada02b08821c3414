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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=anode dir=inout}
T {anode} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=col dir=inout}
T {col} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=zero dir=inout}
T {zero} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=zero_b dir=inout}
T {zero_b} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rs_b dir=inout}
T {rs_b} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {vss} -72 94 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 145 0 0 0.2 0.2 {}
