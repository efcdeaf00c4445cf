.. =============================================================================
.. driver-weak-pullup.rst  Quiet word-line pull-up too weak
.. =============================================================================

Quiet word-line pull-up too weak
================================

1 What was seen
---------------

The first wolra_wldrv had a quiet pull-up of W=1.3 L=2, which gives
C_WL/(K_p VDD) of about 10 ns at tt. In the driver bench at tt
(``signoff sim signoff/wolra.toml driver --corner tt``) the word line was
still at 1.67 V when the input fell at 200 ns, so the 99% point t_tw was never
reached and the run was void. A second sizing (W=2.5 L=2) reached VDD in time
everywhere but gave a MORAC corner of 11.5 MHz at ff_hot.

2 Cause
-------

The pull-up threshold is about 0.97 V at tt and 1.02 V at ss_cold, more than
half of the supply. The tail of the MORAC pulse scales as
ln(200(1+p)) C_L/(K_p VDD (1+p)) with p = V_tp/VDD, so at 1+p of 0.46 (tt) or
0.37 (ss_cold) the tail is 10 to 12 times C_L/(K_p VDD). A 10 ns ratio
therefore gives a tail of about 100 ns at tt and 150 ns or more at ss_cold, on
top of the gate ramp. The drive also rises steeply with supply, so ff_hot
(1.98 V) and not sf_hot is the fastest corner for this pulse.

3 Fix
-----

The quiet pull-up is W=2.1 L=2 (C_L/(K_p VDD) of about 6 ns at tt, below the
10 ns of the plan) and the VBN mirror of the gate ramp is W=2.6 (1.3 uA). The
table lists the bench results.

=========  ==========  ==========
Corner     t_tw (ns)   corner_mhz
=========  ==========  ==========
tt         107         8.0
ss_cold    142         6.0
ff_hot     90          9.3
sf_hot     136         5.5
fs_cold    126         7.1
=========  ==========  ==========

The 150 ns rise at ss_cold and the 10 MHz corner at ff_hot leave each other
about 7% of margin, so the 6 MHz aim at tt is not reached with this output
device.
