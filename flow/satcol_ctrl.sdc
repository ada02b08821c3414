current_design satcol_ctrl

# CLOCK
# The column's 10 MHz pin clock, with 1 ns edges from its source.
create_clock -name clk -period 100 [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_input_transition 1.0 [all_inputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# cmp comes from the comparator's NAND latch. It moves only after the strobe that the logic raised
# on the previous edge and is held once the strobe falls. The strobe driver and the decision get
# half a tick.
set_input_delay -clock clk -max 50 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# rst_n is asynchronous and is released through the logic's own synchronizer.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Every output drives kit cells: phase-driver inverters, the CMFB clock gate (rst) and the pin
# buffers (trim, done). Each phase must have passed the driver and its switch before the next
# phase moves one tick later, which leaves the logic 90 ns.
set_load 0.005 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
