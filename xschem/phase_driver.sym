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
L 4 -80 1040 80 1040 {}
L 4 -80 -20 -80 1040 {}
L 4 80 -20 80 1040 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
T {clk} -72 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=zero_l dir=in}
T {zero_l} -72 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rs_l dir=in}
T {rs_l} -72 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pre_l dir=in}
T {pre_l} -72 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rd1_l dir=in}
T {rd1_l} -72 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rd2_l dir=in}
T {rd2_l} -72 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=top_l dir=in}
T {top_l} -72 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=share_l dir=in}
T {share_l} -72 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=rst_l dir=in}
T {rst_l} -72 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=pol_l dir=in}
T {pol_l} -72 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=strobe_l dir=in}
T {strobe_l} -72 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=t4_l dir=in}
T {t4_l} -72 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=t3_l dir=in}
T {t3_l} -72 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=t2_l dir=in}
T {t2_l} -72 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=t1_l dir=in}
T {t1_l} -72 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=t0_l dir=in}
T {t0_l} -72 294 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vbn dir=in}
T {vbn} -72 314 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=zero dir=out}
T {zero} -72 334 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=zero_b dir=out}
T {zero_b} -72 354 0 0 0.15 0.15 {}
B 5 -82.5 377.5 -77.5 382.5 {name=rs_b dir=out}
T {rs_b} -72 374 0 0 0.15 0.15 {}
B 5 -82.5 397.5 -77.5 402.5 {name=pre dir=out}
T {pre} -72 394 0 0 0.15 0.15 {}
B 5 -82.5 417.5 -77.5 422.5 {name=pre_b dir=out}
T {pre_b} -72 414 0 0 0.15 0.15 {}
B 5 -82.5 437.5 -77.5 442.5 {name=rd1 dir=out}
T {rd1} -72 434 0 0 0.15 0.15 {}
B 5 -82.5 457.5 -77.5 462.5 {name=rd1_b dir=out}
T {rd1_b} -72 454 0 0 0.15 0.15 {}
B 5 -82.5 477.5 -77.5 482.5 {name=rd2 dir=out}
T {rd2} -72 474 0 0 0.15 0.15 {}
B 5 -82.5 497.5 -77.5 502.5 {name=rd2_b dir=out}
T {rd2_b} -72 494 0 0 0.15 0.15 {}
B 5 -82.5 517.5 -77.5 522.5 {name=top dir=out}
T {top} -72 514 0 0 0.15 0.15 {}
B 5 -82.5 537.5 -77.5 542.5 {name=top_b dir=out}
T {top_b} -72 534 0 0 0.15 0.15 {}
B 5 -82.5 557.5 -77.5 562.5 {name=share dir=out}
T {share} -72 554 0 0 0.15 0.15 {}
B 5 -82.5 577.5 -77.5 582.5 {name=share_b dir=out}
T {share_b} -72 574 0 0 0.15 0.15 {}
B 5 -82.5 597.5 -77.5 602.5 {name=rst dir=out}
T {rst} -72 594 0 0 0.15 0.15 {}
B 5 -82.5 617.5 -77.5 622.5 {name=rst_b dir=out}
T {rst_b} -72 614 0 0 0.15 0.15 {}
B 5 -82.5 637.5 -77.5 642.5 {name=pol dir=out}
T {pol} -72 634 0 0 0.15 0.15 {}
B 5 -82.5 657.5 -77.5 662.5 {name=pol_b dir=out}
T {pol_b} -72 654 0 0 0.15 0.15 {}
B 5 -82.5 677.5 -77.5 682.5 {name=strobe dir=out}
T {strobe} -72 674 0 0 0.15 0.15 {}
B 5 -82.5 697.5 -77.5 702.5 {name=t4 dir=out}
T {t4} -72 694 0 0 0.15 0.15 {}
B 5 -82.5 717.5 -77.5 722.5 {name=t3 dir=out}
T {t3} -72 714 0 0 0.15 0.15 {}
B 5 -82.5 737.5 -77.5 742.5 {name=t2 dir=out}
T {t2} -72 734 0 0 0.15 0.15 {}
B 5 -82.5 757.5 -77.5 762.5 {name=t1 dir=out}
T {t1} -72 754 0 0 0.15 0.15 {}
B 5 -82.5 777.5 -77.5 782.5 {name=t0 dir=out}
T {t0} -72 774 0 0 0.15 0.15 {}
B 5 -82.5 797.5 -77.5 802.5 {name=t4_b dir=out}
T {t4_b} -72 794 0 0 0.15 0.15 {}
B 5 -82.5 817.5 -77.5 822.5 {name=t3_b dir=out}
T {t3_b} -72 814 0 0 0.15 0.15 {}
B 5 -82.5 837.5 -77.5 842.5 {name=t2_b dir=out}
T {t2_b} -72 834 0 0 0.15 0.15 {}
B 5 -82.5 857.5 -77.5 862.5 {name=t1_b dir=out}
T {t1_b} -72 854 0 0 0.15 0.15 {}
B 5 -82.5 877.5 -77.5 882.5 {name=t0_b dir=out}
T {t0_b} -72 874 0 0 0.15 0.15 {}
B 5 -82.5 897.5 -77.5 902.5 {name=ph1 dir=out}
T {ph1} -72 894 0 0 0.15 0.15 {}
B 5 -82.5 917.5 -77.5 922.5 {name=ph1_b dir=out}
T {ph1_b} -72 914 0 0 0.15 0.15 {}
B 5 -82.5 937.5 -77.5 942.5 {name=ph2 dir=out}
T {ph2} -72 934 0 0 0.15 0.15 {}
B 5 -82.5 957.5 -77.5 962.5 {name=ph2_b dir=out}
T {ph2_b} -72 954 0 0 0.15 0.15 {}
B 5 -82.5 977.5 -77.5 982.5 {name=vdd dir=inout}
T {vdd} -72 974 0 0 0.15 0.15 {}
B 5 -82.5 997.5 -77.5 1002.5 {name=vss dir=inout}
T {vss} -72 994 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 1045 0 0 0.2 0.2 {}
