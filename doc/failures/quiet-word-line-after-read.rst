.. =============================================================================
.. quiet-word-line-after-read.rst  Word line held up after the latches fired
.. =============================================================================

Word line held up after the latches fired
=========================================

1 What was seen
---------------

The analog pins drew 20.0 pJ a quiet word at tt (read bench, 5 kohm blown
fuses, mean of the eight quiet words: 12.93 pJ on VDDD, 5.29 pJ on VDDS and
1.79 pJ on VDDA), against the 19.5 pJ of the analog lines of the quiet-word
budget in the architecture's budget table. With the sequencer's 12.0 pJ the
main figure read 32.0 pJ against 30 pJ.

2 Cause
-------

The word line stayed up from S1 to S4, 150 ns, while VALID came 54 to 55 ns
after WL_EN rose at tt. For the 95 ns after that the quiet word-line driver
kept pulling the line, 0.75 pF with the select gates of 16 data and 3
reference cells, to the full supply through its starved pull-up, and every
bitline of the row went on discharging to ground.

3 Fix and outcome
-----------------

The sequencer drops the word line as soon as VALID rises (a flag set by VALID
while ARM is high and cleared while ARM is low, ANDed into the word-line
decode); without VALID the word line stays up until ARM falls, as before. The
latches are isolated by HOLD before they fire, so the data they hold is not
touched. The Icarus test checks that the word line is down 10 ps after VALID
in every word of every walk, that each walk raises it eight times, and that a
walk whose latches never fire keeps it up until ARM falls.

The read bench at tt with 5 kohm blown fuses (``signoff sim signoff/wolra.toml
read --corner tt --at rblown=5e3``) then reads without error and gives
18.13 pJ a quiet word, with quiet_corner, quiet_pins and quiet_bounce at
5.5 MHz, 5.5 MHz and 2.89 mV as before.

The saving comes from the word line, not from the bitlines. A probe of the
first quiet word of that run (the same deck, stopped at 3.85 us, with the
word line, HOLD, STB and the precharge lines saved) shows why: the word line
reaches only about 1.0 V before it turns, but the bitlines of the row
collapse within the 20 ns around the latch decision (1.73 V on an intact
line and 1.75 V on a blown one 7 ns before VALID, 0.01 V and 0.57 V 3 ns
after it, both below 0.01 V 13 ns after it), faster than the word line can
fall (18 ns to 5% in the driver bench at tt). The recharge that follows
is therefore still close to a full swing. Ending the bitline discharge
itself would need the word line cut at HOLD by a path inside the array, and
a faster quiet word-line fall, which the ground pin's 10 MHz corner limits.
