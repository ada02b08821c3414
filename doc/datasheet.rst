satcol datasheet
================

satcol reads one column of logarithmic solar-cell-mode pixels on SKY130 at 1.8 V and cancels its own output offset at every reset. The pixel's photodiode works open circuit, so its anode rises with the logarithm of the photocurrent. Each line is read twice, after the exposure (RD1) and with the photodiode shorted (RD2), and a fully differential switched-capacitor amplifier puts the difference on outp and outn. A 5-bit current-steering trim DAC at the amplifier's folding nodes cancels the column offset that remains. At reset release the logic takes one dark read with the photodiode held shorted, searches the trim code with the comparator straight and crossed, and keeps the rounded mean of the two codes, so the comparator's own offset cancels.

Pins
----

=========  =========  ===========================================================
Pin        Direction  Function
=========  =========  ===========================================================
anode      in         photodiode anode (photocurrent in)
clk        in         10 MHz clock
ibias      in         2 uA bias current, sunk into the IP
rst_n      in         reset, active low, asynchronous assertion; release restarts calibration
outp       out        differential output, positive side
outn       out        differential output, negative side
trim[4:0]  out        kept trim code after done, trial code during the search
done       out        high once calibration has finished
vdd        supply     1.62 to 1.98 V
vss        supply     ground
=========  =========  ===========================================================

The photodiode in every bench is the kit's ``sky130_fd_pr__diode_pd2nw_05v5`` (area 24.5 um2, perimeter 19.8 um, 20 fF at zero bias) between anode and the grounded n-well.

Operating conditions
--------------------

==========================  =====================  ==========================================
Condition                   Range                  Note
==========================  =====================  ==========================================
supply                      1.62 to 1.98 V
temperature                 -40 to 105 C
clock                       10 MHz                 one phase change per tick
bias current                2 uA
column line                 1 pF                   the pixel's column, with the column source
output load                 0.5 pF on each output
==========================  =====================  ==========================================

Timing
------

The logic runs lines of ``EXPOSURE + 19`` ticks, 10,019 ticks (1.0019 ms) by default. A read cycle gives the tick table 41 ticks (4.1 us) from the end of the previous output to the start of the valid window, with amplify starting at 3.3 us, and the output is then valid for ``EXPOSURE - 22`` ticks (9,978 ticks by default). The settling row is judged on the output itself. Calibration ends with done rising 196 ticks (19.6 us) after reset release, and the first exposure starts on the next tick. The phase tables are in doc/timing.rst.

Results
-------

Every row of the specification and the project's own rows, worst at each corner, from the CI run of commit a33c0d0 (``.ci/run`` in a fresh clone with an empty HOME). A sampled row shows its statistic over 30 or 3 mismatch samples, and any other row its worst sample. The table is written by ``tclsh scripts/datasheet.tcl build/signoff/satcol/spec/values.csv signoff/satcol.limits.toml signoff/satcol.toml`` from that run's values.

====================  ===============  ====  ================  ================  ================  ================  ==========
Row                   Limit            Unit  tt                ss_cold           ss_hot            ff_hot            Netlist
====================  ===============  ====  ================  ================  ================  ================  ==========
gain                  >= 0.75, <= 1.0  V/V   0.8236 to 0.9517  0.8227 to 0.9495  0.8013 to 0.9538  0.8133 to 0.9501  schematic
dark_noise            <= 0.8           mV    0.5547            0.4793            0.5789            0.6354            schematic
settling              <= 4             us    3.648             3.639             3.69              3.641             schematic
supply_current        <= 60            uA    --                --                --                --                --
comparator_noise      <= 0.5           mV    0.1767            0.1362            0.2031            0.2213            schematic
dm_stability          >= 60            deg   86.54             86.77             87.02             85.99             schematic
cm_stability          >= 45            deg   88.26             88.4              88.33             88.19             schematic
residual_offset       <= 2.5           mV    1.722             1.73              1.603             1.825             schematic
pretrim_in_range      >= 0             mV    8.54              8.416             5.039             8.71              schematic
pretrim_offset        reported         mV    3.258             4.161             3.429             3.198             schematic
trim_lsb              reported         mV    1.101             1.223             0.8972            1.107             schematic
calibration_time      <= 40            us    19.65             19.65             19.65             19.65             schematic
calibration_accuracy  <= 1.5           mV    0                 0.4297            0                 0.4906            schematic
function_tt           <= 2.5           mV    0.4669            --                --                --                schematic
function              <= 2.5           mV    0.7305            1.339             0.4535            0.7532            schematic
model_agreement       <= 4             mV    1.448             --                --                --                schematic
monotonic             >= 0             mV    3.754             --                --                --                schematic
logic_bench           <= 0             --    0                 --                --                --                configured
logic_reset           <= 0             --    0                 --                --                --                configured
route                 <= 0             --    0                 --                --                --                configured
setup_slack           >= 0             ns    44.16             --                --                --                configured
hold_slack            >= 0             ns    0.1843            --                --                --                configured
comparator_offset     <= 1.5           mV    0.9655            0.9557            0.983             0.9859            schematic
read_gap              <= 1.0           mV    0.4997            0.7269            0.5421            0.9839            schematic
cmfb_ph2_width        >= 40            ns    49.85             49.7              49.68             49.87             schematic
cmfb_gap_rise         >= 0.1           ns    0.291             0.4798            0.419             0.235             schematic
cmfb_gap_fall         >= 0.1           ns    0.2936            0.4779            0.4208            0.2334            schematic
====================  ===============  ====  ================  ================  ================  ================  ==========

The last column gives the netlist in sign-off's terms. "schematic" means every block as its schematic except the OTA and trim DAC, which are simulated as their extracted layouts, and "configured" marks the benches that simulate no transistor netlist of their own corner (logic, flow). model_agreement, monotonic and the search of residual_offset run on the real-number model, and every other figure comes from transistors. Rows with one figure are held at tt alone by the specification.

One row is open, and sign-off keeps no figure of it. supply_current has no figure in CI, because the CI bench runs the logic in d_cosim, and the analog alone draws 50.9 uA over a read line at tt in the run above (50.6 uA before the precharge). The routed logic in kit cells beside the analog (``make supply-routed``, chgtol 1e-15) gave the figures below on the design before the precharge, with done on its tick 192. It was met, but a run takes about two hours of one core, so CI cannot hold the row and it stays open. That target was not run again on this release.

==========================================  ==============  ===========
Window at tt                                Whole IP (uA)   Logic (uA)
==========================================  ==============  ===========
calibration, reset release to done          55.231          7.887
calibration's dark read (for a read cycle)  59.801          9.202
first 20 ticks after done (for exposure)    56.427          6.666
whole line, 10,019 ticks                    56.439          6.675
==========================================  ==============  ===========

A transistor run cannot reach the end of a 10,019-tick line, so the line is put together from two windows, weighted by their ticks: the calibration's dark read, which switches the same nets as a line's 35-tick read cycle, and the first 20 ticks after done for the rest of the line. The read cycle's zero edges and top rise and the counter's upper bits are in neither window. idd_ua is the larger of the line and calibration, 56.439 uA. The logic draws more than the 5 uA of its budget, and the analog 49.8 uA. The figures come from one run of ``make supply-routed`` on commit c26ed4f's bench (the analog blocks on their schematics with the OTA and trim DAC extracted, the logic as the routed netlist of the flow in kit cells), which took 116 minutes of one core.

Read cycles on the photodiode
-----------------------------

Before RD1, in every read and in calibration's read, both bottom plates are precharged to a level that tracks the dark column. The level comes from the cell dark_level, three copies of the pixel's follower and row select with the follower's gate on a dark anode at ground, on three times the column current. Its 9 uA flows only during the two-tick precharge (positions 2 to 4), so it adds 0.3 uA to the supply at tt, and its current sources' gate sits behind 500 kOhm and 3.3 pF so that their enable edges stay off the shared vbp. A dark line therefore sees almost no step at RD1, and the column's step no longer depends on the line before.

The gain and settling rows come from plain read-cycle decks around one include (benches/read_cycle.spice), run at reltol 2e-4. It feeds the phase driver the logic's read-cycle outputs through kit buffers, with the kept code at 15, so all five DAC bits move at positions 1 and 32, and the anode is lit by a photocurrent beside the kit diode. In the gain deck the steady light at each level is the diode's own current there, from replicas of the diode on fixed sources in the same run, so the anode stands still through RD1 as after a full exposure. A flash from position 48 of the line before, after the slow zero release, to position 3 charges the anode to the level first.

==============================  ==============  ==============  ==============  ==============
Gain deck                       tt              ss_cold         ss_hot          ff_hot
==============================  ==============  ==============  ==============  ==============
anode at RD1, level 0 (mV)      -0.064          0.297           -0.136          -0.699
anode at RD1, level 9 (V)       0.4507          0.4565          0.4501          0.4501
steady light, level 9           3.66 nA         1.15 pA         3.66 uA         3.66 uA
flash, level 9                  25.49 nA        27.39 nA        none            none
step gains                      0.824 to 0.952  0.823 to 0.950  0.801 to 0.954  0.813 to 0.950
==============================  ==============  ==============  ==============  ==============

The settling deck holds each lit line at its photocurrent (100 nA, 1 nA and 10 pA) after a flash to the level that the light reaches after a 1 ms exposure from 0 V, and the bright line at the 0.45 V level. It times seven changes, each against a line read after the same light. Each entry is the time from the previous hold's end to the last entry into the 0.5 mV band, and the error at the end of the hold.

==============================  ==============  ==============  ==============  ==============
Change (us / mV)                tt              ss_cold         ss_hot          ff_hot
==============================  ==============  ==============  ==============  ==============
bright after dark               3.61 / 0.08     3.59 / 0.03     3.69 / 0.03     3.64 / 0.01
dark after bright               3.25 / 0.06     3.32 / 0.10     3.25 / 0.01     3.24 / 0.07
100 nA after dark               3.65 / 0.03     3.64 / 0.02     3.65 / 0.01     3.61 / 0.01
dark after 100 nA               3.25 / 0.06     3.32 / 0.15     3.25 / 0.01     3.24 / 0.05
1 nA after dark                 3.60 / 0.19     3.62 / 0.17     3.57 / 0.06     3.54 / 0.05
1 nA after 100 nA               3.62 / 0.05     3.64 / 0.04     3.60 / 0.14     3.56 / 0.11
10 pA after bright              3.58 / 0.05     3.59 / 0.01     3.40 / 0.02     3.39 / 0.07
==============================  ==============  ==============  ==============  ==============

Both tables come from the CI run of commit a33c0d0 (every block on its schematic with the OTA and trim DAC extracted). On the circuit before the precharge the same deck found a 1 nA line after a dark one 0.90 mV (tt) and 0.81 mV (ss_cold) from the steady line, never settling. At the default tolerance the held output jumped by several millivolts at a few ticks at ff_hot, which was the 4.66 us of the earlier release (design failures).

The 1 ms levels of the settling deck are 0.241, 0.404 and 0.567 V at tt for 10 pA, 1 nA and 100 nA, 0.407, 0.649 and 0.775 V at ss_cold, and 0.003, 0.092 and 0.290 V at both hot corners. At -40 C the anode reaches 0.41 to 0.78 V over the specified light range, above the gain row's 0.45 V window, where the column source leaves saturation.

The decks stand in for the logic with sources and kit buffers, and run without a calibration at a kept code of 15. On the circuit before the precharge (CI run of commit 3a8d7e7) their dark read agreed with the whole column's first dark read after calibration within 0.002 mV at tt and 0.063 mV at ff_hot. That comparison was not run again on the precharged read.

Dark and lit RD1 terms
----------------------

Calibration holds zero, so it never sees what a released anode does during RD1. The trim bench measures each sample's dark RD1 term, the column's change over RD1 in a dark read with zero released through the real phase driver after a 1 ms exposure, minus its change over RD1 in calibration's zero-held read, and residual_offset carries it. The anode's peak excursion over RD1 in the released read is printed beside it.

==============================  ==============  ==============  ==============  ==============
30 samples                      tt              ss_cold         ss_hot          ff_hot
==============================  ==============  ==============  ==============  ==============
dark RD1 term, mean (mV)        0.141           0.101           0.158           0.178
dark RD1 term, range (mV)       0.110 to 0.161  0.069 to 0.139  0.125 to 0.196  0.147 to 0.206
anode peak over RD1 (mV)        -2.18 to 0.10   -1.86 to 0.06   -2.08 to -0.34  -2.54 to -0.57
==============================  ==============  ==============  ==============  ==============

A lit line steps the column down onto the precharged C1 at RD1, and the follower's gate pulls the anode with it. From about 0.1 to 5 nA the anode has not come back when RD1 ends, which leaves a term of the response that depends on the present light alone. The model bench measures it from a pair of short transistor reads at its corner, one with the precharge and one whose C1 tracks the lit column from position 2, and the model adds it to the RD1 column (model/read_chain.sv).

=============  ==============  ==============  ==============  ==============
Light (mV)     tt              ss_cold         ss_hot          ff_hot
=============  ==============  ==============  ==============  ==============
10 pA          -0.040          -0.521          -0.267          0.125
100 pA         0.265           0.295           0.102           0.162
300 pA         0.798           0.784           0.239           0.312
1 nA           1.647           1.142           0.526           0.588
3 nA           1.007           0.408           0.510           0.451
10 nA          0.039           -0.007          0.034           0.040
100 nA         -0.009          -0.018          -0.076          0.048
=============  ==============  ==============  ==============  ==============

The tt column comes from the model bench's pair run with the design as committed in b0a4bf4, and the other three from the same bench run at those corners outside CI on the same commit (the ss_cold pair run is identical to the committed one). The term's table in the CI run of commit a33c0d0 is in the Response section.

Response
--------

The response is the differential output against photocurrent after a 1 ms exposure. It is linear in the anode voltage at low light and logarithmic once the anode nears its open-circuit voltage, about 77 mV a decade at tt from 100 pA up.

The real-number model (model/) takes every parameter from block simulations at the corner of the run. A DC sweep of the kit diode gives I_s and n over 10 pA to 100 nA, an AC sweep of the biased pixel gives the anode capacitance from 0 to 0.8 V, a DC sweep of the pixel with its column source gives the follower, and three short read lines, dark and lit at 20 nA and 4.4 uA (about 0.51 V and 0.70 V of anode), give the transfer from column difference to output, and a pair of short reads per light gives the lit-line RD1 term. The transistor side is one run of five read lines, each after a full 1 ms exposure, with the phase driver's inputs following the logic's read cycle and the trim DAC at code 16.

=============  ==========  ================  ===============
Photocurrent   Model (mV)  Transistors (mV)  Difference (mV)
=============  ==========  ================  ===============
10 pA          209.500     208.052           1.448
100 pA         285.209     285.072           0.137
1 nA           362.900     362.975           -0.075
10 nA          438.464     438.592           -0.128
100 nA         516.167     516.129           0.038
=============  ==========  ================  ===============

The model agrees with the transistors within 1.45 mV at tt (limit 4 mV). From 1 pA to 1 uA, at 20 points a decade, the model's response rises by at least 3.75 mV a step, so it is monotonic (stretch row). Both figures come from the model bench in the CI run of commit a33c0d0, with the OTA and trim DAC extracted and every other block on its schematic. The model adds the lit-line RD1 term (previous section) to the RD1 column. Without it the model missed the transistors by 1.71 mV at 1 nA, and before the precharge (CI run of commit 3a8d7e7) the agreement was 1.56 mV.

.. image:: response.png

Trim and calibration
--------------------

The trim DAC moves the output by about 1 mV a code (trim_lsb), and its 32 codes cover the pre-trim offset of every sample with margin (pretrim_in_range). Calibration searches the code in each crossbar polarity on the held dark read and keeps the rounded mean of the two codes. residual_offset takes each sample's transistor DC transfer, the reset-phase term that the output short stores at code 16, and the comparator's thresholds in both polarities, and runs the logic's own search on the real-number model, which draws the comparator's and the OTA's noise at every strobe and the sampled noise of the calibration read once per calibration.

=======================================  =======  =======  =======  =======
Figure over 30 samples                   tt       ss_cold  ss_hot   ff_hot
=======================================  =======  =======  =======  =======
residual_offset, mean + 3 sigma (mV)     1.570    1.626    1.427    1.721
largest residual of a sample (mV)        1.420    1.396    1.255    1.728
calibrations two codes from the best     0.74%    0.21%    3.12%    1.92%
calibrations above 2.5 mV                0.003%   0.007%   0%       0.020%
worst of 30,000 calibrations (mV)        2.554    2.688    2.412    2.832
trim_lsb, mean (mV)                      1.101    1.223    0.897    1.107
pretrim_offset, sigma (mV)               3.26     4.16     3.43     3.20
pretrim_in_range, least margin (mV)      8.54     8.42     5.04     8.71
comparator_offset, sigma (mV)            0.966    0.956    0.983    0.986
comparator noise at a strobe (mV rms)    0.177    0.136    0.203    0.221
OTA output noise at a strobe (mV rms)    0.255    0.205    0.268    0.316
calibration read, sampled (mV rms)       0.420    0.365    0.454    0.477
=======================================  =======  =======  =======  =======

Each sample's residual is that of its own first calibration on the model, and the rates count all 1000 calibrations of each of the 30 samples. The figures of this table come from the trim bench in the CI run of commit 3a8d7e7, before the precharge, and the rates from ``make miss-rates`` on the same commit. In the CI run of commit a33c0d0 each sample's residual also carries its dark RD1 term, and residual_offset is 1.722, 1.73, 1.603 and 1.825 mV at tt, ss_cold, ss_hot and ff_hot (results table). The LSB, pre-trim, range and comparator rows are the same there, the largest residual of a sample moves with the term, and the miss rates were not run again with it. The two-code misses come mostly from the sampled noise of the calibration read, which the search cancels as if it were offset, and at ss_hot from the small LSB (0.9 mV). At ff_hot residual_offset is 0.098 mV higher than with the threshold search's earlier 0.1 ns step, because five of the 60 thresholds there came out one bisection step (0.125 mV) apart (doc/failures.rst).

The trim bench's DC-equivalent network stands in for the amplify phase. Against three transistor read lines at tt (a diagnostic run of the model bench) it gave a closed-loop gain of 0.9918 where the reads gave 0.9994, because its resistors load the OTA's outputs, and an offset at code 16 of -0.58 mV where the reads gave -0.78 mV, because it has no switch charge. The 0.2 mV is nearly the same at every code, so residual_offset, judged on the network's transfer, can differ from a real read by about that much.

At ss_cold, the worst corner, we compared the network with the real operation it stands for, the whole column's calibration transient, on the nominal sample (no mismatch). The startup bench reads the output at every strobe of the search, so its visited codes give the transfer that the real search sees.

==========================================  =======  ==========  ==========
Figure at ss_cold, nominal sample           Network  Transient   Difference
==========================================  =======  ==========  ==========
offset at code 16 as a read sees it (mV)    -0.834   -0.818      0.016
step a code (mV)                            1.2195   1.1985      -1.7%
kept code                                   15       15          0
==========================================  =======  ==========  ==========

The network's figure at code 16 is its amplify-phase offset (-0.609 mV) plus the reset-phase term (-0.226 mV). The transient's step is a least-squares fit over the codes that its two searches visited, and the network's is taken end to end. The network's larger step moves a code eight from the best by at most 0.17 mV, and the kept code, one or two from the best, by 0.04 mV or less. An earlier comparison against the model bench's read lines at ss_cold reported 0.59 mV at this point, because it set the network's offset halfway between codes 15 and 16 against the reads at code 16, half a step apart. Both runs were made outside CI on the schematic with the OTA and trim DAC extracted (``signoff sim`` of the trim and startup benches at ss_cold with ``--samples 0``, commit bf21f2b).

.. image:: trim_transfer.png

The plot shows one sample's transfer at tt, 1.8 V, at -40, 27 and 105 C (``make drift``). The code kept at -40 C moves the residual by at most 3.56 uV/C over eight samples (sample 8, code 12), so a column calibrated at -40 C reads 0.52 mV further off at 105 C. Calibration runs at every reset, which removes this drift for a sensor that is reset once it is warm.

================  =======  =======  =======  =======  =======
Sample (kept)     -40 C    -10 C    27 C     65 C     105 C
================  =======  =======  =======  =======  =======
1 (17)             -0.070    0.001    0.093    0.187    0.279
2 (14)              0.383    0.377    0.343    0.295    0.254
3 (14)             -0.223   -0.239   -0.305   -0.389   -0.476
4 (19)              0.541    0.526    0.599    0.729    0.861
5 (16)             -0.297   -0.246   -0.200   -0.168   -0.148
6 (12)              0.569    0.533    0.416    0.259    0.097
7 (15)             -0.546   -0.574   -0.613   -0.656   -0.704
8 (12)              0.382    0.321    0.196    0.038   -0.134
================  =======  =======  =======  =======  =======

Residuals are in mV, from ``make drift`` on the design of commit 9f39541, run before that commit was made (transistor DC transfer with the OTA and trim DAC extracted, code kept by the model's search at -40 C).

.. image:: calibration.png

The calibration trace comes from the startup bench at tt (``make sim`` on commit ff41f84, whose circuits and logic are those of commit 9f39541). The output steps with each trial code of the two searches and settles at the kept code.

Full exposure
-------------

``make full-exposure`` runs the whole column with the default build of the logic (10,000-tick exposure) at tt, ss_cold and ff_hot. After done, the calibration's dark read stays on the outputs through the whole first exposure, so the bench prints its droop across a full line and the drift of the floating OTA inputs (xp, xn), which shows the leakage of the hold at 105 C. Read 0 then follows the full 1 ms exposure, lit at 1 nA at tt and ss_cold and dark at ff_hot, where the floating anode leaks most (case S2 of the design review).

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
photocurrent                   1 nA      1 nA      dark
held output at tick 200 (mV)   0.5331    0.3791    0.5240
droop over the line (mV)       +0.0026   +0.0047   -0.0053
xp and xn drift (mV)           -2.163    -4.881    +5.027
anode after exposure (V)       0.40588   0.65078   -0.00001
read 0 (mV)                    364.224   584.128   0.664
read 0 minus held (mV)         363.691   583.749   0.140
=============================  ========  ========  ========

These figures come from the circuit before the bottom-plate precharge. On it, over a whole 1 ms line the held output moved by at most 0.005 mV, and the hold capacitors' leakage moved xp and xn together by 2 to 5 mV, with 0.0001 mV or less between them. On this release the precharge gates leak the held bottom plates at 105 C, so at ff_hot the held output and xp, xn move more over a line than the table shows; ``make full-exposure`` was not run again on this release. At ff_hot a dark line read after the full exposure sat 0.14 mV from the calibration read; this release's read gap is the read_gap row of the results table. At tt the 1 nA read agreed within 1.9 mV with the model bench's transistor read line at 1 nA on that circuit (362.378 mV, CI run of commit 9f39541). At ss_cold 1 nA lifted the anode to 0.651 V, above the 0.45 V range of the gain row, so that read is outside what the gain row covers.

The figures come from one run at each corner of ``make full-exposure`` on commit 507f08b, whose circuits and logic are those of commit a60b306, with every analog block on its schematic, the OTA and trim DAC extracted and the logic in d_cosim. Each run took 1 hour 27 minutes to 1 hour 35 minutes of one core and 443,000 to 516,000 time points, and raised done on its tick.

Layout
------

The OTA and the trim DAC are drawn in Magic by one Tcl script each, with the kit's device generators. The OTA's input pair is a common-centroid cross-quad, its folded sinks and CMFB-controlled loads are interdigitated, and dummies close each row. The DAC's binary units sit around one common centre with the LSB unit in the middle and dummy rows at both ends. Both pass DRC (KLayout's deck and Magic's full rules) and LVS in their own sign-off configurations (SIGNOFF PASS in the CI run of commit 507f08b), and every column bench simulates their extracted netlists (capacitance only).

=========  ========  ====================================================
Block      Area      Row on the extracted netlist, worst over four corners
=========  ========  ====================================================
ota        9052 um2  open-loop gain at least 46 dB: 47.7 dB (ff_hot)
trim_dac   5370 um2  DNL at most 0.05 LSB: 0.0009 LSB (ss_hot)
=========  ========  ====================================================

.. list-table::

   * - .. image:: ota_layout.png
     - .. image:: trim_dac_layout.png
