* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* OTA AND TRIM DAC AT CODE 16
xota xp xn ap an fold_p fold_n cmfb vbp vbpc vbn vbnc vdd 0 ota
xdac fold_p fold_n t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b vbp vbpc vdd 0 trim_dac
vlow low 0 0
xi0 low 0 0 vdd vdd t0_b sky130_fd_sc_hd__inv_1
xj0 t0_b 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_1
xi1 low 0 0 vdd vdd t1_b sky130_fd_sc_hd__inv_1
xj1 t1_b 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_1
xi2 low 0 0 vdd vdd t2_b sky130_fd_sc_hd__inv_1
xj2 t2_b 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_1
xi3 low 0 0 vdd vdd t3_b sky130_fd_sc_hd__inv_1
xj3 t3_b 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_1
xi4 vdd 0 0 vdd vdd t4_b sky130_fd_sc_hd__inv_1
xj4 t4_b 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_1

* LOOP PROBES
* Tian probes at both OTA outputs break every path out of the OTA at once. Driven in
* antiphase they give the differential loop, in phase the common-mode loop, with the
* loading of both sides. They are the only ideal elements in the loops.
vprp ap outp dc 0 ac 0
vprn an outn dc 0 ac 0
iprp 0 ap dc 0 ac 0
iprn 0 an dc 0 ac 0

* AMPLIFY PHASE NETWORK
* C_F and C_S are 1 pF, the pair itself adds C_in, and the share node floats on its
* bottom-plate parasitic (53 fF in the DC equivalent) above 1 MOhm to its DC level.
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsp xp share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn xn share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.param share_rth=1e6 shift=1
xdceq xp xn outp outn share cmfb vcmi vbn vdd 0 dc_equivalent share_rth={share_rth} shift={shift}

* LOADS
* 0.5 pF column output load and an estimated 20 fF of crossbar and comparator input
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xln outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xkp outp 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
xkn outn 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.3*vdd} v(xn)={0.3*vdd}

