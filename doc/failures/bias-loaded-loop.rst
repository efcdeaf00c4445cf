.. =============================================================================
.. bias-loaded-loop.rst  Bias settling limited by its loaded loop
.. =============================================================================

Bias settling limited by its loaded loop
========================================

1 What was seen
---------------

The first wolra_bias used the beta multiplier's own diodes as the outputs. An
nfet W=2 L=2 diode drove VBN and a pfet W=4 L=2 diode drove VBP, each at the
1 uA unit current, with R1 = res_high_po W=0.35 L=66. The bias_startup bench
loads each line with ten L=2 mirror gates of W=20 and 0.3 pF of wire, which is
about 2.35 pF on VBN and 2.1 pF on VBP at tt. The table gives settle_us from
`signoff sim signoff/wolra.toml bias_startup --corner X` on that cell.

======= ========= ========
Corner  settle_us iunit_ua
======= ========= ========
tt      1.61      1.07
ss_cold 1.58      0.91
ff_hot  1.96      1.32
sf_hot  1.43      1.29
fs_cold 1.54      0.89
======= ========= ========

Every corner met the 2 us limit of the specification but missed the 1 us
budget, and ff_hot had less than 0.05 us of margin.

2 Cause
-------

Both loaded lines sat inside the positive-feedback loop. With a loop gain
estimated by hand at 0.45 near the operating point and about 150 ns on each node (2.4 pF against
17 uS), the slow closed-loop mode was near 0.45 us. The start-up pull also
dragged VBP far down, so the current overshot to about 8 uA before that slow
mode brought it back. At ff_hot a second error added to it, because the supply
is still ramping for 2.2 us after EN, and the wire capacitance on VBP draws
extra current through the diode, which the loop amplifies by about 1.7.
Weakening the start-up device (M7 at L=4 to 16) only made the charge-up
slower (1.77 to 2.39 us at tt).

3 Fix
-----

The loop now runs at a quarter of the unit current on small internal nodes
(PB, NB), and the two reference diodes are separate output legs fed by four
copies of the core devices. Each loaded line is then a single pole outside the
loop and recovers from an overshoot through its own diode. settle_us is now
0.47 to 0.65 us at the five corners. The cost is 0.5 uA of core current, so the
static current is 2.49 uA at tt.
