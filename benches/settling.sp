satcol settling: read cycles after a change of light, each line lit by a photocurrent beside the kit diode
.include $ROOT/spice/readout.spice
.include $ROOT/spice/satcol.spice
.include $ROOT/benches/read_cycle.spice

* REPLICAS ABOVE 0.45 V
* At ss_cold a 100 nA line holds the anode near 0.78 V, above the read-cycle replicas. Fourteen more,
* 25 mV apart, carry the diode law to 0.8 V at little cost in the transient.
.subckt upper_replica ground level=0
vlevel top ground {level} ac 1
xdiode top ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
.ends upper_replica
xupper1 0 upper_replica level=0.475
xupper2 0 upper_replica level=0.500
xupper3 0 upper_replica level=0.525
xupper4 0 upper_replica level=0.550
xupper5 0 upper_replica level=0.575
xupper6 0 upper_replica level=0.600
xupper7 0 upper_replica level=0.625
xupper8 0 upper_replica level=0.650
xupper9 0 upper_replica level=0.675
xupper10 0 upper_replica level=0.700
xupper11 0 upper_replica level=0.725
xupper12 0 upper_replica level=0.750
xupper13 0 upper_replica level=0.775
xupper14 0 upper_replica level=0.800

* LIGHT
* Reads 1 to 15 are dark, dark, bright, bright, dark, 100n, 100n, dark, 1n, 1n, 100n, 1n, bright, 10p
* and 10p. Each judged change and each steady pair occurs once, and reads 11 and 13 are the two
* unjudged steps that any such order needs. Bright holds the anode at 0.45 V with the diode's own
* current there, as in the gain deck. The other lit lines are held at their photocurrent, after a
* flash that brings the anode from 0 V to the level that the photocurrent reaches in a 1 ms exposure.
* Every line's light ends at light_fall, while zero shorts the anode, and the next line's light
* starts with its flash. A change and its steady read then see the same photocurrent from light_fall
* on, and the released anode starts the flash from 0 V.
.param light_fall=32 flash_start=48
.param hold0=0 hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 hold6=0 hold7=0 hold8=0 hold9=0 hold10=0
+ hold11=0 hold12=0 hold13=0 hold14=0 hold15=0
.param flash1=0 flash2=0 flash3=0 flash4=0 flash5=0 flash6=0 flash7=0 flash8=0 flash9=0 flash10=0
+ flash11=0 flash12=0 flash13=0 flash14=0 flash15=0
iph 0 anode pwl(0 0
+ {origin+0*line+light_fall*tick} {hold0} {origin+0*line+light_fall*tick+1n} 0 {origin+0*line+flash_start*tick} 0 {origin+0*line+flash_start*tick+1n} {hold1+flash1} {origin+0*line+(flash_start+4)*tick} {hold1+flash1} {origin+0*line+(flash_start+4)*tick+1n} {hold1}
+ {origin+1*line+light_fall*tick} {hold1} {origin+1*line+light_fall*tick+1n} 0 {origin+1*line+flash_start*tick} 0 {origin+1*line+flash_start*tick+1n} {hold2+flash2} {origin+1*line+(flash_start+4)*tick} {hold2+flash2} {origin+1*line+(flash_start+4)*tick+1n} {hold2}
+ {origin+2*line+light_fall*tick} {hold2} {origin+2*line+light_fall*tick+1n} 0 {origin+2*line+flash_start*tick} 0 {origin+2*line+flash_start*tick+1n} {hold3+flash3} {origin+2*line+(flash_start+4)*tick} {hold3+flash3} {origin+2*line+(flash_start+4)*tick+1n} {hold3}
+ {origin+3*line+light_fall*tick} {hold3} {origin+3*line+light_fall*tick+1n} 0 {origin+3*line+flash_start*tick} 0 {origin+3*line+flash_start*tick+1n} {hold4+flash4} {origin+3*line+(flash_start+4)*tick} {hold4+flash4} {origin+3*line+(flash_start+4)*tick+1n} {hold4}
+ {origin+4*line+light_fall*tick} {hold4} {origin+4*line+light_fall*tick+1n} 0 {origin+4*line+flash_start*tick} 0 {origin+4*line+flash_start*tick+1n} {hold5+flash5} {origin+4*line+(flash_start+4)*tick} {hold5+flash5} {origin+4*line+(flash_start+4)*tick+1n} {hold5}
+ {origin+5*line+light_fall*tick} {hold5} {origin+5*line+light_fall*tick+1n} 0 {origin+5*line+flash_start*tick} 0 {origin+5*line+flash_start*tick+1n} {hold6+flash6} {origin+5*line+(flash_start+4)*tick} {hold6+flash6} {origin+5*line+(flash_start+4)*tick+1n} {hold6}
+ {origin+6*line+light_fall*tick} {hold6} {origin+6*line+light_fall*tick+1n} 0 {origin+6*line+flash_start*tick} 0 {origin+6*line+flash_start*tick+1n} {hold7+flash7} {origin+6*line+(flash_start+4)*tick} {hold7+flash7} {origin+6*line+(flash_start+4)*tick+1n} {hold7}
+ {origin+7*line+light_fall*tick} {hold7} {origin+7*line+light_fall*tick+1n} 0 {origin+7*line+flash_start*tick} 0 {origin+7*line+flash_start*tick+1n} {hold8+flash8} {origin+7*line+(flash_start+4)*tick} {hold8+flash8} {origin+7*line+(flash_start+4)*tick+1n} {hold8}
+ {origin+8*line+light_fall*tick} {hold8} {origin+8*line+light_fall*tick+1n} 0 {origin+8*line+flash_start*tick} 0 {origin+8*line+flash_start*tick+1n} {hold9+flash9} {origin+8*line+(flash_start+4)*tick} {hold9+flash9} {origin+8*line+(flash_start+4)*tick+1n} {hold9}
+ {origin+9*line+light_fall*tick} {hold9} {origin+9*line+light_fall*tick+1n} 0 {origin+9*line+flash_start*tick} 0 {origin+9*line+flash_start*tick+1n} {hold10+flash10} {origin+9*line+(flash_start+4)*tick} {hold10+flash10} {origin+9*line+(flash_start+4)*tick+1n} {hold10}
+ {origin+10*line+light_fall*tick} {hold10} {origin+10*line+light_fall*tick+1n} 0 {origin+10*line+flash_start*tick} 0 {origin+10*line+flash_start*tick+1n} {hold11+flash11} {origin+10*line+(flash_start+4)*tick} {hold11+flash11} {origin+10*line+(flash_start+4)*tick+1n} {hold11}
+ {origin+11*line+light_fall*tick} {hold11} {origin+11*line+light_fall*tick+1n} 0 {origin+11*line+flash_start*tick} 0 {origin+11*line+flash_start*tick+1n} {hold12+flash12} {origin+11*line+(flash_start+4)*tick} {hold12+flash12} {origin+11*line+(flash_start+4)*tick+1n} {hold12}
+ {origin+12*line+light_fall*tick} {hold12} {origin+12*line+light_fall*tick+1n} 0 {origin+12*line+flash_start*tick} 0 {origin+12*line+flash_start*tick+1n} {hold13+flash13} {origin+12*line+(flash_start+4)*tick} {hold13+flash13} {origin+12*line+(flash_start+4)*tick+1n} {hold13}
+ {origin+13*line+light_fall*tick} {hold13} {origin+13*line+light_fall*tick+1n} 0 {origin+13*line+flash_start*tick} 0 {origin+13*line+flash_start*tick+1n} {hold14+flash14} {origin+13*line+(flash_start+4)*tick} {hold14+flash14} {origin+13*line+(flash_start+4)*tick+1n} {hold14}
+ {origin+14*line+light_fall*tick} {hold14} {origin+14*line+light_fall*tick+1n} 0 {origin+14*line+flash_start*tick} 0 {origin+14*line+flash_start*tick+1n} {hold15+flash15} {origin+14*line+(flash_start+4)*tick} {hold15+flash15} {origin+14*line+(flash_start+4)*tick+1n} {hold15})

.control
* DIODE LAW TO 0.8 V
* The grid holds the read-cycle replicas' current every 5 mV to 0.45 V and the upper replicas' every
* 25 mV above, with the capacitance of the read-cycle deck's rule at each point.
setplot const
let volts = vector(105)*0
let amps = vector(105)*0
let farads = vector(105)*0
let index = 0
while index < 90
  let below = floor(index/5)
  let fraction = index/5 - below
  let volts[index] = 0.005*index
  let amps[index] = diode_a[index]
  let farads[index] = capacitance[below] + (capacitance[below + 1] - capacitance[below])*fraction
  let index = index + 1
end
let volts[90] = 0.45
let amps[90] = diode_a[90]
let farads[90] = capacitance[18]

set source = ".vlevel"
op
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set replica = "v.xupper$step$source"
  let const.volts[90 + $step] = 0.45 + 0.025*$step
  let const.amps[90 + $step] = -i($replica)
end
ac lin 1 1meg 1meg
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  set replica = "v.xupper$step$source"
  let const.farads[90 + $step] = 2f - imag(i($replica))/(2*pi*1meg)
end
setplot const

* INTERVALS
* Between grid points the current plus an offset is taken as exponential. The offset is the
* saturation current that the first two points give, so the law I_s (exp(V/n V_T) - 1) is followed
* from 0 V, and where gmin makes the lowest points linear (ss_cold) the offset keeps them nearly so.
* A slope below 1/V is taken as 1/V, which keeps a flat interval from dividing by zero.
let ratio = amps[2]/amps[1] - 2
let offset = amps[1]/((ratio + 1e-3 + abs(ratio - 1e-3))/2)
let lower = amps[0,103] + offset
let upper = amps[1,104] + offset
let width = volts[1,104] - volts[0,103]
let load = (farads[0,103] + farads[1,104])/2
let slope = ln(upper/lower)/width
let slope = (slope + 1 + abs(slope - 1))/2
define passage(drive, base, growth, farad, span) farad/drive*(span - ln((drive - base*exp(growth*span))/(drive - base))/growth)

* LEVELS AND FLASHES
* A light's level is where 1 ms of its photocurrent takes the anode from 0 V. The walk crosses whole
* intervals until the time runs out or the diode's own current meets the light, and the rest is a
* bisection inside that interval. The flash adds what the photocurrent needs to reach the same level
* in the four flash ticks. A flash below a thousandth of the photocurrent is left out, because the
* photocurrent alone then comes within picovolts of its level in time.
compose photocurrents values 10p 1n 100n
let levels = vector(3)*0
let flashes = vector(3)*0
let exposure_time = 1m
let window = 4*tick
let off_grid = 0
let light = 0
while light < 3
  let drive = photocurrents[light] + offset
  let spent = 0
  let index = 0
  let found = 0
  while found = 0
    if index > 103
      let off_grid = 1
      break
    end
    let reach = width[index]
    let full = 1
    if upper[index] < drive
      let full = passage(drive, lower[index], slope[index], load[index], width[index])
    else
      let reach = ln(drive/lower[index])/slope[index]
    end
    if spent + full < exposure_time
      let spent = spent + full
      let index = index + 1
    else
      let inner = 0
      let outer = reach*(1 - 1e-9)
      repeat 60
        let trial = (inner + outer)/2
        if passage(drive, lower[index], slope[index], load[index], trial) > exposure_time - spent
          let outer = trial
        else
          let inner = trial
        end
      end
      let found = 1
    end
  end
  if off_grid = 1
    break
  end
  let levels[light] = volts[index] + inner
  let part = inner
  let inner = drive
  let outer = drive + 2*vecmax(farads)*levels[light]/window
  let last = index - 1
  set last = "$&last"
  let trial = drive
  repeat 61
    let duration = passage(trial, lower[index], slope[index], load[index], part)
    if index > 0
      let duration = duration + mean(passage(trial, lower[0,$last], slope[0,$last], load[0,$last], width[0,$last]))*index
    end
    if duration > window
      let inner = trial
    else
      let outer = trial
    end
    let trial = (inner + outer)/2
  end
  let flashes[light] = outer - drive
  if flashes[light] < 1e-3*photocurrents[light]
    let flashes[light] = 0
  end
  let light = light + 1
end
if off_grid = 1
  let drive = photocurrents[light]
  echo "settling: a photocurrent of $&drive A passes the replicas' 0.8 V before 1 ms"
  quit 1
end

* READ SEQUENCE
* Lights 0 to 4 are dark, bright, 10p, 1n and 100n.
let holding = vector(5)*0
let charging = vector(5)*0
let holding[1] = hold[18]
let charging[1] = flash[18]
let holding[2] = photocurrents[0]
let holding[3] = photocurrents[1]
let holding[4] = photocurrents[2]
let charging[2] = flashes[0]
let charging[3] = flashes[1]
let charging[4] = flashes[2]
let level_10p = levels[0]
let level_1n = levels[1]
let level_100n = levels[2]
echo "level_10p_v = $&level_10p"
echo "level_1n_v = $&level_1n"
echo "level_100n_v = $&level_100n"
compose sequence values 0 0 1 1 0 4 4 0 3 3 4 3 1 2 2
let number = 1
while number <= 15
  let lit = holding[sequence[number - 1]]
  let charge = charging[sequence[number - 1]]
  set read = "$&number"
  echo "read $read light: $&lit A, flash $&charge A"
  alterparam hold$read = $&lit
  alterparam flash$read = $&charge
  let number = number + 1
end
reset

* READS
* A 10 ns maximum step saves about a fifth of the time against 2 ns, and moved the settling deck's
* figures at tt by 0.02 mV and 4 ns or less.
let stop = origin + 16*line + 20n
tran 2n $&stop 0 10n
let difference = v(outp) - v(outn)
let half = 0.5*v(vdd)[0]
let held = vector(16)
let number = 1
while number <= 15
  let edge = number + 1
  meas tran rd1_at when v(xdut.rd1)=$&half fall=$&edge
  meas tran exposed find v(anode) at=$&rd1_at
  let hold_end = origin + (number + 1)*line
  let from = hold_end - 105n
  let to = hold_end - 5n
  meas tran output avg difference from=$&from to=$&to
  let held[number] = output
  echo "read $&number: anode $&exposed V at RD1, output $&output V"
  let number = number + 1
end
let first = 1000*(held[1] - held[2])
echo "first_read_mv = $&first"

* CHANGES
* Each change is measured from the hold end of the read before it to the hold end of its own, against
* the held output of a read that follows the same light.
wrdata settling.txt difference
compose changed values 3 5 6 8 9 12 14
compose reference values 4 2 7 2 10 10 15
echo "* change start_s end_s reference_v" > changes.txt
let index = 0
foreach change bright_after_dark dark_after_bright na100_after_dark dark_after_na100 na1_after_dark na1_after_na100 pa10_after_bright
  let read = changed[index]
  let steady = held[reference[index]]
  let start = origin + read*line
  let end = origin + (read + 1)*line - 5n
  echo "$change $&start $&end $&steady" >> changes.txt
  let index = index + 1
end
.endc
.end
