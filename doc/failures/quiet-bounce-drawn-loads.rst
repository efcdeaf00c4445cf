=====================================================
Quiet supply bounce with the drawn bitline loads
=====================================================

Cause
-----

The estimated wire loads of the first floorplan (110 fF a bitline, 300 fF on
BLR, 50 fF a word line) were replaced by the wiring between cells only
(8 fF a bitline, 24 fF on BLR, 1 fF a word line), since the leaves' own
wiring comes with their extraction. Each data bitline also got its dummy taps.
The read bench at tt on the schematic leaves (5 kohm, signoff sim, before any
extracted leaf was simulated) then gave:

=========================  ===========  ============
Figure                     before       after
=========================  ===========  ============
energy_quiet_pj            18.1         13.7
quiet_corner_mhz           5.6          9.5
quiet_pins_mhz             below 10     9.75
quiet_bounce_mv            4.3          50.4
=========================  ===========  ============

The bounce peaks 201 ns into a quiet word, when ARM falls and HOLD drops. The
16 held latch inputs (about 1.34 V) are let back onto bitlines that sit near
0 V. With about 90 fF a bitline instead of about 190 fF, a pulse of 1.8 mA,
about 1 ns long, flows from VDDD to VSS, and the die-side VSS moves by 50 mV.
The quiet corner rises because the quiet precharge device and quiet pull-up
now drive about half the load, which is the missed quiet_output_sizing budget
(C/(K_p VDD) of 10 ns) made worse.

Fix
---

The 1.8 mA pulse fits a path through the 16 input pairs. ARM fell at the
capture step, 50 ns before precharge, so HOLD dropped while every latch's
tail was still on. Each pass pair then closed its held input onto a bitline
near 0 V, and both input pfets of every latch conducted the full tail
current until STB fell a few stages later. Why the heavier first loads gave
only 4.3 mV was not looked into in their waveforms.

The sequencer now keeps ARM up from the word's first step into the precharge
half and drops it two quiet steps after precharge starts (fast mode: one
cycle after), when the bitlines are back near VDD, so the latch inputs rejoin
bitlines that keep the input pair off. The word line keeps its own window and
still drops at VALID. The read bench at tt on the schematic leaves then gave
quiet_bounce_mv 8.5 (5 kohm) and 7.2 (10 Mohm), quiet_corner_mhz 9.6,
quiet_pins_mhz 9.5 and energy_quiet_pj 13.0 (signoff sim, before any
extracted leaf was simulated). The latch currents themselves were not
probed, so the path rests on the timing and on the fix removing the pulse.
