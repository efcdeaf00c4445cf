.. =============================================================================
.. bias-trapezoidal-current.rst  Replica current error from trapezoidal steps
.. =============================================================================

Replica current error from trapezoidal steps
============================================

1 What was seen
---------------

With the default trapezoidal integration and a 5 ns step limit, the
bias_startup bench read settle_us = 10 at ss_cold, which marks a bias that did
not settle. VBN and the replica drain were constant to 0.1 mV from 12 us on,
yet the current through the replica's 0 V source decayed from 1.08 uA at 12 us
to 0.97 uA at 20 us, while the device's own drain current was 0.786 uA, equal
to the reference copy. A source-side ammeter read low by a similar amount.

2 Cause
-------

The error is numerical. The same deck with a 1 ns step limit, or with Gear
integration at 5 ns, gives terminal and device currents that agree within
0.1% from 11 us on.

3 Fix
-----

The bench sets `.option method=gear`. settle_us at ss_cold became 0.64 us,
and a run takes about 3 s.
