.. =============================================================================
.. sequencer-quiet-energy.rst  Sequencer energy over its quiet-word budget
.. =============================================================================

Sequencer energy over its quiet-word budget
===========================================

1 What was seen
---------------

The first-cut sequencer, synthesised quickly without layout and analysed on
the activity of one quiet walk, cost about 42 pJ a quiet word at tt. With
19.7 pJ on the analog pins that puts the IP far over the 30 pJ main figure.

2 Cause
-------

A kit flop costs about 0.046 pJ a clock cycle whether or not its data
changes, and the first cut clocked 6 flops at 80 MHz (40 cycles a quiet
word) and 48 flops on the gated 20 MHz clock (10 cycles a word), before the
clock gate and the clock tree are counted.

3 Attempts
----------

The results of the three reworks are listed below, each from ``flow/run.sh``
(stock flow to detailed routing, power of one quiet walk of the routed
netlist at tt, 4044 ns for eight quiet words).

.. list-table:: Table 1. Quiet-word energy of the sequencer
   :header-rows: 1

   * - Attempt
     - Change
     - flow.energy_quiet_pj
   * - 1
     - Falling-edge prescaler with only its first stage on CLK, a Johnson
       phase counter on the 20 MHz step clock, mode and capture groups
       behind the kit's clock gate and clocked only at their changes
     - 14.32
   * - 2
     - A three-bit ring phase counter with a half toggle clocked by its
       wrap, the word count clocked by the half, capture clocked by a
       glitch-free decode and gated by VALID, ripple clocks timed by the
       analysis alone
     - 12.32 (12.9 before the clock tree was taken off the capture clock)
   * - 3, landed
     - The mode group's clock gate opens on a superset of the edges where
       one of its registers can change, read from the state and the two
       counter decodes, in place of a comparison of every next-state bit
       with the present one
     - 11.99

Of the 23.8 uW that the analysis gives for attempt 3 over the walk (one
session of ``report_power -instances`` on the routed netlist and the walk's
activity, run outside the flow script), the two prescaler stages take
9.2 uW (6.2 uW in the first, at 80 MHz), the step-clock select 1.9 uW, the
three counter bits 3.5 uW, the EN synchroniser's first stage 0.8 uW, the
two clock gates 1.1 uW and the combinational logic 3.5 uW; the data and
address registers, clocked once a word, take the rest. The prescaler alone
is about 4.6 pJ a quiet word.

The prescaler's cells were compared in one static analysis of a toggling
flop at 80 MHz on the tt Liberty: the kit's dfbbn_1 toggling from its
inverted output draws 3.49 uW, dfrbp_1 4.01 uW, dfrtn_1 with an inverter
6.18 uW and dfrtp_1 with an inverter 6.03 uW, so the present cells are the
cheapest of the kit's flops for the task.

4 Analysis
----------

A quiet word is 40 cycles of the 80 MHz CLK and has ten 50 ns steps, so a
stage clocked at every cycle must divide CLK down to the step. In place, with
its load, the first stage takes 3.1 pJ a word and the second 1.5 pJ; the
step-clock select and the phase bits, which change at every one of the ten
steps that the phase table needs, take 2.8 pJ more. That is 7.4 pJ and
leaves 0.6 pJ of the 8 pJ budget for the decodes, the synchroniser, the
clock gates and the data registers, which take 4.6 pJ. Reaching the budget
would need a slower clock in quiet mode, which the specification's 80 MHz
CLK does not give, or dividers drawn outside the kit's cells.

5 Status
--------

Open after three recorded attempts. With the third rework the goal
quiet_energy_all_pins_pj (30 pJ) read 32.0 pJ (20.0 pJ on the analog pins
plus 11.99 pJ for the sequencer). The word line is now dropped at VALID
(note "Word line held up after the latches fired"), which adds one set-reset
flag to the sequencer: the same flow then gives 12.15 pJ, and the read bench
at tt 18.13 pJ on the analog pins, so the goal reads 30.3 pJ and stands in
the pending list with that figure.
