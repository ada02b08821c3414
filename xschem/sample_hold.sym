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
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=col dir=inout}
T {col} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=xp dir=inout}
T {xp} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=xn dir=inout}
T {xn} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcmi dir=inout}
T {vcmi} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vpre dir=inout}
T {vpre} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=pre dir=inout}
T {pre} -72 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=pre_b dir=inout}
T {pre_b} -72 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=rd1 dir=inout}
T {rd1} -72 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=rd1_b dir=inout}
T {rd1_b} -72 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=rd2 dir=inout}
T {rd2} -72 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=rd2_b dir=inout}
T {rd2_b} -72 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=top dir=inout}
T {top} -72 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=top_b dir=inout}
T {top_b} -72 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=share dir=inout}
T {share} -72 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=share_b dir=inout}
T {share_b} -72 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vdd dir=inout}
T {vdd} -72 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vss dir=inout}
T {vss} -72 314 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 365 0 0 0.2 0.2 {}
