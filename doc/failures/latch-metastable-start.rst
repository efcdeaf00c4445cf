.. =============================================================================
.. latch-metastable-start.rst  Output latch starts metastable
.. =============================================================================

Output latch starts metastable
==============================

1 What was seen
---------------

The first power-down run of 16 wolra_sa and the strobe at ff_hot held every
input low from time zero and drew 920 uA from VDDS. The initial transient
solution had Q and QB of every latch at 0.93 V.

2 Cause
-------

The NOR output latch is symmetric, and the operating point lands on its
balanced state. Nothing in a noiseless transient moves it off, so both NOR
gates conduct for the whole run.

3 Fix
-----

No circuit change. Any bench that measures current must fire the latches at
least once before the window, because a fired latch holds a defined state
through power-down. With one strobe cycle at the start the same bench draws
nanoamperes.
