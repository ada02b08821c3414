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
