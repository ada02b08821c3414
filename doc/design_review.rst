Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second review of the plan, also by reading alone, followed the first circuits, and its cases are S1 to S5. A third review read the first whole circuit, with one case (C1) measured on the startup waveforms of a whole CI run, and its cases are C1 to C5. A fourth review read the built design with its model, logic and drawn core, and its cases are D1 to D5. A fifth review checked the precharge plan, and its cases are E1 to E5 and F1 to F3. Every case was then run on the shortest simulation that shows it. The plan was fixed as the Fix column says, and no limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Releasing the zeroing switch dumps about 2 fC on the 22 fF anode, so a dark pixel reads 70 to 95 mV low after exposure below 105 C, while calibration holds the switch on and never sees it.
     - blocker
     - The zero gate falls on a current-starved ramp of at least 0.5 us, and an always-off dummy on the anode, driven by the complement, cancels the overlap step. Budget 1 mV at the output.
     - pixel release bench (``benches/pixel_release.sp``) at every corner; startup bench (rows function_tt, function), whose read after done is a normal read with zero released
   * - R2
     - V_CMI from a 190 kOhm Thevenin string takes a 0.2 pC kick from each bottom plate, leaving 2 to 9 mV for a dark line after a bright one.
     - blocker
     - V_CMI has its own res_high_po string of about 8 uA (Thevenin at most 50 kOhm) with 1 pF of decoupling.
     - settling bench, dark line after a bright one against the same read with long phases
   * - R3
     - A row select with its well on vdd has a threshold above the follower's source at low anode levels, so the column sticks below 0.2 to 0.3 V.
     - blocker
     - Row select is pfet_01v8_lvt in its own n-well tied to the column. The follower's source at anode 0 exceeds the select's threshold by at least 80 mV.
     - pixel DC bench (``benches/pixel.sp``) printing the headroom margin and each step's gain at every corner; gain bench
   * - R4
     - The amplify phase has no DC operating point, so .op, .ac and .noise would run on a railed circuit.
     - major
     - A DC-equivalent network of res_high_po in the ratio of C_S, C_F and C_in, the share node returned to 2 V_CMI - V_OCM, and the CMFB refresh caps replaced by 1/(f C_R). Each bench prints its common modes and fails beyond 20 mV.
     - trim, stability and noise benches at every corner. At ss_cold the trim bench's network, at code 16 as a read sees it, sits 0.016 mV from the whole column's calibration transient, and its step is 1.7% larger (nominal sample, datasheet)
   * - R5
     - A 10,000-tick exposure makes the startup bench take 50 minutes a run.
     - major
     - The exposure is an RTL parameter. The startup bench builds the logic with a short exposure, and the full exposure is a make target.
     - startup bench with the short build of the logic; the model bench runs its five 1 ms exposures with the phase driver's inputs from the deck and the CMFB clock stopped outside the reset phases (about 2 minutes a line at tt); ``make full-exposure`` runs the whole column with the default build
   * - R6
     - The rounded mean of two quantised codes misses the best code by one in about 30% of cases, which fails the calibration accuracy at the hot corners with a 1.6 mV LSB.
     - major
     - LSB 1.0 mV at tt, at most 1.3 mV at 105 C and at least 0.8 mV at ss_cold. Rounding is half up.
     - logic test with a crossing at 18.01 and a comparator offset of 1.5 LSB either way; trim bench at every corner; startup row calibration_accuracy
   * - R7
     - A comparator noise bench held at the latch's balanced point measures a state never met while integrating, over a band not tied to the strobe.
     - major
     - Noise density at the start of integration, integrated over 1/(2 T_int) with T_int from a transient at the same corner.
     - comparator bench at every corner
   * - R8
     - Standard-threshold switches are both off over most of the column range at ss_cold.
     - major
     - Every mid-rail switch is an lvt transmission gate, and the OTA input pair is pfet_01v8_lvt.
     - switch bench (``benches/pixel_switch.sp``) printing each switch's on-resistance at its worst level at every corner
   * - R9
     - The supply bench misses the logic's current, which runs in d_cosim.
     - major
     - supply_current stays open until the routed logic is simulated at transistor level.
     - supply bench at tt; ``make supply-routed`` runs the routed logic in kit cells beside the analog and fails unless done rises on its tick. The logic drew 12.1 to 12.9 uA in calibration against its 5 uA budget before its registers were put behind four clock gates. The routed logic alone in ngspice slipped at 20 of 39 rising edges at the default charge tolerance and at none with chgtol 1e-15 or 1e-16, so the slips were numerical. At 1e-15 the whole IP draws 56.4 uA over a line at tt (logic 6.7 uA), but a run takes about two hours of one core, so CI cannot hold the row and it stands in the open list
   * - R10
     - The trim correction scales with temperature while threshold mismatch does not, so a code found cold is too strong when hot.
     - minor
     - Calibration runs at every reset. The datasheet states the drift per degree for the worst code of a sweep.
     - ``make drift``: eight samples calibrated on the model at -40 C and read on the transistor transfer at -40 to 105 C (tt, 1.8 V)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - A dark line after a bright one kicks V_CMI when RD2 closes, the unrecovered kick is stored on C2, and a settling bench timed against the output's own final value cannot see it.
     - major
     - RD2 has 11 ticks in a read cycle instead of 8. The settling bench times each read against the held output of a steady line at the same level (dark after dark, bright after bright), not against its own final value, and prints V_CMI at both sampling instants.
     - settling bench at every corner
   * - S2
     - A row deselected during exposure pulls the floating anode through the follower's gate, and a reselect leaves it 15 mV or more off at 105 C, which calibration never sees.
     - major
     - The row select changes only at positions 32 and 33 of a read cycle, while the zeroing switch shorts the anode. The pixel bench measured the deselect case for reference (-2.9 mV left at ss_hot, -58 mV at ff_hot).
     - logic testbench (phase table checked every tick); pixel release bench; ``make full-exposure`` on the circuit before the bottom-plate precharge read a dark line after the full 1 ms exposure at ff_hot 0.14 mV from the calibration read, and the held calibration read drooped by at most 0.005 mV over a whole line at tt, ss_cold and ff_hot; on this release the precharge gates leak the held bottom plates at 105 C, so at ff_hot the hold moves more over a line, and the target was not run again (datasheet)
   * - S3
     - No bench measured the comparator's offset, and a large one saturates one polarity of the search while residual_offset and pretrim_in_range still pass.
     - major
     - The comparator bench measures the offset with slow rising and falling ramps. The trim bench measures each sample's comparator and crossbar offset by bisection and runs both polarities of the search with it. The case held at ss_cold, where a crossbar kick gave 11 to 13 mV, and strobe-coupled capacitors on the comparator's inputs now cancel the kick.
     - trim bench at every corner, with the project's row comparator_offset (sigma at most 1.5 mV), met at every corner since case C2 of the third review
   * - S4
     - No pin or rule tells the user when the differential output is valid, or whether the exposure includes the read cycle.
     - major
     - The line period, the exposure and the valid window are defined in ticks (doc/timing.rst). The output holds from position 39 until the next line's position 0.
     - logic testbench, which measures the line period, exposure and valid window
   * - S5
     - A stability bench that holds the share node at a fixed voltage loads the common-mode loop more than the real amplify phase, so it could pass a loop that misses 45 degrees.
     - minor
     - The share node is fed its DC level through 1 MOhm with its bottom-plate parasitic, so it floats at the crossover. The case held for the plan (crossover 9% higher with the node floating) but moved the margin by only 0.2 to 0.4 degrees, because the loop has a single dominant pole.
     - stability bench, which prints the margin with the share node floating (the row) and held (for comparison)

Review of the first whole circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - While rst and top are high the OTA's output current, offset plus trim current, flows through the output short, and the voltage across it is stored on C_F when top opens. Calibration stored it at code 16 and every read at the kept code. At ss_cold it moved by 0.40 to 0.54 mV per code, so a sample 8 codes from 16 would read about 4 mV off, and the trim bench's DC network had no reset phase to see it.
     - blocker
     - The logic drives the DAC through its own output, ``dac``, which sits at code 16 from position 1 to position 30 of every read cycle, while the short is closed, and at the search or kept code otherwise. The ``trim`` pins keep the kept code. The trim bench adds a DC operating point of the reset configuration (real output short and top-plate switches, inputs on V_CMI) in the same run as the transfer, and adds its differential output at code 16 to every code of the transfer.
     - logic testbench (``dac`` equals 16 whenever rst is high, every tick); startup bench row read_gap at every corner; at ss_cold on 8 samples with kept codes 9 to 18 the gap was 0.14 to 0.58 mV with no trend in the code (0.53 mV at code 9, where the old scheme gives about 3 mV); the trim bench prints reset_term_mv and reset_term_per_code_mv (0.33 to 0.57 mV per code at ss_cold over 30 samples)
   * - C2
     - The straight pass decides through crossbar gates 1 and 2 and the crossed pass through gates 3 and 4. The strobe kick times each path's on-resistance does not cancel in the mean of the two codes, and the trim bench used one threshold for both passes, so the term was zero by construction. At ss_cold the comparator offset sigma was 1.79 mV.
     - major
     - The trim bench measures the threshold in both polarities in one deck, so both share the sample's draw, and runs each pass with its own. Every crossbar switch is W 16 in 8 fingers (about 1 kOhm at ss_cold instead of 22 kOhm), and the strobe capacitors are W 2 L 2, which left the smallest uncancelled term. The comparator pair was not enlarged.
     - trim bench at every corner, printing threshold_crossed_mv and crossbar_term_mv, half the sum of the two thresholds; rows comparator_offset and residual_offset. Over 30 samples the offset sigma is 0.96 to 0.98 mV and the term's sigma 0.02 to 0.12 mV (schematic crossbar and comparator)
   * - C3
     - Transient simulation is noiseless and the search on the DC transfer drew no noise. About 0.3 mV rms at each strobe flips the last decision of a pass in about 20% of searches, so about 3% of columns were expected to end two codes from the best.
     - major
     - The real-number model draws the comparator's and the OTA's noise at every strobe and the sampled noise of the calibration read once per calibration, from the sample's seed, and residual_offset takes the RTL's kept code on it. The calibration read holds zero through both samples, so its sampled term has the four hold and feedback kT/C terms, and the column and V_CMI noise with the real zeroing switch closed, but no photodiode kT/C. Repeating the last strobes was not added, because the sampled read makes most of the tail. In trim bench runs made during this work on 15 ff_hot samples with 1000 calibrations each (the photodiode term then still in), 0.17% of calibrations ended above 2.5 mV, 0.06% with the strobe noise removed and none with the sampled term removed. A second dark read for the crossed pass would halve the sampled term's power in the kept code, and is not built.
     - trim bench at every corner, one model calibration a sample in CI, and ``make miss-rates`` with 1000 a sample, printing two_code_miss_percent and over_limit_percent beside residual_mv. In ``make miss-rates`` on commit 3a8d7e7, 0.21% (ss_cold) to 3.12% (ss_hot) of the calibrations ended two codes from the best and 0 to 0.020% (ff_hot) above 2.5 mV. In the CI run of commit 9f39541, 0.20% (ss_cold) to 3.10% (ss_hot) of the calibrations ended two codes from the best, 0 to 0.027% (ff_hot) above 2.5 mV, and residual_offset was 1.434 to 1.629 mV
   * - C4
     - rst gated the CMFB clock with a plain gate, so rst falling 1.5 ns after a clock edge could leave a short ph2 pulse as the output short opens.
     - minor
     - The kit's latch clock gate sky130_fd_sc_hd__dlclkp_1, whose enable passes only while clk is low. The old gate gave a 0.32 ns ph2 pulse at ff_hot on the same bench.
     - logic phase bench at every corner, with rst crossing the clock edges at eight offsets; rows cmfb_ph2_width (49.7 ns shortest) and cmfb_gap_rise, cmfb_gap_fall (at least 0.23 ns); planted fault that restores the plain gate
   * - C5
     - The residual budget had not been added up again from measured figures, and at ss_cold a one-code miss already takes 1.5 LSB of the 2.5 mV.
     - major
     - The budget below is written at ss_cold from measured terms, each with the bench that measures it. The reset-phase and crossbar terms are carried into residual_offset, the read-only terms into read_gap and the whole-circuit rows, and noise waits for the model.
     - trim bench (residual_offset), startup bench (read_gap, function), pixel release bench

Review of the built design
--------------------------

A fourth review read the design with its model, logic and drawn core, and checked D1, D2 and D4 on short pixel-level runs on the corner headers that CI writes. D1 and D2 were run again here from the same decks. The bench side of D1 and D4 and all of D5 were fixed first, and the circuit side of D1 is built in this release. D2 (a zero release that calibration can match) and D3 (the supply row with margin) are the next releases' work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - Every whole-column bench drove the anode with a voltage through 10 MOhm, a restoring conductance of 100 nS, where the specified sensor has I_ph/(n V_T), about 55 nS at 2 nA at tt and far less when cold. When RD1 connects C1 from the previous line's share level, the column steps and the step reaches the anode through the follower's gate. At tt with 2.09 nA the column at the end of RD1 differs by 0.71 mV between a dark and a bright previous line, against 0.11 mV with the 10 MOhm drive.
     - blocker
     - Bench side: gain and settling are plain decks that drive the anode with a photocurrent beside the kit diode, the model bench's amplifier lines are lit by photocurrents too, and no bench drives the anode through a resistor. Circuit side: both bottom plates are precharged before RD1, in every read and in calibration, to a level that tracks the dark column (cases E1 to E5 and F1 to F3 below). The V_CMI string keeps its 17 uA.
     - settling deck at every corner, with dark, mid, bright and 10 pA lines, bright after dark and dark after bright in the CI run of commit 3a8d7e7. tt, ss_cold and ss_hot settle in 3.48 us or less. At ff_hot a 10 pA line after a bright one ends 0.77 mV from the steady line and a bright line after a dark one takes 4.66 us, so the row stayed open until the circuit fix. With the precharge and the new deck, every change settles at every corner in the CI run of commit a33c0d0 (datasheet). The decks' dark reads agree with the whole column's first read after calibration within 0.002 mV at tt and 0.063 mV at ff_hot (datasheet)
   * - D2
     - zero and zero_b come from two separately starved ramps in the phase driver. At ff_hot zero_b crosses mid-supply 0.14 to 0.17 us before zero, and the dark anode moves -0.65 to -0.84 mV. Calibration holds zero, so residual_offset never sees this term.
     - major
     - Next release: zero_b becomes the true complement of zero from one ramp current, the pixel release bench drives the pixel through the real phase driver with mismatch as a row of its own, and residual_offset carries each sample's release term.
     - read_gap at every corner until then (startup bench)
   * - D3
     - supply_current has almost no margin. At tt the analog draws 50.6 uA and the routed logic 6.7 uA over a line, against 60 uA.
     - major
     - Next release: the V_CMI string after D1's fix, and a fifth clock gate for the position counter's upper bits.
     - make supply-routed (56.4 uA at tt until then)
   * - D4
     - Through 10 MOhm from 0.45 V the kit diode held the anode at 0.224 V at ss_hot and ff_hot, so the gain row was measured only up to 0.22 V there.
     - minor
     - The gain deck takes the diode's own current at each level from replicas on fixed sources in the same run, and a flash charges the anode to the level first. It prints the anode at each level.
     - gain deck at every corner in the CI run of commit 3a8d7e7. The top level puts the anode at 0.450 to 0.457 V at every corner, with 3.66 uA of steady light at ss_hot and ff_hot, and the step gains are 0.801 to 0.954
   * - D5
     - The flow timed hold at ff_100C_1v95, but ff_n40C_1v95 has the faster register and the logic runs at -40 C. Hold slack was 0.103 ns.
     - minor
     - The routed block was timed at every kit Liberty inside the range. The fast corner is now ff_n40C_1v95 (least hold slack) and the slow one stays ss_n40C_1v60 (least setup slack), as flow/config.mk says.
     - flow bench in the CI run of commit 3a8d7e7, with 0.175 ns of hold slack and 45.17 ns of setup slack

Review of the precharge plan
----------------------------

A fifth review checked the plan for D1 (a fixed bottom-plate level, the V_CMI string cut back, a fifth clock gate) on short read-chain decks, nominal sample, one thread each, and E1 and E2 were run again here with the same figures. A second check of the amended plan stood an ideal source at the dark column's operating point in for the level, and its cases are F1 to F3. The fixes below are built in this release except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - The precharge moves both plates from the previous line's share level while the top plates sit on V_CMI, so 2 pF times that step comes from V_CMI. With the string cut to 7 uA at ss_cold, a dark line after a 100 nA line read 0.60 mV from a dark line after a dark one.
     - blocker
     - The V_CMI string keeps its 17 uA. The precharge opens at position 2, before the top plates close at 3, and ends at 4, so the level source moves the plates for two ticks and V_CMI takes its charge while the level still holds them. A lower-current V_CMI follower was tried and failed the noise row (design failures).
     - settling deck, dark line after a 100 nA line, at every corner: 3.24 to 3.32 us, 0.01 to 0.15 mV from a dark line after a dark one (CI run of commit a33c0d0)
   * - E2
     - A fixed level of 1.3 V lifts the column at RD1 even in a dark line. At ff_hot the floating anode rose 74 mV and the diode drained it, so the column ended RD1 1.64 mV low, a term that calibration (zero held) never sees.
     - blocker
     - The level comes from a replica of the pixel's follower and select with its gate on a dark anode at ground (cell dark_level), within 1.5 mV of the dark column at every corner, on three times the column current switched on only during the precharge. Each sample's dark RD1 term (the column's change over RD1 in a released dark read minus a zero-held read, through the real phase driver) is measured in the trim bench and carried into residual_offset.
     - trim bench at every corner: dark RD1 term 0.07 to 0.21 mV over 30 samples, residual_offset 1.60 to 1.83 mV with it; startup bench: read_gap at most 0.98 mV (ff_hot) and function at most 1.34 mV (CI run of commit a33c0d0)
   * - E3
     - The settling deck's lights stopped at 0.45 V of anode and its 10 pA line had no flash, while 10 pA to 100 nA spans 0.41 to 0.78 V of anode after 1 ms at ss_cold.
     - major
     - The deck flashes every lit line to its 1 ms level and judges seven changes, among them 100 nA after dark and back, and 1 nA after dark and after 100 nA.
     - settling deck at every corner: every change settles in 3.24 to 3.69 us (CI run of commit a33c0d0)
   * - E4
     - No tick was free for the precharge, and a 10-tick RD1 gave -1.05 and +1.11 mV at ss_cold. Calibration's RD1 lasted 20 ticks against 12 in a read.
     - major
     - RD1 and every later phase moved two ticks (41-tick cycle, EXPOSURE floor 23), and calibration's read runs a line's phases from the precharge on. The timing note gives the table once.
     - logic bench (phase table on every tick, 0 failures) and read_gap (CI run of commit a33c0d0)
   * - E5
     - The supply row cannot come into CI as it is measured today, because the routed logic beside the analog takes about two hours of one core.
     - minor
     - Not in this release. The switched level source adds 0.3 uA at tt (analog 50.9 uA over a line from the supply bench).
     - open in signoff/pending
   * - F1
     - With the plates at the dark level, a lit line steps the column down at RD1 and the anode has not come back by the end of RD1 at 0.2 to 2 nA, which leaves up to 1.7 mV at tt near 1 nA against a read with no step. It depends on the present light alone.
     - major
     - The model carries the term as a table against the RD1 anode level, from a pair of short transistor reads in the model bench at its corner, one with the precharge and one whose C1 tracks the lit column from position 2. At tt the term is 1.65 mV at 1 nA and under 0.3 mV below 100 pA and above 10 nA. Without the term the model missed the transistors by 1.71 mV at 1 nA.
     - model bench: model_agreement 1.45 mV and monotonic 3.75 mV at tt (CI run of commit a33c0d0)
   * - F2
     - At the default tolerance V_CMI and the held output jumped at random ticks on the read-cycle decks, so residues of a few tenths of a millivolt could be numerical.
     - major
     - The worst changes were run at reltol 1e-4 on the old and the new circuit at every corner. The read-cycle decks run at 2e-4, which matched 1e-4 within 0.007 mV at ff_hot (5e-4 missed by 0.025 mV). The ff_hot failure of D1 (a bright line after a dark one at 4.66 us) was numerical.
     - settling deck, every corner (design failures, CI run of commit a33c0d0)
   * - F3
     - After a 100 nA line V_CMI was still 60 mV low at the end of a one-tick precharge at ss_cold, and the floating plate started RD1 58 mV above the level.
     - major
     - Precharge before top (E1). On a probe deck with ideal edges, the plate then starts RD1 18 mV above the level after a bright line at ss_cold (5 to 14 mV at the other corners) and within 1 mV after a dark line. The aim of about 10 mV is missed at ss_cold and ss_hot, and the settling deck's 1 nA line after a 100 nA line measures what it costs.
     - settling deck, 1 nA after 100 nA: 0.04 to 0.14 mV from a steady 1 nA line (CI run of commit a33c0d0)

Residual budget at ss_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^

The LSB at ss_cold is 1.22 mV at the output (trim bench, mean of 30 samples), the largest of the four corners. Each term below is taken from the CI run of commit ff41f84, with the bench that measures it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Term
     - Size
     - Bench
   * - best code, half an LSB
     - 0.61 mV at most
     - trim bench transfer
   * - rounded mean one code from the best
     - 1.22 mV more at most, about 30% of samples
     - trim bench search, logic testbench
   * - reset-phase term
     - cancels, both phases store it at code 16 (it is -2.4 to +2.3 mV there, and moves 0.33 to 0.57 mV per code at ss_cold)
     - trim bench (reset_term_mv), startup bench (read_gap)
   * - crossbar term
     - 0.052 mV sigma at ss_cold, 0.12 mV at ff_hot
     - trim bench (crossbar_term_mv)
   * - zeroing release and other read-only terms
     - 0.16 to 0.42 mV at ss_cold, -0.91 to +0.22 mV at ff_hot
     - startup bench (read_gap), pixel release bench
   * - noise at the strobes
     - 0.136 mV rms (comparator) and 0.205 mV rms (OTA output) at ss_cold, drawn at every strobe
     - trim bench (comparator_noise_mv, ota_noise_mv), in residual_offset through the model
   * - sampled noise of the calibration read
     - 0.365 mV rms at ss_cold, drawn once per calibration and cancelled by the search as if it were offset
     - trim bench (sampled_noise_mv), in residual_offset through the model

The first four terms are in residual_offset, whose mean plus three sigma was 1.21 mV at ss_cold over 30 samples. A read adds the fifth, with either sign. Over the 12 startup samples of that run the dark read after done was at most 1.43 mV (ss_cold sample 3, row function), but the worst sum of the terms above is about 2.4 mV, so a sample whose kept code misses by one and whose release pedestal is large has little margin. With the noise drawn on the model, residual_offset in the CI run of commit 9f39541 is 1.629 mV at ss_cold (mean plus three sigma of 30 samples), 0.20% of 30,000 calibrations there end two codes from the best, and 0.007% end above 2.5 mV.
