* pixel zeroing release and row select kick on the floating anode

* BIAS
vdd vdd 0 {vdd}
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* ZERO DRIVE
* Stands in for the current-starved driver: 0.5 us ramps through 10 kOhm, the complement ramps in step.
vzero zero_src 0 pwl 0 {vdd} 1u {vdd} 1.5u 0
vzero_b zero_b_src 0 pwl 0 0 1u 0 1.5u {vdd}
xzero zero_src zero 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1
xzero_b zero_b_src zero_b 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1

* ROW SELECT DRIVE
* The row is deselected for 1 us during exposure, 1 ns edges through 3 kOhm.
vselect rs_b_src 0 pwl 0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0
xselect rs_b_src rs_b 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1

* PIXEL WITHOUT PHOTOCURRENT
* The kit diode's internal series resistance is set to zero: with it, ngspice gives the junction almost no charge in a transient.
xdiode anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdut anode col zero zero_b rs_b 0 pixel
xsource col vbp vdd column_source
xline col 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* PIXEL IN THE DARK, 10 pA
xdiode_dark anode_dark 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
idark 0 anode_dark 10p
xdark anode_dark col_dark zero zero_b rs_b 0 pixel
xsource_dark col_dark vbp vdd column_source
xline_dark col_dark 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

.control
tran 1n 6u

* RELEASE STEP, 1 US AFTER THE RAMP
meas tran anode_before find v(anode) at=0.99u
meas tran anode_after find v(anode) at=2.5u
meas tran col_before find v(col) at=0.99u
meas tran col_after find v(col) at=2.5u
meas tran dark_after find v(anode_dark) at=2.5u
let anode_step_mv = (anode_after - anode_before) * 1000
let col_step_mv = (col_after - col_before) * 1000
let dark_step_mv = (dark_after - anode_before) * 1000
echo "anode_step_mv = $&anode_step_mv"
echo "col_step_mv = $&col_step_mv"
echo "dark_anode_mv = $&dark_step_mv"

* ROW SELECT KICK
meas tran anode_selected find v(anode) at=3.99u
meas tran anode_deselected find v(anode) at=4.9u
meas tran anode_reselected find v(anode) at=5.9u
let deselect_step_mv = (anode_deselected - anode_selected) * 1000
let reselect_step_mv = (anode_reselected - anode_selected) * 1000
echo "deselect_anode_step_mv = $&deselect_step_mv"
echo "reselect_anode_step_mv = $&reselect_step_mv"
.endc
.end
