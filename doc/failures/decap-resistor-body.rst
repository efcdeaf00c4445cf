.. =============================================================================
.. decap-resistor-body.rst  Transient stalled by the decoupling resistor's body
.. =============================================================================

Transient stalled by the decoupling resistor's body
===================================================

1 What was seen
---------------

The first wolra_decap had its res_high_po series resistor with the body
terminal on VSS, like the other poly resistors of the project. A quiet walk
that took 209 s without decoupling had not finished after 16 minutes. A
40 ns transient from power-up took about 35 Newton iterations a time point
against about 3 without the cell, although no node moved.

2 Cause
-------

The kit's res_high_po puts its parasitic poly-to-substrate capacitance, a
fraction of a fF at each end, between its terminals and its body. With the
body on VSS, the die-side VDDS node, which carries nothing else once the
latches run from VDDSF, was tied to the die-side VSS node only by that
capacitance, with a package inductance of 1 nH on each side. Short runs with
the cell's parts swapped one at a time showed that an ideal resistor, or the
kit resistor with its body on VDD, converged normally, while the kit resistor
with its body on VSS did not, with or without a 1.8 pF capacitor on the
die-side VDDS node.

3 Fix
-----

The resistor's body is on VDD, so it is drawn over a well tied to the
VDDS pin. The quiet walk then took 145 s at tt.

4 Power-down bench
------------------

With the body on VDD, the first sizing (1.57 kohm, 51 pF) still made the
leakage bench at ff_hot run past its 30-minute time-out. Over the first
0.1 ms of that bench the transient took 18,200 Newton iterations, against
10,900 without the cell, with time steps falling back from 250 ns to 16 ns
again and again in power-down. An ideal resistor in place of the kit's
brought it to 12,700, and an ideal capacitor in place of the MIM units to
13,100, so the cause was not isolated further. The final sizing (1.37 kohm,
102 pF) took 12,200 iterations over the same 0.1 ms, and the whole leakage
bench at ff_hot finished in 21 minutes of CPU time with 6.8 nA.
