.. =============================================================================
.. vddd-package-ringing.rst  The drivers' supply rang the package after every edge
.. =============================================================================

The drivers' supply rang the package after every edge
=====================================================

1 What was seen
---------------

In the read runs of the whole sign-off run of revision e400528 (extracted
core leaves), every edge of a word (precharge off and on, WL_EN, VALID, ARM,
and each fast-mode event) was followed by a ring of the die-side VDDD and
VSS nodes at 2.76 GHz. At tt with 5 kohm fuses, after the precharge-off edge
of the second quiet word, VDDD - VSS swung 7.5 mV peak to peak and the VDDD
pin current 0.24 mA, and the ring took about 10 ns to die out (2.26 mV peak
to peak from 2 to 12 ns after the edge, 0.18 mV from 5 to 15 ns). The
transient followed it with steps of 10 to 40 ps: 300 to 400 time points an
edge, about 2,300 a quiet word and 36,400 accepted points in the first
pattern of the run, which made the read bench the longest of CI.

2 Cause
-------

VDDD had no decoupling of its own. The drivers' and columns' capacitance
between VDDD and VSS, about 1.7 pF (from the ring frequency against the
2 nH of the VDDD and VSS package inductors in series), formed a tank with
the package whose only designed loss was the 0.4 ohm of the two pins (a
quality factor of about 85 on that alone); the devices' own conductance
damped it somewhat more.

3 Fix
-----

wolra_damp, from VDDD to VSS on the die: 12.7 pF of MIM capacitance, seven
times the die capacitance, behind 26 ohm of res_high_po (five W=5.73 L=1
units), close to the loop's characteristic impedance of sqrt(2 nH / 1.7 pF),
34 ohm. In a linear model of the loop (1.7 pF and 2 nH with 0.4 ohm, and 12 pF
behind 25 ohm for the cell) a step of the die voltage settles to
2% in 0.33 ns with it and in 40 ns without it. Its time constant, 0.3 ns,
leaves the shaping of the pin current below 10 MHz to the drivers. The MIM
capacitors carry no leakage in the kit's models. With it, VDDD - VSS moves
by less than 0.01 mV from 2 to 12 ns after the same edge.

4 Effect
--------

Read bench, tt, 5 kohm, both patterns, on the extracted core leaves
(`signoff sim signoff/wolra.toml read --corner tt --at rblown=5000`, with
`rusage all` after each transient, eight runs on the eight cores of the
machine), before (revision e400528) and with wolra_damp:

=============================  ==================  ==================
Figure                         before              wolra_damp
=============================  ==================  ==================
time points, both patterns     106,181             62,497
rejected time points           32,566              17,269
transient CPU time             2705 s              1533 s
errors                         0                   0
latency_fast_ns                5.677               5.676
quiet_corner_mhz               5.375               5.375
quiet_pins_mhz                 5.375               5.375
quiet_bounce_mv                4.33                2.65
energy_quiet_pj                18.22               18.25
VDDD share above 10 MHz        60.5%               57.1%
VSS share above 10 MHz         67.3%               63.6%
=============================  ==================  ==================

The damping takes the ring out but not the share above 10 MHz, which the
sub-nanosecond charge of each edge sets itself.

The column bench went from 21,538 to 14,024 time points at tt and from
20,391 to 13,695 at ss_cold, with the same figures: held differential
223.04 and 223.14 mV at tt, 229.28 and 229.46 mV at ss_cold, tail margin
415 and 626 ps before and after, no error. The uniform bench at tt went from
15,539 to 9,049 time points with no error. The leakage bench at ff_hot
reads 9.03 nA before and after.
