v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=rst_b}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=outp}
T {C_F from xp to outp, 1 pF, negative feedback when outp falls as xp rises} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l3 lab=xn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 lab=outn}
T {C_F from xn to outn, 1 pF} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=0.84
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {output short, lvt minimum L, outputs sit near V_OCM so both halves conduct} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M2
W=1.68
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
C {devices/lab_pin.sym} 620 330 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 620 270 0 1 {name=l10 lab=outn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l11 lab=rst_b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l12 lab=vdd}
T {pfet half of the output short, W twice the nfet} 670 290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 0 0 0 {name=C3 gnd=vss value=3f}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l13 lab=xp}
T {wire estimate} 1230 0 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 100 0 0 {name=C4 gnd=vss value=3f}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l14 lab=xn}
T {wire estimate} 1230 100 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 200 0 0 {name=C5 gnd=vss value=5f}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l15 lab=outp}
T {wire estimate} 1230 200 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 300 0 0 {name=C6 gnd=vss value=5f}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l16 lab=outn}
T {wire estimate} 1230 300 0 0 0.2 0.2 {}
