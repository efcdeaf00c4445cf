.. =============================================================================
.. latch-long-pfet-pair.rst  Sense latch input pair too weak
.. =============================================================================

Sense latch input pair too weak
===============================

1 What was seen
---------------

The first wolra_sa had a pfet_01v8 input pair of W=4 L=0.5. In a plain
(no mismatch) ss_cold run of the latch offset bench, CLK rose and the tail
node sat at VDDS, but both StrongARM outputs stayed at VSS and the internal
nodes DA and DB rose by only 35 mV in 100 ns. Q never changed, so the offset
search found Q high at -100 mV and printed no figure.

2 Cause
-------

The PDK's pfet_01v8 threshold rises steeply with channel length. An operating
point check at ss_cold (1.62 V, 0 C) gave the following drain currents for
W=4 at a source-gate voltage of 1.04 V, which is what the held common mode
leaves.

=========  =============
Length     Drain current
=========  =============
0.15 um    63 uA
0.25 um    7.4 uA
0.50 um    1.2 uA
=========  =============

At L=0.5 the pair is barely on, and the decision takes longer than the whole
firing phase.

3 Fix
-----

The input pair is pfet_01v8_lvt W=4 L=0.5 (2 um2 each for matching), which
carries 23 uA at a source-gate voltage of only 0.81 V at ss_cold. The latch
now decides within the firing phase, and the plain run gives an offset of
-0.46 mV.
