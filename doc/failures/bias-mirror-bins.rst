.. =============================================================================
.. bias-mirror-bins.rst  Bias output mirrors off ratio
.. =============================================================================

Bias output mirrors off ratio
=============================

1 What was seen
---------------

In the first version with output legs, the 4:1 mirrors from the core were
single wide devices, a pfet W=16 L=2 against the core pfet W=4 L=2 and an nfet
W=8 L=2 against the core nfet W=2 L=2. A tt transient of the bias_startup bench
(device currents printed at 20 us) showed ratios of 3.0 into the VBN diode and
4.9 out of the VBP diode, so the two lines carried 1.10 uA and 1.79 uA instead
of the same unit current.

2 Cause
-------

The PDK's MOSFET models are binned by width, and the wide and narrow devices
fall in different bins. In weak to moderate inversion at L=2 the threshold
step between bins moves the current by tens of percent.

3 Fix
-----

Each ratio device is now four copies of the core device (M3A to M3D, M13A to
M13D, M16A to M16D), so every device of a ratio has the same width and length.
