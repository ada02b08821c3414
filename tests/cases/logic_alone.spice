* satcol logic alone in d_cosim
.model satcol_logic d_cosim simulation="ivlng" sim_args=["@LOGIC@"]
.model to_logic adc_bridge in_low=0.9 in_high=0.9
.model from_logic dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* CLOCK AND RESET
* A 10 ns clock keeps the run short, rising through 0.9 V at 5.5 ns and every 10 ns after.
vclock clk 0 pulse(0 1.8 5n 1n 1n 4n 10n)
vreset rst_n 0 pwl(0 0 100n 0 101n 1.8)
vcompare cmp 0 0

* LOGIC
abridge_in [rst_n clk cmp] [logic_rst_n logic_clk logic_cmp] to_logic
alogic [logic_rst_n logic_clk logic_cmp]
+ [logic_zero logic_rs logic_pre logic_rd1 logic_rd2 logic_top logic_share logic_rst logic_pol logic_strobe
+ logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0 logic_done] satcol_logic
abridge_out [logic_done] [done] from_logic

.control
tran 1n 2.2u
meas tran done_time when v(done)=0.9 rise=1
echo "done_time = $&done_time"
.endc
.end
