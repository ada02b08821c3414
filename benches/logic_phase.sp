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
Vpre pre_l 0 0
Vrd2 rd2_l 0 0
Vtop top_l 0 0
Vshare share_l 0 {vdd}
* rst_l crosses clock edges at offsets of 1.5, 0.5, 3, -1, 25, 49, 52 and 75 ns after the rising
* edge, entering and leaving reset, only in the phase run (rstseq=1).
.param rstseq=0
Vrst rst_l 0 pwl(0 0 201.5n 0 202.5n {rstseq*vdd} 401.5n {rstseq*vdd} 402.5n 0 600.5n 0 601.5n {rstseq*vdd}
+ 800.5n {rstseq*vdd} 801.5n 0 1003n 0 1004n {rstseq*vdd} 1203n {rstseq*vdd} 1204n 0 1399n 0 1400n {rstseq*vdd}
+ 1599n {rstseq*vdd} 1600n 0 1825n 0 1826n {rstseq*vdd} 2025n {rstseq*vdd} 2026n 0 2249n 0 2250n {rstseq*vdd}
+ 2449n {rstseq*vdd} 2450n 0 2652n 0 2653n {rstseq*vdd} 2852n {rstseq*vdd} 2853n 0 3075n 0 3076n {rstseq*vdd}
+ 3275n {rstseq*vdd} 3276n 0)
Vpol pol_l 0 0
Vstrobe strobe_l 0 pulse(0 {vdd} 200n 1n 1n 99n 800n)
Vt4 t4_l 0 {vdd}
Vt3 t3_l 0 0
Vt2 t2_l 0 0
Vt1 t1_l 0 0
Vt0 t0_l 0 0

XPD clk zero_l rs_l pre_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l t4_l t3_l t2_l t1_l t0_l vbn
+ zero zero_b rs_b pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b ph1 ph1_b ph2 ph2_b vdd 0 phase_driver

* LOADS
* Pixel zeroing switch on zero and its dummy on zero_b, both nfet_01v8 0.5/0.15 , drain and source at vss.
XMZ 0 zero 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMD 0 zero_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* Comparator gate load on strobe, about the tail and precharge gates.
Cstrobe strobe 0 30f
* The CMFB switches on ph1, ph2 and their complements, with the outputs and references held.
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}
Vocm vocm 0 {vdd/2}
Vbcm vbcm 0 0.35
Vcmfb cmfb 0 0.35
XCMFB outp outn cmfb vocm vbcm ph1 ph1_b ph2 ph2_b vdd 0 cmfb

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

* CMFB PHASES ACROSS RST EDGES
* Steps of 20 ps, because the gap is a few gate delays. A ph2 start that crosses 10% of vdd but not
* half of it counts as a runt. Each gap pairs a ph2 pulse with the ph1 low around it, so the gaps
* are read only when the counts agree.
alterparam rstseq=1
reset
tran 0.02n 3.38u
let vm = 0.5*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let last = length(v(ph2)) - 1
let before = last - 1
let above = v(ph2) gt vm
let ph2_pulses = floor(mean(above[1,$&last] gt above[0,$&before])*last + 0.5)
let above = v(ph2) gt vl
let ph2_starts = floor(mean(above[1,$&last] gt above[0,$&before])*last + 0.5)
let ph2_runts = ph2_starts - ph2_pulses
let below = v(ph1) lt vm
let ph1_falls = floor(mean(below[1,$&last] gt below[0,$&before])*last + 0.5)
echo "ph2_pulses = $&ph2_pulses"
echo "ph2_runts = $&ph2_runts"
echo "ph1_falls = $&ph1_falls"

* SHORTEST PH2 PULSE
let width_min = 1
let pulse = 1
while pulse le ph2_pulses
  meas tran ph2_rise_s when v(ph2)=$&vm rise=$&pulse
  meas tran ph2_fall_s when v(ph2)=$&vm fall=$&pulse
  if ph2_fall_s - ph2_rise_s lt width_min
    let width_min = ph2_fall_s - ph2_rise_s
  end
  let pulse = pulse + 1
end
let ph2_width_min_ns = width_min*1e9
echo "ph2_width_min_ns = $&ph2_width_min_ns"

* NON-OVERLAP GAPS
if ph1_falls = ph2_pulses
  let gap12_min = 1
  let gap21_min = 1
  let pulse = 1
  while pulse le ph2_pulses
    meas tran ph1_fall_s when v(ph1)=$&vm fall=$&pulse
    meas tran ph2_rise_s when v(ph2)=$&vm rise=$&pulse
    meas tran ph2_fall_s when v(ph2)=$&vm fall=$&pulse
    meas tran ph1_rise_s when v(ph1)=$&vm rise=$&pulse
    if ph2_rise_s - ph1_fall_s lt gap12_min
      let gap12_min = ph2_rise_s - ph1_fall_s
    end
    if ph1_rise_s - ph2_fall_s lt gap21_min
      let gap21_min = ph1_rise_s - ph2_fall_s
    end
    let pulse = pulse + 1
  end
  let gap12_ns = gap12_min*1e9
  let gap21_ns = gap21_min*1e9
  echo "ph_gap12_ns = $&gap12_ns"
  echo "ph_gap21_ns = $&gap21_ns"
else
  echo "ph1 falls and ph2 pulses differ, so no gap is read"
end
.endc
.end
