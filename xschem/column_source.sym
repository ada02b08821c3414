v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vbp dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=col dir=inout}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
