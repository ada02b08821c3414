* phase driver: zero release ramp, switch drives and CMFB phases

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 1u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* LOGIC INPUTS
* Ideal sources with 1 ns edges stand for the d_cosim output bridges.
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Vzero zero_l 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
Vrd1 rd1_l 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0)
Vrs rs_l 0 {vdd}
Vrd2 rd2_l 0 0
Vtop top_l 0 0
Vshare share_l 0 {vdd}
Vrst rst_l 0 0
Vpol pol_l 0 0
Vstrobe strobe_l 0 pulse(0 {vdd} 200n 1n 1n 99n 800n)
Vt4 t4_l 0 {vdd}
Vt3 t3_l 0 0
Vt2 t2_l 0 0
Vt1 t1_l 0 0
Vt0 t0_l 0 0

XPD clk zero_l rs_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l t4_l t3_l t2_l t1_l t0_l vbn
+ zero zero_b rs_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b ph1 ph1_b ph2 ph2_b vdd 0 phase_driver

* LOADS
* Pixel zeroing switch on zero and its dummy on zero_b, both nfet_01v8 0.5/0.15 , drain and source at vss.
XMZ 0 zero 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMD 0 zero_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* Comparator gate load on strobe, about the tail and precharge gates.
Cstrobe strobe 0 30f

.control
set num_threads=1

* ZERO RAMP AND SUPPLY
tran 0.5n 5u
let vh = 0.9*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
meas tran zero_fall_s trig v(zero) val=$&vh fall=1 targ v(zero) val=$&vl fall=1
meas tran zero_b_rise_s trig v(zero_b) val=$&vl rise=1 targ v(zero_b) val=$&vh rise=1
meas tran zero_rise_s trig v(zero) val=$&vl rise=1 targ v(zero) val=$&vh rise=1
meas tran idd avg i(Vdd) from=1u to=5u
let zero_fall_ns = zero_fall_s*1e9
let zero_b_rise_ns = zero_b_rise_s*1e9
let zero_rise_ns = zero_rise_s*1e9
let supply_ua = -idd*1e6
echo "zero_fall_ns = $&zero_fall_ns"
echo "zero_b_rise_ns = $&zero_b_rise_ns"
echo "zero_rise_ns = $&zero_rise_ns"
echo "supply_ua = $&supply_ua"

* CMFB PHASE GAPS
* Steps of 10 ps over two clock edges, because the gap is a few gate delays.
tran 0.01n 160n 95n
let vm = 0.5*v(vdd)[0]
meas tran ph1_fall_s when v(ph1)=$&vm fall=1
meas tran ph2_rise_s when v(ph2)=$&vm rise=1
meas tran ph2_fall_s when v(ph2)=$&vm fall=1
meas tran ph1_rise_s when v(ph1)=$&vm rise=1
let gap12_ns = (ph2_rise_s - ph1_fall_s)*1e9
let gap21_ns = (ph1_rise_s - ph2_fall_s)*1e9
echo "ph_gap12_ns = $&gap12_ns"
echo "ph_gap21_ns = $&gap21_ns"
.endc
.end
