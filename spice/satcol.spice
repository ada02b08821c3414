* satcol: one pixel, the column readout, the phase driver and the calibration logic
* The logic's satcol_control comes from the bench: the RTL in d_cosim (control_cosim.spice), the
* routed netlist in kit cells (control_cells.spice), or a read-cycle stimulus.

.subckt satcol anode col clk ibias rst_n outp outn trim4 trim3 trim2 trim1 trim0 done vdd vss

* PIXEL
xpixel anode col zero zero_b rs_b vss pixel

* READOUT
xreadout col outp outn cmp ibias vbn
+ pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ dac0 dac1 dac2 dac3 dac4 dac0_b dac1_b dac2_b dac3_b dac4_b ph1 ph1_b ph2 ph2_b vdd vss readout

* LOGIC
xlogic rst_n clk cmp zero_l rs_l pre_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l d4_l d3_l d2_l d1_l d0_l
+ t4_l t3_l t2_l t1_l t0_l done_l vdd vss satcol_control

* PHASES
xphases clk zero_l rs_l pre_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l d4_l d3_l d2_l d1_l d0_l vbn
+ zero zero_b rs_b pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ dac4 dac3 dac2 dac1 dac0 dac4_b dac3_b dac2_b dac1_b dac0_b ph1 ph1_b ph2 ph2_b vdd vss phase_driver

* OUTPUT PINS
xdone done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xtrim4 t4_l vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 t3_l vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 t2_l vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 t1_l vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 t0_l vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
.ends satcol
