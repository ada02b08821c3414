v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=anode}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=col}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=zero}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=zero_b}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=rs_b}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.7
L=0.15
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=anode}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=zero}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {zeroing switch, W 0.7 so that its release step matches the two overlaps of the W 0.42 dummy} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=zero_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=zero_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=anode}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {dummy, always off with its gate on the anode, its overlaps to zero_b cancel the release step of M1} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3
W=2
L=1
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=follower}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=anode}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=follower}
T {source follower, L 1 for gain above 0.8 at anode 0 where V_SD is only 0.65 V, W 2 keeps col under 1.35 V at ss_cold} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M4
W=1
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
C {devices/lab_pin.sym} 420 230 0 1 {name=l13 lab=follower}
C {devices/lab_pin.sym} 420 170 0 1 {name=l14 lab=col}
C {devices/lab_pin.sym} 380 200 0 0 {name=l15 lab=rs_b}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 lab=col}
T {row select, minimum L, W 1 keeps its drop near 60 mV, well on col so no body effect} 470 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 700 0 0 0 {name=C1 gnd=vss value=0.5f}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l17 lab=anode}
T {wire estimate} 730 0 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 700 100 0 0 {name=C2 gnd=vss value=2f}
C {devices/lab_pin.sym} 700 90 0 0 {name=l18 lab=col}
T {wire estimate} 730 100 0 0 0.2 0.2 {}
