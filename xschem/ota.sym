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
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=xp dir=inout}
L 4 -100 0 -80 0 {}
T {xp} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=xn dir=inout}
L 4 -100 20 -80 20 {}
T {xn} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outp dir=inout}
L 4 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=inout}
L 4 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=fold_p dir=inout}
L 4 -100 80 -80 80 {}
T {fold_p} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fold_n dir=inout}
L 4 -100 100 -80 100 {}
T {fold_n} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=cmfb dir=inout}
L 4 -100 120 -80 120 {}
T {cmfb} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vbp dir=inout}
L 4 -100 140 -80 140 {}
T {vbp} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbpc dir=inout}
L 4 -100 160 -80 160 {}
T {vbpc} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vbn dir=inout}
L 4 -100 180 -80 180 {}
T {vbn} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vbnc dir=inout}
L 4 -100 200 -80 200 {}
T {vbnc} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vdd dir=inout}
L 4 -100 220 -80 220 {}
T {vdd} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vss dir=inout}
L 4 -100 240 -80 240 {}
T {vss} -75 234 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 285 0 0 0.2 0.2 {}
T {outp falls when xp rises} -60 305 0 0 0.15 0.15 {}
