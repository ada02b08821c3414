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
L 4 -80 340 80 340 {}
L 4 -80 -20 -80 340 {}
L 4 80 -20 80 340 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fold_p dir=inout}
L 4 -100 0 -80 0 {}
T {fold_p} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fold_n dir=inout}
L 4 -100 20 -80 20 {}
T {fold_n} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t0 dir=inout}
L 4 -100 40 -80 40 {}
T {t0} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t1 dir=inout}
L 4 -100 60 -80 60 {}
T {t1} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t2 dir=inout}
L 4 -100 80 -80 80 {}
T {t2} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t3 dir=inout}
L 4 -100 100 -80 100 {}
T {t3} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=t4 dir=inout}
L 4 -100 120 -80 120 {}
T {t4} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t0_b dir=inout}
L 4 -100 140 -80 140 {}
T {t0_b} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=t1_b dir=inout}
L 4 -100 160 -80 160 {}
T {t1_b} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=t2_b dir=inout}
L 4 -100 180 -80 180 {}
T {t2_b} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=t3_b dir=inout}
L 4 -100 200 -80 200 {}
T {t3_b} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=t4_b dir=inout}
L 4 -100 220 -80 220 {}
T {t4_b} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vbp dir=inout}
L 4 -100 240 -80 240 {}
T {vbp} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vbpc dir=inout}
L 4 -100 260 -80 260 {}
T {vbpc} -75 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vdd dir=inout}
L 4 -100 280 -80 280 {}
T {vdd} -75 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vss dir=inout}
L 4 -100 300 -80 300 {}
T {vss} -75 294 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 345 0 0 0.2 0.2 {}
T {a higher code lowers outp - outn} -60 365 0 0 0.15 0.15 {}
