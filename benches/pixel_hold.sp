* one read through the sample-and-hold, column driven by the pixel and the column source

* BIAS
vdd vdd 0 {vdd}
ibias vbp 0 1u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* V_CMI AND OUTPUT COMMON MODE
* Both strings stand in for the bias block. The V_CMI string is 0.3 vdd with about 40 kOhm Thevenin and 1 pF.
xcmi_top vdd vcmi 0 sky130_fd_pr__res_high_po_0p35 L=122 mult=1
xcmi_bottom vcmi 0 0 sky130_fd_pr__res_high_po_0p35 L=52 mult=1
xcmi_cap vcmi 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xocm_top vdd outp 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1
xocm_bottom outp 0 0 sky130_fd_pr__res_high_po_0p35 L=100 mult=1

* CONTROLS
* Logic phases from PWL sources, 1 ns edges through 3 kOhm. Zero is released on a 0.5 us ramp through 10 kOhm.
* A dark read with zero held comes first, so both bottom plates start from a previous line. As in a read
* cycle, both plates are precharged to the dark level for two ticks, one tick before RD1.
vzero zero_src 0 pwl 0 {vdd} 2.5u {vdd} 3u 0 31.3u 0 31.301u {vdd}
vzero_b zero_b_src 0 pwl 0 0 2.5u 0 3u {vdd} 31.3u {vdd} 31.301u 0
xzero zero_src zero 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1
xzero_b zero_b_src zero_b 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1
vrd1 rd1_src 0 pwl 0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0 30u 0 30.001u {vdd} 31.2u {vdd} 31.201u 0
vrd1_b rd1_b_src 0 pwl 0 {vdd} 0.1u {vdd} 0.101u 0 1.1u 0 1.101u {vdd} 30u {vdd} 30.001u 0 31.2u 0 31.201u {vdd}
xrd1 rd1_src rd1 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xrd1_b rd1_b_src rd1_b 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
vrd2 rd2_src 0 pwl 0 0 1.2u 0 1.201u {vdd} 2.2u {vdd} 2.201u 0 31.4u 0 31.401u {vdd} 32.2u {vdd} 32.201u 0
vrd2_b rd2_b_src 0 pwl 0 {vdd} 1.2u {vdd} 1.201u 0 2.2u 0 2.201u {vdd} 31.4u {vdd} 31.401u 0 32.2u 0 32.201u {vdd}
xrd2 rd2_src rd2 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xrd2_b rd2_b_src rd2_b 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
vpre pre_src 0 pwl 0 0 29.7u 0 29.701u {vdd} 29.9u {vdd} 29.901u 0
vpre_b pre_b_src 0 pwl 0 {vdd} 29.7u {vdd} 29.701u 0 29.9u 0 29.901u {vdd}
xpre pre_src pre 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xpre_b pre_b_src pre_b 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
vtop top_src 0 pwl 0 {vdd} 32.3u {vdd} 32.301u 0
vtop_b top_b_src 0 pwl 0 0 32.3u 0 32.301u {vdd}
xtop top_src top 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
xtop_b top_b_src top_b 0 sky130_fd_pr__res_high_po_0p35 L=3 mult=1
vlow low 0 0
vhigh high 0 {vdd}

* PIXEL, 0.3 nA
* The exposure lasts 27 us so the anode changes slowly at RD1 and stays inside 0.45 V at ss_cold.
xdiode anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
iphoto 0 anode 0.3n
xpixel anode col zero zero_b low 0 pixel
xsource col vbp vdd column_source
xline col 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* HOLD AND FEEDBACK
* Share stays open and the outputs stay shorted: without the OTA the read stops before amplify.
xlevel vpre pre_b vbp vdd 0 dark_level
xhold col xp xn vcmi vpre pre pre_b rd1 rd1_b rd2 rd2_b top top_b low high vdd 0 sample_hold
xfeedback xp xn outp outn high low vdd 0 feedback
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1

.control
save v(col) v(anode) v(xhold.b1) v(xhold.b2) v(xp) v(xn) v(vcmi)
tran 5n 32.7u

* COLUMN AT EACH SAMPLING EDGE
meas tran col_rd1 find v(col) at=31.199u
meas tran col_rd2 find v(col) at=32.199u
meas tran anode_rd1 find v(anode) at=31.199u

* HELD LEVELS AFTER RD2 OPENS AND AFTER THE TOP PLATES OPEN
meas tran b1_held find v(xhold.b1) at=32.29u
meas tran b2_held find v(xhold.b2) at=32.29u
meas tran b1_late find v(xhold.b1) at=32.69u
meas tran b2_late find v(xhold.b2) at=32.69u
meas tran top_p find v(xp) at=32.69u
meas tran top_n find v(xn) at=32.69u
let column_difference_mv = (col_rd1 - col_rd2) * 1000
let held_difference_mv = (b1_held - b2_held) * 1000
let hold_error_mv = held_difference_mv - column_difference_mv
let late_difference_mv = (b1_late - b2_late) * 1000
let top_difference_mv = (top_p - top_n) * 1000
echo "column_difference_mv = $&column_difference_mv"
echo "held_difference_mv = $&held_difference_mv"
echo "hold_error_mv = $&hold_error_mv"
echo "late_difference_mv = $&late_difference_mv"
echo "top_difference_mv = $&top_difference_mv"
.endc
.end
