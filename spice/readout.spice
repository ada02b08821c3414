* satcol column readout: bias, column source, sample-and-hold, difference amplifier, trim, comparator

.subckt readout col outp outn cmp ibias vbn
+ pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b rst rst_b pol pol_b strobe
+ t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b ph1 ph1_b ph2 ph2_b vdd vss

* BIAS
xbias ibias vbp vbpc vbn vbnc vbcm vocm vcmi vdd vss bias
xsource col vbp vdd column_source
xlevel vpre pre_b vbp vdd vss dark_level

* SAMPLE AND AMPLIFY
xhold col xp xn vcmi vpre pre pre_b rd1 rd1_b rd2 rd2_b top top_b share share_b vdd vss sample_hold
xfeedback xp xn outp outn rst rst_b vdd vss feedback
xota xp xn outp outn fold_p fold_n cmfb vbp vbpc vbn vbnc vdd vss ota
xcmfb outp outn cmfb vocm vbcm ph1 ph1_b ph2 ph2_b vdd vss cmfb

* TRIM
xtrim fold_p fold_n t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b vbp vbpc vdd vss trim_dac

* DECISION
xcross outp outn cinp cinn pol pol_b vdd vss crossbar
xcompare cinp cinn strobe cmp vdd vss comparator
.ends readout
