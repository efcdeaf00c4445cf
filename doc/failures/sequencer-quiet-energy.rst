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

The results of the two reworks are listed below, each from ``flow/run.sh``
(stock flow to detailed routing, power of one quiet walk of the routed
netlist at tt).

.. list-table:: Table 1. Quiet-word energy of the sequencer
   :header-rows: 1

   * - Attempt
     - Change
     - flow.energy_quiet_pj
   * - 1, landed
     - Falling-edge prescaler with only its first stage on CLK, a Johnson
       phase counter on the 20 MHz step clock, mode and capture groups
       behind the kit's clock gate and clocked only at their changes
     - 14.32
   * - 2, not landed
     - A three-bit ring phase counter with a half toggle clocked by its
       wrap, the word count clocked by the half, capture clocked by a
       glitch-free decode and gated by VALID, ripple clocks timed by the
       analysis alone
     - 12.9 (typical power of the routed walk, 25.5 uW over 4044 ns), not
       yet through the read bench, so it was not merged

Of the 14.3 pJ of attempt 1, the prescaler takes 4.5 pJ (3.1 pJ in its
first stage at 80 MHz), the step-clock driver and select 1.8 pJ, and the
phase counter 2.4 pJ. The prescaler and phase counter alone are about 7 pJ,
so the 8 pJ budget of the plan needs fewer clocked stages than a counter of
50 ns steps allows, or a slower clock in quiet mode.

4 Status
--------

Open. The goal quiet_energy_all_pins_pj (30 pJ) reads 34.0 pJ and stands in
the pending list.
