.. =============================================================================
.. latch-pfet-leakage.rst  Power-down leakage of short pfets
.. =============================================================================

Power-down leakage of short pfets
=================================

1 What was seen
---------------

A scratch bench with 16 wolra_sa and one wolra_strobe, fired once and then
left in power-down (ARM, BLR, INP and INN low), drew 1.98 uA from VDDS at
ff_hot between 1 us and 2 us. The allowance for the latches and the strobe is
50 nA.

2 Cause
-------

At minimum length the PDK's pfet_01v8 leaks strongly at the fast corner. An
operating point check at ff_hot (1.98 V, 70 C) gave the off current per um of
width listed below, with the on current at ss_cold for comparison.

=========  =================  ==================
Length     Off, ff_hot        On, ss_cold
=========  =================  ==================
0.15 um    29 nA              111 uA
0.18 um    1.2 nA             82 uA
0.20 um    0.05 nA            70 uA
=========  =================  ==================

Every pfet that is off in power-down (the latch tail, the HOLD and STB
drivers, the armed pull-up, the output latch) was at L=0.15.

3 Fix
-----

Every standard pfet that sees VDDS across it in power-down is now L=0.2, and
the HOLD and STB drivers were widened (W=30 and W=8) to recover part of the
drive. The same bench gives 6.8 nA at ff_hot. The strobe delay at ss_cold
grew from 230 ps to 270 ps.
