* satcol logic as the RTL in d_cosim
* The bench defines the d_cosim model as satcol_logic, because its compiled file lives in the build folder.

.model satcol_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model satcol_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Bridges sit only between the d_cosim logic and kit standard cells, never between analog blocks.
.subckt satcol_control rst_n clk cmp zero rs pre rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0
+ t4 t3 t2 t1 t0 done vdd vss
abridge_in [rst_n clk cmp] [logic_rst_n logic_clk logic_cmp] satcol_to_logic
alogic [logic_rst_n logic_clk logic_cmp]
+ [logic_zero logic_rs logic_pre logic_rd1 logic_rd2 logic_top logic_share logic_rst logic_pol logic_strobe
+ logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_done] satcol_logic
abridge_out [logic_zero logic_rs logic_pre logic_rd1 logic_rd2 logic_top logic_share logic_rst logic_pol logic_strobe
+ logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_done]
+ [zero rs pre rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 done] satcol_from_logic
.ends satcol_control
