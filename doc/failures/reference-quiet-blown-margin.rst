.. =============================================================================
.. reference-quiet-blown-margin.rst  Quiet blown margin under five latch sigma
.. =============================================================================

Quiet blown margin under five latch sigma
=========================================

1 What was seen
---------------

The first reference column used res_high_po W=0.69 L=3.2 in each of its cells,
2.03 kohm at tt and 2.25 kohm at ss_cold (fuse bench). The whole sign-off run
of that revision gave a smallest held differential of 22.3 mV over the 40
mismatch samples of column_mc at ss_cold, against a latch offset sigma of
7.29 mV, so the goal of five sigma read 3.06. Every sample had its smallest
differential on a blown column in quiet mode (22 to 57 mV), while the intact
columns kept 240 mV or more in both modes.

2 Cause
-------

In quiet mode the word line rises over about 100 ns and the select devices
conduct in weak and moderate inversion, where the source degeneration of a
5 kohm blown cell against a 2 kohm reference cell moves the current by much
less than the resistance ratio. The blown bitline then falls almost as fast as
BLR, and at the crossing it sits only a few tens of millivolts above the held
reference tap. The detector also trips above mid-supply at ss_cold, which
shrinks the swing over which the two lines can separate.

3 Fix
-----

The reference cells were shortened to L=2.0 (1.48 kohm at tt, 1.63 kohm at
ss_cold), which moves the threshold toward the intact side where the margin
was large. An 8-sample run of column_mc at ss_cold
(`signoff sim signoff/wolra.toml column_mc --corner ss_cold --samples 8`)
then gave 59.5 mV or more, with the intact columns at 238 mV or more in quiet
mode. The 40-sample figure is in the sign-off run of the README.
