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
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=xp dir=inout}
T {xp} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=xn dir=inout}
T {xn} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outp dir=inout}
T {outp} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=inout}
T {outn} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rst dir=inout}
T {rst} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rst_b dir=inout}
T {rst_b} -72 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vdd dir=inout}
T {vdd} -72 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
T {vss} -72 134 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 185 0 0 0.2 0.2 {}
T {V(outp) - V(outn) = (C_S/C_F)(V_col,RD1 - V_col,RD2) for an OTA whose outp falls as xp rises: C_F joins xp to outp and xn to outn} -80 200 0 0 0.15 0.15 {}
