v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=inout}
T {outp} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn dir=inout}
T {outn} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=cinp dir=inout}
T {cinp} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=cinn dir=inout}
T {cinn} -75 14 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pol dir=in}
T {pol} 75 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pol_b dir=in}
T {pol_b} 75 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
