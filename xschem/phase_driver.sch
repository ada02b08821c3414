v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -800 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -1200 -770 0 0 {name=p2 lab=zero_l}
C {devices/ipin.sym} -1200 -740 0 0 {name=p3 lab=rs_l}
C {devices/ipin.sym} -1200 -710 0 0 {name=p4 lab=rd1_l}
C {devices/ipin.sym} -1200 -680 0 0 {name=p5 lab=rd2_l}
C {devices/ipin.sym} -1200 -650 0 0 {name=p6 lab=top_l}
C {devices/ipin.sym} -1200 -620 0 0 {name=p7 lab=share_l}
C {devices/ipin.sym} -1200 -590 0 0 {name=p8 lab=rst_l}
C {devices/ipin.sym} -1200 -560 0 0 {name=p9 lab=pol_l}
C {devices/ipin.sym} -1200 -530 0 0 {name=p10 lab=strobe_l}
C {devices/ipin.sym} -1200 -500 0 0 {name=p11 lab=t4_l}
C {devices/ipin.sym} -1200 -470 0 0 {name=p12 lab=t3_l}
C {devices/ipin.sym} -1200 -440 0 0 {name=p13 lab=t2_l}
C {devices/ipin.sym} -1200 -410 0 0 {name=p14 lab=t1_l}
C {devices/ipin.sym} -1200 -380 0 0 {name=p15 lab=t0_l}
C {devices/ipin.sym} -1200 -350 0 0 {name=p16 lab=vbn}
C {devices/opin.sym} -1200 -320 0 0 {name=p17 lab=zero}
C {devices/opin.sym} -1200 -290 0 0 {name=p18 lab=zero_b}
C {devices/opin.sym} -1200 -260 0 0 {name=p19 lab=rs_b}
C {devices/opin.sym} -1200 -230 0 0 {name=p20 lab=rd1}
C {devices/opin.sym} -1200 -200 0 0 {name=p21 lab=rd1_b}
C {devices/opin.sym} -1200 -170 0 0 {name=p22 lab=rd2}
C {devices/opin.sym} -1200 -140 0 0 {name=p23 lab=rd2_b}
C {devices/opin.sym} -1200 -110 0 0 {name=p24 lab=top}
C {devices/opin.sym} -1200 -80 0 0 {name=p25 lab=top_b}
C {devices/opin.sym} -1200 -50 0 0 {name=p26 lab=share}
C {devices/opin.sym} -1200 -20 0 0 {name=p27 lab=share_b}
C {devices/opin.sym} -1200 10 0 0 {name=p28 lab=rst}
C {devices/opin.sym} -1200 40 0 0 {name=p29 lab=rst_b}
C {devices/opin.sym} -1200 70 0 0 {name=p30 lab=pol}
C {devices/opin.sym} -1200 100 0 0 {name=p31 lab=pol_b}
C {devices/opin.sym} -1200 130 0 0 {name=p32 lab=strobe}
C {devices/opin.sym} -1200 160 0 0 {name=p33 lab=t4}
C {devices/opin.sym} -1200 190 0 0 {name=p34 lab=t3}
C {devices/opin.sym} -1200 220 0 0 {name=p35 lab=t2}
C {devices/opin.sym} -1200 250 0 0 {name=p36 lab=t1}
C {devices/opin.sym} -1200 280 0 0 {name=p37 lab=t0}
C {devices/opin.sym} -1200 310 0 0 {name=p38 lab=t4_b}
C {devices/opin.sym} -1200 340 0 0 {name=p39 lab=t3_b}
C {devices/opin.sym} -1200 370 0 0 {name=p40 lab=t2_b}
C {devices/opin.sym} -1200 400 0 0 {name=p41 lab=t1_b}
C {devices/opin.sym} -1200 430 0 0 {name=p42 lab=t0_b}
C {devices/opin.sym} -1200 460 0 0 {name=p43 lab=ph1}
C {devices/opin.sym} -1200 490 0 0 {name=p44 lab=ph1_b}
C {devices/opin.sym} -1200 520 0 0 {name=p45 lab=ph2}
C {devices/opin.sym} -1200 550 0 0 {name=p46 lab=ph2_b}
C {devices/iopin.sym} -1200 580 0 0 {name=p47 lab=vdd}
C {devices/iopin.sym} -1200 610 0 0 {name=p48 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 -800 0 0 {name=xb_rd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -800 0 0 {name=l49 lab=rd1_l}
C {devices/lab_pin.sym} 40 -800 0 1 {name=l50 lab=rd1_b}
T {complement first, one gate ahead of the true drive} -40 -770 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -800 0 0 {name=xt_rd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -800 0 0 {name=l51 lab=rd1_b}
C {devices/lab_pin.sym} 240 -800 0 1 {name=l52 lab=rd1}
C {sky130_stdcells/inv_1.sym} 0 -720 0 0 {name=xb_rd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -720 0 0 {name=l53 lab=rd2_l}
C {devices/lab_pin.sym} 40 -720 0 1 {name=l54 lab=rd2_b}
C {sky130_stdcells/inv_1.sym} 200 -720 0 0 {name=xt_rd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -720 0 0 {name=l55 lab=rd2_b}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l56 lab=rd2}
C {sky130_stdcells/inv_1.sym} 0 -640 0 0 {name=xb_top VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -640 0 0 {name=l57 lab=top_l}
C {devices/lab_pin.sym} 40 -640 0 1 {name=l58 lab=top_b}
C {sky130_stdcells/inv_1.sym} 200 -640 0 0 {name=xt_top VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -640 0 0 {name=l59 lab=top_b}
C {devices/lab_pin.sym} 240 -640 0 1 {name=l60 lab=top}
C {sky130_stdcells/inv_1.sym} 0 -560 0 0 {name=xb_share VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -560 0 0 {name=l61 lab=share_l}
C {devices/lab_pin.sym} 40 -560 0 1 {name=l62 lab=share_b}
C {sky130_stdcells/inv_1.sym} 200 -560 0 0 {name=xt_share VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -560 0 0 {name=l63 lab=share_b}
C {devices/lab_pin.sym} 240 -560 0 1 {name=l64 lab=share}
C {sky130_stdcells/inv_1.sym} 0 -480 0 0 {name=xb_rst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -480 0 0 {name=l65 lab=rst_l}
C {devices/lab_pin.sym} 40 -480 0 1 {name=l66 lab=rst_b}
C {sky130_stdcells/inv_1.sym} 200 -480 0 0 {name=xt_rst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -480 0 0 {name=l67 lab=rst_b}
C {devices/lab_pin.sym} 240 -480 0 1 {name=l68 lab=rst}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=xb_pol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -400 0 0 {name=l69 lab=pol_l}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l70 lab=pol_b}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=xt_pol VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -400 0 0 {name=l71 lab=pol_b}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l72 lab=pol}
C {sky130_stdcells/inv_1.sym} 0 -320 0 0 {name=xb_t4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -320 0 0 {name=l73 lab=t4_l}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l74 lab=t4_b}
C {sky130_stdcells/inv_1.sym} 200 -320 0 0 {name=xt_t4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -320 0 0 {name=l75 lab=t4_b}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l76 lab=t4}
C {sky130_stdcells/inv_1.sym} 0 -240 0 0 {name=xb_t3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -240 0 0 {name=l77 lab=t3_l}
C {devices/lab_pin.sym} 40 -240 0 1 {name=l78 lab=t3_b}
C {sky130_stdcells/inv_1.sym} 200 -240 0 0 {name=xt_t3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -240 0 0 {name=l79 lab=t3_b}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l80 lab=t3}
C {sky130_stdcells/inv_1.sym} 0 -160 0 0 {name=xb_t2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -160 0 0 {name=l81 lab=t2_l}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l82 lab=t2_b}
C {sky130_stdcells/inv_1.sym} 200 -160 0 0 {name=xt_t2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -160 0 0 {name=l83 lab=t2_b}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l84 lab=t2}
C {sky130_stdcells/inv_1.sym} 0 -80 0 0 {name=xb_t1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -80 0 0 {name=l85 lab=t1_l}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l86 lab=t1_b}
C {sky130_stdcells/inv_1.sym} 200 -80 0 0 {name=xt_t1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -80 0 0 {name=l87 lab=t1_b}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l88 lab=t1}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xb_t0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l89 lab=t0_l}
C {devices/lab_pin.sym} 40 0 0 1 {name=l90 lab=t0_b}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=xt_t0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 0 0 0 {name=l91 lab=t0_b}
C {devices/lab_pin.sym} 240 0 0 1 {name=l92 lab=t0}
C {sky130_stdcells/inv_1.sym} 0 80 0 0 {name=xb_rs VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 80 0 0 {name=l93 lab=rs_l}
C {devices/lab_pin.sym} 40 80 0 1 {name=l94 lab=rs_b}
T {row select pfet gate, active low} -40 110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 160 0 0 {name=xs1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 160 0 0 {name=l95 lab=strobe_l}
C {devices/lab_pin.sym} 40 160 0 1 {name=l96 lab=strobe_n}
C {sky130_stdcells/inv_2.sym} 200 160 0 0 {name=xs2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 160 0 0 {name=l97 lab=strobe_n}
C {devices/lab_pin.sym} 240 160 0 1 {name=l98 lab=strobe}
T {inv_2 for the comparator tail and precharge gates} 160 190 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_1.sym} 0 240 0 0 {name=xc0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 230 0 0 {name=l99 lab=clk}
C {devices/lab_pin.sym} -90 250 0 0 {name=l99b lab=rst_l}
C {devices/lab_pin.sym} 90 230 0 1 {name=l100c lab=clk_g}
T {CMFB refreshes only while rst shorts the outputs, parked in ph1 otherwise} -40 270 0 0 0.2 0.2 {}
T {latch clock gate, because rst_l arrives about 1.5 ns after a clock edge and a plain gate would cut ph2 short} -40 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 250 230 0 0 {name=xc1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 230 0 0 {name=l100b lab=clk_g}
C {devices/lab_pin.sym} 290 230 0 1 {name=l100 lab=clk_b}
C {sky130_stdcells/nor2_1.sym} 0 320 0 0 {name=xn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 300 0 0 {name=l101 lab=clk_g}
C {devices/lab_pin.sym} -60 340 0 0 {name=l102 lab=ph2_d}
C {devices/lab_pin.sym} 60 320 0 1 {name=l103 lab=n1}
T {feedback from the final phases keeps them non-overlapping} -40 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 320 0 0 {name=xd1_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 320 0 0 {name=l104 lab=ph1}
C {devices/lab_pin.sym} 640 320 0 1 {name=l105 lab=ph1_d1}
T {four inverters of delay, a gap of about 0.2 ns} 560 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 400 0 0 {name=xd2_0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 400 0 0 {name=l106 lab=ph2}
C {devices/lab_pin.sym} 640 400 0 1 {name=l107 lab=ph2_d1}
C {sky130_stdcells/inv_1.sym} 750 320 0 0 {name=xd1_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 320 0 0 {name=l108 lab=ph1_d1}
C {devices/lab_pin.sym} 790 320 0 1 {name=l109 lab=ph1_d2}
C {sky130_stdcells/inv_1.sym} 750 400 0 0 {name=xd2_1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 400 0 0 {name=l110 lab=ph2_d1}
C {devices/lab_pin.sym} 790 400 0 1 {name=l111 lab=ph2_d2}
C {sky130_stdcells/inv_1.sym} 900 320 0 0 {name=xd1_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 320 0 0 {name=l112 lab=ph1_d2}
C {devices/lab_pin.sym} 940 320 0 1 {name=l113 lab=ph1_d3}
C {sky130_stdcells/inv_1.sym} 900 400 0 0 {name=xd2_2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 400 0 0 {name=l114 lab=ph2_d2}
C {devices/lab_pin.sym} 940 400 0 1 {name=l115 lab=ph2_d3}
C {sky130_stdcells/inv_1.sym} 1050 320 0 0 {name=xd1_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1010 320 0 0 {name=l116 lab=ph1_d3}
C {devices/lab_pin.sym} 1090 320 0 1 {name=l117 lab=ph1_d}
C {sky130_stdcells/inv_1.sym} 1050 400 0 0 {name=xd2_3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1010 400 0 0 {name=l118 lab=ph2_d3}
C {devices/lab_pin.sym} 1090 400 0 1 {name=l119 lab=ph2_d}
C {sky130_stdcells/inv_1.sym} 200 320 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 320 0 0 {name=l120 lab=n1}
C {devices/lab_pin.sym} 240 320 0 1 {name=l121 lab=ph1_b}
C {sky130_stdcells/inv_1.sym} 400 320 0 0 {name=xq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 320 0 0 {name=l122 lab=ph1_b}
C {devices/lab_pin.sym} 440 320 0 1 {name=l123 lab=ph1}
C {sky130_stdcells/nor2_1.sym} 0 400 0 0 {name=xn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 380 0 0 {name=l124 lab=clk_b}
C {devices/lab_pin.sym} -60 420 0 0 {name=l125 lab=ph1_d}
C {devices/lab_pin.sym} 60 400 0 1 {name=l126 lab=n2}
C {sky130_stdcells/inv_1.sym} 200 400 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 400 0 0 {name=l127 lab=n2}
C {devices/lab_pin.sym} 240 400 0 1 {name=l128 lab=ph2_b}
C {sky130_stdcells/inv_1.sym} 400 400 0 0 {name=xq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 400 0 0 {name=l129 lab=ph2_b}
C {devices/lab_pin.sym} 440 400 0 1 {name=l130 lab=ph2}
C {sky130_stdcells/inv_1.sym} 0 480 0 0 {name=xz1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 480 0 0 {name=l131 lab=zero_l}
C {devices/lab_pin.sym} 40 480 0 1 {name=l132 lab=zl_b}
C {sky130_stdcells/inv_1.sym} 200 480 0 0 {name=xz2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 480 0 0 {name=l133 lab=zl_b}
C {devices/lab_pin.sym} 240 480 0 1 {name=l134 lab=zl}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MZP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l135 lab=zero}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l137 lab=zl_b}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l138 lab=vdd}
T {fast rise of zero, W 1 L 0.15 charges 0.2 pF in a few ns} 870 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MZN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l139 lab=zero}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l140 lab=zs}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l141 lab=zl_b}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l142 lab=vss}
T {switch of the starved pull-down, W 1 L 0.15 so the L 8 source sets the current} 870 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MZS
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l143 lab=zs}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l146 lab=vss}
T {W 1 L 8 at vbn sinks about 0.25 uA, ramp about 1.4 us} 870 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CZ model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l147 lab=zero}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l148 lab=vss}
T {0.2 pF sets the ramp, pixel gate load is only about 2 fF} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MBN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l149 lab=zero_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l151 lab=zl}
C {devices/lab_pin.sym} 820 0 0 1 {name=l152 lab=vss}
T {fast fall of zero_b, W 1 L 0.15 discharges 0.2 pF in a few ns} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MBP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l153 lab=zero_b}
C {devices/lab_pin.sym} 820 170 0 1 {name=l154 lab=bs}
C {devices/lab_pin.sym} 780 200 0 0 {name=l155 lab=zl}
C {devices/lab_pin.sym} 820 200 0 1 {name=l156 lab=vdd}
T {switch of the starved pull-up, W 1 L 0.15 so the L 8 mirror sets the current} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MBS
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l157 lab=bs}
C {devices/lab_pin.sym} 820 370 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l159 lab=vbp_zero}
C {devices/lab_pin.sym} 820 400 0 1 {name=l160 lab=vdd}
T {W 1 L 8, mirror of MPD, same ramp as zero} 870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CZB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l161 lab=zero_b}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l162 lab=vss}
T {0.2 pF, matched to CZ} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPD
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 1 {name=l163 lab=vbp_zero}
C {devices/lab_pin.sym} 820 570 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l165 lab=vbp_zero}
C {devices/lab_pin.sym} 820 600 0 1 {name=l166 lab=vdd}
T {diode of the pull-up mirror, W 1 L 8 like MBS so the ramps match} 870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MPN
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l167 lab=vbp_zero}
C {devices/lab_pin.sym} 820 830 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l169 lab=vbn}
C {devices/lab_pin.sym} 820 800 0 1 {name=l170 lab=vss}
T {W 1 L 8 at vbn feeds the pfet diode, about 0.25 uA} 870 790 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 -600 0 0 {name=Cw1 gnd=vss value=2f}
C {devices/lab_pin.sym} 1600 -610 0 0 {name=l171 lab=zero}
T {wire estimate} 1620 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1750 -600 0 0 {name=Cw2 gnd=vss value=2f}
C {devices/lab_pin.sym} 1750 -610 0 0 {name=l172 lab=zero_b}
T {wire estimate} 1770 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1900 -600 0 0 {name=Cw3 gnd=vss value=2f}
C {devices/lab_pin.sym} 1900 -610 0 0 {name=l173 lab=rs_b}
T {wire estimate} 1920 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2050 -600 0 0 {name=Cw4 gnd=vss value=2f}
C {devices/lab_pin.sym} 2050 -610 0 0 {name=l174 lab=rd1}
T {wire estimate} 2070 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2200 -600 0 0 {name=Cw5 gnd=vss value=2f}
C {devices/lab_pin.sym} 2200 -610 0 0 {name=l175 lab=rd1_b}
T {wire estimate} 2220 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2350 -600 0 0 {name=Cw6 gnd=vss value=2f}
C {devices/lab_pin.sym} 2350 -610 0 0 {name=l176 lab=rd2}
T {wire estimate} 2370 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -600 0 0 {name=Cw7 gnd=vss value=2f}
C {devices/lab_pin.sym} 2500 -610 0 0 {name=l177 lab=rd2_b}
T {wire estimate} 2520 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2650 -600 0 0 {name=Cw8 gnd=vss value=2f}
C {devices/lab_pin.sym} 2650 -610 0 0 {name=l178 lab=top}
T {wire estimate} 2670 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -600 0 0 {name=Cw9 gnd=vss value=2f}
C {devices/lab_pin.sym} 2800 -610 0 0 {name=l179 lab=top_b}
T {wire estimate} 2820 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2950 -600 0 0 {name=Cw10 gnd=vss value=2f}
C {devices/lab_pin.sym} 2950 -610 0 0 {name=l180 lab=share}
T {wire estimate} 2970 -605 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 -500 0 0 {name=Cw11 gnd=vss value=2f}
C {devices/lab_pin.sym} 1600 -510 0 0 {name=l181 lab=share_b}
T {wire estimate} 1620 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1750 -500 0 0 {name=Cw12 gnd=vss value=2f}
C {devices/lab_pin.sym} 1750 -510 0 0 {name=l182 lab=rst}
T {wire estimate} 1770 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1900 -500 0 0 {name=Cw13 gnd=vss value=2f}
C {devices/lab_pin.sym} 1900 -510 0 0 {name=l183 lab=rst_b}
T {wire estimate} 1920 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2050 -500 0 0 {name=Cw14 gnd=vss value=2f}
C {devices/lab_pin.sym} 2050 -510 0 0 {name=l184 lab=pol}
T {wire estimate} 2070 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2200 -500 0 0 {name=Cw15 gnd=vss value=2f}
C {devices/lab_pin.sym} 2200 -510 0 0 {name=l185 lab=pol_b}
T {wire estimate} 2220 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2350 -500 0 0 {name=Cw16 gnd=vss value=2f}
C {devices/lab_pin.sym} 2350 -510 0 0 {name=l186 lab=strobe}
T {wire estimate} 2370 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -500 0 0 {name=Cw17 gnd=vss value=2f}
C {devices/lab_pin.sym} 2500 -510 0 0 {name=l187 lab=t4}
T {wire estimate} 2520 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2650 -500 0 0 {name=Cw18 gnd=vss value=2f}
C {devices/lab_pin.sym} 2650 -510 0 0 {name=l188 lab=t3}
T {wire estimate} 2670 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -500 0 0 {name=Cw19 gnd=vss value=2f}
C {devices/lab_pin.sym} 2800 -510 0 0 {name=l189 lab=t2}
T {wire estimate} 2820 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2950 -500 0 0 {name=Cw20 gnd=vss value=2f}
C {devices/lab_pin.sym} 2950 -510 0 0 {name=l190 lab=t1}
T {wire estimate} 2970 -505 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1600 -400 0 0 {name=Cw21 gnd=vss value=2f}
C {devices/lab_pin.sym} 1600 -410 0 0 {name=l191 lab=t0}
T {wire estimate} 1620 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1750 -400 0 0 {name=Cw22 gnd=vss value=2f}
C {devices/lab_pin.sym} 1750 -410 0 0 {name=l192 lab=t4_b}
T {wire estimate} 1770 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1900 -400 0 0 {name=Cw23 gnd=vss value=2f}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l193 lab=t3_b}
T {wire estimate} 1920 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2050 -400 0 0 {name=Cw24 gnd=vss value=2f}
C {devices/lab_pin.sym} 2050 -410 0 0 {name=l194 lab=t2_b}
T {wire estimate} 2070 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2200 -400 0 0 {name=Cw25 gnd=vss value=2f}
C {devices/lab_pin.sym} 2200 -410 0 0 {name=l195 lab=t1_b}
T {wire estimate} 2220 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2350 -400 0 0 {name=Cw26 gnd=vss value=2f}
C {devices/lab_pin.sym} 2350 -410 0 0 {name=l196 lab=t0_b}
T {wire estimate} 2370 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2500 -400 0 0 {name=Cw27 gnd=vss value=2f}
C {devices/lab_pin.sym} 2500 -410 0 0 {name=l197 lab=ph1}
T {wire estimate} 2520 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2650 -400 0 0 {name=Cw28 gnd=vss value=2f}
C {devices/lab_pin.sym} 2650 -410 0 0 {name=l198 lab=ph1_b}
T {wire estimate} 2670 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2800 -400 0 0 {name=Cw29 gnd=vss value=2f}
C {devices/lab_pin.sym} 2800 -410 0 0 {name=l199 lab=ph2}
T {wire estimate} 2820 -405 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 2950 -400 0 0 {name=Cw30 gnd=vss value=2f}
C {devices/lab_pin.sym} 2950 -410 0 0 {name=l200 lab=ph2_b}
T {wire estimate} 2970 -405 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1200 -1100 0 0 {name=p90 lab=pre_l}
C {devices/opin.sym} -1200 -1070 0 0 {name=p91 lab=pre}
C {devices/opin.sym} -1200 -1040 0 0 {name=p92 lab=pre_b}
C {sky130_stdcells/inv_1.sym} 0 -1100 0 0 {name=xb_pre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -1100 0 0 {name=l900 lab=pre_l}
C {devices/lab_pin.sym} 40 -1100 0 1 {name=l901 lab=pre_b}
C {sky130_stdcells/inv_1.sym} 200 -1100 0 0 {name=xt_pre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -1100 0 0 {name=l902 lab=pre_b}
C {devices/lab_pin.sym} 240 -1100 0 1 {name=l903 lab=pre}
C {devices/parax_cap.sym} 3100 -600 0 0 {name=Cw31 gnd=vss value=2f}
C {devices/lab_pin.sym} 3100 -610 0 0 {name=l904 lab=pre}
T {wire estimate} 3130 -600 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 3100 -400 0 0 {name=Cw32 gnd=vss value=2f}
C {devices/lab_pin.sym} 3100 -410 0 0 {name=l905 lab=pre_b}
T {wire estimate} 3130 -400 0 0 0.2 0.2 {}
