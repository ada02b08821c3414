v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=fold_p}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=fold_n}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=cmfb}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=vbnc}
C {devices/iopin.sym} -300 330 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=vss}
T {TAIL AND PAIR} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 260 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 260 0 1 {name=l4 lab=vdd}
T {ten separate vbp units, 10 uA, its error moves the output CM} 330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=M2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 420 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 390 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 420 0 1 {name=l8 lab=vdd}
T {tail unit as the first} 330 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 580 0 0 {name=M3
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 580 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 220 550 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 580 0 1 {name=l12 lab=vdd}
T {tail unit as the first} 330 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=M4
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 180 740 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 710 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 220 740 0 1 {name=l16 lab=vdd}
T {tail unit as the first} 330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M5
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 930 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 180 900 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 220 870 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 900 0 1 {name=l20 lab=vdd}
T {tail unit as the first} 330 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=M6
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l24 lab=vdd}
T {tail unit as the first} 330 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1220 0 0 {name=M7
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l28 lab=vdd}
T {tail unit as the first} 330 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1380 0 0 {name=M8
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 180 1380 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l32 lab=vdd}
T {tail unit as the first} 330 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=M9
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l36 lab=vdd}
T {tail unit as the first} 330 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=M10
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l40 lab=vdd}
T {tail unit as the first} 330 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1860 0 0 {name=M11
W=80
L=2
nf=4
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
C {devices/lab_pin.sym} 220 1890 0 1 {name=l41 lab=fold_p}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l42 lab=xp}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l44 lab=tail}
T {W 80 L 2 lvt, 0.9 mV sigma per device, C_in 0.42 pF, well on the tail} 330 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2020 0 0 {name=M12
W=80
L=2
nf=4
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
C {devices/lab_pin.sym} 220 2050 0 1 {name=l45 lab=fold_n}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l46 lab=xn}
C {devices/lab_pin.sym} 220 1990 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l48 lab=tail}
T {matched to the xp device} 330 2010 0 0 0.2 0.2 {}
T {SINK REFERENCE} 200 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2340 0 0 {name=M13
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l49 lab=sp0_1}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l52 lab=vdd}
T {four by four vbp units, near 1 uA, area so the sinks match the tops} 330 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2500 0 0 {name=M14
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l53 lab=sp0_2}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l55 lab=sp0_1}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l56 lab=vdd}
T {unit of the 4 by 4 array} 330 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2660 0 0 {name=M15
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l57 lab=sp0_3}
C {devices/lab_pin.sym} 180 2660 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l59 lab=sp0_2}
C {devices/lab_pin.sym} 220 2660 0 1 {name=l60 lab=vdd}
T {unit of the 4 by 4 array} 330 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2820 0 0 {name=M16
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2850 0 1 {name=l61 lab=vbs}
C {devices/lab_pin.sym} 180 2820 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 220 2790 0 1 {name=l63 lab=sp0_3}
C {devices/lab_pin.sym} 220 2820 0 1 {name=l64 lab=vdd}
T {unit of the 4 by 4 array} 330 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2980 0 0 {name=M17
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l65 lab=sp1_1}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l68 lab=vdd}
T {unit of the 4 by 4 array} 330 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M18
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 130 0 1 {name=l69 lab=sp1_2}
C {devices/lab_pin.sym} 600 100 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 640 70 0 1 {name=l71 lab=sp1_1}
C {devices/lab_pin.sym} 640 100 0 1 {name=l72 lab=vdd}
T {unit of the 4 by 4 array} 750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M19
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 290 0 1 {name=l73 lab=sp1_3}
C {devices/lab_pin.sym} 600 260 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 640 230 0 1 {name=l75 lab=sp1_2}
C {devices/lab_pin.sym} 640 260 0 1 {name=l76 lab=vdd}
T {unit of the 4 by 4 array} 750 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 420 0 0 {name=M20
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 450 0 1 {name=l77 lab=vbs}
C {devices/lab_pin.sym} 600 420 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 640 390 0 1 {name=l79 lab=sp1_3}
C {devices/lab_pin.sym} 640 420 0 1 {name=l80 lab=vdd}
T {unit of the 4 by 4 array} 750 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 580 0 0 {name=M21
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 610 0 1 {name=l81 lab=sp2_1}
C {devices/lab_pin.sym} 600 580 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 640 550 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 640 580 0 1 {name=l84 lab=vdd}
T {unit of the 4 by 4 array} 750 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 740 0 0 {name=M22
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 770 0 1 {name=l85 lab=sp2_2}
C {devices/lab_pin.sym} 600 740 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 640 710 0 1 {name=l87 lab=sp2_1}
C {devices/lab_pin.sym} 640 740 0 1 {name=l88 lab=vdd}
T {unit of the 4 by 4 array} 750 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=M23
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 930 0 1 {name=l89 lab=sp2_3}
C {devices/lab_pin.sym} 600 900 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 640 870 0 1 {name=l91 lab=sp2_2}
C {devices/lab_pin.sym} 640 900 0 1 {name=l92 lab=vdd}
T {unit of the 4 by 4 array} 750 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1060 0 0 {name=M24
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l93 lab=vbs}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l95 lab=sp2_3}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l96 lab=vdd}
T {unit of the 4 by 4 array} 750 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1220 0 0 {name=M25
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1250 0 1 {name=l97 lab=sp3_1}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 640 1220 0 1 {name=l100 lab=vdd}
T {unit of the 4 by 4 array} 750 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1380 0 0 {name=M26
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1410 0 1 {name=l101 lab=sp3_2}
C {devices/lab_pin.sym} 600 1380 0 0 {name=l102 lab=vbp}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l103 lab=sp3_1}
C {devices/lab_pin.sym} 640 1380 0 1 {name=l104 lab=vdd}
T {unit of the 4 by 4 array} 750 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1540 0 0 {name=M27
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l105 lab=sp3_3}
C {devices/lab_pin.sym} 600 1540 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 640 1510 0 1 {name=l107 lab=sp3_2}
C {devices/lab_pin.sym} 640 1540 0 1 {name=l108 lab=vdd}
T {unit of the 4 by 4 array} 750 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1700 0 0 {name=M28
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l109 lab=vbs}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l110 lab=vbp}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l111 lab=sp3_3}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l112 lab=vdd}
T {unit of the 4 by 4 array} 750 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=M29
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l113 lab=sd0_1}
C {devices/lab_pin.sym} 600 1860 0 0 {name=l114 lab=vbs}
C {devices/lab_pin.sym} 640 1890 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 640 1860 0 1 {name=l116 lab=vss}
T {two by two sink units, W 2 L 16, overdrive twice the vbn unit for matching} 750 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2020 0 0 {name=M30
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1990 0 1 {name=l117 lab=vbs}
C {devices/lab_pin.sym} 600 2020 0 0 {name=l118 lab=vbs}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l119 lab=sd0_1}
C {devices/lab_pin.sym} 640 2020 0 1 {name=l120 lab=vss}
T {unit of the 2 by 2 array} 750 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=M31
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2150 0 1 {name=l121 lab=sd1_1}
C {devices/lab_pin.sym} 600 2180 0 0 {name=l122 lab=vbs}
C {devices/lab_pin.sym} 640 2210 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 640 2180 0 1 {name=l124 lab=vss}
T {unit of the 2 by 2 array} 750 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2340 0 0 {name=M32
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2310 0 1 {name=l125 lab=vbs}
C {devices/lab_pin.sym} 600 2340 0 0 {name=l126 lab=vbs}
C {devices/lab_pin.sym} 640 2370 0 1 {name=l127 lab=sd1_1}
C {devices/lab_pin.sym} 640 2340 0 1 {name=l128 lab=vss}
T {unit of the 2 by 2 array} 750 2330 0 0 0.2 0.2 {}
T {FOLDING SINKS} 620 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2660 0 0 {name=M33
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l129 lab=fold_p}
C {devices/lab_pin.sym} 600 2660 0 0 {name=l130 lab=vbs}
C {devices/lab_pin.sym} 640 2690 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 640 2660 0 1 {name=l132 lab=vss}
T {ten separate W 2 L 16 units, 10 uA, low gm per uA and area for 1 mV sigma} 750 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2820 0 0 {name=M34
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2790 0 1 {name=l133 lab=fold_p}
C {devices/lab_pin.sym} 600 2820 0 0 {name=l134 lab=vbs}
C {devices/lab_pin.sym} 640 2850 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 640 2820 0 1 {name=l136 lab=vss}
T {sink unit, same as the first} 750 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2980 0 0 {name=M35
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2950 0 1 {name=l137 lab=fold_p}
C {devices/lab_pin.sym} 600 2980 0 0 {name=l138 lab=vbs}
C {devices/lab_pin.sym} 640 3010 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 640 2980 0 1 {name=l140 lab=vss}
T {sink unit, same as the first} 750 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=M36
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l141 lab=fold_p}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l142 lab=vbs}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l144 lab=vss}
T {sink unit, same as the first} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M37
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l145 lab=fold_p}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l146 lab=vbs}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l148 lab=vss}
T {sink unit, same as the first} 1170 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 420 0 0 {name=M38
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l149 lab=fold_p}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l150 lab=vbs}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l152 lab=vss}
T {sink unit, same as the first} 1170 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 580 0 0 {name=M39
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l153 lab=fold_p}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l154 lab=vbs}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l156 lab=vss}
T {sink unit, same as the first} 1170 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 740 0 0 {name=M40
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l157 lab=fold_p}
C {devices/lab_pin.sym} 1020 740 0 0 {name=l158 lab=vbs}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1060 740 0 1 {name=l160 lab=vss}
T {sink unit, same as the first} 1170 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M41
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l161 lab=fold_p}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l162 lab=vbs}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l164 lab=vss}
T {sink unit, same as the first} 1170 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1060 0 0 {name=M42
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l165 lab=fold_p}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l166 lab=vbs}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l168 lab=vss}
T {sink unit, same as the first} 1170 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1220 0 0 {name=M43
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l169 lab=fold_n}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l170 lab=vbs}
C {devices/lab_pin.sym} 1060 1250 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1060 1220 0 1 {name=l172 lab=vss}
T {ten separate W 2 L 16 units, 10 uA, low gm per uA and area for 1 mV sigma} 1170 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1380 0 0 {name=M44
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l173 lab=fold_n}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l174 lab=vbs}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1060 1380 0 1 {name=l176 lab=vss}
T {sink unit, same as the first} 1170 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=M45
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l177 lab=fold_n}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l178 lab=vbs}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1060 1540 0 1 {name=l180 lab=vss}
T {sink unit, same as the first} 1170 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=M46
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l181 lab=fold_n}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l182 lab=vbs}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l184 lab=vss}
T {sink unit, same as the first} 1170 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1860 0 0 {name=M47
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l185 lab=fold_n}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l186 lab=vbs}
C {devices/lab_pin.sym} 1060 1890 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1060 1860 0 1 {name=l188 lab=vss}
T {sink unit, same as the first} 1170 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2020 0 0 {name=M48
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1990 0 1 {name=l189 lab=fold_n}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l190 lab=vbs}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1060 2020 0 1 {name=l192 lab=vss}
T {sink unit, same as the first} 1170 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2180 0 0 {name=M49
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2150 0 1 {name=l193 lab=fold_n}
C {devices/lab_pin.sym} 1020 2180 0 0 {name=l194 lab=vbs}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1060 2180 0 1 {name=l196 lab=vss}
T {sink unit, same as the first} 1170 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2340 0 0 {name=M50
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2310 0 1 {name=l197 lab=fold_n}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l198 lab=vbs}
C {devices/lab_pin.sym} 1060 2370 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1060 2340 0 1 {name=l200 lab=vss}
T {sink unit, same as the first} 1170 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2500 0 0 {name=M51
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2470 0 1 {name=l201 lab=fold_n}
C {devices/lab_pin.sym} 1020 2500 0 0 {name=l202 lab=vbs}
C {devices/lab_pin.sym} 1060 2530 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1060 2500 0 1 {name=l204 lab=vss}
T {sink unit, same as the first} 1170 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2660 0 0 {name=M52
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l205 lab=fold_n}
C {devices/lab_pin.sym} 1020 2660 0 0 {name=l206 lab=vbs}
C {devices/lab_pin.sym} 1060 2690 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1060 2660 0 1 {name=l208 lab=vss}
T {sink unit, same as the first} 1170 2650 0 0 0.2 0.2 {}
T {NMOS CASCODES} 1040 2820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2980 0 0 {name=M53
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2950 0 1 {name=l209 lab=outp}
C {devices/lab_pin.sym} 1020 2980 0 0 {name=l210 lab=vbnc}
C {devices/lab_pin.sym} 1060 3010 0 1 {name=l211 lab=fold_p}
C {devices/lab_pin.sym} 1060 2980 0 1 {name=l212 lab=vss}
T {W 4 L 0.5, low Vgs, keeps the folding pole high} 1170 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M54
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l213 lab=outn}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l214 lab=vbnc}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l215 lab=fold_n}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l216 lab=vss}
T {matched cascode} 1590 90 0 0 0.2 0.2 {}
T {PMOS CASCODES} 1460 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 420 0 0 {name=M55
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l217 lab=outp}
C {devices/lab_pin.sym} 1440 420 0 0 {name=l218 lab=vbpc}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l219 lab=top_p}
C {devices/lab_pin.sym} 1480 420 0 1 {name=l220 lab=vdd}
T {W 8 L 0.5, 0.2 V headroom at the high swing} 1590 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 580 0 0 {name=M56
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l221 lab=outn}
C {devices/lab_pin.sym} 1440 580 0 0 {name=l222 lab=vbpc}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l223 lab=top_n}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l224 lab=vdd}
T {matched cascode} 1590 570 0 0 0.2 0.2 {}
T {TOP SOURCES} 1460 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 900 0 0 {name=M57
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 930 0 1 {name=l225 lab=top_p}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l226 lab=cmfb}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1480 900 0 1 {name=l228 lab=vdd}
T {five separate W 3.8 L 4 units, about 4.4 uA, wide for gm so the output CM error stays small} 1590 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1060 0 0 {name=M58
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1090 0 1 {name=l229 lab=top_p}
C {devices/lab_pin.sym} 1440 1060 0 0 {name=l230 lab=cmfb}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l232 lab=vdd}
T {top unit, same as the first} 1590 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1220 0 0 {name=M59
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1250 0 1 {name=l233 lab=top_p}
C {devices/lab_pin.sym} 1440 1220 0 0 {name=l234 lab=cmfb}
C {devices/lab_pin.sym} 1480 1190 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1480 1220 0 1 {name=l236 lab=vdd}
T {top unit, same as the first} 1590 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1380 0 0 {name=M60
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1410 0 1 {name=l237 lab=top_p}
C {devices/lab_pin.sym} 1440 1380 0 0 {name=l238 lab=cmfb}
C {devices/lab_pin.sym} 1480 1350 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1480 1380 0 1 {name=l240 lab=vdd}
T {top unit, same as the first} 1590 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1540 0 0 {name=M61
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1570 0 1 {name=l241 lab=top_p}
C {devices/lab_pin.sym} 1440 1540 0 0 {name=l242 lab=cmfb}
C {devices/lab_pin.sym} 1480 1510 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1480 1540 0 1 {name=l244 lab=vdd}
T {top unit, same as the first} 1590 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1700 0 0 {name=M62
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1730 0 1 {name=l245 lab=top_n}
C {devices/lab_pin.sym} 1440 1700 0 0 {name=l246 lab=cmfb}
C {devices/lab_pin.sym} 1480 1670 0 1 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1480 1700 0 1 {name=l248 lab=vdd}
T {five separate W 3.8 L 4 units, about 4.4 uA, wide for gm so the output CM error stays small} 1590 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1860 0 0 {name=M63
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1890 0 1 {name=l249 lab=top_n}
C {devices/lab_pin.sym} 1440 1860 0 0 {name=l250 lab=cmfb}
C {devices/lab_pin.sym} 1480 1830 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1480 1860 0 1 {name=l252 lab=vdd}
T {top unit, same as the first} 1590 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2020 0 0 {name=M64
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2050 0 1 {name=l253 lab=top_n}
C {devices/lab_pin.sym} 1440 2020 0 0 {name=l254 lab=cmfb}
C {devices/lab_pin.sym} 1480 1990 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1480 2020 0 1 {name=l256 lab=vdd}
T {top unit, same as the first} 1590 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2180 0 0 {name=M65
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2210 0 1 {name=l257 lab=top_n}
C {devices/lab_pin.sym} 1440 2180 0 0 {name=l258 lab=cmfb}
C {devices/lab_pin.sym} 1480 2150 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1480 2180 0 1 {name=l260 lab=vdd}
T {top unit, same as the first} 1590 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2340 0 0 {name=M66
W=3.8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 2370 0 1 {name=l261 lab=top_n}
C {devices/lab_pin.sym} 1440 2340 0 0 {name=l262 lab=cmfb}
C {devices/lab_pin.sym} 1480 2310 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1480 2340 0 1 {name=l264 lab=vdd}
T {top unit, same as the first} 1590 2330 0 0 0.2 0.2 {}
T {vbn is not used inside: the sinks run from their own W 2 L 16 reference for matching} 1880 900 0 0 0.25 0.25 {}
