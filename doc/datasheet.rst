.. =============================================================================
.. datasheet.rst  WOLRA eFuse read path datasheet
.. =============================================================================

WOLRA eFuse read path
=====================

1 Description
-------------

WOLRA reads the 128-bit poly eFuse trim bank of a wrist-worn ECG and
bioimpedance chip on SKY130. The bank is organised as eight words of 16 bits.
A word is read by precharging 16 data bitlines and one reference bitline
(BLR), raising one word line, and letting each bitline discharge through its
selected cell. Each cell is a select transistor of about 4 um2 of gate with a
res_generic_po fuse link on its source side, returning through the row's
shared source line. The reference column holds res_high_po cells of about
1.5 kohm, between the worst intact and the worst blown fuse, and is scaled by
three to carry the 16 latch taps and the crossing detector.

When BLR crosses half the supply, the strobe cell asserts HOLD, and each of
the 16 StrongARM latches holds its bitline and its own tap of BLR through a
pass pair. The latches are then fired from a replica of their hold inverter,
so every latch compares two held nodes and the strobe tracks the discharge in
both modes. The latches and the strobe run from VDDS through wolra_decap, an
on-die MIM filter, so their supply spikes close on the die. wolra_damp,
MIM capacitance behind 26 ohm from VDDD to VSS, damps the ring of the
drivers' supply against the package.

A SystemVerilog sequencer walks the eight words, drops the word line as soon
as VALID reports that the latches have fired, and presents each word on DOUT
with a strobe. The QUIET_IN pin selects the mode of a walk. Fast mode is used
at boot and reads a word in 100 ns. Quiet mode re-reads the trim while the
front end acquires and the radio is active. It reads a word in 500 ns, with
the word-line and precharge drivers starved by a beta-multiplier bias, so
that the drivers' supply current is a modified raised-cosine (MORAC) pulse
with its -3 dB frequency below 10 MHz.

The block diagram is shown below.

.. code-block:: text

               VDDA            VDDD                                       VDDS
                |               |                                          |
     EN ---> wolra_bias --VBN--> wolra_predrv --PRE_BF,PRE_BQ--+-----------+------------+
                |                wolra_wldrv x8 ----WL[7:0]--->|           |            |
     QUIET -----------------------------^        wolra_col x16 (BL[15:0]) -+--> wolra_sa x16 --> D[15:0]
                                                 wolra_refcol (BLR) -------+--> wolra_strobe --> HOLD, STB, VALID
                                                 wolra_decap (VDDS to VDDSF for the latches and strobe)
                                                 wolra_damp (VDDD to VSS, damped decoupling)
     CLK, RST_N, EN_IN, QUIET_IN, START --> wolra_seq --> EN, QUIET, PRE, WL_EN[7:0], ARM
                                                      --> DOUT[15:0], DSTB, WADDR[2:0], BUSY

2 Pins
------

The pins of the IP are listed in Table 1. The sequencer is built from the
kit's sky130_fd_sc_hd cells, whose supply pins (VPWR and VGND) are not
listed.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - Bias supply
   * - VDDD
     - supply
     - Word-line and precharge drivers and the bitline precharge, damped on
       the die by wolra_damp
   * - VDDS
     - supply
     - Sense latches and strobe, through the on-die filter wolra_decap
   * - VSS
     - ground
     - Ground of the analog path and return of the fuse source lines
   * - CLK
     - in
     - 80 MHz clock, stopped by the SoC in power-down
   * - RST_N
     - in
     - Asynchronous reset, active low
   * - EN_IN
     - in
     - Enable. Low puts the read path into power-down
   * - QUIET_IN
     - in
     - Mode of the next walk, sampled at START (high is quiet)
   * - START
     - in
     - Starts a walk of the eight words. Ignored during a walk
   * - DOUT[15:0]
     - out
     - Word read, a blown fuse reading 1
   * - WADDR[2:0]
     - out
     - Address of the word on DOUT
   * - DSTB
     - out
     - Word strobe, one CLK cycle a word
   * - BUSY
     - out
     - Walk in progress

The sequencer drives the analog path through the internal signals listed in
Table 2.

.. list-table:: Table 2. Signals between the sequencer and the analog path
   :header-rows: 1
   :widths: 16 18 66

   * - Signal
     - From
     - Description
   * - EN
     - wolra_seq
     - Bias and driver enable. Low holds every word line low, both precharge
       lines high and the bias off
   * - QUIET
     - wolra_seq
     - Selects the starved quiet output devices of the drivers
   * - PRE
     - wolra_seq
     - Precharge, high while the bitlines are precharged
   * - WL_EN[7:0]
     - wolra_seq
     - Word-line enables, one high at a time
   * - ARM
     - wolra_seq
     - Arms the crossing detector of the strobe
   * - D[15:0]
     - wolra_sa
     - Latch outputs
   * - VALID
     - wolra_strobe
     - The latches have fired and hold their data

The fuse lower ends and the row source lines are ports of the array level, so
that a testbench can place a fuse resistor between any cell and its line. The
source lines return to VSS through metal straps inside the array.

3 Modes and timing
------------------

The sequencer runs from CLK. A word is ten steps in two halves, the word
line half and the precharge half. In fast mode a step is a falling edge of
CLK (12.5 ns) and the word takes eight cycles, because three steps of the
precharge half are skipped and one step of the word-line half is held for
two cycles. In quiet mode a step is 50 ns, taken from CLK by a two-stage
prescaler, and the word takes ten steps. The events of one word are listed in
Table 3, in cycles or steps from the word's start.

.. list-table:: Table 3. Phases of one word
   :header-rows: 1
   :widths: 52 24 24

   * - Event
     - Fast cycle (12.5 ns)
     - Quiet step (50 ns)
   * - Precharge off (PRE falls), ARM high
     - 0
     - 0
   * - Word line on (WL_EN rises)
     - 1
     - 1
   * - Word line off, once VALID has risen
     - at VALID
     - at VALID
   * - Word line off without VALID, capture of D, DSTB
     - 5
     - 4
   * - Precharge on (PRE rises)
     - 6
     - 5
   * - ARM falls
     - 7
     - 7
   * - Next word
     - 8
     - 10

ARM falls 100 ns into the quiet precharge, once the bitlines are recharged.
It must not fall earlier, because each latch's pass pair closes onto its
bitline as ARM falls, and onto a discharged bitline that turns on the input
pairs of all 16 latches at once and bounces the quiet VSS. In quiet mode DSTB
is the second CLK cycle of the capture step. DOUT, WADDR, BUSY and DSTB change
after a falling edge of CLK and are sampled by the SoC on the next falling
edge.

QUIET_IN is sampled at START, so a change during a walk takes effect at the
next walk. After EN_IN rises the sequencer waits 2 us for the bias to settle
and then precharges the bitlines in quiet mode before the first walk. When
EN_IN falls it drops WL_EN and PRE at once, waits at least five quiet steps,
which outlasts the slowest quiet edge, and only then drops EN.

The timing of a fast and a quiet word is shown in Figure 1, drawn from the
waveforms of a read run with each signal cut at half the supply.

.. figure:: timing.png
   :width: 100%

   Figure 1. Timing of word 1 of the fast walk and of the quiet walk,
   checkerboard pattern, from the read bench's |read_run|. The grey lines
   mark the steps.

4 Electrical characteristics
----------------------------

The read path is specified over a supply of 1.62 to 1.98 V and a temperature
of 0 to 70 C, at the corners listed in Table 4. A blown fuse is a bench
resistor of 5 kohm or 10 Mohm, and the worst intact fuse is the link with its
heads plus a bench resistor, 300 ohm or more at every corner.

.. list-table:: Table 4. Corners
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low
   * - sf_hot
     - sf
     - 1.62 V
     - 70 C
     - low
   * - fs_cold
     - fs
     - 1.62 V
     - 0 C
     - high

Every figure comes from the transistors of the schematic or the extracted
layout, from devices of the kit alone (marked devices), from the gate-level
flow of the sequencer (marked flow), from the sequencer's RTL in Icarus
(marked RTL), or from the model bench, which prints the model's figures
beside those of the extracted word-line driver and columns (marked model and
extracted). The tables below are generated by doc/table.py.

The read bench drives EN, QUIET, PRE, WL_EN and ARM from the sequencer's
d_cosim bridges with 1 ns edges through 1 kohm, slower than the edges of the
sequencer's kit cells on the chip. The die-side bounce of row quiet_bounce
in Table 5 was measured with those edges.

.. include:: electrical_table.rst

5 Quiet supply current
----------------------

In quiet mode the word-line and precharge drivers shape their supply current
into a MORAC pulse. The drivers' pin, VDDD, is judged by the -3 dB frequency
of its current over one quiet word, with the mean removed and the record
zero-padded 16 times. Figure 2 shows that current for the quiet word with the
highest corner of the run, and its spectrum.

.. figure:: quiet_supply.png
   :width: 100%

   Figure 2. VDDD pin current and spectrum of the |quiet_word|, from the
   read bench's |read_run|. The red line marks the -3 dB point that
   corner_mhz of the bench's measurements returns.

The real-number model (the document "WOLRA real-number model") gives the
same corner from the closed-form MORAC relations, with K_p, V_tp, C_L and
t_f fitted from the word-line driver at the corner that it runs. The model
bench of the whole sign-off run of revision ef3955c gives 7.63 MHz at tt
(model) against 5.50 MHz for one quiet word of the extracted driver and
columns with the schematic bias and precharge driver, an error of 38.6%.
Row model_agreement allows 20% at tt, so it is missed, and it stands in the
open items after three recorded attempts. The fitted pulse itself agrees
within 9% in its peak time, width and height. The transistor spectrum lies
within 0.7 dB of the -3 dB line from 5.5 to 7.6 MHz, so the charge drawn at
the input edges, which the model leaves out, decides the measured corner.

6 Read waveforms
----------------

A fast word of the checkerboard pattern is shown in Figure 3 and a quiet word
in Figure 4. Each shows the precharge gate line of its mode, the word line,
HOLD and STB, then the bitlines with the BLR crossing enlarged, and the latch
outputs with VALID and DSTB.

.. figure:: read_fast.png
   :width: 100%

   Figure 3. Word 1 of the fast walk, checkerboard pattern, from the read
   bench's |read_run|. The right-hand panels show the BLR crossing.

.. figure:: read_quiet.png
   :width: 100%

   Figure 4. Word 1 of the quiet walk, checkerboard pattern, from the read
   bench's |read_run|. The right-hand panels show the BLR crossing.

The core bench of the drawn core saves the strobe and the held latch inputs.
Figure 5 shows them for an intact and a blown cell.

.. figure:: core_strobe.png
   :width: 100%

   Figure 5. Strobe, latch output Q and held differential (HP less HN) of
   the drawn core, reading an intact and a blown cell in a fast and a quiet
   word, from the core bench's |core_run|. The core bench includes the
   schematic wolra_bias and wolra_predrv itself.

7 Bias start-up
---------------

The beta-multiplier bias has a start-up leg, and the bias start-up bench
gives EN as the 10 us supply ramp reaches 1.62 V. Its figure settle_us runs
from EN until the quiet starving current stays within 10% of that of a
reference bias held conducting from the start. Figure 6 shows the start-up
at tt, and Tables 5 and 7 list the figures at every corner (rows
bias_startup and bias_powerdown, and the printed figures of bias_startup).

.. figure:: bias_startup.png
   :width: 100%

   Figure 6. Supply ramp, EN, VBN and the quiet starving current of a
   replica mirror against a reference bias held conducting, from the bias
   start-up bench's |bias_run|.

8 Energy per word
-----------------

The energy of a quiet word on the analog pins is the integral of V times I
of VDDD, VDDS and VDDA over the word, and the row quiet_energy takes the
mean of the eight words of the worst pattern at tt. Figure 7 splits every
quiet word by pin, and Table 9 gives the means. The sequencer's share comes
from the flow's power analysis of one quiet walk (row sequencer_energy in
Table 5).

.. figure:: energy_by_pin.png
   :width: 100%

   Figure 7. Energy of each quiet word by analog supply pin, both patterns,
   from the read bench's |read_run|. The split is taken with energy_pj of the
   bench's measurements, and the sum of the pins matches the energy that the
   bench printed for every word within 0.006 pJ.

.. include:: energy_table.rst

The architecture's budget for a quiet word at tt, 1.8 V, checkerboard
pattern with 5 kohm blown fuses, is listed by block in Table 10 (WOLRA read
path architecture, section 4). No bench measures the blocks one by one.

.. list-table:: Table 10. Quiet-word energy budget by block
   :header-rows: 1
   :widths: 70 30

   * - Block
     - Budget (pJ)
   * - Bitline recharge, 16 bitlines of 150 fF and BLR of 450 fF
     - 9.5
   * - Word line of 0.75 pF and its driver
     - 2.5
   * - Precharge lines and their driver
     - 1
   * - 16 latches, their pass pairs and the strobe
     - 4
   * - Bias and starving references over 500 ns
     - 2.5
   * - Sequencer in quiet clocking
     - 8
   * - Margin
     - 2.5
   * - Total
     - 30

The model covers the word-line drive only. For a quiet word at tt it gives
2.00 pJ drawn from VDDD by the word-line driver's output stage, against
2.07 pJ in the same model bench run on the extracted driver and its load
(revision ef3955c), inside the 2.5 pJ budget of the word line and its
driver. The model has no bitline, latch or strobe terms, so it gives no
figure for the other blocks of Table 10.

9 Layout of the core
--------------------

The drawn core is one data column, the reference column, one latch with the
strobe and one word-line driver. Each leaf is drawn by a Magic Tcl script
with the kit's device generators. BLR is drawn as three copies of the data
track, and each data column carries dummy taps for its share of BLR's latch
taps and detector and a metal3 plate for the latch's input routing, to hold
the capacitance ratio. The latch's input pair is a common centroid (ABBA)
with end dummies. The assembled core is shown in Figure 8.

.. figure:: wolra_core_layout.png
   :width: 100%

   Figure 8. Assembled core, drawn by ``make plot`` (layout/plot_core.py)
   from the layout scripts of revision 7dc037b. The assembly itself is not
   judged by any configuration.

The leaves are listed in Table 11 with the sizes that their scripts draw.
The wiring capacitance and the DRC and LVS results come from ``signoff run
signoff/wolra_core.toml`` in the whole CI run of revision 7dc037b, which
ended SIGNOFF PASS. The runs of revisions b3cda12 and ef3955c, with the
same layout scripts, also ended SIGNOFF PASS.

.. list-table:: Table 11. Drawn leaves
   :header-rows: 1
   :widths: 20 22 16 16 26

   * - Leaf
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - DRC, LVS
   * - wolra_col
     - 5.00 x 75.85
     - 386.1
     - 99.0
     - pass
   * - wolra_refcol
     - 15.00 x 82.85
     - 1244.8
     - 125.4
     - pass
   * - wolra_sa
     - 10.0 x 28.1
     - 281.0
     - 67.5
     - pass
   * - wolra_strobe
     - 19.4 x 16.3
     - 316.2
     - 59.2
     - pass
   * - wolra_wldrv
     - 25.5 x 10.0
     - 255.0
     - 58.4
     - pass

10 Open items
-------------

The items below stand open in the project's list of open items
(signoff/pending), which the sign-off reads. They are generated from that
list by doc/table.py.

.. include:: open_items.rst

.. include:: figure_notes.rst
