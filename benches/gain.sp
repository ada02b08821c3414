satcol gain: read cycles at anode levels 0 to 0.45 V, each lit by a photocurrent beside the kit diode
.include $ROOT/spice/readout.spice
.include $ROOT/spice/satcol.spice
.include $ROOT/benches/read_cycle.spice

* LIGHT
* Read n takes level 50(n-1) mV. Its steady light is the diode's own current at the level, which
* holds the anode there as after a full exposure. A flash from position 48 of line n-1, after the
* slow zero release, to position 3 charges the anode to the level first, two ticks before RD1,
* because at the cold corners the steady light alone would take seconds. Light that falls does so at
* position 32, after RD2 and while zero still shorts the anode, and light that rises does so with the
* flash, so the released anode never charges ahead of it with a brighter line's light.
.param hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 hold6=0 hold7=0 hold8=0 hold9=0 hold10=0
.param flash1=0 flash2=0 flash3=0 flash4=0 flash5=0 flash6=0 flash7=0 flash8=0 flash9=0 flash10=0
iph 0 anode pwl(0 {hold1}
+ {origin+0*line+48*tick} {hold1} {origin+0*line+48*tick+1n} {hold1+flash1} {origin+0*line+52*tick} {hold1+flash1} {origin+0*line+52*tick+1n} {hold1}
+ {origin+1*line+32*tick} {hold1} {origin+1*line+32*tick+1n} {min(hold1,hold2)} {origin+1*line+48*tick} {min(hold1,hold2)} {origin+1*line+48*tick+1n} {hold2+flash2} {origin+1*line+52*tick} {hold2+flash2} {origin+1*line+52*tick+1n} {hold2}
+ {origin+2*line+32*tick} {hold2} {origin+2*line+32*tick+1n} {min(hold2,hold3)} {origin+2*line+48*tick} {min(hold2,hold3)} {origin+2*line+48*tick+1n} {hold3+flash3} {origin+2*line+52*tick} {hold3+flash3} {origin+2*line+52*tick+1n} {hold3}
+ {origin+3*line+32*tick} {hold3} {origin+3*line+32*tick+1n} {min(hold3,hold4)} {origin+3*line+48*tick} {min(hold3,hold4)} {origin+3*line+48*tick+1n} {hold4+flash4} {origin+3*line+52*tick} {hold4+flash4} {origin+3*line+52*tick+1n} {hold4}
+ {origin+4*line+32*tick} {hold4} {origin+4*line+32*tick+1n} {min(hold4,hold5)} {origin+4*line+48*tick} {min(hold4,hold5)} {origin+4*line+48*tick+1n} {hold5+flash5} {origin+4*line+52*tick} {hold5+flash5} {origin+4*line+52*tick+1n} {hold5}
+ {origin+5*line+32*tick} {hold5} {origin+5*line+32*tick+1n} {min(hold5,hold6)} {origin+5*line+48*tick} {min(hold5,hold6)} {origin+5*line+48*tick+1n} {hold6+flash6} {origin+5*line+52*tick} {hold6+flash6} {origin+5*line+52*tick+1n} {hold6}
+ {origin+6*line+32*tick} {hold6} {origin+6*line+32*tick+1n} {min(hold6,hold7)} {origin+6*line+48*tick} {min(hold6,hold7)} {origin+6*line+48*tick+1n} {hold7+flash7} {origin+6*line+52*tick} {hold7+flash7} {origin+6*line+52*tick+1n} {hold7}
+ {origin+7*line+32*tick} {hold7} {origin+7*line+32*tick+1n} {min(hold7,hold8)} {origin+7*line+48*tick} {min(hold7,hold8)} {origin+7*line+48*tick+1n} {hold8+flash8} {origin+7*line+52*tick} {hold8+flash8} {origin+7*line+52*tick+1n} {hold8}
+ {origin+8*line+32*tick} {hold8} {origin+8*line+32*tick+1n} {min(hold8,hold9)} {origin+8*line+48*tick} {min(hold8,hold9)} {origin+8*line+48*tick+1n} {hold9+flash9} {origin+8*line+52*tick} {hold9+flash9} {origin+8*line+52*tick+1n} {hold9}
+ {origin+9*line+32*tick} {hold9} {origin+9*line+32*tick+1n} {min(hold9,hold10)} {origin+9*line+48*tick} {min(hold9,hold10)} {origin+9*line+48*tick+1n} {hold10+flash10} {origin+9*line+52*tick} {hold10+flash10} {origin+9*line+52*tick+1n} {hold10})

.control
let number = 1
while number <= 10
  let index = 2*(number - 1)
  let steady = hold[index]
  let charge = flash[index]
  set read = "$&number"
  echo "read $read light: $&steady A, flash $&charge A"
  alterparam hold$read = $&steady
  alterparam flash$read = $&charge
  let number = number + 1
end
reset

* READS
* A 10 ns maximum step saves about a fifth of the time against 2 ns, and moved the settling deck's
* figures at tt by 0.02 mV and 4 ns or less.
let stop = origin + 11*line + 20n
tran 2n $&stop 0 10n
let difference = v(outp) - v(outn)
let half = 0.5*v(vdd)[0]
let swing = vector(11)
let output = vector(11)
let number = 1
while number <= 10
  let edge = number + 1
  meas tran rd1_at when v(xdut.rd1)=$&half fall=$&edge
  meas tran rd2_at when v(xdut.rd2)=$&half fall=$&edge
  meas tran exposed find v(anode) at=$&rd1_at
  meas tran dark find v(anode) at=$&rd2_at
  let rd1_start = rd1_at - 12*tick
  meas tran start find v(anode) at=$&rd1_start
  let hold_end = origin + (number + 1)*line
  let from = hold_end - 105n
  let to = hold_end - 5n
  meas tran held avg difference from=$&from to=$&to
  let swing[number] = exposed - dark
  let output[number] = held
  let moved = 1000*(exposed - start)
  echo "read $&number: anode $&exposed V at RD1 ($&moved mV over RD1), $&dark V at RD2, output $&held V"
  let number = number + 1
end

* STEP GAINS
let number = 2
while number <= 10
  let gain = (output[number] - output[number-1])/(swing[number] - swing[number-1])
  echo "gain = $&gain"
  let number = number + 1
end
.endc
.end
