v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -260 80 -260 {}
L 4 -80 260 80 260 {}
L 4 -80 -260 -80 260 {}
L 4 80 -260 80 260 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=clk dir=in}
T {clk} -75 -246 0 0 0.15 0.15 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=zero_l dir=in}
T {zero_l} -75 -226 0 0 0.15 0.15 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=rs_l dir=in}
T {rs_l} -75 -206 0 0 0.15 0.15 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=rd1_l dir=in}
T {rd1_l} -75 -186 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=rd2_l dir=in}
T {rd2_l} -75 -166 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=top_l dir=in}
T {top_l} -75 -146 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=share_l dir=in}
T {share_l} -75 -126 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=rst_l dir=in}
T {rst_l} -75 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=pol_l dir=in}
T {pol_l} -75 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=strobe_l dir=in}
T {strobe_l} -75 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t4_l dir=in}
T {t4_l} -75 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t3_l dir=in}
T {t3_l} -75 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t2_l dir=in}
T {t2_l} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t1_l dir=in}
T {t1_l} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t0_l dir=in}
T {t0_l} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbn dir=in}
T {vbn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=zero dir=out}
T {zero} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=zero_b dir=out}
T {zero_b} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rs_b dir=out}
T {rs_b} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=rd1 dir=out}
T {rd1} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=rd1_b dir=out}
T {rd1_b} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=rd2 dir=out}
T {rd2} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=rd2_b dir=out}
T {rd2_b} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=top dir=out}
T {top} -75 214 0 0 0.15 0.15 {}
B 5 77.5 -242.5 82.5 -237.5 {name=top_b dir=out}
T {top_b} 75 -246 0 1 0.15 0.15 {}
B 5 77.5 -222.5 82.5 -217.5 {name=share dir=out}
T {share} 75 -226 0 1 0.15 0.15 {}
B 5 77.5 -202.5 82.5 -197.5 {name=share_b dir=out}
T {share_b} 75 -206 0 1 0.15 0.15 {}
B 5 77.5 -182.5 82.5 -177.5 {name=rst dir=out}
T {rst} 75 -186 0 1 0.15 0.15 {}
B 5 77.5 -162.5 82.5 -157.5 {name=rst_b dir=out}
T {rst_b} 75 -166 0 1 0.15 0.15 {}
B 5 77.5 -142.5 82.5 -137.5 {name=pol dir=out}
T {pol} 75 -146 0 1 0.15 0.15 {}
B 5 77.5 -122.5 82.5 -117.5 {name=pol_b dir=out}
T {pol_b} 75 -126 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=strobe dir=out}
T {strobe} 75 -106 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=t4 dir=out}
T {t4} 75 -86 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=t3 dir=out}
T {t3} 75 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=t2 dir=out}
T {t2} 75 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=t1 dir=out}
T {t1} 75 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=t0 dir=out}
T {t0} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=t4_b dir=out}
T {t4_b} 75 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=t3_b dir=out}
T {t3_b} 75 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=t2_b dir=out}
T {t2_b} 75 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=t1_b dir=out}
T {t1_b} 75 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=t0_b dir=out}
T {t0_b} 75 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=ph1 dir=out}
T {ph1} 75 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=ph1_b dir=out}
T {ph1_b} 75 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=ph2 dir=out}
T {ph2} 75 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=ph2_b dir=out}
T {ph2_b} 75 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=vdd dir=inout}
T {vdd} 75 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=vss dir=inout}
T {vss} 75 214 0 1 0.15 0.15 {}
T {@symname} -40 -280 0 0 0.2 0.2 {}
T {@name} -40 265 0 0 0.2 0.2 {}
