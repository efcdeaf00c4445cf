.. =============================================================================
.. latch-strobe-delay.rst  Strobe too slow at mid-supply
.. =============================================================================

Strobe too slow at mid-supply
=============================

1 What was seen
---------------

The first wolra_strobe was three standard-threshold stages (an armed NOR on
BLR, then two inverters to HOLD) driving 16 latch HOLD inputs and 50 fF. In a
scratch bench with BLR falling from VDDS through 1 kohm into 300 fF plus the
16 latch taps, HOLD reached 50% 657 ps after BLR crossed VDDS/2 at ss_cold.
The first stage output only began to rise when BLR was near 0.7 V.

2 Cause
-------

At ss_cold a standard device at mid-supply is close to subthreshold. An
operating point check at 0.81 V gate drive gave 1.1 uA for a pfet_01v8 W=1
L=0.15 and 5.7 uA for the nfet, so the crossing stage trips late and charges
its output slowly.

3 Fix
-----

The sense pfet of the first stage is pfet_01v8_lvt (W=4 L=0.35, about ten
times the current of the standard pfet at mid-supply, ss_cold), the sense nfet
and the second-stage pull-down are nfet_01v8_lvt, and the second and third
stages are skewed so that each trips early on the edge that fires. The first
stage is cut by FIREB once it fires, so it latches and draws no current after
the crossing. The same bench now gives 195 ps at tt and 270 ps at ss_cold,
which is still above the 0.15 ns target.
