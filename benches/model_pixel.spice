* sensor and pixel for the column model, with the diode law, anode capacitance, follower and zeroing switch

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* DIODE ALONE
vdiode diode 0 0
xdiode diode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0

* EXPOSED PIXEL
* Zero is open with its complement high and the row is selected, as during the exposure.
vanode anode 0 0 ac 1
xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel anode col low high low 0 pixel
xsource col vbp vdd column_source
ccolumn col 0 1p
vlow low 0 0
vhigh high 0 {vdd}

* SHORTED PIXEL
izero 0 anode_zero 10n
xsensor_zero anode_zero 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel_zero anode_zero col_zero high low low 0 pixel
xsource_zero col_zero vbp vdd column_source

.control
save all
op
let zero_ohm = v(anode_zero) / 10n
echo "zero_ohm = $&zero_ohm"

* DIODE LAW
dc vdiode 0 0.8 0.005
let diode_a = -i(vdiode)
wrdata model_diode.txt diode_a

* FOLLOWER
dc vanode 0 0.8 0.025
wrdata model_follower.txt v(col)

* ANODE CAPACITANCE
* From the current into a 1 V AC source, at each bias level of the follower table. The model takes
* it at 1 MHz. At 100 kHz the column has settled on the follower, which leaves 0.7 fF (3%) less,
* and the flashes of the RD1 term's lines charge the anode along that value.
foreach level 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8
  alter vanode dc = $level
  ac lin 1 1e6 1e6
  let farad = -imag(i(vanode)) / (2 * pi * 1e6)
  echo "anode_cap $level $&farad"
  ac lin 1 1e5 1e5
  let farad = -imag(i(vanode)) / (2 * pi * 1e5)
  echo "settled_cap $level $&farad"
end
.endc
