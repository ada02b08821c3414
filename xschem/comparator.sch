v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=cinp}
C {devices/ipin.sym} -500 -270 0 0 {name=p2 lab=cinn}
C {devices/ipin.sym} -500 -240 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -500 -210 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1
W=32
L=1
nf=8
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=di_p}
C {devices/lab_pin.sym} 20 330 0 1 {name=l8 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=cinp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
T {input pair, W 32 in 8 fingers L 1, standard Vt for its lower mismatch per area, weak inversion for gm/I} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2
W=32
L=1
nf=8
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l11 lab=di_n}
C {devices/lab_pin.sym} 420 330 0 1 {name=l12 lab=tail}
C {devices/lab_pin.sym} 380 300 0 0 {name=l13 lab=cinn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l14 lab=vss}
T {matched to M1} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M0
W=0.42
L=1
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
C {devices/lab_pin.sym} 220 470 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 530 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l17 lab=strobe}
C {devices/lab_pin.sym} 220 500 0 1 {name=l18 lab=vss}
T {tail switch in triode, W 0.42 L 1 sets about 25 uA at tt so T_int is near 3 ns} 270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3
W=2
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l19 lab=lat_p}
C {devices/lab_pin.sym} 20 130 0 1 {name=l20 lab=di_p}
C {devices/lab_pin.sym} -20 100 0 0 {name=l21 lab=lat_n}
C {devices/lab_pin.sym} 20 100 0 1 {name=l22 lab=vss}
T {latch nfet, W 2 L 0.5, its mismatch reaches the input divided only by the integration gain} 70 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M4
W=2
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l23 lab=lat_n}
C {devices/lab_pin.sym} 420 130 0 1 {name=l24 lab=di_n}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=lat_p}
C {devices/lab_pin.sym} 420 100 0 1 {name=l26 lab=vss}
T {matched to M3} 470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5
W=2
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
C {devices/lab_pin.sym} 20 -70 0 1 {name=l27 lab=lat_p}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l29 lab=lat_n}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l30 lab=vdd}
T {latch pfet, W 2 L 0.5 for matching} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M6
W=2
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l31 lab=lat_n}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l33 lab=lat_p}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l34 lab=vdd}
T {matched to M5} 470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 lab=lat_p}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l37 lab=strobe}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l38 lab=vdd}
T {precharge, minimum size} 870 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l39 lab=lat_n}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l41 lab=strobe}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l42 lab=vdd}
T {precharge, minimum size} 1270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 0 1 {name=l43 lab=di_p}
C {devices/lab_pin.sym} 820 70 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l45 lab=strobe}
C {devices/lab_pin.sym} 820 100 0 1 {name=l46 lab=vdd}
T {precharge of the pair drains} 870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l47 lab=di_n}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l49 lab=strobe}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l50 lab=vdd}
T {precharge of the pair drains} 1270 90 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 380 0 0 {name=l62 lab=lat_p}
C {devices/lab_pin.sym} 740 420 0 0 {name=l70 lab=lat_p}
C {devices/lab_pin.sym} 860 400 0 1 {name=l63 lab=set}
T {nor2_1 with tied inputs, an inverter with a low threshold, so set stays low while the latch sits near its metastable 0.8 V} 760 430 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 380 0 0 {name=l64 lab=lat_n}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l71 lab=lat_n}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l65 lab=reset}
T {matched to x3, equal loads on both latch nodes} 1160 430 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 580 0 0 {name=l51 lab=reset}
C {devices/lab_pin.sym} 740 620 0 0 {name=l52 lab=cmp_b}
C {devices/lab_pin.sym} 860 600 0 1 {name=l53 lab=cmp}
T {NOR latch holds cmp while set and reset are both low in precharge} 760 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1140 580 0 0 {name=l54 lab=set}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l55 lab=cmp}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l56 lab=cmp_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 400 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 370 0 1 {name=l66 lab=di_p}
C {devices/lab_pin.sym} -300 430 0 1 {name=l67 lab=vss}
T {W 4 L 4, about 36 fF with the pair drains stretches T_int to cut the noise band} -280 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 550 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 520 0 1 {name=l68 lab=di_n}
C {devices/lab_pin.sym} -300 580 0 1 {name=l69 lab=vss}
T {matched to C1} -280 550 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -300 700 0 0 {name=Cw1 gnd=vss value=2f}
C {devices/lab_pin.sym} -300 690 0 0 {name=l57 lab=di_p}
T {wire estimate} -280 695 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -150 700 0 0 {name=Cw2 gnd=vss value=2f}
C {devices/lab_pin.sym} -150 690 0 0 {name=l58 lab=di_n}
T {wire estimate} -130 695 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 700 0 0 {name=Cw3 gnd=vss value=2f}
C {devices/lab_pin.sym} 0 690 0 0 {name=l59 lab=lat_p}
T {wire estimate} 20 695 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 150 700 0 0 {name=Cw4 gnd=vss value=2f}
C {devices/lab_pin.sym} 150 690 0 0 {name=l60 lab=lat_n}
T {wire estimate} 170 695 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 700 0 0 {name=Cw5 gnd=vss value=2f}
C {devices/lab_pin.sym} 300 690 0 0 {name=l61 lab=cmp}
T {wire estimate} 320 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 400 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 1 {name=l72 lab=cinp}
C {devices/lab_pin.sym} -600 430 0 1 {name=l73 lab=strobe}
T {W 2 L 2, the strobe's rise puts back the charge that the falling tail pulls from the gates.
Sized for the least offset left after the two polarities, where W 1.5 and W 2.5 leave three and six times more at tt} -580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 550 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 520 0 1 {name=l74 lab=cinn}
C {devices/lab_pin.sym} -600 580 0 1 {name=l75 lab=strobe}
T {matched to C3} -580 550 0 0 0.2 0.2 {}
