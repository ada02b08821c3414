# satcol

satcol is a self-calibrating column readout for a logarithmic solar-cell-mode pixel on SKY130 at 1.8 V, for automotive and industrial vision sensors, where column fixed-pattern noise is the known weakness. Its main figure is a residual output offset of 2.5 mV after start-up calibration.

The pixel's photodiode works open circuit, so its anode settles to the logarithm of the photocurrent. Each line is read twice: RD1 samples the column after the exposure, the zeroing switch then shorts the photodiode, and RD2 samples the dark reference. A fully differential folded-cascode OTA takes the difference of the two samples onto its outputs with a gain of C_S/C_F = 1, which removes the pixel's own offset. The column offset that remains is trimmed by a 5-bit current-steering DAC at the OTA's folding nodes. The DAC sits at code 16 whenever the output short is closed, in calibration and in every read, so both store the same residue on the feedback capacitors. At every reset the logic takes one dark read with the zeroing switch held, runs a successive-approximation search on the trim code with the comparator straight and crossed, and keeps the rounded mean of the two codes, so the comparator's own offset cancels.

```
 I_ph -> anode -[pixel: zero nfet + dummy, lvt PMOS follower, lvt row select]-> col (1 pF line)
                                                              |   column_source (3 uA)
                          sample_hold: C1 (RD1), C2 (RD2), 1 pF MIM, lvt transmission gates
                                                              | xp, xn
          feedback: C_F pair, output short --> ota (folded cascode, lvt PMOS pair) --> outp, outn
                             cmfb (switched capacitor) --'   ^ fold_p, fold_n            |
                                  trim_dac (5 bit, drive: dac[4:0]) --'       crossbar -> comparator
   bias (from ibias): mirrors, cascode biases, V_CMI, V_OCM                                  | cmp
   phase_driver (kit cells): switch drives, slow zero release, gated CMFB phases <-- satcol_ctrl (SystemVerilog)
                                                                             --> trim[4:0], done
```

## Results

Every figure below comes from `signoff run signoff/satcol.toml`, called by `.ci/run` in a fresh clone of commit ff41f84 with an empty HOME on 2026-12-21, which took 80 minutes on 8 cores. The OTA and the trim DAC are simulated as their extracted layouts and every other block as its schematic, which signoff's status column calls "on the schematic". The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C).

That run ended in SIGNOFF FAIL, for one reason outside the pending list: the gain bench had not finished after its 30 minutes at any corner while every core was busy, so the gain row has no figure there. The gain bench now has 90 minutes. Run after CI by `signoff sim signoff/satcol.toml gain` on the same design, with four other runs beside it, it took 42 minutes at ss_hot and gave a step gain of 0.801 to 0.893 there (met, 0.75 to 1.0). At tt, ss_cold and ff_hot, run together in 41 minutes, it gave 0.824 to 0.945, 0.823 to 0.950 and 0.813 to 0.899, so the gain row is met at every corner from 0.801 to 0.950 (OTA and DAC extracted).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from anode to differential output, anode 0 to 0.45 V | at least 0.75, at most 1 |  | V/V |  |  |  | not measured |
| dark output noise, rms, .noise plus sampled kT/C of photodiode and hold capacitors | at most 0.8 | 0.6354 | mV | ff_hot | 0.4793 | 0.6354 | met on the schematic |
| read cycle settled to 0.5 mV, 1 pF column line, 0.5 pF on each output | at most 4 |  | us |  |  |  | not measured |
| supply current at typical | at most 60 |  | uA |  |  |  | not measured |
| comparator input-referred noise, rms, estimated from .noise | at most 0.5 | 0.2213 | mV | ff_hot | 0.1362 | 0.2213 | met on the schematic |
| OTA differential loop phase margin in the amplify phase, real loads | at least 60 | 85.986 | deg | ff_hot | 85.986 | 87.018 | met on the schematic |
| OTA common-mode loop phase margin through the switched-capacitor CMFB | at least 45 | 88.188 | deg | ff_hot | 88.188 | 88.399 | met on the schematic |
| residual output offset after calibration, mean plus 3 sigma of 30 samples (transistor DC transfer, search on the model) | at most 2.5 | 1.2091 | mV | ss_cold, 3sigma of 30 samples | -0.50725 | 1.2091 | met on the schematic |
| pre-trim offset inside the trim range, in every sample | at least 0 | 5.0389 | mV | ss_hot sample 25 | 5.0389 | 18.257 | met on the schematic |
| pre-trim output offset, sigma of 30 samples (reported) | no limit | 3.2586 | mV | tt, sigma of 30 samples | 3.201 | 4.1543 | measured on the schematic (stretch) |
| trim step at the output, mean of 30 samples (reported) | no limit | 1.1 | mV | tt, mean of 30 samples | 0.8969 | 1.2227 | measured on the schematic (stretch) |
| calibration done after reset release at 10 MHz (transistors with logic) | at most 40 | 19.253 | us | ss_cold sample 1 | 19.253 | 19.253 | met on the schematic |
| final code's offset minus the best code's (transistors with logic) | at most 1.5 | 0.9674 | mV | ff_hot sample 2 | 0 | 0.9674 | met on the schematic |
| dark output offset after start-up calibration, typical | at most 2.5 | 0.4597 | mV | tt | 0.4597 | 0.4597 | met on the schematic |
| dark output offset after start-up calibration, every corner, 3 mismatch samples | at most 2.5 | 1.4279 | mV | ss_cold sample 3 | 0.0202 | 1.4279 | met on the schematic |
| model against transistors, response from 10 pA to 100 nA | at most 4 |  | mV |  |  |  | not measured |
| response monotonic from 1 pA to 1 uA (model) | at least 0 |  | mV |  |  |  | not measured (stretch) |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing violations | at most 0 |  |  |  |  |  | not measured |
| setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| comparator offset with its crossbar, referred to the OTA outputs, sigma of 30 samples | at most 1.5 | 0.98324 | mV | ff_hot, sigma of 30 samples | 0.95575 | 0.98324 | met on the schematic |
| dark read after done minus the kept code's offset in calibration (transistors with logic) | at most 1 | 0.9066 | mV | ff_hot sample 2 | 0.0357 | 0.9066 | met on the schematic |
| shortest ph2 pulse of the CMFB clock with rst crossing the clock edges | at least 40 | 49.681 | ns | ss_hot | 49.681 | 49.874 | met on the schematic |
| non-overlap from ph1 falling to ph2 rising, every pulse | at least 0.1 | 0.235 | ns | ff_hot | 0.235 | 0.4798 | met on the schematic |
| non-overlap from ph2 falling to ph1 rising, every pulse | at least 0.1 | 0.2334 | ns | ff_hot | 0.2334 | 0.4779 | met on the schematic |

Every row without a figure stands in signoff/pending. The supply bench measures 50.6 uA for the analog at tt and withholds the row's figure, because the logic runs in d_cosim and draws no current there. The settling bench settles in 3.42 us at worst at tt, ss_hot and ff_hot. At ss_cold a dark line after a bright one settles in 3.04 us, but a bright line after a dark one holds 0.56 mV from a steady bright line and never settles to 0.5 mV (three attempts in doc/failures.rst). The model, the logic bench and the flow are not built yet.

residual_offset still searches the trim bench's DC transfer in Tcl, with the reset-phase term and both crossbar thresholds of each sample but without the noise at each strobe, which waits for the model (case C3 in doc/design_review.rst).

The main function at work, from the startup bench at tt (written by `make sim`): the search in each comparator polarity, the kept code and the dark read after done.

![calibration at tt](doc/calibration.png)

## Drawn blocks

The OTA and the trim DAC are drawn in Magic by one short Tcl script each (layout/), with the kit's own device generators and explicit wiring. Each has its own configuration of kind analog, with zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, one row of its own on the extracted netlist, and a planted layout fault.

| Block | Matching | Area | Row, worst over the four corners (extracted) |
|---|---|---|---|
| ota | input pair as a common-centroid cross-quad, folded sinks and CMFB-controlled loads interdigitated, end dummies | 9052 um2 | open-loop gain with the amplify-phase loads at least 46 dB: 47.7 dB at ff_hot, 51.0 dB at best (SIGNOFF PASS in the same CI run) |
| trim_dac | binary units around one common centre, LSB unit at the centre, dummy rows at both ends | 5370 um2 | DNL at most 0.05 LSB: 0.0009 LSB at ss_hot (SIGNOFF PASS in the same CI run) |

In signoff/satcol.toml both blocks carry their layout keys, so every bench of the column simulates their extracted netlists (capacitance only).

| OTA | trim DAC |
|---|---|
| ![OTA layout](doc/ota_layout.png) | ![trim DAC layout](doc/trim_dac_layout.png) |

## Run time

CI aims at 30 minutes on 8 cores, and the run above took 80. Almost all of it is the whole-column transients of signoff/satcol.toml, each with the logic in d_cosim and one thread a run:

| Bench | Runs | Time a run with every core busy |
|---|---|---|
| gain (calibration, then ten read cycles) | 4 | over 30 minutes (42 with five runs on the machine) |
| settling (calibration, then five read cycles) | 4 | about 24 minutes |
| startup (calibration, then one dark read) | 13 | about 15 minutes |
| supply (calibration and a read cycle) | 1 | about 13 minutes |
| trim (DC transfer and threshold searches, 30 samples a corner) | 120 | about 1 minute, 18 minutes in all |
| logic_phase, and its planted fault | 8 | about 4 minutes |

The drawn OTA and DAC configurations take about 30 seconds each. Drawing the blocks made the column's transients slower, because their extracted netlists carry every wiring capacitance. Runs that are too long for CI are make targets: `make crossings` for the range crossings.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf cell into build/xschem, compiles the logic for d_cosim into build/rtl and draws the OTA and trim DAC into build/layout |
| `make layout` | runs each Magic script in layout/, which writes the block's .mag and GDS into build/layout |
| `make sim` | runs the whole circuit at tt from the supply ramp through calibration to a dark read, prints the calibration time, final code and residual offset, and plots the calibration into build/plots/calibration.png |
| `make test` | runs the tcltest suite of the measurement scripts and the logic's Icarus testbench |
| `make crossings` | runs each block's shortest bench and one startup run at the range crossings that the corners miss (recorded in doc/crossings.rst); too long for CI |
| `.ci/run` | installs what is missing, builds, tests and runs `signoff run` on every configuration in signoff/ |

The pins, the phase timing and the valid output window are given in doc/timing.rst. The review cases and the residual budget are in doc/design_review.rst, and every design failure with its cause and fix in doc/failures.rst.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which judges every row of the specification over corners and mismatch; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench, with the logic running in Icarus inside the transistor simulation |
| xschem | the leaf schematics, netlisted to SPICE |
| Magic | the OTA and trim DAC layouts; with KLayout and Netgen, the DRC, LVS and extraction that `signoff` runs |
| Icarus Verilog | the logic in d_cosim and its testbench |
| Tcl 8.6 with tcltest | the measurement scripts and their tests |
| gnuplot (Debian's gnuplot-nox) | the calibration plot of `make sim` |
| sky130A under $PDK_ROOT | device models, xschem symbols and standard cells |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | the readout and satcol levels, hand-written SPICE |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches |
| scripts/ | the Tcl measurement library |
| layout/ | one Magic Tcl script for each drawn block |
| signoff/ | the configurations (satcol, ota, trim_dac), the locked corners and limits, the open items in signoff/pending, and the crossings configuration that `make crossings` runs |
| tests/ | tcltest files, the logic testbench, cases/ written here, fixtures/ from elsewhere, faults/ |
| doc/ | phase timing, design review, design failures, crossings and the plots |
