v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1
L=2
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=col}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {three bias units (W 1 L 2 at 1 uA each), 3 uA, saturated up to col 1.35 V at vdd 1.62 V} 70 -10 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 0 0 0 {name=C1 gnd=vdd value=5f}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l5 lab=col}
T {wire estimate} 430 0 0 0 0.2 0.2 {}
