.. =============================================================================
.. driver-pfet-leakage.rst  Power-down leakage of the drivers
.. =============================================================================

Power-down leakage of the drivers
=================================

1 What was seen
---------------

A scratch bench with eight wolra_wldrv (one with IN high, as after an abort),
one wolra_predrv and wolra_bias, all with EN low, drew 1.26 uA from VDDD at
ff_hot between 1 us and 2 us. The allowance for the drivers is 60 nA.

2 Cause
-------

Every pfet was at L=0.15, and the strong fast-mode pull-up (W=6) is off with
the full supply across it in power-down. An operating point check at ff_hot
gave an off current of 32 nA per um of width at L=0.15 and 0.66 pA per um at
L=0.25.

3 Fix
-----

Every pfet in both drivers is L=0.25 or longer. The same bench gives 0.54 nA
for all nine drivers, with every word line within 3 nV of VSS and both
precharge lines at VDDD. The fast word-line rise (10% to 90%) at tt, with the
real column load, is 3.3 ns.
