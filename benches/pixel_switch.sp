* on-resistance of the sample-and-hold and feedback switches against signal level

* Every switch is closed and every node sits at one level, so each switch sits at zero drain-source voltage.
vdd vdd 0 {vdd}
vlevel level 0 0.9
vhigh on 0 {vdd}
xhold level xp xn level level on 0 on 0 on 0 on 0 on 0 vdd 0 sample_hold
xfeedback xp xn level outn on 0 vdd 0 feedback

.control
save all @m.xhold.xm1n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xhold.xm1p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xhold.xm2n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xhold.xm2p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xhold.xm3n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xhold.xm3p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xhold.xm5n.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xhold.xm5p.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xfeedback.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xfeedback.xm2.msky130_fd_pr__pfet_01v8_lvt[gds]
dc vlevel 0.3 1.5 0.01
let r_rd1 = 1e-3 / (@m.xhold.xm1n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xhold.xm1p.msky130_fd_pr__pfet_01v8_lvt[gds])
let r_rd2 = 1e-3 / (@m.xhold.xm2n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xhold.xm2p.msky130_fd_pr__pfet_01v8_lvt[gds])
let r_top = 1e-3 / (@m.xhold.xm3n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xhold.xm3p.msky130_fd_pr__pfet_01v8_lvt[gds])
let r_share = 1e-3 / (@m.xhold.xm5n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xhold.xm5p.msky130_fd_pr__pfet_01v8_lvt[gds])
let r_short = 1e-3 / (@m.xfeedback.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xfeedback.xm2.msky130_fd_pr__pfet_01v8_lvt[gds])

* WORST LEVEL IN EACH WINDOW
* Column and bottom plates span 0.45 to 1.35 V over the corners, the top plates sit at 0.3 vdd, the outputs at vdd/2 +- 0.25 V.
let vcmi = 0.3 * v(vdd)[0]
let low_out = 0.5 * v(vdd)[0] - 0.25
let high_out = 0.5 * v(vdd)[0] + 0.25
meas dc rd1_kohm max r_rd1 from=0.45 to=1.35
meas dc rd2_kohm max r_rd2 from=0.45 to=1.35
meas dc share_kohm max r_share from=0.45 to=1.35
meas dc top_kohm find r_top at=$&vcmi
meas dc short_kohm max r_short from=$&low_out to=$&high_out
.endc
.end
