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

RESULTS_TABLE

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
