v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vbpc}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vbnc}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vbcm}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vocm}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vcmi}
C {devices/iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 270 0 0 {name=p10 lab=vss}
T {INPUT DIODE} 200 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 260 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 220 290 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l4 lab=vss}
T {unit W 1 L 2, two units take the 2 uA input} 330 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 390 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 180 420 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 450 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l8 lab=vss}
T {second unit of the input diode} 330 410 0 0 0.2 0.2 {}
T {VBP} 200 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 710 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 180 740 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 220 770 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l12 lab=vss}
T {four unit sinks, 4 uA into the vbp diode} 330 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 870 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 180 900 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 220 930 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l16 lab=vss}
T {unit sink as the first} 330 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1060 0 0 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 180 1060 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l20 lab=vss}
T {unit sink as the first} 330 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1220 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 180 1220 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l24 lab=vss}
T {unit sink as the first} 330 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1380 0 0 {name=M7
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
C {devices/lab_pin.sym} 220 1410 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 180 1380 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 1380 0 1 {name=l28 lab=vdd}
T {four shared pfet units W 1 L 2 at 1 uA each, halves the vbp error} 330 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=M8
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
C {devices/lab_pin.sym} 220 1570 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 180 1540 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 1540 0 1 {name=l32 lab=vdd}
T {vbp unit as the first} 330 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=M9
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
C {devices/lab_pin.sym} 220 1730 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l36 lab=vdd}
T {vbp unit as the first} 330 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=M10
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
C {devices/lab_pin.sym} 220 1890 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l40 lab=vdd}
T {vbp unit as the first} 330 1850 0 0 0.2 0.2 {}
T {VBN} 200 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=M11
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
C {devices/lab_pin.sym} 220 2210 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l44 lab=vdd}
T {pfet unit, 1 uA into the vbn diode} 330 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l48 lab=vss}
T {shared nfet unit W 1 L 2 at 1 uA} 330 2330 0 0 0.2 0.2 {}
T {VBNC} 200 2500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2660 0 0 {name=M13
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
C {devices/lab_pin.sym} 220 2690 0 1 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 180 2660 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 220 2660 0 1 {name=l52 lab=vdd}
T {pfet unit, 1 uA} 330 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2820 0 0 {name=M14
W=0.6
L=20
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
C {devices/lab_pin.sym} 220 2790 0 1 {name=l53 lab=vbnc}
C {devices/lab_pin.sym} 180 2820 0 0 {name=l54 lab=vbnc}
C {devices/lab_pin.sym} 220 2850 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 2820 0 1 {name=l56 lab=vss}
T {W 0.6 L 20 puts the folding nodes at 0.34 to 0.49 V over the corners} 330 2810 0 0 0.2 0.2 {}
T {VBPC} 200 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 70 0 1 {name=l57 lab=vbpc}
C {devices/lab_pin.sym} 600 100 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 640 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 640 100 0 1 {name=l60 lab=vss}
T {unit sink, 1 uA} 750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M16
W=1
L=8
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
C {devices/lab_pin.sym} 640 290 0 1 {name=l61 lab=vbpc}
C {devices/lab_pin.sym} 600 260 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 640 230 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 640 260 0 1 {name=l64 lab=vdd}
T {L 8 leaves the top sources 0.28 V at ss_cold} 750 250 0 0 0.2 0.2 {}
T {VBCM} 620 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 550 0 1 {name=l65 lab=sm0_1}
C {devices/lab_pin.sym} 600 580 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 640 610 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 640 580 0 1 {name=l68 lab=vss}
T {four by four units, 0.9 uA, area keeps the output CM within a few mV} 750 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 740 0 0 {name=M18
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 710 0 1 {name=l69 lab=sm0_2}
C {devices/lab_pin.sym} 600 740 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} 640 770 0 1 {name=l71 lab=sm0_1}
C {devices/lab_pin.sym} 640 740 0 1 {name=l72 lab=vss}
T {unit of the 4 by 4 array} 750 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 900 0 0 {name=M19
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 870 0 1 {name=l73 lab=sm0_3}
C {devices/lab_pin.sym} 600 900 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 640 930 0 1 {name=l75 lab=sm0_2}
C {devices/lab_pin.sym} 640 900 0 1 {name=l76 lab=vss}
T {unit of the 4 by 4 array} 750 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1060 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l77 lab=vbcm}
C {devices/lab_pin.sym} 600 1060 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l79 lab=sm0_3}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l80 lab=vss}
T {unit of the 4 by 4 array} 750 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1220 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l81 lab=sm1_1}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l82 lab=ibias}
C {devices/lab_pin.sym} 640 1250 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 640 1220 0 1 {name=l84 lab=vss}
T {unit of the 4 by 4 array} 750 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1380 0 0 {name=M22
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l85 lab=sm1_2}
C {devices/lab_pin.sym} 600 1380 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 640 1410 0 1 {name=l87 lab=sm1_1}
C {devices/lab_pin.sym} 640 1380 0 1 {name=l88 lab=vss}
T {unit of the 4 by 4 array} 750 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1540 0 0 {name=M23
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1510 0 1 {name=l89 lab=sm1_3}
C {devices/lab_pin.sym} 600 1540 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l91 lab=sm1_2}
C {devices/lab_pin.sym} 640 1540 0 1 {name=l92 lab=vss}
T {unit of the 4 by 4 array} 750 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1700 0 0 {name=M24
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l93 lab=vbcm}
C {devices/lab_pin.sym} 600 1700 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 640 1730 0 1 {name=l95 lab=sm1_3}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l96 lab=vss}
T {unit of the 4 by 4 array} 750 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1860 0 0 {name=M25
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l97 lab=sm2_1}
C {devices/lab_pin.sym} 600 1860 0 0 {name=l98 lab=ibias}
C {devices/lab_pin.sym} 640 1890 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 640 1860 0 1 {name=l100 lab=vss}
T {unit of the 4 by 4 array} 750 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2020 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1990 0 1 {name=l101 lab=sm2_2}
C {devices/lab_pin.sym} 600 2020 0 0 {name=l102 lab=ibias}
C {devices/lab_pin.sym} 640 2050 0 1 {name=l103 lab=sm2_1}
C {devices/lab_pin.sym} 640 2020 0 1 {name=l104 lab=vss}
T {unit of the 4 by 4 array} 750 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=M27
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2150 0 1 {name=l105 lab=sm2_3}
C {devices/lab_pin.sym} 600 2180 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 640 2210 0 1 {name=l107 lab=sm2_2}
C {devices/lab_pin.sym} 640 2180 0 1 {name=l108 lab=vss}
T {unit of the 4 by 4 array} 750 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2340 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2310 0 1 {name=l109 lab=vbcm}
C {devices/lab_pin.sym} 600 2340 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 640 2370 0 1 {name=l111 lab=sm2_3}
C {devices/lab_pin.sym} 640 2340 0 1 {name=l112 lab=vss}
T {unit of the 4 by 4 array} 750 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2500 0 0 {name=M29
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2470 0 1 {name=l113 lab=sm3_1}
C {devices/lab_pin.sym} 600 2500 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 640 2530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 640 2500 0 1 {name=l116 lab=vss}
T {unit of the 4 by 4 array} 750 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2660 0 0 {name=M30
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2630 0 1 {name=l117 lab=sm3_2}
C {devices/lab_pin.sym} 600 2660 0 0 {name=l118 lab=ibias}
C {devices/lab_pin.sym} 640 2690 0 1 {name=l119 lab=sm3_1}
C {devices/lab_pin.sym} 640 2660 0 1 {name=l120 lab=vss}
T {unit of the 4 by 4 array} 750 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2820 0 0 {name=M31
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2790 0 1 {name=l121 lab=sm3_3}
C {devices/lab_pin.sym} 600 2820 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 640 2850 0 1 {name=l123 lab=sm3_2}
C {devices/lab_pin.sym} 640 2820 0 1 {name=l124 lab=vss}
T {unit of the 4 by 4 array} 750 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2980 0 0 {name=M32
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 2950 0 1 {name=l125 lab=vbcm}
C {devices/lab_pin.sym} 600 2980 0 0 {name=l126 lab=ibias}
C {devices/lab_pin.sym} 640 3010 0 1 {name=l127 lab=sm3_3}
C {devices/lab_pin.sym} 640 2980 0 1 {name=l128 lab=vss}
T {unit of the 4 by 4 array} 750 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M33
W=3.9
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
C {devices/lab_pin.sym} 1060 130 0 1 {name=l129 lab=rm0_1}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l130 lab=vbcm}
C {devices/lab_pin.sym} 1060 70 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l132 lab=vdd}
T {two by two near-copies of the OTA top unit, W 3.9 centres the output CM over the corners} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M34
W=3.9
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
C {devices/lab_pin.sym} 1060 290 0 1 {name=l133 lab=vbcm}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l134 lab=vbcm}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l135 lab=rm0_1}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l136 lab=vdd}
T {unit of the 2 by 2 array} 1170 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 420 0 0 {name=M35
W=3.9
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
C {devices/lab_pin.sym} 1060 450 0 1 {name=l137 lab=rm1_1}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l138 lab=vbcm}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l140 lab=vdd}
T {unit of the 2 by 2 array} 1170 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 580 0 0 {name=M36
W=3.9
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
C {devices/lab_pin.sym} 1060 610 0 1 {name=l141 lab=vbcm}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l142 lab=vbcm}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l143 lab=rm1_1}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l144 lab=vdd}
T {unit of the 2 by 2 array} 1170 570 0 0 0.2 0.2 {}
T {VCMI STRING} 1040 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 900 0 0 {name=R1
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1040 930 0 1 {name=l146 lab=ci1}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l147 lab=vss}
T {ten equal segments of L 10.5, tap at 0.3 VDD, 17 uA, 22 kOhm Thevenin, so that the kick of a bottom plate has died away at its sampling edge at ss_cold} 1170 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1060 0 0 {name=R2
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l148 lab=ci1}
C {devices/lab_pin.sym} 1040 1090 0 1 {name=l149 lab=ci2}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l150 lab=vss}
T {segment as the first} 1170 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1220 0 0 {name=R3
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1190 0 1 {name=l151 lab=ci2}
C {devices/lab_pin.sym} 1040 1250 0 1 {name=l152 lab=ci3}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l153 lab=vss}
T {segment as the first} 1170 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1380 0 0 {name=R4
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1350 0 1 {name=l154 lab=ci3}
C {devices/lab_pin.sym} 1040 1410 0 1 {name=l155 lab=ci4}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l156 lab=vss}
T {segment as the first} 1170 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1540 0 0 {name=R5
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l157 lab=ci4}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l158 lab=ci5}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l159 lab=vss}
T {segment as the first} 1170 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1700 0 0 {name=R6
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l160 lab=ci5}
C {devices/lab_pin.sym} 1040 1730 0 1 {name=l161 lab=ci6}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l162 lab=vss}
T {segment as the first} 1170 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1860 0 0 {name=R7
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l163 lab=ci6}
C {devices/lab_pin.sym} 1040 1890 0 1 {name=l164 lab=vcmi}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l165 lab=vss}
T {segment as the first} 1170 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2020 0 0 {name=R8
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1990 0 1 {name=l166 lab=vcmi}
C {devices/lab_pin.sym} 1040 2050 0 1 {name=l167 lab=ci8}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l168 lab=vss}
T {segment as the first} 1170 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2180 0 0 {name=R9
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2150 0 1 {name=l169 lab=ci8}
C {devices/lab_pin.sym} 1040 2210 0 1 {name=l170 lab=ci9}
C {devices/lab_pin.sym} 1020 2180 0 0 {name=l171 lab=vss}
T {segment as the first} 1170 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2340 0 0 {name=R10
L=10.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l172 lab=ci9}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l174 lab=vss}
T {segment as the first} 1170 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2500 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2470 0 1 {name=l175 lab=vcmi}
C {devices/lab_pin.sym} 1040 2530 0 1 {name=l176 lab=vss}
T {W 20 L 20, 0.8 pF holds vcmi against bottom plate kicks} 1170 2490 0 0 0.2 0.2 {}
T {VOCM STRING} 1040 2660 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2820 0 0 {name=R11
L=448
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2790 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1040 2850 0 1 {name=l178 lab=co1}
C {devices/lab_pin.sym} 1020 2820 0 0 {name=l179 lab=vss}
T {four segments of L 448, 1 uA} 1170 2810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2980 0 0 {name=R12
L=448
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2950 0 1 {name=l180 lab=co1}
C {devices/lab_pin.sym} 1040 3010 0 1 {name=l181 lab=vocm}
C {devices/lab_pin.sym} 1020 2980 0 0 {name=l182 lab=vss}
T {segment as the first} 1170 2970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 100 0 0 {name=R13
L=448
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l183 lab=vocm}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l184 lab=co3}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l185 lab=vss}
T {segment as the first} 1590 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 260 0 0 {name=R14
L=448
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l186 lab=co3}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l188 lab=vss}
T {segment as the first} 1590 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 420 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l189 lab=vocm}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l190 lab=vss}
T {W 10 L 10 decoupling for the CMFB refresh} 1590 410 0 0 0.2 0.2 {}
T {WIRES} 1460 580 0 0 0.25 0.25 {}
C {devices/parax_cap.sym} 1460 740 0 0 {name=CW1 gnd=vss value=5f}
C {devices/lab_pin.sym} 1460 730 0 0 {name=l191 lab=vbp}
T {wire estimate} 1590 730 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1460 900 0 0 {name=CW2 gnd=vss value=5f}
C {devices/lab_pin.sym} 1460 890 0 0 {name=l192 lab=vbn}
T {wire estimate} 1590 890 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1460 1060 0 0 {name=CW3 gnd=vss value=5f}
C {devices/lab_pin.sym} 1460 1050 0 0 {name=l193 lab=vbpc}
T {wire estimate} 1590 1050 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1460 1220 0 0 {name=CW4 gnd=vss value=5f}
C {devices/lab_pin.sym} 1460 1210 0 0 {name=l194 lab=vbnc}
T {wire estimate} 1590 1210 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1460 1380 0 0 {name=CW5 gnd=vss value=5f}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l195 lab=vbcm}
T {wire estimate} 1590 1370 0 0 0.2 0.2 {}
