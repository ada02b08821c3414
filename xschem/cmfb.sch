v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=cmfb}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vocm}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vbcm}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=ph1}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=ph1_b}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=ph2}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=ph2_b}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=vss}
T {SENSE CAPACITORS} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 200 290 0 1 {name=l2 lab=cmfb}
T {C_C W 8.5 L 8.5, about 150 fF, three times the top gates} 330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 200 450 0 1 {name=l4 lab=cmfb}
T {C_C of outn, same as outp} 330 410 0 0 0.2 0.2 {}
T {REFRESH CAPACITORS} 200 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 740 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 710 0 1 {name=l5 lab=rt_p}
C {devices/lab_pin.sym} 200 770 0 1 {name=l6 lab=rb_p}
T {C_R W 5 L 5, about 50 fF, 2 MOhm at 10 MHz} 330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 1 {name=l7 lab=rt_n}
C {devices/lab_pin.sym} 200 930 0 1 {name=l8 lab=rb_n}
T {C_R of outn, same as outp} 330 890 0 0 0.2 0.2 {}
T {PHASE 1 SWITCHES} 200 1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1220 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l9 lab=rt_p}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l10 lab=ph1}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l11 lab=vocm}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l12 lab=vss}
T {minimum lvt nfet, only charge is moved} 330 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1380 0 0 {name=M2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l13 lab=rt_p}
C {devices/lab_pin.sym} 180 1380 0 0 {name=l14 lab=ph1_b}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l15 lab=vocm}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l16 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 330 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1540 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l17 lab=rb_p}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l18 lab=ph1}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l19 lab=vbcm}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l20 lab=vss}
T {minimum lvt nfet} 330 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1700 0 0 {name=M4
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l21 lab=rb_p}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l22 lab=ph1_b}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l23 lab=vbcm}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l24 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 330 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1860 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l25 lab=rt_n}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l26 lab=ph1}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l27 lab=vocm}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l28 lab=vss}
T {minimum lvt nfet} 330 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=M6
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l29 lab=rt_n}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l30 lab=ph1_b}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l31 lab=vocm}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l32 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 330 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2180 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l33 lab=rb_n}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l34 lab=ph1}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l35 lab=vbcm}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l36 lab=vss}
T {minimum lvt nfet} 330 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2340 0 0 {name=M8
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l37 lab=rb_n}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l38 lab=ph1_b}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l39 lab=vbcm}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l40 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 330 2330 0 0 0.2 0.2 {}
T {PHASE 2 SWITCHES} 200 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2660 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l41 lab=rt_p}
C {devices/lab_pin.sym} 180 2660 0 0 {name=l42 lab=ph2}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 220 2660 0 1 {name=l44 lab=vss}
T {minimum lvt nfet} 330 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2820 0 0 {name=M10
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2850 0 1 {name=l45 lab=rt_p}
C {devices/lab_pin.sym} 180 2820 0 0 {name=l46 lab=ph2_b}
C {devices/lab_pin.sym} 220 2790 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 220 2820 0 1 {name=l48 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 330 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2980 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l49 lab=rb_p}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l50 lab=ph2}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l51 lab=cmfb}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l52 lab=vss}
T {minimum lvt nfet} 330 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M12
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 130 0 1 {name=l53 lab=rb_p}
C {devices/lab_pin.sym} 600 100 0 0 {name=l54 lab=ph2_b}
C {devices/lab_pin.sym} 640 70 0 1 {name=l55 lab=cmfb}
C {devices/lab_pin.sym} 640 100 0 1 {name=l56 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 260 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 230 0 1 {name=l57 lab=rt_n}
C {devices/lab_pin.sym} 600 260 0 0 {name=l58 lab=ph2}
C {devices/lab_pin.sym} 640 290 0 1 {name=l59 lab=outn}
C {devices/lab_pin.sym} 640 260 0 1 {name=l60 lab=vss}
T {minimum lvt nfet} 750 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 420 0 0 {name=M14
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 450 0 1 {name=l61 lab=rt_n}
C {devices/lab_pin.sym} 600 420 0 0 {name=l62 lab=ph2_b}
C {devices/lab_pin.sym} 640 390 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 640 420 0 1 {name=l64 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 750 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 580 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 550 0 1 {name=l65 lab=rb_n}
C {devices/lab_pin.sym} 600 580 0 0 {name=l66 lab=ph2}
C {devices/lab_pin.sym} 640 610 0 1 {name=l67 lab=cmfb}
C {devices/lab_pin.sym} 640 580 0 1 {name=l68 lab=vss}
T {minimum lvt nfet} 750 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 740 0 0 {name=M16
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 770 0 1 {name=l69 lab=rb_n}
C {devices/lab_pin.sym} 600 740 0 0 {name=l70 lab=ph2_b}
C {devices/lab_pin.sym} 640 710 0 1 {name=l71 lab=cmfb}
C {devices/lab_pin.sym} 640 740 0 1 {name=l72 lab=vdd}
T {minimum lvt pfet, overlaps the nfet window at ss_cold} 750 730 0 0 0.2 0.2 {}
T {WIRES} 620 900 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 620 1060 0 0 {name=CW1 gnd=vss value=2f}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l73 lab=cmfb}
T {wire estimate} 750 1050 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 1220 0 0 {name=CW2 gnd=vss value=2f}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l74 lab=rt_p}
T {wire estimate} 750 1210 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 1380 0 0 {name=CW3 gnd=vss value=2f}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l75 lab=rt_n}
T {wire estimate} 750 1370 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 1540 0 0 {name=CW4 gnd=vss value=2f}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l76 lab=rb_p}
T {wire estimate} 750 1530 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 620 1700 0 0 {name=CW5 gnd=vss value=2f}
C {devices/lab_pin.sym} 620 1690 0 0 {name=l77 lab=rb_n}
T {wire estimate} 750 1690 0 0 0.2 0.2 {}
