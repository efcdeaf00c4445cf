.. =============================================================================
.. quiet-latch-worst-intact.rst  Quiet latches decide alike with 300 ohm intact
.. =============================================================================

Quiet latches decide alike with the worst intact fuse
=====================================================

1 What was seen
---------------

The intact cells of the column bench and the uniform bench read through a
160 ohm bench resistor, so that each cell is 300 ohm or more at every corner
(343 ohm at tt, where the link with its heads is 183 ohm). At tt
(``signoff sim signoff/wolra.toml column_mc --corner tt --samples 0``) the
column bench read 8 bits wrong. In the quiet word of row 0, which follows the
quiet word of row 1, every intact column read 1 although its held inputs were
about 380 mV apart in the right direction (0.60 V against 0.98 V at the 50%
point of STB). The uniform bench at tt read all 16 bits of its quiet all-intact
word as 1 with 10 Mohm blown fuses, and passed with 5 kohm.

The results move with the intact value and the word history, as listed below.

.. list-table:: Table 1. Quiet reads at tt against the bench resistor
   :header-rows: 1

   * - Bench resistor
     - column_mc errors
     - uniform errors (5 kohm, 10 Mohm)
   * - 1 mohm (183 ohm cell)
     - 0
     - 0, 0
   * - 117 ohm (300 ohm cell)
     - 16 (both quiet words, all latches alike)
     - 16, 16
   * - 160 ohm (343 ohm cell)
     - 8 (second quiet word)
     - 0, 16

In every failing word all 16 latches settled on the same side whatever their
inputs. The read bench at tt with 5 kohm blown fuses read every word of both
patterns correctly, and the column and uniform benches passed at ss_cold.

2 Cause
-------

In quiet mode HOLD and STB rise together over about 1.5 ns, because both
follow the slow fall of BLR through the detector. The clock inverter of each
latch then releases the resets and turns the tail on while the pass pair
still conducts, and OA and OB start to move before the input pair carries the
held difference. The decision is then set by the strobe order and not by the
held differential, which is the quiet strobe order that already stands open.
In a scratch copy with 150 fF added on the strobe's first inverter, which
delays STB behind HOLD, the uniform bench passed at tt, but the column bench
failed its other quiet word, so a later STB alone does not mend it.

3 Status
--------

Not mended. The latch must turn its pass pair off before its tail turns on,
with margin, in both modes and at every corner. The worst intact fuse stays at
300 ohm or more, so column_typical and uniform_words fail at tt until the
strobe order is mended. While the latches decide this way, the planted
drain-side fuse fault does not fail column_typical at tt (0 errors, 91.5 mV),
so the faults check cannot catch it.
