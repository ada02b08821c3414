satcol stability: loop gain of the differential and common-mode loops in the amplify phase
.include $ROOT/benches/dc_equivalent.spice
.include $ROOT/benches/amplify.spice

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
