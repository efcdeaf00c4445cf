.. =============================================================================
.. bitline-ratio-latch-wiring.rst  Reference bitline heavy once extracted
.. =============================================================================

Reference bitline heavy once extracted
======================================

1 What was seen
---------------

With the five leaves extracted (parasitics "c"), the ratio bench at tt gave
ratio.error_pct = +10.18, against -0.70 on the schematic: BLR took 19.96 ns
to fall from 95% to 55% of VDD against 18.12 ns for a data bitline, so BLR
held about 10% more than three bitlines of capacitance. The drawn core's
read bench also read an intact cell as blown in both modes, because its BLR
carried one latch tap while the column carries dummy taps for sixteen.

2 Cause
-------

A scratch bench drained each leaf's bitline node alone with a test current
over the same swing at tt. The figures, in fF, are listed below.

==========================================  ==========  ==========
Node                                        schematic   extracted
==========================================  ==========  ==========
wolra_col BL with its dummy taps            71.7        102.8
wolra_refcol BLR, three tracks              65.6        112.2
wolra_sa input tap, pass pair on            10.74       17.0
wolra_strobe BLR input                      6.92        8.79
==========================================  ==========  ==========

The latch's drawn input routing (the tap to the pass pair and the held node
to the common-centroid input pair) adds about 6.3 fF a tap, while a dummy
tap in the column, drawn compactly, adds about 3.7 fF. Over the 4.33 taps
that each data column carries for BLR, the column was about 11 fF light.

3 Fix
-----

wolra_col carries a bitline load plate: a metal3 plate on BL inside a metal2
VSS shield, over the dummy taps and the lower rows, clear of the PRE lines.
Its length sets the load. It is wiring, so it does not move with the process
corner as the devices do, which matches the latch routing it stands for. The
core's read bench now hangs the array's other fifteen latch taps on the
core's BLR, HOLD and STB.

At fs_cold the detector trips at 55% of VDD, where the first window of the
ratio bench ended, and HOLD's rise kicked BLR through the sixteen pass pairs
(-5.76%). The window now ends at 60% of VDD, and the bench prints the time
from its end to HOLD's rise (0.86 ns at fs_cold, 3.6 to 5.5 ns elsewhere).
With the plate trimmed to centre the five corners, the ratio bench on the
extracted leaves gave the errors below (signoff sim, before the whole
sign-off run).

======  ======  =======  ======  ======  =======
Corner  tt      ss_cold  ff_hot  sf_hot  fs_cold
======  ======  =======  ======  ======  =======
Error   -0.03%  -0.10%   -0.18%  +0.28%  -0.07%
======  ======  =======  ======  ======  =======
