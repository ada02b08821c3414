v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cinp dir=in}
T {cinp} -75 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=cinn dir=in}
T {cinn} -75 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=strobe dir=in}
T {strobe} -75 4 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=cmp dir=out}
T {cmp} 75 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
T {vdd} 75 -16 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 75 4 0 1 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 55 0 0 0.2 0.2 {}
