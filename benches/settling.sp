satcol settling: read cycles after a change of light, each line lit by a photocurrent beside the kit diode
.include $ROOT/spice/readout.spice
.include $ROOT/spice/satcol.spice
.include $ROOT/benches/read_cycle.spice

* LIGHT
* Reads 1 to 10 are dark, dark, bright, bright, dark, mid, mid, bright, 10 pA and 10 pA. Bright and mid
* hold the anode at 0.45 V and 0.225 V after a flash, and light falls and rises as in the gain deck.
* 10 pA has no flash and leaves the anode nearly floating.
.param hold1=0 hold2=0 hold3=0 hold4=0 hold5=0 hold6=0 hold7=0 hold8=0 hold9=10p hold10=10p
.param flash1=0 flash2=0 flash3=0 flash4=0 flash5=0 flash6=0 flash7=0 flash8=0 flash9=0 flash10=0
iph 0 anode pwl(0 {hold1}
+ {origin+0*line+46*tick} {hold1} {origin+0*line+46*tick+1n} {hold1+flash1} {origin+0*line+50*tick} {hold1+flash1} {origin+0*line+50*tick+1n} {hold1}
+ {origin+1*line+30*tick} {hold1} {origin+1*line+30*tick+1n} {min(hold1,hold2)} {origin+1*line+46*tick} {min(hold1,hold2)} {origin+1*line+46*tick+1n} {hold2+flash2} {origin+1*line+50*tick} {hold2+flash2} {origin+1*line+50*tick+1n} {hold2}
+ {origin+2*line+30*tick} {hold2} {origin+2*line+30*tick+1n} {min(hold2,hold3)} {origin+2*line+46*tick} {min(hold2,hold3)} {origin+2*line+46*tick+1n} {hold3+flash3} {origin+2*line+50*tick} {hold3+flash3} {origin+2*line+50*tick+1n} {hold3}
+ {origin+3*line+30*tick} {hold3} {origin+3*line+30*tick+1n} {min(hold3,hold4)} {origin+3*line+46*tick} {min(hold3,hold4)} {origin+3*line+46*tick+1n} {hold4+flash4} {origin+3*line+50*tick} {hold4+flash4} {origin+3*line+50*tick+1n} {hold4}
+ {origin+4*line+30*tick} {hold4} {origin+4*line+30*tick+1n} {min(hold4,hold5)} {origin+4*line+46*tick} {min(hold4,hold5)} {origin+4*line+46*tick+1n} {hold5+flash5} {origin+4*line+50*tick} {hold5+flash5} {origin+4*line+50*tick+1n} {hold5}
+ {origin+5*line+30*tick} {hold5} {origin+5*line+30*tick+1n} {min(hold5,hold6)} {origin+5*line+46*tick} {min(hold5,hold6)} {origin+5*line+46*tick+1n} {hold6+flash6} {origin+5*line+50*tick} {hold6+flash6} {origin+5*line+50*tick+1n} {hold6}
+ {origin+6*line+30*tick} {hold6} {origin+6*line+30*tick+1n} {min(hold6,hold7)} {origin+6*line+46*tick} {min(hold6,hold7)} {origin+6*line+46*tick+1n} {hold7+flash7} {origin+6*line+50*tick} {hold7+flash7} {origin+6*line+50*tick+1n} {hold7}
+ {origin+7*line+30*tick} {hold7} {origin+7*line+30*tick+1n} {min(hold7,hold8)} {origin+7*line+46*tick} {min(hold7,hold8)} {origin+7*line+46*tick+1n} {hold8+flash8} {origin+7*line+50*tick} {hold8+flash8} {origin+7*line+50*tick+1n} {hold8}
+ {origin+8*line+30*tick} {hold8} {origin+8*line+30*tick+1n} {min(hold8,hold9)} {origin+8*line+46*tick} {min(hold8,hold9)} {origin+8*line+46*tick+1n} {hold9+flash9} {origin+8*line+50*tick} {hold9+flash9} {origin+8*line+50*tick+1n} {hold9}
+ {origin+9*line+30*tick} {hold9} {origin+9*line+30*tick+1n} {min(hold9,hold10)} {origin+9*line+46*tick} {min(hold9,hold10)} {origin+9*line+46*tick+1n} {hold10+flash10} {origin+9*line+50*tick} {hold10+flash10} {origin+9*line+50*tick+1n} {hold10})

.control
let bright = hold[18]
let bright_flash = flash[18]
let mid = hold[9]
let mid_flash = flash[9]
foreach read 3 4 8
  alterparam hold$read = $&bright
  alterparam flash$read = $&bright_flash
end
foreach read 6 7
  alterparam hold$read = $&mid
  alterparam flash$read = $&mid_flash
end
echo "bright light: $&bright A, flash $&bright_flash A; mid light: $&mid A, flash $&mid_flash A"
reset

* READS
* A 10 ns maximum step saves about a fifth of the time against 2 ns, and moved the settling deck's
* figures at tt by 0.02 mV and 4 ns or less.
let stop = origin + 11*line + 20n
tran 2n $&stop 0 10n
let difference = v(outp) - v(outn)
let half = 0.5*v(vdd)[0]
let held = vector(11)
let number = 1
while number <= 10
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
compose changed values 3 5 6 8 9
compose reference values 4 2 7 4 10
echo "* change start_s end_s reference_v" > changes.txt
let index = 0
foreach change bright_after_dark dark_after_bright mid_after_dark bright_after_mid dim_after_bright
  let read = changed[index]
  let steady = held[reference[index]]
  let start = origin + read*line
  let end = origin + (read + 1)*line - 5n
  echo "$change $&start $&end $&steady" >> changes.txt
  let index = index + 1
end
.endc
.end
