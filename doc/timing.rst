Phase timing
============

The sequencer (``satcol_ctrl``) runs on one 10 MHz clock and changes at most one switch phase per
tick, so no two switch phases ever move together. Ticks are counted from tick 0, the first rising
clock edge that samples ``rst_n`` high. The two ticks behind the reset synchronizer are part of the
bias wait. Every tick number below is the edge after which the output has its new value, and the
testbench checks every output against these tables on every tick.

Read cycle
----------

After calibration the logic repeats lines of ``EXPOSURE + 19`` ticks (10,019 ticks, 1.0019 ms, by
default). A line starts when the bottom-plate short opens, which ends the previous line's valid
output. Positions are ticks from the line start.

========  ===================  ===========================================
Position  Change               Purpose
========  ===================  ===========================================
0         share low            hold ends, previous output no longer valid
1         rst high             outputs shorted, C_F reset, DAC to code 16
2         pre high             both bottom plates to the dark level
3         top high             top plates to V_CMI
4         pre low
5         rd1 high             RD1 samples the exposed pixel (12 ticks)
17        rd1 low              C1 charge fixed, exposure ends
18        zero high            photodiode shorted
19        rd2 high             RD2 samples the dark level (11 ticks)
30        rd2 low              C2 charge fixed
31        top low              both top plates open together
32        rst low              feedback released, DAC back to the kept code
33        share high           amplify starts
34        rs low               row select edge with the anode shorted
35        rs high              row selected again before the release
36        zero low             slow release, exposure starts
41        (none)               output settled, valid window starts
========  ===================  ===========================================

The precharge connects the bottom plates of C1 and C2 to a level that tracks the dark column, so
the column's step at RD1 no longer depends on the level that the previous line left on them. The
precharge opens one tick before top closes, so the level source first moves the plates while the
top plates float on the shorted amplifier, and V_CMI then takes its charge while the level still
holds the bottom plates. With top closed first and a one-tick precharge, a plate started RD1 about
50 mV above the level after a bright line at ss_cold, against about 20 mV in this order (probe decks
with ideal phase edges, nominal sample, schematic, recorded in the design failures). RD2 has 11
ticks rather than 8, because a dark line after a bright one kicks V_CMI when RD2 closes.

The read cycle from position 0 to a settled output (8 ticks of amplify) is 41 ticks (4.1 us).
Note that this tick budget is longer than the 4 us in which the specification requires a read
cycle to settle. That limit applies to the output itself, which the settling deck measures from
the end of the previous hold, and amplify starts at position 33 (3.3 us).

The trim DAC drive is held at code 16 from position 1 to position 32, while the output short
carries the OTA's output current. The differential voltage across the short is stored on C_F when
top opens, and it depends on the code, so every read stores it at the same code as the calibration
read. The ``trim`` pins keep the kept code throughout.

The row is deselected only from position 34 to position 35, after RD2 and before the zero
release, while the photodiode is shorted. A floating anode therefore never sees a select edge.

Exposure and valid output
-------------------------

The exposure runs from the zero release (position 36) to the end of RD1 (position 17 of the next
line) and lasts exactly ``EXPOSURE`` ticks. It therefore contains the next line's reset, precharge
and RD1 phases (positions 0 to 17), while the pixel is already being read.

During the exposure up to position 0 the amplifier is in amplify and holds the previous line's
result (share high, rst, top, pre, rd1 and rd2 low). The output is valid from position 41 until
position 0 of the next line, which is ``EXPOSURE - 22`` ticks (9,978 ticks by default). Note that
the zero release ramp (about 1 us) overlaps the first ticks of this window. It acts on the column
only, which the open RD and precharge switches keep away from the held charge.

``EXPOSURE`` must be at least 23 ticks so that the window is not empty, and elaboration stops with
an error below that. A short bench build uses, for example, ``EXPOSURE = 30`` (8-tick window).

Calibration
-----------

================  ==============================  ==========================================
Tick              Change                          Purpose
================  ==============================  ==========================================
reset             zero, top, rst high, trim 16    all other outputs low, done low
0 to 20           (none)                          references and common mode settle to tick 59
21                pre high                        both bottom plates from power-up to level
29                pre low
60                rs high                         row selected for the dark read
70                pre high                        the read's own precharge, position 2
72                pre low
73                rd1 high                        RD1 with zero held (12 ticks)
85                rd1 low                         RD1 sampled
87                rd2 high                        RD2 with zero held (11 ticks)
98                rd2 low
99                top low
100               rst low
101               share high                      amplify, 8 ticks to settle
109 + 8n          trim to trial code              search slot n = 0 to 9
116 + 8n          strobe high                     after 7 ticks of settling
117 + 8n          strobe low, decision taken      cmp held by the comparator's latch
150               pol high                        crossed polarity, slots 5 to 9
189               trim to kept code               rounded mean, half up
196               done high
197               zero low                        first exposure, line position 36
================  ==============================  ==========================================

Slots 0 to 4 search the trim code with pol low, slots 5 to 9 with pol high. A trial bit is kept
when ``cmp XOR pol`` is 1, and the kept code is ``(code0 + code1 + 1) >> 1``. The decision of a
slot and the next slot's trial code share one edge. The trim code is a DAC setting, not a switch
phase. The pol change waits one tick after the strobe falls so that the two never move together.

The calibration read must see the same offset as a normal read. After power-up both bottom
plates start from their power-up state rather than from a line's level, and a sample taken from
there kicked V_CMI by tens of millivolts (22 mV of false offset at tt in the first whole-circuit
run). The first precharge (ticks 21 to 29) therefore brings both plates to the level, well before
the read, because the level source's gate recovers from its enable edges over about 2 us. A first
precharge that ended one tick before the read's own moved the read gap at ff_hot by about 0.1 mV. From tick
70 on, the dark read runs the read cycle's own phases at tick 68 plus the
position, with the same two-tick precharge, 12-tick RD1 and 11-tick RD2 as a line, so V_CMI has
settled exactly as far at both sampling edges as in a line. Position 18 (tick 86) closes zero in
a line, and calibration holds it closed throughout.

The read also waits 60 ticks after reset release. V_CMI, V_OCM and the switched-capacitor CMFB
come up together, and while the output common mode still moves it drags V_CMI through the C_F
pair between the two sampling edges. With a 20-tick wait this left 14 mV of false offset at tt.
Done rises at tick 196 (19.6 us after reset release), and the first line then starts its exposure
at tick 197.

CMFB clock
----------

The phase driver makes the non-overlapping CMFB phases from clk only while rst is high, that is while the outputs are shorted. The kit's latch clock gate takes rst while clk is low, so a refresh starts and stops on whole ph2 pulses although rst moves about 1.5 ns after a clock edge. At every other time the refresh capacitors rest on V_OCM and V_BCM (ph1), so they never load the outputs differentially. A refresh at the 10 MHz clock during the amplify phase would ripple a 0.4 V output by about 15 mV peak to peak. Each line refreshes the common-mode level for 31 ticks, and the sense capacitors hold it through the hold.

Logic clock gates
-----------------

The sequencer's registers sit in four groups, each behind a latch clock gate (the kit's
sky130_fd_sc_hd__dlclkp_1 after synthesis), so a group is clocked only on the ticks where it can
change. Every register takes about 0.04 pJ from each clock cycle it sees, and the logic has 5 uA
of the supply budget.

.. list-table::
   :header-rows: 1

   * - Group
     - Registers
     - Clocked
   * - calibration
     - calibrating, tick, pol, strobe, done
     - every tick until done
   * - search
     - code, code_straight, trim
     - the ten decision ticks, the last of which keeps the code
   * - phases
     - zero, rs, pre, rd1, rd2, top, share, rst, dac
     - ticks 21 to 101 and the decisions in calibration, positions 0 to 36 of a line
   * - position
     - position
     - every tick after done, and the done tick

Only the reset synchronizer's two registers see every edge. Each group still tests its own
enable in its logic, so a gate held open would change no state.

Reset
-----

``rst_n`` low sets the reset state at once (asynchronous assertion) and drops done. Release is
synchronized over two edges, after which calibration restarts from tick 2.
