* satcol: one pixel, the column readout, the phase driver and the calibration logic
* The bench defines the logic's d_cosim model as satcol_logic, because its compiled file lives in the build folder.

.model satcol_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model satcol_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.subckt satcol anode col clk ibias rst_n outp outn trim4 trim3 trim2 trim1 trim0 done vdd vss

* PIXEL
xpixel anode col zero zero_b rs_b vss pixel

* READOUT
xreadout col outp outn cmp ibias vbn
+ rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ dac0 dac1 dac2 dac3 dac4 dac0_b dac1_b dac2_b dac3_b dac4_b ph1 ph1_b ph2 ph2_b vdd vss readout

* LOGIC
* A bench that includes spice/control_cells.spice ahead of this file runs the routed netlist in
* kit cells, and otherwise the RTL runs in d_cosim (below).
xlogic rst_n clk cmp zero_l rs_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l d4_l d3_l d2_l d1_l d0_l
+ t4_l t3_l t2_l t1_l t0_l done_l vdd vss satcol_control

* PHASES
xphases clk zero_l rs_l rd1_l rd2_l top_l share_l rst_l pol_l strobe_l d4_l d3_l d2_l d1_l d0_l vbn
+ zero zero_b rs_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ dac4 dac3 dac2 dac1 dac0 dac4_b dac3_b dac2_b dac1_b dac0_b ph1 ph1_b ph2 ph2_b vdd vss phase_driver

* OUTPUT PINS
xdone done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xtrim4 t4_l vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 t3_l vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 t2_l vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 t1_l vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 t0_l vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
.ends satcol

* LOGIC IN D_COSIM
* Bridges sit only between the d_cosim logic and kit standard cells, never between analog blocks.
.subckt satcol_control rst_n clk cmp zero rs rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0
+ t4 t3 t2 t1 t0 done vdd vss
abridge_in [rst_n clk cmp] [logic_rst_n logic_clk logic_cmp] satcol_to_logic
alogic [logic_rst_n logic_clk logic_cmp]
+ [logic_zero logic_rs logic_rd1 logic_rd2 logic_top logic_share logic_rst logic_pol logic_strobe
+ logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_done] satcol_logic
abridge_out [logic_zero logic_rs logic_rd1 logic_rd2 logic_top logic_share logic_rst logic_pol logic_strobe
+ logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_done]
+ [zero rs rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 done] satcol_from_logic
.ends satcol_control
