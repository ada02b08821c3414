satcol ota: open-loop differential gain with the amplify-phase loads, DC-equivalent feedback network
.include $ROOT/benches/dc_equivalent.spice

* SUPPLY AND BIAS
* The bias branches are those of the bias cell, written out here from kit devices so that
* the row holds the drawn OTA alone. The trim DAC is left off the folding nodes.
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 ota_bias

.subckt ota_bias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd vss
xin ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xpn vbp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xnp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcn vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
xqn vbpc ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xqp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* CMFB REFERENCE
* Four parallel stacks of four sinks and two of two loads, as in the bias cell
xm1 sm1 ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xm2 sm2 ibias sm1 vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xm3 sm3 ibias sm2 vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xm4 vbcm ibias sm3 vss sky130_fd_pr__nfet_01v8 L=2 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xr1 rm1 vbcm vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=3.9 ad=1.131 as=1.131 pd=8.38 ps=8.38 m=2
xr2 vbcm vbcm rm1 vdd sky130_fd_pr__pfet_01v8 L=4 W=3.9 ad=1.131 as=1.131 pd=8.38 ps=8.38 m=2

* COMMON-MODE REFERENCES
xci1 vcmi vdd vss sky130_fd_pr__res_high_po_0p35 L=147 mult=1 m=1
xci2 vss vcmi vss sky130_fd_pr__res_high_po_0p35 L=63 mult=1 m=1
xcc1 vcmi vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xco1 vocm vdd vss sky130_fd_pr__res_high_po_0p35 L=896 mult=1 m=1
xco2 vss vocm vss sky130_fd_pr__res_high_po_0p35 L=896 mult=1 m=1
xcc2 vocm vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends ota_bias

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
