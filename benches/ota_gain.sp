satcol ota: open-loop differential gain with the amplify-phase loads, DC-equivalent feedback network
.include $ROOT/benches/dc_equivalent.spice

* SUPPLY AND BIAS
* The bias cell's netlist comes in as a model, so the row holds the drawn OTA alone.
* The trim DAC is left off the folding nodes.
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* OTA
xota xp xn outp outn fold_p fold_n cmfb vbp vbpc vbn vbnc vdd 0 ota

* INPUT DRIVE
* The loop is opened at the OTA inputs, which sit on V_CMI and take the test signal in
* antiphase, so the feedback network stays on the outputs as a load.
vinp xp vcmi dc 0 ac 0.5
vinn xn vcmi dc 0 ac 0.5 180

* AMPLIFY PHASE NETWORK AND LOADS
xcfp xp outp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcfn xn outn sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsp xp share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xcsn xn share sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.param share_rth=1e6 shift=1
xdceq xp xn outp outn share cmfb vcmi vbn vdd 0 dc_equivalent share_rth={share_rth} shift={shift}
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xln outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xkp outp 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1
xkn outn 0 sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1 m=1

.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
* OPERATING POINT
* The cmfb level shift is trimmed as in the stability bench, so the output common mode
* sits where the clocked CMFB puts it.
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

* COMMON MODE
let ocm_error = 1000*((v(outp)+v(outn))/2 - v(vocm))
let output_dm_mv = 1000*(v(outp)-v(outn))
echo "output_cm_error_mv = $&ocm_error"
echo "output_dm_mv = $&output_dm_mv"
if abs(ocm_error) > 20
  echo "output common mode more than 20 mV off, no gain is printed"
  quit 1
end

* GAIN
ac dec 20 10 1g
let gain_db = db(v(outp)-v(outn))
meas ac ota_gain_db find gain_db at=100
meas ac unity_hz when gain_db=0 fall=1
let ota_unity_gain_mhz = unity_hz/1e6
echo "ota_unity_gain_mhz = $&ota_unity_gain_mhz"
.endc
.end
