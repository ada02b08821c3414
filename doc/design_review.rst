Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported only faults that they could show. A second review of the plan, also by reading alone, followed the first circuits, and its cases are S1 to S5. Every case was then run on the shortest simulation that shows it. The plan was fixed as the Fix column says, and no limit was eased.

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
     - trim, stability and noise benches at every corner
   * - R5
     - A 10,000-tick exposure makes the startup bench take 50 minutes a run.
     - major
     - The exposure is an RTL parameter. The startup bench builds the logic with a short exposure, and the full exposure is a make target.
     - startup bench with the short build of the logic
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
     - supply bench at tt; the row stands in the open list
   * - R10
     - The trim correction scales with temperature while threshold mismatch does not, so a code found cold is too strong when hot.
     - minor
     - Calibration runs at every reset. The drift is to be stated in the datasheet from a model sweep.
     - none yet, because the model is not built (open list)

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
     - logic testbench (phase table checked every tick); pixel release bench; the full 1 ms dark read at ff_hot is not built yet (open list)
   * - S3
     - No bench measured the comparator's offset, and a large one saturates one polarity of the search while residual_offset and pretrim_in_range still pass.
     - major
     - The comparator bench measures the offset with slow rising and falling ramps. The trim bench measures each sample's comparator and crossbar offset by bisection and runs both polarities of the search with it. The case held at ss_cold, where a crossbar kick gave 11 to 13 mV, and strobe-coupled capacitors on the comparator's inputs now cancel the kick.
     - trim bench at every corner, with the project's row comparator_offset (sigma at most 1.5 mV), which is still missed at ss_cold (open list)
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
