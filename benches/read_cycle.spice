* read cycles of the column without calibration: supply, bias, clock, the logic's phase outputs, sensor and loads

* TIMING
* Line positions follow the read-cycle table of the phase timing note. Line 0 starts after lead ticks
* of the reset state, in which the switched-capacitor CMFB brings the output common mode from the
* operating point to its level. Read n is the one taken in line n, exposed from line n-1 on, so read 0
* is never used.
.param tick=100n first_edge=50n lead=20 exposure=30 line_ticks={exposure+19}
.param line={line_ticks*tick}
.param output_delay=0.4n edge=0.2n
.param origin={first_edge+lead*tick+output_delay}

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 100p
ibias vdd ibias_source 2u
rbias ibias_source ibias 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} {first_edge} 1n 1n {tick/2-1n} {tick})
rclock clock_source clk 100
rreset vdd rst_n 100

* SENSOR
* rs_int=0 because the kit diode's internal series resistance leaves its junction without charge in a transient.
* The photocurrent iph comes from the deck.
xsensor anode 0 sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0

* REPLICA DIODES
* The diode's own current and capacitance at this corner come from replicas of it, each on its own
* source, 5 mV apart from 0 to 0.47 V: one operating point gives the current at every step and one
* AC run the capacitance at every fifth. In the compatibility mode that the sign-off runs set
* (ngbehavior=hsa), ngspice solves each step of a DC sweep from the start, so a sweep of one replica
* solved the whole column 101 times and took 40 s or more of a 5-minute deck. The replicas stay on
* their sources in the transient and add about a tenth to its device load time.
.subckt replica_group ground base=0
vstep0 step0 ground {base} ac 1
vstep1 step1 ground {base+0.005}
vstep2 step2 ground {base+0.010}
vstep3 step3 ground {base+0.015}
vstep4 step4 ground {base+0.020}
xdiode0 step0 ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdiode1 step1 ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdiode2 step2 ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdiode3 step3 ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
xdiode4 step4 ground sky130_fd_pr__diode_pd2nw_05v5 area=24.5 perim=19.8 rs_int=0
.ends replica_group
xgroup0 0 replica_group base=0
xgroup1 0 replica_group base=0.025
xgroup2 0 replica_group base=0.050
xgroup3 0 replica_group base=0.075
xgroup4 0 replica_group base=0.100
xgroup5 0 replica_group base=0.125
xgroup6 0 replica_group base=0.150
xgroup7 0 replica_group base=0.175
xgroup8 0 replica_group base=0.200
xgroup9 0 replica_group base=0.225
xgroup10 0 replica_group base=0.250
xgroup11 0 replica_group base=0.275
xgroup12 0 replica_group base=0.300
xgroup13 0 replica_group base=0.325
xgroup14 0 replica_group base=0.350
xgroup15 0 replica_group base=0.375
xgroup16 0 replica_group base=0.400
xgroup17 0 replica_group base=0.425
xgroup18 0 replica_group base=0.450

* LOADS AND COLUMN
ccolumn col 0 1p
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xdut anode col clk ibias rst_n outp outn trim4 trim3 trim2 trim1 trim0 done vdd 0 satcol

* LOGIC OUTPUTS
* Each phase is a pulse at the line period, starting on its position's tick one register delay after
* the clock edge, and reaches the phase driver through a kit buffer, so its edge and drive are a kit
* cell's. The reset state (zero, top, rst high, pre low, code 16) holds until each first edge, but the
* row is selected from the start, so line 0 samples the shorted pixel. The kept code is 15, so all five
* DAC bits move at positions 1 and 32, the largest code step that a read can make.
.subckt satcol_control rst_n clk cmp zero rs pre rd1 rd2 top share rst pol strobe d4 d3 d2 d1 d0
+ t4 t3 t2 t1 t0 done vdd vss
vzero zero_drive vss pulse({vdd} 0 {origin+36*tick} {edge} {edge} {(line_ticks-18)*tick-edge} {line})
vrs rs_drive vss pulse({vdd} 0 {origin+34*tick} {edge} {edge} {tick-edge} {line})
vpre pre_drive vss pulse(0 {vdd} {origin+2*tick} {edge} {edge} {2*tick-edge} {line})
vrd1 rd1_drive vss pulse(0 {vdd} {origin+5*tick} {edge} {edge} {12*tick-edge} {line})
vrd2 rd2_drive vss pulse(0 {vdd} {origin+19*tick} {edge} {edge} {11*tick-edge} {line})
vtop top_drive vss pulse({vdd} 0 {origin+31*tick} {edge} {edge} {(line_ticks-28)*tick-edge} {line})
vshare share_drive vss pulse(0 {vdd} {origin+33*tick} {edge} {edge} {(line_ticks-33)*tick-edge} {line})
vrst rst_drive vss pulse({vdd} 0 {origin+32*tick} {edge} {edge} {(line_ticks-31)*tick-edge} {line})
vhigh high vss {vdd}
vlow low vss 0
vcode kept_drive vss pulse(0 {vdd} {origin+32*tick} {edge} {edge} {(line_ticks-31)*tick-edge} {line})
xzero zero_drive vss vss vdd vdd zero sky130_fd_sc_hd__buf_2
xrs rs_drive vss vss vdd vdd rs sky130_fd_sc_hd__buf_2
xpre pre_drive vss vss vdd vdd pre sky130_fd_sc_hd__buf_2
xrd1 rd1_drive vss vss vdd vdd rd1 sky130_fd_sc_hd__buf_2
xrd2 rd2_drive vss vss vdd vdd rd2 sky130_fd_sc_hd__buf_2
xtop top_drive vss vss vdd vdd top sky130_fd_sc_hd__buf_2
xshare share_drive vss vss vdd vdd share sky130_fd_sc_hd__buf_2
xrst rst_drive vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xpol low vss vss vdd vdd pol sky130_fd_sc_hd__buf_2
xstrobe low vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xd4 rst_drive vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xd3 kept_drive vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xd2 kept_drive vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xd1 kept_drive vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xd0 kept_drive vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
* The trim and done outputs feed only the column's own output buffers and never move here.
vt4 t4 vss 0
vt3 t3 vss {vdd}
vt2 t2 vss {vdd}
vt1 t1 vss {vdd}
vt0 t0 vss {vdd}
vdone done vss {vdd}
.ends satcol_control

* At the default reltol of 1e-3 the held output jumped by up to 5.5 mV during the hold at ff_hot and a
* bright line after a dark one settled at 4.69 us against 3.63 us at 1e-4. 2e-4 matches 1e-4 within
* 0.007 mV on every change of the settling deck there, and 5e-4 missed by 0.025 mV.
.options method=gear klu reltol=2e-4
.csparam tick={tick} line={line} origin={origin}

.control
set num_threads=1

* DIODE LAW
* The diode's current on the 5 mV grid to 0.45 V and its capacitance on the 25 mV grid, from the replicas. The
* capacitance comes from the current into a 1 V AC source at 1 MHz, with 2 fF added for the follower
* gate and the switches. The exposed pixel adds 3.8 fF in an AC run with its column held at tt, but
* the column follows the anode through a flash, and with 4 fF the levels landed 5% (tt) to 9%
* (ss_cold) high.
setplot const
let diode_a = vector(91)
let capacitance = vector(19)
* A name with a dot after a variable is read as one variable, so the dot comes from a variable too.
set source = ".vstep"
set first = ".vstep0"
op
foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  foreach step 0 1 2 3 4
    let index = 5*$group + $step
    set replica = "v.xgroup$group$source$step"
    if index <= 90
      let const.diode_a[index] = -i($replica)
    end
  end
end
ac lin 1 1meg 1meg
foreach group 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  set replica = "v.xgroup$group$first"
  let const.capacitance[$group] = 2f - imag(i($replica))/(2*pi*1meg)
end
setplot const
let grid = vector(90)
let current = (diode_a[0,89] + diode_a[1,90])/2
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89
  let position = ($index + 0.5)/5
  let below = floor(position)
  let grid[$index] = capacitance[below] + (capacitance[below + 1] - capacitance[below])*(position - below)
end

* LIGHT FOR EACH LEVEL
* hold[k] is the diode's own current at 25k mV, the steady light that keeps the anode there as after
* a full exposure. flash[k] is added from position 48 to position 3 and charges the anode from 0 V to
* the level by then (C dV/dt = I - I_d, by bisection on the time it takes), because at the cold
* corners the steady light alone would take seconds.
let flash = vector(19)*0
let hold = vector(19)*0
let window = 4*tick
foreach level 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let top = 5*$level
  let last = top - 1
  set last = "$&last"
  let part = current[0,$last]
  let charge = grid[0,$last]
  let low = diode_a[top]
  let high = low + 2*mean(charge)*0.005*top/window
  repeat 60
    let trial = (low + high)/2
    let duration = 0.005*mean(charge/(trial - part))*length(part)
    if duration > window
      let low = trial
    else
      let high = trial
    end
  end
  let hold[$level] = diode_a[top]
  let flash[$level] = high - hold[$level]
end
.endc
