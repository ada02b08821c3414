.SUBCKT satcol_ctrl rst_n clk cmp done VDD VSS
X0 clknet_0_clk _046_ net46 VSS VSS VDD VDD net22 sky130_fd_sc_hd__dfstp_1
X1 net3 VSS VSS VDD VDD done sky130_fd_sc_hd__buf_2
x2 net4 VSS VSS VDD VDD net3 sky130_fd_sc_hd__inv_1 m=1
X3 net5 VSS VSS VDD VDD net4 sky130_fd_sc_hd__inv_1
.ENDS satcol_ctrl
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
