v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=xp}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=xn}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vcmi}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=rd1}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=rd1_b}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=rd2}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=rd2_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=top}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=top_b}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=share}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=share_b}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1n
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=col}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=rd1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {RD1, minimum L lvt, W 0.84 gives at most 20 kOhm (20 ns with C1) from 0.45 to 1.35 V at ss_cold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1p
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=b1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=rd1_b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {pfet half of the gate, W twice the nfet for similar on-resistance} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2n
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=col}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 lab=b2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=rd2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {RD2, same size as RD1 so the two kicks match} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2p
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
C {devices/lab_pin.sym} 620 230 0 1 {name=l13 lab=col}
C {devices/lab_pin.sym} 620 170 0 1 {name=l14 lab=b2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l15 lab=rd2_b}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=vdd}
T {pfet half of the gate, W twice the nfet for similar on-resistance} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3n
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=xp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 lab=vcmi}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {top plate reset, same size on xp and xn so the kicks are common mode} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M3p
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l22 lab=vcmi}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l23 lab=top_b}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l24 lab=vdd}
T {pfet half of the gate, W twice the nfet for similar on-resistance} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M4n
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l26 lab=vcmi}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
T {top plate reset, xn side} 1870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=M4p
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l30 lab=vcmi}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l31 lab=top_b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l32 lab=vdd}
T {pfet half of the gate, W twice the nfet for similar on-resistance} 1870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M5n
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l33 lab=b1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l34 lab=b2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l35 lab=share}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l36 lab=vss}
T {bottom plate share, its kick is common mode} 2470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=M5p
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
C {devices/lab_pin.sym} 2420 230 0 1 {name=l37 lab=b1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l38 lab=b2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l39 lab=share_b}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l40 lab=vdd}
T {pfet half of the gate, W twice the nfet for similar on-resistance} 2470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 1 {name=l41 lab=xp}
C {devices/lab_pin.sym} 0 530 0 1 {name=l42 lab=b1}
T {C_S on xp, 22 x 22 um for 1 pF, top plate on the OTA input} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 600 530 0 1 {name=l44 lab=b2}
T {C_S on xn, same as C1} 640 490 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1200 500 0 0 {name=C3 gnd=vss value=5f}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l45 lab=col}
T {wire estimate} 1230 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 500 0 0 {name=C4 gnd=vss value=3f}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l46 lab=b1}
T {wire estimate} 1530 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1800 500 0 0 {name=C5 gnd=vss value=3f}
C {devices/lab_pin.sym} 1800 490 0 0 {name=l47 lab=b2}
T {wire estimate} 1830 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2100 500 0 0 {name=C6 gnd=vss value=3f}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l48 lab=xp}
T {wire estimate} 2130 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2400 500 0 0 {name=C7 gnd=vss value=3f}
C {devices/lab_pin.sym} 2400 490 0 0 {name=l49 lab=xn}
T {wire estimate} 2430 500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 20 0 0 {name=p15 lab=vpre}
C {devices/iopin.sym} -400 50 0 0 {name=p16 lab=pre}
C {devices/iopin.sym} -400 80 0 0 {name=p17 lab=pre_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M6n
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
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l200 lab=vpre}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l201 lab=b1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l202 lab=pre}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l203 lab=vss}
T {precharge of C1 to the dark level, same gate as RD1} 3070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=M6p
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
C {devices/lab_pin.sym} 3020 170 0 1 {name=l210 lab=b1}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l211 lab=vpre}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l212 lab=pre_b}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l213 lab=vdd}
T {pfet half of the gate} 3070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M7n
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
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l220 lab=vpre}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l221 lab=b2}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l222 lab=pre}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l223 lab=vss}
T {precharge of C2, same size as C1 so the kicks are common mode} 3670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 200 0 0 {name=M7p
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
C {devices/lab_pin.sym} 3620 170 0 1 {name=l230 lab=b2}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l231 lab=vpre}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l232 lab=pre_b}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l233 lab=vdd}
T {pfet half of the gate} 3670 190 0 0 0.2 0.2 {}
