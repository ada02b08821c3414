# satcol

satcol is a self-calibrating column readout for a logarithmic solar-cell-mode pixel on SKY130 at 1.8 V, for automotive and industrial vision sensors, where column fixed-pattern noise is the known weakness. Its main figure is a residual output offset of 2.5 mV after start-up calibration.

The pixel's photodiode works open circuit, so its anode settles to the logarithm of the photocurrent. Each line is read twice: RD1 samples the column after the exposure, the zeroing switch then shorts the photodiode, and RD2 samples the dark reference. Before RD1 both hold capacitors' bottom plates are precharged to a level that tracks the dark column, from a switched replica of the pixel's follower, so the column's step at RD1 does not depend on the line before. A fully differential folded-cascode OTA takes the difference of the two samples onto its outputs with a gain of C_S/C_F = 1, which removes the pixel's own offset. The column offset that remains is trimmed by a 5-bit current-steering DAC at the OTA's folding nodes. The DAC sits at code 16 whenever the output short is closed, in calibration and in every read, so both store the same residue on the feedback capacitors. At every reset the logic takes one dark read with the zeroing switch held, runs a successive-approximation search on the trim code with the comparator straight and crossed, and keeps the rounded mean of the two codes, so the comparator's own offset cancels.

```
 I_ph -> anode -[pixel: zero nfet + dummy, lvt PMOS follower, lvt row select]-> col (1 pF line)
                                                              |   column_source (3 uA)
   dark_level (replica, 9 uA while pre) -> sample_hold: C1 (RD1), C2 (RD2), 1 pF MIM, lvt transmission gates
                                                              | xp, xn
          feedback: C_F pair, output short --> ota (folded cascode, lvt PMOS pair) --> outp, outn
                             cmfb (switched capacitor) --'   ^ fold_p, fold_n            |
                                  trim_dac (5 bit, drive: dac[4:0]) --'       crossbar -> comparator
   bias (from ibias): mirrors, cascode biases, V_CMI, V_OCM                                  | cmp
   phase_driver (kit cells): switch drives, pre, slow zero release, gated CMFB phases <-- satcol_ctrl (SystemVerilog)
                                                                             --> trim[4:0], done
```

## Results

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, timing, the results of every row by corner with the run that made them, the model against the transistors, the trim drift with temperature and the layouts. The short form, from `.ci/run` in a fresh clone of commit a33c0d0 with an empty HOME (40 minutes on 8 cores):

| Row | Limit | Worst over the corners | From |
|---|---|---|---|
| gain, anode 0 to 0.45 V | 0.75 to 1.0 | 0.801 (ss_hot) | read-cycle deck, photocurrent |
| dark_noise | at most 0.8 mV | 0.635 mV (ff_hot) | .noise and kT/C terms |
| settling | at most 4 us | 3.69 us (ss_hot, bright line after a dark one) | read-cycle deck, photocurrent, seven changes |
| supply_current | at most 60 uA | open in CI; analog 50.9 uA at tt | whole column, logic in d_cosim |
| residual_offset, mean + 3 sigma of 30 | at most 2.5 mV | 1.825 mV (ff_hot), with each sample's dark RD1 term | DC transfer and a dark read, search on the model |
| calibration_time | at most 40 us | 19.65 us (every sample) | whole column with logic |
| calibration_accuracy | at most 1.5 mV | 0.491 mV (ff_hot sample 2) | whole column with logic |
| function, every corner | at most 2.5 mV | 1.339 mV (ss_cold sample 3) | whole column with logic |
| read_gap (project row) | at most 1 mV | 0.984 mV (ff_hot sample 2) | whole column with logic |
| model_agreement | at most 4 mV | 1.45 mV (tt) | model against a 1 ms transistor read |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL around the model |
| route, setup_slack, hold_slack | 0, at least 0 ns | 0 violations, setup 44.16 ns, hold 0.184 ns | OpenROAD flow |
| OTA gain, trim DAC DNL (drawn) | 46 dB, 0.05 LSB | both met (SIGNOFF PASS) | extracted layouts |

Every figure above comes from `.ci/run` in a fresh clone of commit a33c0d0 with an empty HOME: ota and trim_dac SIGNOFF PASS, satcol SIGNOFF OPEN on its one pending row, all five planted faults caught, 312 tcltests passed. supply_current has no figure in CI, because the CI bench runs the logic in d_cosim. With the routed logic in kit cells beside the analog (`make supply-routed`, chgtol 1e-15) the whole IP drew 56.4 uA over a line at tt on the design before the precharge (logic 6.7 uA), and that target was not run again on this release. It needs about two hours of one core, too long for CI.

The full 1 ms exposure (`make full-exposure` on commit 507f08b, one run a corner) ran to its end at tt, ss_cold and ff_hot on the circuit before the bottom-plate precharge: the calibration read held over a whole line drooped by at most 0.005 mV, and at ff_hot a dark line read after the full exposure sat 0.14 mV from the calibration read (datasheet). On this release the precharge gates leak the held bottom plates at 105 C, so at ff_hot the held output and the floating OTA inputs (xp, xn) move more over a line than on that circuit, and this release's read gap is the read_gap row above. The target was not run again on this release.

The main function at work, from the startup bench at tt (written by `make sim`): the search in each comparator polarity, the kept code and the dark read after done.

![calibration at tt](doc/calibration.png)

## Drawn blocks

The OTA and the trim DAC are drawn in Magic by one short Tcl script each (layout/), with the kit's own device generators and explicit wiring. Each has its own configuration of kind analog, with zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, one row of its own on the extracted netlist, and a planted layout fault. In signoff/satcol.toml both carry their layout keys, so every bench of the column simulates their extracted netlists (capacitance only).

| OTA | trim DAC |
|---|---|
| ![OTA layout](doc/ota_layout.png) | ![trim DAC layout](doc/trim_dac_layout.png) |

## Model, logic and flow

The real-number model in model/ is SystemVerilog around the logic itself (rtl/satcol_ctrl.sv). It covers the photodiode law with the kit diode's saturation current, the anode's capacitance, the read chain, the trim transfer code by code with the reset-phase term, and the comparator's threshold in each crossbar polarity. It draws the comparator's and the OTA's noise at every strobe and the sampled noise of the calibration read once per calibration, from the sample's seed. Every parameter comes from block simulations that the same bench runs at the same corner. residual_offset's search runs on it, one calibration a sample in CI, and `make miss-rates` runs 1000 a sample for the datasheet's miss rates.

The logic bench runs the RTL around the model with its own reference checks, and a reset test counts unknown outputs after resets at power-up, in the search and in a read cycle. The flow bench runs the kit's stock OpenROAD flow on sky130hd (flow/), routed once and timed at the slow and fast Liberty corners with a 5% derate. The fast corner is ff at 1.95 V and -40 C and the slow one ss at 1.60 V and -40 C, the kit files with the least hold and the least setup slack inside the specification's range (flow/config.mk).

## Run time

CI aims at 30 minutes on 8 cores. The run of commit a33c0d0 took 40 minutes (2389 s) of wall time and 235 CPU-minutes of user time (`/usr/bin/time` of `.ci/run`, 239 with system time), with nothing else on the machine. The run of commit 3a8d7e7, before the precharge, took 203 CPU-minutes. The growth comes from the read-cycle decks at reltol 2e-4 (a settling run takes 12 to 13 CPU-minutes against 7 to 8 at the default tolerance) and the settling deck's 15 reads, one dark read of about 6 CPU-seconds for each of the trim bench's 120 samples, and the model bench's pair run of about 4 CPU-minutes. On a 2-core machine of this speed the CPU time alone takes about 118 minutes, and on one with half this speed a core about 235 minutes, past CI's two-hour limit, so CI time remains open work.

The whole-column startup runs are the largest share, at about 1 second of one core a tick. The gain and settling rows need neither the logic nor a calibration, so they run as plain decks whose phases come from benches/read_cycle.spice.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf cell into build/xschem, compiles the logic for d_cosim into build/rtl and draws the OTA and trim DAC into build/layout |
| `make layout` | runs each Magic script in layout/, which writes the block's .mag and GDS into build/layout |
| `make sim` | runs the whole circuit at tt from the supply ramp through calibration to a dark read, prints the calibration time, final code and residual offset, and plots the calibration into build/plots/calibration.png |
| `make test` | runs the tcltest suite of the measurement scripts and the logic's Icarus testbench |
| `make crossings` | runs each block's shortest bench and one startup run at the range crossings that the corners miss (recorded in doc/crossings.rst); too long for CI |
| `make drift` | calibrates eight samples on the model at -40 C and reads them on the transistor transfer from -40 to 105 C (datasheet) |
| `make miss-rates` | runs the trim bench with 1000 model calibrations a sample at every corner (30 samples) and prints the miss rates of the datasheet |
| `make full-exposure` | runs the whole column with the default 1 ms exposure at tt, ss_cold and ff_hot: the calibration read held over a whole line, then one read |
| `make routed` | runs the logic through the OpenROAD flow and writes its routed netlist as SPICE instances of the kit cells into build/flow |
| `make supply-routed` | runs the whole column at tt with the routed logic in kit cells, for the supply row |
| `.ci/run` | installs what is missing, builds, tests and runs `signoff run` on every configuration in signoff/ |

The project runs from any folder. ngspice lowercases a whole deck, the d_cosim file name included, so the benches link the compiled logic into each run folder under a lower-case name and name it relative to that folder, where ngspice runs. A run in which the logic does not load fails with ngspice's own line, for example `satcol_short: Unable to open input file.`

The pins, the phase timing and the valid output window are given in doc/timing.rst. The review cases and the residual budget are in doc/design_review.rst, and every design failure with its cause and fix in doc/failures.rst.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which judges every row of the specification over corners and mismatch; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench, with the logic running in Icarus inside the whole-column transients |
| xschem | the leaf schematics, netlisted to SPICE |
| Magic | the OTA and trim DAC layouts; with KLayout and Netgen, the DRC, LVS and extraction that `signoff` runs |
| Icarus Verilog | the logic in d_cosim, the real-number model and the logic's testbenches |
| OpenROAD-flow-scripts, OpenROAD and Yosys | the logic's flow on sky130hd, and the routed netlist as kit-cell SPICE |
| Tcl 8.6 with tcltest | the measurement scripts and their tests |
| gnuplot (Debian's gnuplot-nox) | the plots of the calibration, the response and the trim transfer |
| sky130A under $PDK_ROOT | device models, xschem symbols, standard cells and their Liberty |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | the readout and satcol levels, hand-written SPICE |
| rtl/ | the calibration logic and its d_cosim wrapper |
| model/ | the real-number model of the column, around the logic |
| flow/ | the OpenROAD flow configuration, constraints and its run script |
| benches/ | ngspice decks and command benches |
| scripts/ | the Tcl measurement library |
| layout/ | one Magic Tcl script for each drawn block |
| signoff/ | the configurations (satcol, ota, trim_dac), the locked corners and limits, the open items in signoff/pending, and the configurations that `make crossings`, `make full-exposure`, `make miss-rates` and `make supply-routed` run |
| tests/ | tcltest files, the logic testbench, cases/ written here, fixtures/ from elsewhere, faults/ |
| doc/ | datasheet, phase timing, design review, design failures, crossings and the plots |
