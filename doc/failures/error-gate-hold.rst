.. =============================================================================
.. error-gate-hold.rst  Hold miss on the read error gate
.. =============================================================================

Hold miss on the read error gate
================================

1 What was seen
---------------

The first flow run after RDERR was added (``signoff sim signoff/wolra.toml
flow``) missed hold on the path from the BUSY flop to the enable of the new
error gate: -0.97 ns at the slow Liberty and -0.20 ns at the fast one, with
the 5% derate.

2 Cause
-------

The error flop sits behind its own clock gate on the capture-step clock,
enabled by BUSY and the absence of VALID. BUSY is launched by a step edge,
and the analysis timed it against the same edge at the gate's enable. BUSY
never moves at a capture edge, which is why the capture gate already
carried a hold exception from BUSY for the same reason. The error gate was
left out of that exception.

3 Fix and outcome
-----------------

The error gate's enable pin joins the capture gate's in the existing hold
exception from BUSY in flow/constraint.sdc, and RDERR joins the SoC outputs
sampled on the falling edge. An accepted START clears RDERR through its flag
without a clock, so the path from START to RDERR is a false path and the hold
check on the error flop's reset is waived. The SoC must not read RDERR in the
cycle of START. The whole run of revision b3cda12 met every flow row:
setup and hold slack of 1.272 and 0.567 ns at the slow Liberty and 8.493 and
0.192 ns at the fast one, with no route violation.
