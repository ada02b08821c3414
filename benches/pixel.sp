* pixel follower and row select, DC sweep of the column against the anode

* BIAS
vdd vdd 0 {vdd}
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* PIXEL AND COLUMN
* The anode sits at each level on the photocurrent that the replica diode draws there.
iph 0 anode 0
xdiode anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
vreplica replica 0 0
xreplica replica 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdut anode col 0 vdd 0 0 pixel
xsource col vbp vdd column_source
xline col 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* PHOTODIODE AND ANODE CAPACITANCE
vdiode diode_probe 0 0 ac 1
xdiode_probe diode_probe 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
vanode_probe anode_probe 0 0 ac 1
xdiode_anode anode_probe 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xpixel_probe anode_probe col_probe 0 vdd 0 0 pixel
xsource_probe col_probe vbp vdd column_source
xline_probe col_probe 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* COLUMN SOURCE COMPLIANCE
vforce forced 0 1.35
xsource_forced forced vbp vdd column_source

.control
save v(vdd) i(vforce) i(vdiode) i(vanode_probe) i(vreplica) v(anode) v(col) v(xdut.follower) @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vth]
dc vreplica 0 0.45 0.05
let light = -i(vreplica)
setplot const
let steps = 10
let supply = 0
let level = vector(10)
let column = vector(10)
let margin = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let current = dc1.light[$k]
  alter iph dc = $&current
  op
  let const.level[$k] = v(anode)
  let const.column[$k] = v(col)
  let const.supply = v(vdd)
  let const.margin[$k] = (v(xdut.follower) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vth])) * 1000
end
setplot const

* MARGIN AND GAIN PER STEP
let k = 0
while k < steps
  let step = k * 50
  let here = margin[k]
  let col_now = column[k]
  echo "margin_mv_$&step = $&here"
  echo "col_v_$&step = $&col_now"
  if k > 0
    let gain = (column[k] - column[k - 1]) / (level[k] - level[k - 1])
    echo "gain_$&step = $&gain"
  end
  let k = k + 1
end

* COLUMN SOURCE HEADROOM
let top = column[steps - 1]
let room = supply - top
echo "source_room_v = $&room"

dc vforce 0.6 1.5 0.05
meas dc source_at_090 find i(vforce) at=0.9
meas dc source_at_135 find i(vforce) at=1.35
let source_ua = source_at_135 * 1e6
let source_drop_pct = (1 - source_at_135 / source_at_090) * 100
echo "source_ua = $&source_ua"
echo "source_drop_pct = $&source_drop_pct"

* Capacitances at zero bias, from the current into a 1 V AC source at 1 MHz.
ac lin 1 1e6 1e6
let diode_ff = -imag(i(vdiode)) / (2 * pi * 1e6) * 1e15
let anode_ff = -imag(i(vanode_probe)) / (2 * pi * 1e6) * 1e15
echo "diode_ff = $&diode_ff"
echo "anode_ff = $&anode_ff"
.endc
.end
