Crossings
=========

The four sign-off corners pair slow process with low supply and fast process with high supply, and move resistors and capacitors with the process. We also ran every block's shortest bench, and one whole-circuit startup run, at the crossings of the specification's ranges that those corners do not reach. ``make crossings`` runs them through ``signoff sim`` on ``signoff/crossings/crossings.toml``, which adds three corners to the sign-off configuration. It is too long for CI.

=================  =======  ======  ======  ============
Corner             Process  Supply  Temp    Res and cap
=================  =======  ======  ======  ============
ss_cold            ss       1.62 V  -40 C   high
ff_low             ff       1.62 V  105 C   low
ss_cold_rc_low     ss       1.62 V  -40 C   low
ff_hot_rc_high     ff       1.98 V  105 C   high
=================  =======  ======  ======  ============

The figures below come from one run of each bench on 2026-12-21, with the drawn OTA and trim DAC as extracted layouts and every other block as its schematic. The pixel, hold, switch, amplifier, stability and trim DAC benches ran on the tree of commit 69f7367, and the comparator, phase and startup benches on commit ff41f84. None of the first group's blocks changed between the two.

Results
-------

No block stopped working at a crossing, and every row that these benches carry is met.

==================================================  =========  ========  ==============  ==============
Figure                                              ss_cold    ff_low    ss_cold_rc_low  ff_hot_rc_high
==================================================  =========  ========  ==============  ==============
pixel gain, 0 to 50 mV step                         0.820      0.812     0.820           0.813
pixel column at anode 0 (V)                         0.908      0.549     0.908           0.549
column source headroom at anode 0.45 V (V)          0.31       0.68      0.31            1.04
release step on a lit anode (mV)                    0.095      -0.303    0.098           -0.347
dark anode 1.5 us after release (mV)                0.65       0.16      0.65            0.11
worst RD switch resistance (kOhm)                   20.2       4.8       20.2            3.1
hold error on a 324 or 40 mV step (mV)              -0.44      0.10      0.55            -0.07
CMFB output common-mode error (mV)                  11.4       -8.9      11.3            -9.9
DM phase margin (deg)                               86.8       86.0      85.8            86.9
CM phase margin (deg)                               88.4       88.2      88.0            88.6
trim DAC DNL (LSB)                                  0.0001     0.0007    0.0001          0.0007
comparator noise (mV rms)                           0.136      0.217     0.143           0.212
shortest ph2 pulse (ns)                             49.70      49.79     49.70           49.87
smallest CMFB phase gap (ns)                        0.478      0.301     0.478           0.233
calibration done (us)                               19.25      19.25     19.25           19.25
kept code, best code                                15, 15     15, 15    15, 15          15, 15
dark read after done (mV)                           0.569      0.221     0.515           -0.039
read gap (mV)                                       0.191      -0.302    0.111           -0.499
==================================================  =========  ========  ==============  ==============

Notes
-----

- The read gap changes sign between the slow and the fast crossings. The zeroing release leaves a dark anode 0.65 mV high at -40 C and the lit anode's step turns negative when fast and hot, so the release pedestal dominates the gap. It stays inside the 1 mV that the read_gap row allows.
- The hold error of 0.55 mV at ss_cold_rc_low is on a 324 mV step, a gain error of 0.17%, not an offset.
- The pixel release bench also deselects the row during an exposure for reference. That case leaves the anode 69 mV off at ff_hot_rc_high, and the logic never deselects a row outside the zero phase.
