* satcol logic as the routed netlist's kit cells (satcol_ctrl, which make builds into build/flow)

.subckt satcol_control rst_n clk cmp zero rs pre rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0
+ t4 t3 t2 t1 t0 done vdd vss
* The logic's own supply current is read through vlogic.
vlogic vdd vdd_logic 0
xctrl rst_n clk cmp zero rs pre rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 done
+ vdd_logic vss satcol_ctrl
.ends satcol_control
