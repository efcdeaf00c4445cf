.. =============================================================================
.. model-corner-agreement.rst  Model quiet corner against the transistors
.. =============================================================================

Model quiet corner against the transistors
==========================================

1 What was seen
---------------

The model bench (``signoff sim signoff/wolra.toml model --corner tt``) reads
a transistor corner of 5.50 MHz on the VDDD pin of one quiet word, with the
extracted wolra_wldrv, wolra_col and wolra_refcol and the schematic bias and
precharge driver. The model fitted in the same run gives 7.63 MHz, so
model.corner_error_pct is 38.6% against the 20% of the specification. The
row model_agreement is missed.

The fitted pulse itself agrees with the transistors. The table compares the
model's MORAC times, counted from the start of the gate ramp, with the same
run's transistor figures (time and value of the peak current, and the 99%
point of the word line).

=====================  =========  ===========
Figure                 Model      Transistors
=====================  =========  ===========
t_psl (ns)             67.6       62.4
t_tw (ns)              118.6      117.2
I_p (uA)               21.9       21.2
=====================  =========  ===========

2 Cause
-------

The quiet corner is the highest frequency within 3 dB of the largest
magnitude, after the mean over the 500 ns word is removed. Removing the mean
leaves a ripple of 2 MHz period (one over the word) on the pulse's spectrum,
and from 5.5 to 7.6 MHz the transistor spectrum stays within 0.7 dB of the
-3 dB line (-2.88 dB at 5.50 MHz, -3.36 dB at 5.75 MHz, -3.11 dB at 7.0 MHz).
The highest crossing therefore jumps between ripple lobes for a change of a
few tenths of a dB.

Besides the word-line pulse (1036 fC), the VDDD pin carries about 37 fC at the
rising input edge and 73 fC around the falling one, drawn by the input stages
and the output gates (not separated further). With the pulse alone, the
same definition gives 7.63 MHz on the transistor current. These charges were
read from the tt run's raw file with a short script outside CI.

At the other four corners the same bench gives errors of 3.2 to 15.0% (the
row holds at tt only), and with the planted VBN diode fault it gives 4.3% at
tt, so the figure moves by tens of percent with small changes of the pulse.

3 Attempts
----------

Attempts 1 and 2 come from the first runs of the bench at tt, which printed
both, and attempt 3 from the run that added the gate charge. The committed
bench prints all three, and the transistor figure was 5.50 MHz in every run.

=========  ==============================================  =========  ========
Attempt    Model corner                                    MHz        Error
=========  ==============================================  =========  ========
1          eq 21, min(a_l, a_r)/(2 pi)                     9.17       66.8%
2          eqs 18 to 20, pulse alone, window definition    7.88       43.2%
3          as 2, with the pull-up's gate charge at the     7.63       38.6%
           falling edge (35.3 fC, fitted from the device)
=========  ==============================================  =========  ========

The measurement was not changed. Adding the remaining edge charges of the
input stages would need figures read from the very waveform that the model
is compared with, so it was not done.

4 Status
--------

The row stands in signoff/pending with the figure of attempt 3. The model
bench prints the figures of all three attempts (corner_rule_mhz,
corner_pulse_mhz and corner_mhz).
