* Behavioural stand-ins for the offset ramps: the comparator samples its input difference while
* the strobe is low and holds it while the strobe is high, and decides against standin_offset.
.subckt comparator cinp cinn strobe cmp vdd vss
Bdiff diff vss v = v(cinp) - v(cinn)
Ssample diff held strobe vss track
Chold held vss 1p
Bcmp cmp vss v = v(held) > standin_offset ? v(vdd) : 0
.model track sw vt=0.9 vh=0.01 ron=100 roff=1e12
.ends comparator

* The crossed path adds standin_shift to cinp, a path error that the two polarities do not cancel.
.subckt crossbar outp outn cinp cinn pol pol_b vdd vss
Bp cinp vss v = v(pol) > 0.9 ? v(outn) + standin_shift : v(outp)
Bn cinn vss v = v(pol) > 0.9 ? v(outp) : v(outn)
.ends crossbar

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
Binv Y VGND v = v(A) > 0.9 ? 0 : 1.8
.ends sky130_fd_sc_hd__inv_2

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Cload A VGND 2f
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_pr__res_high_po_0p35 p m b l=1 mult=1
R1 p m 10k
.ends sky130_fd_pr__res_high_po_0p35

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=1 L=1 MF=1
C1 c0 c1 0.5p
.ends sky130_fd_pr__cap_mim_m3_1
