satcol stability: loop gain of the differential and common-mode loops in the amplify phase
.include $ROOT/benches/dc_equivalent.spice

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

.control
* OPERATING POINT
* The cmfb level shift is trimmed so that the sense resistors drop exactly vocm - vbcm,
* which the refresh capacitors hold in the real circuit.
op
set wshift = 1
repeat 4
  let drop = (v(outp)+v(outn))/2 - v(cmfb)
  let wnew = $wshift*(v(vocm)-v(vbcm))/drop
  if wnew < 0.42
    let wnew = 0.42
  end
  set wshift = "$&wnew"
  alterparam shift = $wshift
  reset
  op
end

* COMMON MODES
let icm = (v(xp)+v(xn))/2
let ocm = (v(outp)+v(outn))/2
let icm_error = 1000*(icm - v(vcmi))
let ocm_error = 1000*(ocm - v(vocm))
echo "input_cm_v = $&icm"
echo "output_cm_v = $&ocm"
echo "cmfb_v = $&v(cmfb)"
echo "vcmi_v = $&v(vcmi)"
echo "vocm_v = $&v(vocm)"
echo "vbcm_v = $&v(vbcm)"
echo "input_cm_error_mv = $&icm_error"
echo "output_cm_error_mv = $&ocm_error"
let cm_ok = abs(icm_error) <= 20 & abs(ocm_error) <= 20
if cm_ok = 0
  echo "common mode more than 20 mV off, no margins are printed"
  quit 1
end

* DIFFERENTIAL LOOP
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 40 1k 2g
set dmv = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 40 1k 2g
set dmi = $curplot
let vx1 = {$dmv}.ap
let ix1 = {$dmv}.vprp#branch
let vx2 = {$dmi}.ap
let ix2 = {$dmi}.vprp#branch
let tloop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loop_db = db(tloop)
let loop_deg = 180*cph(tloop)/pi
meas ac dm_dc_db find loop_db at=1e3
meas ac dm_crossover_hz when loop_db=0 fall=1
meas ac dm_phase find loop_deg when loop_db=0 fall=1
let dm_margin = 180 + dm_phase
echo "dm_loop_gain_db = $&dm_dc_db"
let dm_crossover_mhz = dm_crossover_hz/1e6
echo "dm_crossover_mhz = $&dm_crossover_mhz"
echo "dm_phase_margin_deg = $&dm_margin"

* COMMON-MODE LOOP, SHARE NODE FLOATING
alter iprp acmag = 0
alter iprn acmag = 0
alter iprn acphase = 0
alter vprn acphase = 0
alter vprp acmag = 1
alter vprn acmag = 1
ac dec 40 1k 2g
set cmv = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 40 1k 2g
set cmi = $curplot
let vx1 = {$cmv}.ap
let ix1 = {$cmv}.vprp#branch
let vx2 = {$cmi}.ap
let ix2 = {$cmi}.vprp#branch
let tloop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loop_db = db(tloop)
let loop_deg = 180*cph(tloop)/pi
meas ac cm_dc_db find loop_db at=1e3
meas ac cm_crossover_hz when loop_db=0 fall=1
meas ac cm_phase find loop_deg when loop_db=0 fall=1
let cm_margin = 180 + cm_phase
echo "cm_loop_gain_db = $&cm_dc_db"
let cm_crossover_mhz = cm_crossover_hz/1e6
echo "cm_crossover_mhz = $&cm_crossover_mhz"
echo "cm_phase_margin_deg = $&cm_margin"

* COMMON-MODE LOOP, SHARE NODE HELD
* The same loop with the share node on a 1 kOhm divider, for comparison only
alterparam share_rth = 1e3
reset
op
alter iprp acmag = 0
alter iprn acmag = 0
alter vprp acmag = 1
alter vprn acmag = 1
ac dec 40 1k 2g
set hdv = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 40 1k 2g
set hdi = $curplot
let vx1 = {$hdv}.ap
let ix1 = {$hdv}.vprp#branch
let vx2 = {$hdi}.ap
let ix2 = {$hdi}.vprp#branch
let tloop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
let loop_db = db(tloop)
let loop_deg = 180*cph(tloop)/pi
meas ac held_dc_db find loop_db at=1e3
meas ac held_crossover_hz when loop_db=0 fall=1
meas ac held_phase find loop_deg when loop_db=0 fall=1
let held_margin = 180 + held_phase
echo "cm_phase_margin_share_held_deg = $&held_margin"
.endc
.end
