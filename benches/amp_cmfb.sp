satcol amp block: OTA with the clocked switched-capacitor CMFB on the feedback half of the DC equivalent
.include $ROOT/benches/dc_equivalent.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* OTA AND TRIM DAC AT CODE 16
xota xp xn outp outn fold_p fold_n cmfb vbp vbpc vbn vbnc vdd 0 ota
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

* CMFB PHASES
* 1 ns edges into kit inverters, ph1 high from 2 to 46 ns and ph2 from 52 to 96 ns
vp1 p1 0 pulse(0 {vdd} 1n 1n 1n 44n 100n)
vp2 p2 0 pulse(0 {vdd} 51n 1n 1n 44n 100n)
xg1 p1 0 0 vdd vdd ph1_b sky130_fd_sc_hd__inv_1
xh1 ph1_b 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xg2 p2 0 0 vdd vdd ph2_b sky130_fd_sc_hd__inv_1
xh2 ph2_b 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xcmfb outp outn cmfb vocm vbcm ph1 ph1_b ph2 ph2_b vdd 0 cmfb

* AMPLIFY PHASE NETWORK AND LOADS
xfb xp xn outp outn share vcmi vdd 0 dc_feedback share_rth=1e6
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsp xp share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn xn share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xln outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xkp outp 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
xkn outn 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1

* The cmfb node has no DC path, so it starts from the level of vbcm
.ic v(cmfb)={0.3*vdd} v(outp)={vdd/2} v(outn)={vdd/2}

.control
* Averages over the last microsecond, to be held against the CMFB equivalent of the
* trim and stability benches
tran 0.5n 6u
let ocm = (v(outp)+v(outn))/2
let od = 1000*(v(outp)-v(outn))
meas tran output_cm_v avg ocm from=5u to=6u
meas tran cmfb_v avg v(cmfb) from=5u to=6u
meas tran offset_code16_mv avg od from=5u to=6u
meas tran output_cm_at_3us_v avg ocm from=2u to=3u
meas tran vocm_v avg v(vocm) from=5u to=6u
meas tran vbcm_v avg v(vbcm) from=5u to=6u
let output_cm_error_mv = 1000*(output_cm_v - vocm_v)
echo "output_cm_error_mv = $&output_cm_error_mv"
.endc
.end
