.param dceq_rho = 1004.6          $ res_high_po_0p35, ohm per um at tt
.param dceq_rf = 5e6
.param dceq_cin = 0.42e-12        $ cgg of one input device at tt
.param dceq_rin = 'dceq_rf*1e-12/dceq_cin'
.param dceq_rcs = 20e6            $ common-mode sense

.subckt dc_equivalent xp xn outp outn share cmfb vcmi vbn vdd vss share_rth=1e6 shift=1
xfeedback xp xn outp outn share vcmi vdd vss dc_feedback share_rth=share_rth
.param rho = dceq_rho

* CMFB
* C_C stays. The refresh capacitors are parked on vocm and vbcm whenever the outputs are
* not shorted, so in the amplify phase they load neither output. The charge they hold
* (vocm - vbcm) has no resistive equivalent, so the common mode is sensed through large
* resistors and a current sink of width "shift" drops exactly vocm - vbcm across them.
* A bench trims shift from its own operating point, so the output common mode lands where
* the clocked CMFB puts it (checked in amp_cmfb).
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xrcp outp cmfb vss sky130_fd_pr__res_high_po_0p35 L='dceq_rcs/rho' mult=1 m=1
xrcn outn cmfb vss sky130_fd_pr__res_high_po_0p35 L='dceq_rcs/rho' mult=1 m=1
xms1 cmfb vbn ms1 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms2 ms1 vbn ms2 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms3 ms2 vbn ms3 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms4 ms3 vbn ms4 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms5 ms4 vbn ms5 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms6 ms5 vbn ms6 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms7 ms6 vbn ms7 vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
xms8 ms7 vbn vss vss sky130_fd_pr__nfet_01v8 W=shift L=20 ad='shift*0.29' as='shift*0.29' pd='2*shift+0.58' ps='2*shift+0.58'
.ends dc_equivalent

* FEEDBACK HALF
* Resistors stand for C_F, C_S and the pair capacitance with one time constant, so the
* feedback factor is the same at DC and at any frequency.
.subckt dc_feedback xp xn outp outn share vcmi vdd vss share_rth=1e6
.param rho = dceq_rho
.param ratio = '0.1 - 0.4*share_rth/dceq_rf'

* FEEDBACK AND SAMPLING RESISTORS
xrfp xp outp vss sky130_fd_pr__res_high_po_0p35 L='dceq_rf/rho' mult=1 m=1
xrfn xn outn vss sky130_fd_pr__res_high_po_0p35 L='dceq_rf/rho' mult=1 m=1
xrsp xp share vss sky130_fd_pr__res_high_po_0p35 L='dceq_rf/rho' mult=1 m=1
xrsn xn share vss sky130_fd_pr__res_high_po_0p35 L='dceq_rf/rho' mult=1 m=1
xrip xp vcmi vss sky130_fd_pr__res_high_po_0p35 L='dceq_rin/rho' mult=1 m=1
xrin xn vcmi vss sky130_fd_pr__res_high_po_0p35 L='dceq_rin/rho' mult=1 m=1

* SHARE NODE
* The divider returns the share node to 2 vcmi - vocm (0.1 VDD) after the current that
* R_S carries from the outputs, so its ratio depends on its Thevenin resistance. With
* share_rth at 1 MOhm the node floats on its 53 fF above a few hundred kHz, as the real
* bottom-plate node does in the amplify phase.
xrst vdd share vss sky130_fd_pr__res_high_po_0p35 L='share_rth/ratio/rho' mult=1 m=1
xrsb share vss vss sky130_fd_pr__res_high_po_0p35 L='share_rth/(1-ratio)/rho' mult=1 m=1
xcsh share vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends dc_feedback
