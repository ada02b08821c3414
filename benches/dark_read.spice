* TIMING
* Line A is calibration's read, with zero held and the plates on the level from the operating point
* on, as after calibration's first precharge, 41 ticks low as in calibration, and then its read's own precharge, RD1 and RD2 at the
* line's positions. Its top, rst and share phases leave the plates on the share level, zero is
* released at position 36, and line B is the next read after a full exposure. Positions follow the
* read-cycle table of the phase timing note.
.param tick=100n edge=0.2n exposure=10000
.param held={42*tick} read={held+(exposure+19)*tick}
.func at(line, position) {line+position*tick}
.csparam tick={tick} held={held} read={read}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 2u

* SENSOR IN THE DARK
xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
iphoto 0 anode 0

* PIXEL, COLUMN AND READOUT
xpixel anode col zero zero_b rs_b 0 pixel
ccolumn col 0 1p
xreadout col outp outn cmp ibias vbn pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b ph1 ph1_b ph2 ph2_b vdd 0 readout
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* PHASE DRIVER
xphases clk zero_l rs_l pre_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l t4_l t3_l t2_l t1_l t0_l vbn
+ zero zero_b rs_b pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b ph1 ph1_b ph2 ph2_b vdd 0 phase_driver

* STATIC INPUTS
* The clock stays low, so the CMFB refresh capacitors rest on V_OCM and V_BCM. Clocked through
* both reads of a run with a 35-tick exposure, the term moved by 0.012 mV at ff_hot and the run
* took eight times as long. The row stays selected, because its deselect at positions 34 and 35
* falls while zero holds the anode, and with it the term was the same to 0.0001 mV. The trim drive
* stays at code 16, where both reads hold it through RD1.
vclock clk 0 0
vrs rs_l 0 {vdd}
vpol pol_l 0 0
vstrobe strobe_l 0 0
vt4 t4_l 0 {vdd}
vt3 t3_l 0 0
vt2 t2_l 0 0
vt1 t1_l 0 0
vt0 t0_l 0 0

* LOGIC OUTPUTS
* Each phase reaches the phase driver through a kit buffer, as from the logic.
vzero zero_drive 0 pwl(0 {vdd} {at(held,36)} {vdd} {at(held,36)+edge} 0)
vpre pre_drive 0 pwl(0 {vdd} {at(held,-39)} {vdd} {at(held,-39)+edge} 0
+ {at(held,2)} 0 {at(held,2)+edge} {vdd} {at(held,4)} {vdd} {at(held,4)+edge} 0
+ {at(read,2)} 0 {at(read,2)+edge} {vdd} {at(read,4)} {vdd} {at(read,4)+edge} 0)
vrd1 rd1_drive 0 pwl(0 0 {at(held,5)} 0 {at(held,5)+edge} {vdd} {at(held,17)} {vdd} {at(held,17)+edge} 0
+ {at(read,5)} 0 {at(read,5)+edge} {vdd} {at(read,17)} {vdd} {at(read,17)+edge} 0)
vrd2 rd2_drive 0 pwl(0 0 {at(held,19)} 0 {at(held,19)+edge} {vdd} {at(held,30)} {vdd} {at(held,30)+edge} 0)
vtop top_drive 0 pwl(0 {vdd} {at(held,31)} {vdd} {at(held,31)+edge} 0 {at(read,3)} 0 {at(read,3)+edge} {vdd})
vrst rst_drive 0 pwl(0 {vdd} {at(held,32)} {vdd} {at(held,32)+edge} 0 {at(read,1)} 0 {at(read,1)+edge} {vdd})
vshare share_drive 0 pwl(0 0 {at(held,33)} 0 {at(held,33)+edge} {vdd} {at(read,0)} {vdd} {at(read,0)+edge} 0)
xbzero zero_drive 0 0 vdd vdd zero_l sky130_fd_sc_hd__buf_2
xbpre pre_drive 0 0 vdd vdd pre_l sky130_fd_sc_hd__buf_2
xbrd1 rd1_drive 0 0 vdd vdd rd1_l sky130_fd_sc_hd__buf_2
xbrd2 rd2_drive 0 0 vdd vdd rd2_l sky130_fd_sc_hd__buf_2
xbtop top_drive 0 0 vdd vdd top_l sky130_fd_sc_hd__buf_2
xbrst rst_drive 0 0 vdd vdd rst_l sky130_fd_sc_hd__buf_2
xbshare share_drive 0 0 vdd vdd share_l sky130_fd_sc_hd__buf_2

* CMFB OPERATING POINT
* The CMFB's summing node has no DC path, and left alone the operating point put both outputs at
* the rail. A behavioural source holds it where the switched-capacitor loop settles (the output
* common mode less V_OCM - V_BCM) for the operating point only, and lets go after 2 ns. The node
* sets took the operating point from 763 iterations to 48.
vhold hold 0 pwl(0 1 1n 1 2n 0)
bhold xreadout.cmfb 0 i={v(hold)*1m*(v(xreadout.cmfb)-(v(outp)+v(outn))/2+v(xreadout.vocm)-v(xreadout.vbcm))}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xreadout.cmfb)={vdd/2}

* The 1 ms exposure is quiet, so the steps are left to the truncation error there (10 us at most),
* with a tighter trtol for the edges. On sample 1 the term came within 0.01 mV of a run at reltol
* 1e-4 at ff_hot, ss_hot and tt and within 0.021 mV at ss_cold, and at ff_hot within 0.02 mV of a
* run at a 50 ns maximum step, which took 20,530 time points against 1,097.
.options method=gear klu trtol=1

.control
save v(col) v(anode) v(xreadout.xhold.b1)
let stop = read + 17*tick + 10n
tran 1n $&stop 0 10u

* COLUMN OVER EACH RD1
let held_start = held + 5*tick
let held_end = held + 17*tick
let read_start = read + 5*tick
let read_end = read + 17*tick
meas tran column_held_start find v(col) at=$&held_start
meas tran column_held_end find v(col) at=$&held_end
meas tran column_read_start find v(col) at=$&read_start
meas tran column_read_end find v(col) at=$&read_end
meas tran plate_read_start find v(xreadout.xhold.b1) at=$&read_start
let column_rd1_held_mv = 1000*(column_held_end - column_held_start)
let column_rd1_read_mv = 1000*(column_read_end - column_read_start)
let plate_step_mv = 1000*(column_read_start - plate_read_start)
echo "column_rd1_held_mv = $&column_rd1_held_mv"
echo "column_rd1_read_mv = $&column_rd1_read_mv"
echo "plate_step_mv = $&plate_step_mv"

* RELEASED ANODE OVER RD1
meas tran anode_start find v(anode) at=$&read_start
meas tran anode_high max v(anode) from=$&read_start to=$&read_end
meas tran anode_low min v(anode) from=$&read_start to=$&read_end
let anode_rd1_start_mv = 1000*anode_start
let anode_rd1_max_mv = 1000*anode_high
let anode_rd1_min_mv = 1000*anode_low
echo "anode_rd1_start_mv = $&anode_rd1_start_mv"
echo "anode_rd1_max_mv = $&anode_rd1_max_mv"
echo "anode_rd1_min_mv = $&anode_rd1_min_mv"
.endc
