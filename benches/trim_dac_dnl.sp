trim_dac dnl: current steered to fold_n over all 32 codes, folding nodes held at 0.3 V

* BIAS
iib vdd ibias 2u
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd 0 bias

* DAC
xdut fold_p fold_n t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b vbp vbpc vdd 0 trim_dac
vdd vdd 0 {vdd}
vfold_n fold_n 0 0.3
vfold_p fold_p 0 0.3

* CODE
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vtb0 t0_b 0 {vdd}
vtb1 t1_b 0 {vdd}
vtb2 t2_b 0 {vdd}
vtb3 t3_b 0 {vdd}
vtb4 t4_b 0 {vdd}

.control
op
set point = $curplot
setplot const
let supply = {$point}.vdd
destroy $point
let steered = vector(32)
let total = vector(32)
let code = 0
while code < 32
  let rest = code
  foreach bit 0 1 2 3 4
    let level = rest - 2*floor(rest/2)
    let high = level*supply
    let low = (1 - level)*supply
    alter vt$bit dc = $&high
    alter vtb$bit dc = $&low
    let rest = floor(rest/2)
  end
  op
  set point = $curplot
  setplot const
  let steered[code] = {$point}.vfold_n#branch
  let total[code] = {$point}.vfold_n#branch + {$point}.vfold_p#branch
  destroy $point
  let code = code + 1
end

* STEPS AND DNL
* The LSB is the endpoint fit, so a missing or extra unit shows as a step near 0 or 2.
let lsb = (steered[31] - steered[0])/31
let dnl_worst = 0
let step_least = 2
let code = 1
while code < 32
  let step = (steered[code] - steered[code - 1])/lsb
  if abs(step - 1) > dnl_worst
    let dnl_worst = abs(step - 1)
  end
  if step < step_least
    let step_least = step
  end
  let code = code + 1
end
let lsb_na = lsb*1e9
let full_scale_na = (steered[31] - steered[0])*1e9
let total_spread_pct = 100*(vecmax(total) - vecmin(total))/mean(total)
echo "lsb_na = $&lsb_na"
echo "full_scale_na = $&full_scale_na"
echo "total_spread_pct = $&total_spread_pct"
echo "smallest_step_lsb = $&step_least"
echo "dnl_lsb = $&dnl_worst"
.endc
.end
