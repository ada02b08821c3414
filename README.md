# satcol

satcol is a self-calibrating column readout for a logarithmic solar-cell-mode pixel on SKY130 at 1.8 V, for automotive and industrial vision sensors, where column fixed-pattern noise is the known weakness. Its main figure is a residual output offset of 2.5 mV after start-up calibration.

The pixel's photodiode works open circuit, so its anode settles to the logarithm of the photocurrent. Each line is read twice: RD1 samples the column after the exposure, the zeroing switch then shorts the photodiode, and RD2 samples the dark reference. A fully differential folded-cascode OTA takes the difference of the two samples onto its outputs with a gain of C_S/C_F = 1, which removes the pixel's own offset. The column offset that remains is trimmed by a 5-bit current-steering DAC at the OTA's folding nodes. At every reset the logic takes one dark read with the zeroing switch held, runs a successive-approximation search on the trim code with the comparator straight and crossed, and keeps the rounded mean of the two codes, so the comparator's own offset cancels.

```
 I_ph -> anode -[pixel: zero nfet + dummy, lvt PMOS follower, lvt row select]-> col (1 pF line)
                                                              |   column_source (3 uA)
                          sample_hold: C1 (RD1), C2 (RD2), 1 pF MIM, lvt transmission gates
                                                              | xp, xn
          feedback: C_F pair, output short --> ota (folded cascode, lvt PMOS pair) --> outp, outn
                             cmfb (switched capacitor) --'   ^ fold_p, fold_n            |
                                          trim_dac (5 bit) --'                crossbar -> comparator
   bias (from ibias): mirrors, cascode biases, V_CMI, V_OCM                                  | cmp
   phase_driver (kit cells): switch drives, slow zero release, CMFB phases <-- satcol_ctrl (SystemVerilog)
                                                                             --> trim[4:0], done
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet) and was made by `signoff run signoff/satcol.toml`, called by `.ci/run` in a fresh clone of commit 7b7183d on 2026-12-20, in 24 minutes on 8 cores. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_hot (1.98 V, 105 C). The verdict was SIGNOFF OPEN: every row that is not met stands in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from anode to differential output, anode 0 to 0.45 V | at least 0.75, at most 1 | 0.7967 | V/V | ss_hot | 0.7967 | 0.9472 | met on the schematic |
| dark output noise, rms, .noise plus sampled kT/C of photodiode and hold capacitors | at most 0.8 | 0.6396 | mV | ff_hot | 0.4839 | 0.6396 | met on the schematic |
| read cycle settled to 0.5 mV, 1 pF column line, 0.5 pF on each output | at most 4 |  | us |  |  |  | not measured |
| supply current at typical | at most 60 |  | uA |  |  |  | not measured |
| comparator input-referred noise, rms, estimated from .noise | at most 0.5 | 0.2215 | mV | ff_hot | 0.143 | 0.2215 | met on the schematic |
| OTA differential loop phase margin in the amplify phase, real loads | at least 60 | 87.969 | deg | ff_hot | 87.969 | 88.602 | met on the schematic |
| OTA common-mode loop phase margin through the switched-capacitor CMFB | at least 45 | 87.082 | deg | ff_hot | 87.082 | 87.649 | met on the schematic |
| residual output offset after calibration, mean plus 3 sigma of 30 samples (transistor DC transfer, search on the model) | at most 2.5 | 1.2888 | mV | ss_cold, 3sigma of 30 samples | -0.56903 | 1.2888 | met on the schematic |
| pre-trim offset inside the trim range, in every sample | at least 0 | 5.9765 | mV | ss_hot sample 9 | 5.9765 | 18.003 | met on the schematic |
| pre-trim output offset, sigma of 30 samples (reported) | no limit | 3.3474 | mV | tt, sigma of 30 samples | 3.3186 | 3.3759 | measured on the schematic (stretch) |
| trim step at the output, mean of 30 samples (reported) | no limit | 1.1021 | mV | tt, mean of 30 samples | 0.89847 | 1.2252 | measured on the schematic (stretch) |
| calibration done after reset release at 10 MHz (transistors with logic) | at most 40 | 19.253 | us | ss_hot sample 2 | 19.253 | 19.253 | met on the schematic |
| final code's offset minus the best code's (transistors with logic) | at most 1.5 | 1.0766 | mV | ss_cold sample 1 | 0 | 1.0766 | met on the schematic |
| dark output offset after start-up calibration, typical | at most 2.5 | 0.5174 | mV | tt | 0.5174 | 0.5174 | met on the schematic |
| dark output offset after start-up calibration, every corner, 3 mismatch samples | at most 2.5 | 2.1551 | mV | ss_cold sample 1 | 0.0368 | 2.1551 | met on the schematic |
| model against transistors, response from 10 pA to 100 nA | at most 4 |  | mV |  |  |  | not measured |
| response monotonic from 1 pA to 1 uA (model) | at least 0 |  | mV |  |  |  | not measured (stretch) |
| self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing violations | at most 0 |  |  |  |  |  | not measured |
| setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| comparator offset with its crossbar, referred to the OTA outputs, sigma of 30 samples | at most 1.5 | 1.7902 | mV | ss_cold, sigma of 30 samples | 1.0021 | 1.7902 | missed on the schematic |

Two rows have a bench but no figure in this run. The supply bench measures 43.3 uA for the analog at tt and withholds the row's figure, because the logic runs in d_cosim and draws no current there. The settling bench settles in 3.41 us at worst at tt, ss_hot and ff_hot, but at ss_cold a read after a change of level holds 0.53 to 0.78 mV away from a steady line and never settles to 0.5 mV. The rows that read "not measured" without a bench wait for the model, the logic bench and the flow, which are not built yet.

The main function at work, from the startup bench at tt (written by `make sim`): the search in each comparator polarity, the kept code 15 and the dark read after done.

![calibration at tt](doc/calibration.png)

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf cell into build/xschem and compiles the logic for d_cosim into build/rtl |
| `make sim` | runs the whole circuit at tt from the supply ramp through calibration to a dark read, prints the calibration time, final code and residual offset, and plots the calibration into build/plots/calibration.png |
| `make test` | runs the tcltest suite of the measurement scripts and the logic's Icarus testbench |
| `.ci/run` | installs what is missing, builds, tests and runs `signoff run` on every configuration in signoff/ |

The pins, the phase timing and the valid output window are given in doc/timing.rst.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off, which judges every row of the specification over corners and mismatch; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench, with the logic running in Icarus inside the transistor simulation |
| xschem | the leaf schematics, netlisted to SPICE |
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
| signoff/ | the configuration, the locked corners and limits, and the open items in signoff/pending |
| tests/ | tcltest files, the logic testbench, cases/ written here, fixtures/ from elsewhere, faults/ |
| doc/ | phase timing, design review and design failures |
