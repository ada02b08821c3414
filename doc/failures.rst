Design failures
===============

Each entry is a circuit or bench that did not work when first simulated, with its cause and the fix that stands now.

Photodiode with no junction charge in a transient
-------------------------------------------------

The kit's ``sky130_fd_pr__diode_pd2nw_05v5`` shows 20 fF in ``.ac``, but in a transient 1 nA for 100 ns moved the anode by +72 mV or -34 mV instead of -5 mV, and a zeroing release read -69 to -167 mV. The cause is the subcircuit's internal series resistance (``rs_int``), which leaves the level-3 junction with almost no charge in ngspice. Every bench instantiates the sensor with ``rs_int=0``, which gives the -5.03 mV that 20 fF predicts.

Photodiode perimeter ignored
----------------------------

With ``pj`` in place of ``perim`` the perimeter was silently dropped and the diode read 18.2 fF. The instance parameter is ``perim``. With area 24.5 um2 and perimeter 19.8 um the diode reads 20.1 fF at tt.

Zeroing release step
--------------------

With the 0.5 us release ramp and no dummy, a W 0.42 zeroing switch left -3.6 mV on the anode at tt, and a ten times slower ramp did not help, because the step comes from the overlap capacitance after the channel has stopped conducting. A same-size dummy with drain and source on the anode gave +13.7 mV, because its channel forms after the main switch is off. The dummy now has its gate on the anode and drain and source on ``zero_b``, so it never conducts and only its overlaps couple. With W 0.42 against a W 0.7 main switch the step is -0.34 to +0.09 mV over the four corners (pixel release bench, schematic).

Follower gain at low anode levels
---------------------------------

A W 1 L 0.5 lvt follower gave a 0 to 50 mV step gain of 0.71 at ff_hot, because its V_SD is only about 0.6 V at anode 0 and the output conductance of a short device takes 30% of its gm. The follower is now W 2 L 1, which gives 0.80 at ss_hot and 0.81 at ff_hot while the column stays at 1.31 V for an anode of 0.45 V at ss_cold.

Hold error after a cold start
-----------------------------

The sample-and-hold bench first read 3.6 mV too high at ss_hot. It started with both bottom plates near 0.1 V, so RD2 shared C2 with the column while the 3 uA source was still pulling the column up, and the undecoupled V_CMI string, kicked by 110 mV through C2, dragged C1's floating bottom plate. The bench now takes a dark read with zero held before the exposure, as a previous line leaves the plates, and V_CMI has its 1 pF decoupling. The error is -0.02 mV at ss_hot and within 0.45 mV at every corner.

False offset in the first calibration read
------------------------------------------

The first whole-circuit run at tt calibrated to code 31 and then read -18 mV in the dark. The calibration read had sampled 22 mV of false offset. After power-up both bottom plates sit near V_CMI, so RD1 and then RD2 swung each of them by the whole column level, kicked V_CMI by tens of millivolts through the top plates, and V_CMI had not recovered (0.537 V at the end of RD1, 0.549 V at the end of RD2). The logic now brings both bottom plates to the column before the two samples, as a previous line leaves them, and gives the calibration RD2 the same 11 ticks as a normal read.

The next run still calibrated to code 29 with 14 mV of false offset. The output common mode was still settling from the supply ramp (0.76 V at RD1, 0.88 V at RD2), and its drift drags V_CMI through the C_F pair between the two sampling edges. The dark read now waits 60 ticks after reset release instead of 20, and done rises at tick 192 (19.2 us, against the 40 us limit). The run after that kept code 15, the best code, and read 0.50 mV in the dark (startup bench, tt, schematic).

Startup bench run time
----------------------

The startup bench first took 13.5 minutes a run at tt with reltol 1e-4, against an estimate of 2 minutes. Most of the time went into loading the matrix, because the circuit has about 450 transistors and the clocked CMFB and phase driver force about 2,000 time points a microsecond. With KLU and the default reltol the same run takes 5 minutes. The bench output is a difference of two sampled charges, and the calibrated dark read agrees with the offset seen at the same code during calibration within 0.01 mV, so the default tolerance was kept.

Error lines missed by the ngspice runner
---------------------------------------

The runner's check for ngspice error lines used ``\b``, which is a backspace in a Tcl regular expression, not a word boundary. A failed ``let`` in the noise bench then showed up only as a missing figure. The pattern now uses ``\y``, and a test runs a deck with an unknown subcircuit and expects the run to fail.

Differential ripple from the CMFB refresh
-----------------------------------------

The first settling run at tt never settled to 0.5 mV: a bright line's held output rippled by 15 mV peak to peak at the 10 MHz CMFB clock. Each ph2 connects a refresh capacitor (53 fF), charged to V_OCM - V_BCM, to each output, and with a differential signal on the outputs the two sides share different charges, a droop of about V_diff/2 times C_R over the output load that the OTA then restores with its 70 ns time constant. The phase driver now gates the CMFB clock with rst, so the refresh capacitors are switched only while the outputs are shorted and rest on V_OCM and V_BCM (ph1) through the amplify phase and the hold. The DC-equivalent network lost its switched-capacitor resistor between the outputs to match, and the differential loop gain at 1 kHz rose from 33 dB to 45 dB (stability bench, tt, schematic).

Trim DAC unit length
--------------------

A W 0.42 L 40 unit did not simulate, because the kit bins pfet_01v8 only up to L 20, and a single W 0.42 L 20 unit (64 nA) gave an output LSB near 2.7 mV. Each unit is now four W 0.42 L 17 devices in series (about 17 nA), which gives 1.08 mV at tt, 1.20 mV at ss_cold and 0.88 mV at ss_hot. The LSB is lowest at ss_hot, not at ss_cold, because the narrow units run high when cold, so the range is set at ss_hot (13.7 mV).

Mirrors from longer copies of a unit
------------------------------------

A W 4 L 8 pfet on vbp gave far less than the 1 uA of the W 1 L 2 unit, the sinks then took less than the pair gave, and the folding nodes and outputs railed. Every current ratio is now made from identical units, and area is added as series-parallel arrays of units.

OTA offset and its parts
------------------------

Folding sinks drawn as vbn units (W 1 L 2) had more mismatch than the input pair. The OTA now takes a local sink reference at twice the overdrive (W 2 L 16 units). Output common-mode spread over mismatch of 9 to 16 mV sigma broke the 20 mV common-mode check in one trim sample in six, from a tail drawn with m=10 (one mismatch draw), a single vbp diode and small reference arrays. With ten separate tail units, four vbp units and 4x4 reference arrays, the common-mode sigma is 3 mV and the output offset sigma fell from 4.2 to 3.1 mV (tt, 20 samples). This is still above the 2.8 mV budget, because the lvt pair alone gives about 3.1 mV at the output and a larger pair raises C_in and the noise gain with it. The trim range covers every sample with at least 6.4 mV to spare (trim bench, 30 samples a corner, comparator offset 0).

DC equivalent of the CMFB
-------------------------

With a plain pull resistor from the common-mode sense to vss, the DC-equivalent network could only hold cmfb at a fixed fraction of the output common mode, so the OTA's common-mode error came out 2.7 times too large at ss_cold. The network now senses the common mode through large resistors and a kit nfet sink, trimmed in each bench so that it drops exactly V_OCM - V_BCM, the charge that the refresh capacitors hold. A transient of the real clocked CMFB agrees with it within 4 mV of common mode and 0.04 mV of offset at every corner.

Comparator memory and speed
---------------------------

The first StrongARM read 2.8 to 7.2 mV of offset with mismatch off. The NAND latch holding cmp = 0 loaded its latch node differently from the other, so each decision leaned on the last. Kit inverters on both latch nodes then raced near zero input, because the StrongARM's metastable level sits at the inverter's threshold, and drew 15 to 30 uA. Both latch nodes now drive nor2_1 gates with tied inputs, whose lower threshold keeps set and reset low until one node has clearly fallen, into a NOR latch. Rising and falling ramps now agree within 0.02 mV. A 4/0.15 tail made the drains fall in 1 ns, too fast to integrate, and the tail is now W 0.42 L 1 in triode (T_int about 3 ns at tt).

Comparator noise estimate
-------------------------

The first noise estimate read 21 to 25 mV, because its operating point held the strobe at 0.7 V, where the precharge pfets were strongly on, and T_int was 0.2 to 0.45 ns. The bench now holds the strobe at vdd with the pair's drains held at vdd by 0 V sources, takes the difference of the drain currents as the .noise output, and integrates the input-referred density to 1/(2 T_int). With 36 fF of MIM on each drain the estimate is 0.12 to 0.21 mV over the four corners (comparator bench, schematic).

Netlisting that stopped without a message
-----------------------------------------

xschem exited with code 10 and no netlist for the crossbar and comparator. Their port instances were all iopin while the symbols declared some pins in or out, and the port type must match each symbol pin's direction.

Settling after a change of light (open)
---------------------------------------

The settling bench at ss_cold finds the held output of a bright line after a dark one 0.78 mV from that of a steady bright line, and a dark line after a bright one 0.53 mV from a steady dark line, so neither read settles to 0.5 mV within its line. The other corners settle in 3.41 us at worst. Three attempts are recorded, each from one settling run at ss_cold.

- First attempt, analysis only. V_CMI at the sampling edges of the reads after a change sits up to 0.8 mV from its steady value, and in the bright-after-dark read the anode itself is 0.33 mV higher at the end of RD1 than in the steady bright line. The column steps when RD1 connects C1 from the previous line's level, and the step reaches the anode through the follower's gate. While the column is below its level the follower is off and couples less, so the step leaves charge on the anode that the bench's 10 MOhm drive does not take away within RD1.
- Second attempt, a stiffer V_CMI. Each bottom plate's kick loads V_CMI with about 5 pF of top plates, C_F and pair gates, so its 44 kOhm Thevenin resistance gave a time constant near 0.3 us and left about 1 mV at the end of RD1. With the string at 13 uA the errors fell to 0.64 and 0.40 mV (dark after bright then settled in 3.04 us), and at 17 uA (22 kOhm) to 0.50 and 0.26 mV. The string now draws 17 uA, and the analog supply at tt rose from 43.3 to 50.6 uA (supply bench).
- Third attempt, a longer RD1. RD1 of 15 ticks with RD2 of 8 left the anode 0.10 mV high but V_CMI 0.9 mV low at the end of RD2, and the errors rose to 1.62 and 1.53 mV. RD1 of 14 with RD2 of 9 and the 17 uA string gave 0.66 and 0.53 mV. The timing is back to 12 and 11 ticks.

The bench also changed the light at position 20, during RD2, so the photocurrent through the zeroing switch (0.07 mV on the anode) showed in some dark samples and not in others. It now changes the light at position 30, after RD2 and while zero still shorts the anode. With that correction the errors are 0.56 mV (bright after dark, never within 0.5 mV) and 0.32 mV (dark after bright, settled in 3.04 us). What remains is the anode's charge from the step at RD1 and about 0.2 mV that no printed node accounts for. A bottom-plate level fixed before RD1, so that the column's step no longer depends on the line before, needs a new switch and phase and is not built.

Comparator offset at ss_cold
----------------------------

With the crossbar's lvt switches at about 0.1 V of overdrive at ss_cold, the kick of the comparator's tail on the strobe edge took over 10 ns to recover through them, and their resistance mismatch turned the common kick into a differential error: 12.9 and 11.0 mV in two samples against a 1.5 mV budget. A 2.5 x 2.5 um MIM from the strobe to each input now cancels the tail's charge on the inputs, and the pair moved from nfet_01v8_lvt to nfet_01v8, whose mismatch coefficient is lower at the same area. Over 30 trim samples the offset sigma is 0.99 to 1.03 mV at tt, ss_hot and ff_hot but 1.79 mV at ss_cold, above the budget (first recorded attempt on the project's row). The entry on the comparator offset through the crossbar gives the fix.

Trim DAC dummy-row vias
-----------------------

The first drawn trim DAC failed Magic's full rules with 16 via1 errors (via.5a, via.4a). In each dummy row the via that ties the gate line to the vdd bus is 0.26 um tall on a 0.23 um metal1 line, so at its top and bottom edges metal1 overlapped it in neither direction. Each of these vias now sits on a metal1 pad as wide as the bus, as the vbp and vbpc vias already did. DRC and LVS then passed (signoff run of signoff/trim_dac.toml).

Schematic slip unseen by the DNL row
------------------------------------

The first planted fault for the trim DAC moved the last bit 3 unit onto the bit 2 line in the schematic, and the DNL row still passed at every corner. With the layout key set the row simulates the extracted layout, which the schematic does not change, so only LVS sees such a slip. The DAC's planted fault is now an off-by-one in the layout script's dummy test, which leaves bit 4 with 14 units and gives a DNL of 2.07 LSB at every corner.

Kit device generators draw at the origin
----------------------------------------

The first OTA layout script called the kit's sky130 device procedures after moving the box to each device's place, and Magic's full rules reported 1,637 errors, because the drawing routine resets the box to 0, 0 and every device lay on the others. Each device size is now drawn once into its own cell and placed as an instance, and the layout has no DRC error in the KLayout deck or in Magic's full rules (signoff run of signoff/ota.toml).

Unbalanced folding-node and input wiring
----------------------------------------

The first OTA extraction that matched the schematic gave fold_p 43 fF to vbs against 20 fF for fold_n, because the fold_p track ran next to the gate track in every sink row, and xp 25.6 fF of wire against 19.6 fF for xn. The middle sink rows, the second pair row and the second row of top sources now swap their two drain tracks, and every xp pad lies above its unit and every xn pad below. The extraction now gives fold_p and fold_n 116 and 115 fF, and xp and xn 23.4 and 23.7 fF (signoff extract of signoff/ota.toml).

Open-loop gain through the loop probes
--------------------------------------

The first OTA gain bench took the ratio of the OTA's output to its input while the loop probes of the amplify network drove the outputs. It read 78 dB at 100 Hz and stayed near 47 dB up to 100 MHz, because the probe voltage sits between the OTA output and the network. The bench now opens the loop at the OTA inputs, which sit on V_CMI and take the test signal in antiphase, and keeps the feedback network and loads on the outputs: 49.3 dB and 7.1 MHz unity gain at tt (ota_gain bench, extracted layout).

OTA row held on schematics
--------------------------

With the bias cell and the trim DAC listed as cells of the OTA's configuration, sign-off judged its row as met on the schematic only and failed it, because neither cell has a layout there. The bench now takes the bias cell's netlist as an included model and leaves the trim DAC off the folding nodes, so the row holds the drawn OTA alone (signoff run of signoff/ota.toml).

Planted layout fault that no longer applied
-------------------------------------------

After the pair's loop was rewritten with a drain track per row, the OTA's planted fault no longer applied and the faults check ended in an error instead of a catch. The patch was made again from the current script, and LVS now catches it (signoff run of signoff/ota.toml).

Comparator offset through the crossbar at ss_cold
-------------------------------------------------

With the trim bench reading both crossbar polarities, the comparator offset sigma at ss_cold stayed at 1.79 mV over 30 samples, and half the sum of the two thresholds, which the mean of the two search codes does not cancel, reached -1.25 and +0.69 mV in the first samples. The crossbar's W 1 lvt switches sit near threshold at V_OCM at ss_cold, 22 kOhm for one gate against 2.2 kOhm at tt, so each path's resistance mismatch times the strobe kick left a differential error. Each switch is now W 16 in 8 fingers, about 1 kOhm at ss_cold. The strobe capacitors also over-compensated the kick, and W 2 L 2 in place of W 2.5 L 2.5 left the smallest uncancelled term in a sweep from W 1.5 to W 3. Over 30 samples the offset sigma is 0.96 to 0.98 mV at every corner and the uncancelled term's sigma 0.02 to 0.12 mV (trim bench, schematic). The input pair was not changed.

Short ph2 pulse from the CMFB clock gate
----------------------------------------

The CMFB clock was gated by a NAND of clk and rst_l, and the logic moves rst_l about 1.5 ns after a clock edge, so a refresh could start or stop in the middle of a ph2 pulse. The phase bench, with rst_l crossing the clock edges at eight offsets, gave a 0.32 ns ph2 pulse at ff_hot and 0.66 ns at ss_cold, and at ss_cold one ph1 dip with no ph2. The gate is now the kit's latch clock gate sky130_fd_sc_hd__dlclkp_1, whose enable passes only while clk is low. The same bench gives 16 whole ph2 pulses, the shortest 49.7 ns, and gaps of at least 0.23 ns at ff_hot and 0.48 ns at ss_cold (logic_phase bench, schematic).

Residue of the output short stored at the kept code
---------------------------------------------------

The dark read after calibration at ss_cold sample 1 was 2.16 mV while the offset that calibration settled on was 1.14 mV. While rst and top are high the OTA's differential output current, which the trim code sets, flows through the output short, and the voltage across it is stored on C_F when top opens. Calibration stored it at code 16, and every read at the kept code, 0.45 mV apart per code at ss_cold. The DAC now sits at code 16 whenever the short is closed, in reads as in calibration. On the same sample the dark read is 1.36 mV against 1.14 mV, and over 8 samples at ss_cold with kept codes 9 to 18 the read is 0.14 to 0.58 mV from the calibrated offset with no trend in the code (startup bench, schematic OTA and DAC).

On the plain settling deck with the specified photocurrent and no 10 MOhm drive, ss_cold settles in 3.40 us and tt and ss_hot in 3.41 and 3.48 us, but ff_hot fails. There a 10 pA line after a bright one ends 0.77 mV from the steady 10 pA line, and a bright line after a dark one takes 4.66 us to come within 0.5 mV (CI run of commit 3a8d7e7). In the runs before it, with a 40-tick reset state, a dark line after a bright one also ended 0.70 mV off at ff_hot, with the dark anode 0.52 mV lower at the end of RD1 than in a steady dark line. This is review case D1 with the anode's own conductance in place of the bench's 100 nS, and its fix is a bottom-plate level fixed before RD1, which the next release builds.

Gain bench past its time limit
------------------------------

In the CI run of commit ff41f84 the gain bench had not finished after its 30 minutes at any corner, so the gain row had no figure and the sign-off failed. Its calibration and ten read cycles ran slower once the OTA and trim DAC were simulated as extracted layouts with every wiring capacitance, beside the wider crossbar, and every core was busy. The bench now has 90 minutes. Run after CI with five runs on the machine it took 41 to 42 minutes a corner and met the row, 0.801 to 0.950 (gain bench, OTA and DAC extracted).

Exposure check that never ran
-----------------------------

The first run of the logic bench around the model reported an exposure of 0 ticks in every line. Its read-cycle check, taken from the logic testbench, took the zero release from bit 8 of the phase vector, which is rs, not zero, so the release tick moved on every tick until RD1 ended and the exposure was never timed. The logic testbench had the same index and had passed without comparing a single exposure. Both now take bit 9, and the model's testbench fails unless it times at least one exposure. Each line then measured 30 ticks, as the short build sets (logic bench, model).

Logic view chosen by a netlist condition
----------------------------------------

The first way to let the supply bench choose the routed logic was an ngspice ``.if`` on a parameter of the satcol subcircuit. Alone in a small deck it picked the right branch per instance, but with the kit's model files in the deck every ``.if`` made ngspice stop on undefined model parameters (rrdl, crdlm1 and others), and with the d_cosim view the branch was not taken at all. The logic is now the subcircuit ``satcol_control``, defined with d_cosim at the end of spice/satcol.spice. The routed supply bench (benches/supply_routed.tcl, run by ``make supply-routed``) includes spice/control_cells.spice, which defines it with the routed netlist's kit cells, ahead of satcol.spice, and ngspice keeps the first definition and warns that it dropped the second.

Two-code misses from the calibration read's noise
-------------------------------------------------

With the search on the model, each trim sample runs 1000 calibrations with fresh noise: the comparator's and the OTA's at every strobe, and the sampled noise of the calibration read once per calibration. The first sampled term was the dark noise bench's for a read, with the photodiode's kT/C through the follower (0.36 mV at ff_hot, 0.54 to 0.55 mV rms in all). At ss_cold over 30 samples 0.43% of the calibrations then kept a code two from the best and 0.023% left more than 2.5 mV (worst 2.69 mV). Over 15 samples each at the hot corners, which have a smaller LSB and more noise, 1.9% (tt), 4.2% (ss_hot) and 3.5% (ff_hot) missed by two codes, and 0.047%, 0.013% and 0.17% left more than 2.5 mV, the worst 3.12 mV at ff_hot (trim bench, transistor DC transfer with the OTA and DAC extracted, search on the model).

The sampled noise drives the misses, not the strobes. On the same ff_hot draws with the strobe noise set to zero 0.06% still left more than 2.5 mV, and with the sampled noise set to zero none did, so repeated strobes with a majority vote would not remove the tail. Zero holds the anode through both samples of the calibration read, so the photodiode's kT/C never freezes on it. The term now takes the column's noise from a pixel whose real zeroing switch is closed, which carries the switch's noise as far as the follower and the 1 pF line pass it, and drops the photodiode's kT/C. At ff_hot that gives 0.47 mV rms. A second calibration read for the crossed pass would halve the sampled term's power in the kept code, and is not built.

Model read line at the print step
---------------------------------

The first transistor read line of the model bench, one 1 ms exposure at 1 nA, had used 11 minutes of CPU at tt without finishing. With no maximum step given, ngspice limits its internal step to the print step, so ``tran 2n`` crossed the quiet exposure in 2 ns steps. The deck now runs ``tran 10n`` with a 5 us maximum and stops the clock outside the reset phases, and the same line took 2 minutes (model bench, OTA and DAC extracted).

Model gain from the DC-equivalent network
-----------------------------------------

The first comparison of the model with the transistors at tt missed the 4 mV row with 5.09 mV. The model sat 2.8 to 5.1 mV below the transistors from 31.6 pA to 100 nA and 3.7 mV above them at 10 pA. Its amplifier transfer came from the DC-equivalent network with injected currents, and its offset from that network at code 16 with the reset-phase term. A run of three lines with the column and bottom plates saved showed where the terms went wrong.

- The follower sampled within 0.1 mV of its DC table, so the follower term was right.
- The closed-loop gain from column difference to output was 0.9994 in the reads against 0.9918 on the network, because the network's 5 MOhm feedback and 20 MOhm common-mode resistors load the OTA's outputs where C_F does not.
- RD1's switch left its bottom plate 0.7 to 1.2 mV above the column, more at brighter levels, and RD2's left its plate 0.5 mV below. The read's offset was -0.78 mV against -0.58 mV on the network.
- The first line came 38 ticks after the supply ramp, before the CMFB had settled, and sampled its column 0.7 mV low.

The transfer from column difference to output, with its offset, now comes from three read lines of the shortest exposure with the anode driven through 1 MOhm, and the bias settles 50 ticks with the outputs shorted before a dark read and the first release. With drive levels of 0, 0.3 and 0.6 V through 10 MOhm the agreement was 1.68 mV. The diode law fitted over 1 pA to 1 uA then left the model's anode 0.75 mV high at 10 pA and 1.25 mV low at 1 nA, because ngspice's gmin and the kit's high-injection knee bend the ends of the sweep, so the fit now covers the row's 10 pA to 100 nA. With that fit and drive levels of 0, 0.35 and 0.7 V through 1 MOhm the agreement is 1.52 mV, at 10 pA, over one point a decade (model bench, OTA and DAC extracted).

Planted fault that the model followed
-------------------------------------

The first planted circuit fault for the model row drew one C_F 22 by 20 um instead of 22 by 22. With the amplifier transfer from the DC-equivalent network it moved the agreement from 5.09 to 30.8 mV. Once the transfer came from read lines, the model took the larger gain into its own table and agreed within 1.82 mV, so the row no longer saw the slip. The planted fault now labels the zeroing switch's gate zero_b. The model's parameters cannot show a switch that shorts the anode during the exposure and opens for RD2, and the agreement is 520.6 mV (model bench on a patched copy, OTA and DAC extracted).

Supply current with the routed logic in kit cells
-------------------------------------------------

The routed supply bench (benches/supply_routed.tcl) runs the routed netlist of the logic (about 4,400 transistors) beside the analog, from the supply ramp through calibration to 20 ticks after done. With the default tolerance it had not finished after 30 minutes at tt. A relative tolerance of 3e-3 moved the analog's averages over the old d_cosim deck by 0.01 uA and cut a 3 us test from 10.5 to 6.5 minutes, but the whole run still took 43 minutes, against a target of 25. In that run the counter reached ticks 60 (rs) and 97 (share) on time, but done never rose by 23.45 us, so the bench failed. The same netlist alone in ngspice at the same tolerance, with cmp held low, raised done at 21.25 us, as it does in Icarus with the kit's Verilog models. The logic drew 12.1 to 12.9 uA in both runs, against 5 uA in the budget, because each of its 55 registers takes about 0.041 pJ from every clock cycle (kit Liberty, tt), and the whole column drew 59 to 61 uA in 1 us windows of calibration. Still open: why done does not rise beside the analog (cmp from the comparator's latch, which the d_cosim bridge cuts at half the supply, is the first suspect), the bench's run time, and the logic's clock power against the 60 uA limit. Because it cannot give the row a figure and takes most of an hour, the bench left CI for the ``make supply-routed`` target, and the CI supply bench still runs the logic in d_cosim and withholds idd_ua.

Full-exposure bench
-------------------

The first short check of the full-exposure bench (30-tick exposure, ff_hot) stopped at its first measure, because ngspice's ``meas ... avg`` does not take a differential vector such as ``v(outp,outn)``. The bench now measures a vector made by ``let``. The second check stopped at ``wrdata``, because Tcl's ``regsub`` puts the matched text in place of every ``&`` of its replacement, and each ``echo`` line holds ``$&``. The measures now go in with ``string map``, and the third check ran to its end. The long runs at tt, ss_cold and ff_hot had each used about 1 hour 45 minutes of one core without finishing when they were stopped to free the cores for CI. The runs were then measured before cores were committed. On the deck stopped at tick 400 at tt, a quiet tick took 55 accepted and 13 rejected time points with the default 10 ns maximum step, because every clock edge is a breakpoint after which ngspice restarts from a tenth of its last step. A 50 ns maximum, just above the 48 ns between edges, gave 49. On the short build the 50 ns step moved the held output by 0.0002 mV, left its droop and the drift of xp and xn unchanged, and moved the read by 0.014 mV at tt with 1 nA and by 0.002 mV at ff_hot in the dark. A 2 ns maximum moved the same read by 0.017 mV the other way. The bench now runs ``tran 10n`` with a 50 ns maximum, and the runs at tt, ss_cold and ff_hot reached their end in 1 hour 27 minutes to 1 hour 35 minutes of one core each, with done on its tick (full-exposure bench, analog blocks on their schematics with the OTA and trim DAC extracted, logic in d_cosim).

Simulator options against CI time
---------------------------------

The whole-column benches take about 200 time points a tick at tt, about 70 at each clock edge while the phase driver's kit cells switch and the rest at the 2 ns step that ``tran 2n`` allows. Two options that cut the run time changed the figures. On the first 4 us of the startup deck, ``bypass=1`` took 72 s against 101 s, and ``chgtol=1e-13`` with it took 28 s, but over the whole startup bench at tt (schematic with the OTA and trim DAC extracted, logic in d_cosim) they moved the calibrated dark read from 0.46 mV to -0.52 mV and 1.20 mV, and the read gap from 0.07 mV to 0.60 mV and 1.05 mV. A run with reltol 5e-4 and chgtol 3e-15 gave the same figures as the default options within 0.0003 mV, so the default options stay and the shorter runs were not taken. The full-exposure runs, about 10,240 ticks each, take about 50 points a quiet tick, where the phase driver's outputs stay still, and 443,000 to 516,000 points in all (full-exposure section). The column deck and the read-cycle decks now run at a 10 ns maximum step, which moved the startup run's dark read and read gap at tt by 0.006 mV and the settling deck's figures by 0.02 mV or less (read-cycle section). A 50 ns maximum took 6% more off a startup run at tt and moved its held output by 0.003 mV, because there the clock and phase edges, not the maximum step, set most time points, so it was not taken.

DC sweeps under the sign-off's compatibility mode
--------------------------------------------------

The sign-off runs set ``ngbehavior=hsa``, and in that mode ngspice solves every step of a DC sweep from the start, as a fresh operating point: a diode and resistor swept over 101 steps took 998 Newton iterations with the mode (10 a step, as many as the operating point) and 287 without it. The trim deck's transfer and the read-cycle decks' replica sweep paid for this on every step.

The read-cycle include swept one replica diode over 101 steps with the whole column in the circuit, and that sweep took 40 s or more of each 5 to 7-minute deck. Replicas of the diode now sit on their own sources every 5 mV from 0 to 0.47 V, so one operating point gives the current at every step and one AC run the capacitance at every fifth. The light and flash of every level came out the same to the printed digit at tt, and the gain deck's figures the same within 0.00003 mV. The replicas stay in the transient and added 12% to its device load time on a two-line run (62.1 s against 55.5 s), less than the sweep cost.

The trim deck's operating points and transfer converged only through gmin stepping at the default relative tolerance (``noopiter`` and ``itl2=10``). At reltol 1e-6, with room for 300 iterations, Newton's direct try converges. Against gmin stepping at the default tolerance every printed figure moved by 0.0003 mV or less, on one mismatch sample at each corner, and the deck took 3.6 to 6.7 s at tt, ss_hot and ff_hot where it had taken 11 to 13 s. At ss_cold each step still needs over 100 iterations and the deck took 13 s as before. On the nominal tt sample the direct try at the default tolerance stopped 0.014 mV from the 1e-6 solution at code 31, because the default lets each output node stop 0.9 mV from its solution; gmin stepping and the 1e-6 run agree there to the printed digit.

Two options tried on a three-line gain deck at tt were not taken: ``bypass=1`` put the second read's anode at 0.79 V instead of 0.05 V, and trapezoidal integration in place of Gear moved the first read's output by 0.010 mV. Raising the transient iteration limit (``itl4``) changed neither the time points nor the iterations. A 0.05 ns maximum step in place of 0.02 ns in the phase-driver bench's CMFB run halved its time but moved the non-overlap gaps from 0.291 to 0.316 ns, so it stays at 0.02 ns.

Routing the clock-gated logic
-----------------------------

Once the logic's registers were split behind four clock gates, the flow at 30% core utilization left two met3 spacing violations that detailed routing kept through twenty iterations. At 20% the block routes with no violation, with 45.1 ns setup slack at the slow corner and 0.10 ns hold slack at the fast one (``make routed``).

Registers that took falling clock edges
---------------------------------------

With the registers behind four clock gates, the routed logic in kit cells (4,604 transistors) ran beside the analog at tt at a relative tolerance of 3e-3 for 54 minutes (``make supply-routed``, analog blocks on their schematics with the OTA and trim DAC extracted). Done rose at 21.75 us, five ticks after its tick, and nine strobes came where ten are due. The tick counter's lowest bit fell with the falling clock edge at 3.50 and 3.60 us, where ngspice crossed the 1 ns edge in three steps of up to 0.36 ns, so the register's master and slave moved within one step. The logic drew 9.4 uA over calibration and 7.7 uA after done in that run, and the whole column 55.5 uA over calibration, but these figures are not kept. The bench now keeps the default tolerance and fails unless done rises on its tick.

At the default tolerance the same run took about 85 minutes of one core beside CI, and the counter ran ahead instead: rs rose on tick 60, but share came four ticks early (11.35 us) and done 30 ticks early (18.25 us). The tolerance is therefore not the whole cause. The same netlist alone in ngspice, with cmp held low, counted correctly before the gates were added.

A run to 12 us at the default tolerance, saving the counter's bits and the gated clocks, showed where the counts go wrong. At 8 of about 100 rising edges the counter kept a bit at 1 that should have cleared (19 to 22 at 4.05 us, 27 to 29, 35 to 39), and once it dropped a bit between edges. ngspice crossed each 1 ns clock edge in about five time points, and the clock tree, the gated clocks and the counter's lowest bit all switched within one step of 0.18 ns. The kit cells' nodes hold a few fC, less than the default charge tolerance of 10 fC, so the truncation error barely limits their steps, and a register's master and slave can move within one step. The likely fix is a charge tolerance below the cells' node charge (for example chgtol 1e-16), which the startup deck suggests costs two to three times the points at every edge.

The routed netlist was then run alone in ngspice for 6 us (kit cells, clock and reset through 100 Ohm with 1 ns edges, cmp held low, each output loaded by a kit cell), so that the analog could be ruled out and each rising edge checked against the expected count. At the default charge tolerance 20 of 39 edges gave a wrong count, with about 17 time points in the 3 ns after each source edge and steps of up to 0.9 ns there. With chgtol 1e-16 every edge counted right, at 197 points an edge and 4.5 times the CPU time (55 minutes), and with chgtol 1e-15 every edge counted right at 97 points an edge and twice the CPU time (25 minutes). The slips were therefore numerical and not a race in the netlist. The routed supply bench now runs at chgtol 1e-15, which tightens a tolerance and loosens none. At the default tolerance the clock tree's delay of 0.55 ns came out between -0.09 and 0.34 ns, and one counter bit fell while its leaf clock was still low, which no register can do. At 1e-15 and 1e-16 the tree's delay was 0.54 and 0.55 ns and the counter's clock-to-output delay 0.25 ns in both. Timing analysis at tt with ideal wires gives the counter's hold paths at least 0.48 ns of slack. The whole run at 1e-15 took 116 minutes of one core on a quiet machine (analog blocks on their schematics with the OTA and trim DAC extracted), with rs on tick 60, share on tick 97 and done on tick 192, and gave 56.4 uA over a line, of which the logic drew 6.7 uA. It is too long for CI and stays a make target.

Logic path in a folder with capitals
------------------------------------

A second copy of the project ran the startup bench with the logic absent, and in a clone under a folder with capitals ``make sim`` failed at every sample with "startup: reset release or done not seen". ngspice lowercases the deck's text, the quoted ``sim_args`` path included, so vvp reported "Unable to open input file" and d_cosim warned that the model had 0 inputs and 0 outputs. None of those lines starts with error, so the run went on with the logic's outputs held at zero, and in most trials ngspice also hung inside ivlng (4 of 6, both threads waiting on each other). ``spice::run`` now links every d_cosim file into the run folder under a lower-case name and names it relative to that folder, which ivlng resolves from ngspice's working folder. It also fails on the lines that vvp, ivlng and d_cosim print when the logic does not load, quoting the line, and stops ngspice at the first one. Tests in tests/column.test and tests/spice.test run the logic from a folder with capitals and two logic files that cannot load. The startup bench at tt from a clone under a folder with capitals gave the datasheet's figures (done at 19.253 us, dark read 0.4597 mV).

Trim transfer from DC sweeps
----------------------------

Each trim run took about 75 s, and its DC transfer about 40 s of it: 40 operating points, each reloading the circuit after ``alterparam`` and each converging only through gmin stepping, because Newton's direct try fails on the DC-equivalent network every time (1000 iterations did not help, and took 8 minutes). The code is now one swept source whose binary digits drive the DAC's inverters, and the reset phase is switched by ``alter``, so two DC sweeps give all 32 codes in both phases. Each sweep step still fell back to gmin stepping, and the sweeps alone took longer than the operating points. With the direct try skipped (``noopiter``) and the sweep's own try cut to 10 iterations the deck took 36 s against 48 s for the old one on the same loaded machine. On two samples at ss_cold every printed figure was the same as before. Over 30 samples at ss_cold, though, 25 moved: the input common mode by up to 0.16 mV, the reset-phase term and a sample's residual by up to 0.05 mV, and residual_offset from 1.629 to 1.626 mV (trim bench of commit a60b306 by ``signoff sim``, against the CI run of commit 507f08b). The converged point of this network is therefore uncertain by about 0.05 mV whichever path the solver takes, well inside Newton's tolerance on nodes near 0.8 V. We kept the sweeps, and the datasheet gives the trim figures of the new run.

The reset phase then still swept all 32 codes to print three of them. It now takes codes 16, 0 and 31 as three operating points (``alter`` of the code source, then ``op``), and the whole deck took 15.3 s where it had taken 27.7 s, with every printed figure the same to its last digit (one sample at tt, run alone). An operating point for each of the 32 codes of the transfer was slower than the sweep (26.8 s for the deck against 21.5 s), so the transfer stays a sweep.

The comparator's threshold search, 16 transients of 0.3 us, took 14 to 16 s a sample at a maximum step of 0.1 ns. At 0.25 ns it took 5 to 8 s and gave the same thresholds in both polarities on ten samples at tt, ss_cold and ff_hot, where 0.5 ns moved one threshold by one step of the bisection (0.125 mV), so the search runs at 0.25 ns. In the CI run of commit 5b4cd65 comparator_offset and residual_offset at tt, ss_cold and ss_hot equal those of the CI run of commit 507f08b to the printed digit. At ff_hot the 30 samples' searches were run again at 0.1 ns, and 5 of the 60 thresholds came out one step apart, three larger and two smaller in magnitude. comparator_offset there moved from 0.983 to 0.986 mV and residual_offset from 1.623 to 1.721 mV, and since the residual moves only through the kept codes, at least one sample kept another code. The search's resolution, not the step, bounds these thresholds, and the comparator's own noise at a strobe (0.22 mV rms at ff_hot) is larger than the step.

Read-cycle decks on the specified sensor
----------------------------------------

The gain and settling benches ran the whole column with the logic in d_cosim through a calibration, and drove the anode with a voltage through 10 MOhm. They are now plain decks (benches/gain.sp and benches/settling.sp) around one include, benches/read_cycle.spice, which feeds the phase driver the logic's read-cycle outputs through kit buffers and drives the anode with a photocurrent beside the kit diode. The first runs at tt failed in four ways.

- The first read after start came from a line whose plates had been sampled with the row deselected, as in the logic's reset state, so C1 brought about 1.3 V to the column at the next RD1 and kicked the dark anode by 79 mV. That read sat 1.2 mV from the next dark read. The row is now selected from the start, the reset state lasts 20 ticks so that the CMFB brings the output common mode from the operating point (0.08 V) to its level, and the first two dark reads agree within 0.01 mV.
- With a fixed 20 fF and the whole exposure, each level came out at 64% of its aim, because the slow zero release opens the switch about 1 us after zero falls, the diode's capacitance rises from 20.1 fF at 0 V to 28.6 fF at 0.45 V, and the exposed pixel adds 3.8 fF (AC runs at tt). The deck now takes the replica diode's capacitance at each level from an AC run in the same deck.
- With a steady light that charged the anode through the exposure, the anode still rose by 25 to 200 mV/us at the end of RD1, and the column's lag gave step gains from 0.748 to 1.016 at tt, where the old static bench gave 0.824 to 0.945. The light is now the diode's own current at the level, which holds the anode still as after a full exposure, and a flash after the zero release brings the anode to the level first. At the cold corners the steady light alone would take seconds.
- With the light changed at the flash, the released anode charged for 0.4 us with the bright line's light before the next line's darker light began, and a dark line after a bright one read 48 to 59 mV from a steady dark line at tt, ss_hot and ff_hot. Light that falls now changes at position 30, while zero shorts the anode, and light that rises changes with the flash. With the light changed at position 30 in both directions, the brighter light charged the anode ahead of the flash by up to 13 mV at tt, and the anode then fell by up to 24 mV through RD1 at levels 0.35 to 0.45 V.

The model bench also took its amplifier table from three read lines with the anode driven through 1 MOhm from 0, 0.35 and 0.7 V. They are now lit in the dark, at 20 nA and at 4.4 uA, which hold the anode at 0.510 V and 0.700 V at tt, and the whole column deck lost its resistor drive. model_agreement moved from 1.522 to 1.555 mV and the smallest step of monotonic from 3.739 to 3.735 mV (model bench at tt by ``signoff sim``).

The pixel DC bench of ``make crossings`` (benches/pixel.sp) swept a voltage into the anode through a kit resistor. It now holds the anode at each level with the photocurrent that a replica diode draws there, one operating point a level. At ss_cold it gave step gains of 0.810 to 0.939 and 0.328 V of column source room (``signoff sim`` of the crossings configuration, nominal sample); it was not run at the crossings corners again.

A reset state of 20 ticks in place of 40 left the first dark read 0.005 mV from the second and moved the settling deck's errors by 0.02 mV or less at tt.

A maximum step of 10 ns in place of 2 ns took the settling deck at tt from 11.0 to 8.5 minutes on the same loaded machine, and moved its errors by 0.01 mV and its settling times by 4 ns or less, so both decks use it.

Flow's fast corner
------------------

The flow timed hold at the kit's ff Liberty at 1.95 V and 100 C on the belief that hot is fastest, and reported 0.103 ns of hold slack. At 1.95 V the sky130_fd_sc_hd cells are faster at -40 C, and the routed block timed in OpenSTA at ff_n40C_1v95 had 0.093 ns on the reset synchronizer's direct path (clock-to-output 0.187 ns against 0.199 ns). The routed block was timed at every kit Liberty that can stand for a point of the supply and temperature range (five ff, three ss and two tt files). ff at 1.95 V and -40 C has the least hold slack and ss at 1.60 V and -40 C the least setup slack, so the flow now repairs and times hold at the former. The flow bench then gave 0 routing violations, 45.165 ns of setup slack and 0.175 ns of hold slack.


Bottom-plate level from a pixel-sized replica
---------------------------------------------

The first level source for the bottom-plate precharge copied the pixel's follower (lvt W 2 L 1) and row select with one column source of 3 uA. On a probe deck with the plates starting from a bright line's share level (1.25 V) and ideal phase edges, the level was still 87 mV (ss_cold) to 152 mV (ff_hot) above its rest at the end of a one-tick precharge, because the follower is in strong inversion at -40 C and sinks the 2 pF of the plates with only about 25 uS. A copy at a third of the current with three times the follower's length sat 24 to 48 mV above the dark column, so a length-scaled replica does not track. The level source is now three copies of the pixel's follower and select (m=3) on three times the column source, 9 uA, which sits within 1.5 mV of the dark column at every corner, and a PMOS switch on pre_b passes its current only while the plates are precharged, two ticks a line.

Precharge order against the V_CMI kick
--------------------------------------

With the top plates closed first and a one-tick precharge (top at position 2, pre at 3 to 4), the plate started RD1 50 to 54 mV above the level after a bright line at ss_cold on the probe deck, because the level and V_CMI must both carry the plates' 0.65 pC within the same tick. The precharge now opens at position 2, while the top plates float on the shorted amplifier, top closes at 3 and the precharge opens at 4. With the switched 9 uA replica, a dark line then starts RD1 within 1 mV of the level at every corner, and a line after a bright one 18 mV above it at ss_cold (14 mV at ss_hot, 9 mV at tt, 5 mV at ff_hot), with the level 11 mV above the dark column at the end of the precharge. This misses the aim of about 10 mV at ss_cold, which the settling deck's 1 nA line after a 100 nA line measures in the read.

V_CMI follower against the noise row
------------------------------------

A V_CMI source of lower current was tried in place of the 17 uA string: a 2 uA string as a reference, and an NMOS follower of six units whose gate is shifted up by a matched diode. With the diode on V_CMI itself, each plate kick pulled the follower's gate down with it, and V_CMI was still 13 to 54 mV low at the end of the precharge. With the diode on the reference tap, fed by one bias unit and drained by another, the dark noise row read 0.840 mV at ff_hot (V_CMI term 0.55 mV, against 0.12 mV with the string), because the bias mirrors' noise reaches the tap's 190 kOhm through those two currents. RC filters of 0.3 to 4 MHz on their gates cut the term by 10 to 25% only. Once the precharge came before top, the 17 uA string left V_CMI 11 mV low at the end of the precharge at ss_cold, no worse than the follower, so the string stays.

Read cycle of 41 ticks in the logic testbenches
-----------------------------------------------

The logic testbenches failed any read cycle longer than 40 ticks, a tick form of the 4 us settling limit. With the precharge the cycle to a settled output is 41 ticks, while amplify starts at 3.3 us and the output settles inside 4 us, which the settling deck measures. The testbenches now check the table itself, 41 ticks exactly, and the settling row stays with the settling deck. The column test that runs the compiled logic alone in ngspice failed with "mismatched XSPICE/co-simulator output counts: 20/21" until its deck took the new pre output.

Settling deck on the specified light range
------------------------------------------

The settling deck set its lights by anode level up to 0.45 V and left its 10 pA line unflashed near 0 V, while 10 pA to 100 nA reaches 0.41 to 0.78 V of anode after 1 ms at ss_cold. The deck now flashes every lit line to the level that its photocurrent reaches after a 1 ms exposure from 0 V, with the diode law from replicas on a grid to 0.8 V, and judges seven changes, among them a 100 nA line after a dark one and back, and a 1 nA line after a dark and after a 100 nA line. Four slips came up on the way. ngspice's ``define`` takes no ``=``, so ``define f(x) = expr`` failed on its arity. Bisecting up to the exact equilibrium put the logarithm's argument at zero at ff_hot, so the upper bound stops 1e-9 short. Treating the diode current as a pure exponential from 0 V put the 10 pA level at ff_hot at 4.6 mV instead of 2.9 mV, until the saturation current from the first two grid points was added. The post script compared a multi-line brace literal with a built list and failed a correct run, so the expected names are now a ``[list]``.

On today's circuit, before the precharge, the new deck found the largest memory in a 1 nA line after a dark one: 0.90 mV at tt and 0.81 mV at ss_cold, never settling, at both the default tolerance and 1e-4. The anode was the same within 0.015 mV in the change and the steady read up to position 2.5 and 0.86 mV apart at the end of RD1, so the memory entered through the column's step at RD1 (review case D1).

Settling deck tolerance
-----------------------

At the default relative tolerance of 1e-3 the held output at ff_hot jumped by 5.5 to 14 mV at a few ticks of the hold and recovered within two ticks, and a bright line after a dark one settled at 4.66 us on today's circuit and 4.69 us with the precharge. At reltol 1e-4 the same line settled at 3.43 and 3.63 us, so the jumps were numerical. With the precharge at ff_hot, 5e-4 left the two 1 nA changes 0.025 mV from 1e-4 and 2e-4 matched every change within 0.007 mV, so the read-cycle decks (gain and settling) run at reltol 2e-4. A settling run then takes 12 to 13 CPU-minutes against 7 to 8 at the default. Absolute held outputs moved by up to 1.27 mV and anodes by up to 0.8 mV between 1e-3 and 1e-4 at ss_cold, which cancels in every change against its steady read.

Dark RD1 term in the trim bench
-------------------------------

The trim bench's dark read (benches/dark_read.spice) first put both OTA outputs at a rail at its operating point, because the CMFB node has no DC path, so a source holds that node at its switched-capacitor level for the first 2 ns only, which also took the operating point from 763 to 48 iterations. With a 23-tick exposure the slow zero release (16 to 20 ticks at the hot corners) was still running into the precharge and RD1 and added about 0.1 mV, so the deck exposes for the full 1 ms with steps of up to 10 us and trtol=1, which a run at the default trtol had left 0.03 mV off. The first runs showed that the replica's enable edges kicked the shared vbp through the channel charge of its nine current-source units, which moved the column by up to 12 mV at each edge, about 3 mV over RD1 even with zero held, and pushed the released anode by 0.7 to 2.5 mV before RD1. The replica's gate now sits behind 500 kOhm and 3.3 pF, which cut the column's kick to 0.6 mV and the dark RD1 term at ss_hot from 0.47 to 0.54 mV to 0.22 to 0.24 mV (three samples).

Routing the logic with the precharge
------------------------------------

With the pre register and the moved calibration ticks, the flow at a 20% core left one met3 short, and on the next change of the table six violations, that detailed routing kept for over fifty iterations, so the flow bench ran past its time limit in a clean clone. A 15% core and a 20% core at placement density 0.5 both routed with no violation in 2.3 minutes, with 44.16 and 44.06 ns of setup slack and 0.184 and 0.190 ns of hold slack. The flow now uses the 15% core, which leaves the most room.
