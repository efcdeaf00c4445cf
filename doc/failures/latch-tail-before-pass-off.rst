.. =============================================================================
.. latch-tail-before-pass-off.rst  Latch tail on before its pass pair is off
.. =============================================================================

Latch tail on before its pass pair is off
=========================================

1 What was seen
---------------

In the first cut STB was HOLD through two inverters, and each latch cuts its
pass pair through one inverter of its own (HOLDB). A copy of the column bench
at tt that prints, for latch 0, the time from the later of HOLDB falling and
HOLD rising through VDDS/2 to CLKB falling through 75% of VDDS (where the
tail begins to conduct) gave 358 ps in fast mode and 12 ps in quiet mode. At
fs_cold the same copy with the first strobe change below read 8 bits wrong.

2 Cause
-------

Two things. In quiet mode HOLD rises with the slow reference crossing, and the
small STBB inverter, with its high threshold, and the latch's HOLDB inverter,
with its low one, then switch at nearly the same instant, so the order rests
on the skew of two gates. Second, the column bench ran at ngspice's default
trtol of 7, and at tt it stepped over the whole quiet strobe event in one
2 ns step (2,529 time points in 2.5 us), so the order that it printed, and the
fs_cold error, were artefacts of the step and not of the circuit.

3 Fix
-----

STB now starts from a replica of a latch's hold inverter (same sizes, loaded
with two dummy pass nfets), followed by three inverters, so every tail turns
on three stages after the replica's HOLDB has fallen, whatever the slope of
HOLD. The column bench runs with trtol=1, which resolves the event (5,109 time
points, 60 s at tt). The margin then reads 354 ps (fast) and 354 ps (quiet)
at tt, 528 and 528 ps at ss_cold, 265 and 182 ps at ff_hot, 454 and 455 ps at
sf_hot, and 432 and 433 ps at fs_cold, with no error at any corner. The
column bench now prints it as tail_margin_ps.
