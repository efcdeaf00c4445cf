.. =============================================================================
.. quiet-precharge-level.rst  Bitlines short of 97% after quiet precharge
.. =============================================================================

Bitlines short of 97% after quiet precharge
===========================================

1 What was seen
---------------

With a quiet precharge device of W=0.42 L=4 in each column (three in the
reference column), the read bench reads every word at every corner, but its
bl_precharged_pct (the lowest bitline, BLR included, when precharge turns off
in quiet mode) is 92.3% of VDD at ss_cold and 95.3% at sf_hot in the whole
sign-off run, against the 97% that the quiet read budgets.

2 Cause
-------

The device was sized for C_BL/(K_p VDD) of 10 ns at tt. At 1.62 V and with the
slow PMOS of ss_cold, the starved PRE_BQ ramp leaves it too little overdrive to
finish a full-swing recharge of an intact bitline in the 250 ns between
precharge on and the next word.

3 Attempt and outcome
---------------------

The device was widened to W=0.6 L=4. The read bench then gave 98.1% at
ss_cold and 100% at ff_hot with no read error and a quiet supply corner of
5.1 and 5.75 MHz (`signoff sim signoff/wolra.toml read --corner ss_cold,ff_hot`).
With the 1.5 kohm reference cells, however, the column bench at tt
(column_typical) read all eight intact columns as blown in quiet mode. In that
run the lines collapse within about 5 ns once the word line passes the select
threshold, HOLD and STB rise together instead of one after the other, and the
latches decide while their held nodes still move. Either change alone passes
the column bench at tt, so the quiet strobe order is marginal. The device was
put back to W=0.42, and the precharge level and the strobe order stand open
in the pending list for the second step.

4 Present state
---------------

The device is now W=0.6 L=4 again, with the strobe order mended (review
finding T4), and the lowest level was 96.6% at ss_cold with 10 Mohm fuses.
Since the sequencer drops the word line at VALID (note "Word line held up
after the latches fired"), the whole sign-off run of revision 1637212 gives
98.5% at ss_cold with 10 Mohm fuses as the lowest of its ten read runs, and
the budget of 97% is met. In that read run the reference bitline starts its
recharge at 0.20 to 0.22 V, not at ground as it did at tt before the change.
