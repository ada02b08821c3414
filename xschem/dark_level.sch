v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vpre}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=pre_b}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1
L=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=enable}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=vpre}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {column source replica at three times the column's 3 uA, so that two ticks bring both hold plates down from a bright line} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2
W=1
L=0.35
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l20 lab=vpre}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=follower}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l23 lab=vpre}
T {row select replica, always selected, well on vpre as the pixel's is on col} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M3
W=2
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l30 lab=follower}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l33 lab=follower}
T {pixel follower replica, gate on a dark anode at ground, at the pixel's own current density} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4
W=6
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l51 lab=enable}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l52 lab=pre_b}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l53 lab=vdd}
T {the 9 uA flows only while the plates are precharged, two ticks a line} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=R1
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -30 0 1 {name=l60 lab=vbp}
C {devices/lab_pin.sym} -300 30 0 1 {name=l61 lab=gate}
C {devices/lab_pin.sym} -320 0 0 0 {name=l62 lab=vss}
T {keeps the channel charge of M1 at each enable edge off the shared vbp, which moved the column by 12 mV} -260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 1 {name=l70 lab=gate}
C {devices/lab_pin.sym} -300 230 0 1 {name=l71 lab=vdd}
T {with R1, 1.6 us, so vbp sees the kick spread over the line} -260 190 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 0 0 0 {name=C1 gnd=vss value=5f}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l40 lab=vpre}
T {wire estimate} 630 0 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 600 200 0 0 {name=C2 gnd=vss value=2f}
C {devices/lab_pin.sym} 600 190 0 0 {name=l41 lab=follower}
T {wire estimate} 630 200 0 0 0.2 0.2 {}
