.. =============================================================================
.. quiet-precharge-level.rst  Bitlines short of 97% after quiet precharge
.. =============================================================================

Bitlines short of 97% after quiet precharge
===========================================

1 What was seen
---------------

With a quiet precharge device of W=0.42 L=4 in each column (three in the
reference column), the whole sign-off run of the first cut read every word at
every corner, but the read bench's bl_precharged_pct (the lowest bitline,
BLR included, when precharge turns off in quiet mode) was 92.3% of VDD at
ss_cold and 95.3% at sf_hot, against the 97% that the quiet read budgets.

2 Cause
-------

The device was sized for C_BL/(K_p VDD) of 10 ns at tt. At 1.62 V and with
the slow PMOS of ss_cold, the starved PRE_BQ ramp leaves it too little
overdrive to finish a full-swing recharge of an intact bitline in the 250 ns
between precharge on and the next word.

3 Fix
-----

The quiet precharge device was widened to W=0.6 L=4. A read run of that
revision at ss_cold and ff_hot
(`signoff sim signoff/wolra.toml read --corner ss_cold,ff_hot`) gave 98.0% and
100.0% of VDD, no read error, and a quiet supply corner of 5.1 MHz at ss_cold
and 5.75 MHz at ff_hot. C_BL/(K_p VDD) is now about 7 ns at tt, under the
10 ns of the first sizing rule, in the same way as the word-line driver's
quiet pull-up.
