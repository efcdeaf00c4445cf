.. =============================================================================
.. driver-charge-sharing.rst  Shoot-through from charge sharing
.. =============================================================================

Shoot-through from charge sharing
=================================

1 What was seen
---------------

In the driver bench at tt the quiet word line fell with a 26 uA spike on
VDDD. The pull-down gate GN reached 0.55 V within 1 ns of the input edge while
the quiet pull-up gate GPQ was still at 0.12 V, so both output devices
conducted for about a nanosecond. On the rising edge GPQ also dropped by
0.4 V within 2 ns before the starved ramp took over.

2 Cause
-------

The ramp switches sat between the output gate node and the starving devices.
While a switch was open, the node between it and the starving devices sat at
the far rail (VDDD above the GN switch, VSS below the GPQ switch). Closing the
switch shared that charge with the gate node at once, faster than the
starving current and ahead of the other gate's turn-off.

3 Fix
-----

The starving device (mirror or sized leg) now connects to the gate node and
the switches sit at the rail side, so no precharged node can dump onto the
gate. At tt, GN stays below 8 mV while GPQ is under 1 V, and GPQ is above
1.797 V whenever GN is over 0.4 V. The remaining 36 uA spike at the falling
edge is the fast turn-off of GPQ (about 55 fC).
