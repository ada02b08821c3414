v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=cinp}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=cinn}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=pol}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=pol_b}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=16
L=0.15
nf=8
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=outp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=cinp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=pol_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {straight, W 16 in 8 fingers L 0.15 lvt. At ss_cold both devices sit near threshold at V_OCM, where W 1 had 22 kOhm
and its mismatch times the strobe kick left an offset that the two polarities do not cancel. W 16 has about 1 kOhm} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP1
W=16
L=0.35
nf=8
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 lab=cinp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=pol}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vdd}
T {W 16 in 8 fingers, L 0.35 is the shortest lvt pfet bin} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
W=16
L=0.15
nf=8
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 lab=cinn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=pol_b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {matched to MN1} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MP2
W=16
L=0.35
nf=8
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
C {devices/lab_pin.sym} 420 230 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} 420 170 0 1 {name=l22 lab=cinn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=pol}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
T {matched to MP1} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3
W=16
L=0.15
nf=8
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l26 lab=cinn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=pol}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vss}
T {crossed, matched to MN1} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP3
W=16
L=0.35
nf=8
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
C {devices/lab_pin.sym} 820 230 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 820 170 0 1 {name=l30 lab=cinn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l31 lab=pol_b}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 lab=vdd}
T {matched to MP1} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN4
W=16
L=0.15
nf=8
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l34 lab=cinp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=pol}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
T {crossed, matched to MN1} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MP4
W=16
L=0.35
nf=8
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l38 lab=cinp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=pol_b}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdd}
T {matched to MP1} 1270 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -200 400 0 0 {name=Cw1 gnd=vss value=2f}
C {devices/lab_pin.sym} -200 390 0 0 {name=l41 lab=cinp}
T {wire estimate} -180 395 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -50 400 0 0 {name=Cw2 gnd=vss value=2f}
C {devices/lab_pin.sym} -50 390 0 0 {name=l42 lab=cinn}
T {wire estimate} -30 395 0 0 0.2 0.2 {}
