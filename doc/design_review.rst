.. =============================================================================
.. design_review.rst  Findings of the plan reviews and their coverage
.. =============================================================================

WOLRA design review
===================

1 Findings
----------

The plan of the read path was reviewed twice by reading and hand calculation,
with no simulation. Each finding below gives the failing case, its severity,
the fix that the design carries, and the test or run that covers it with what
it showed on the first-cut schematic. Figures marked tt come from
``signoff sim signoff/wolra.toml BENCH --corner tt`` on the schematic; the
figures of the other corners come from the whole sign-off run of revision
1637212 on the schematic, unless a row names another run. The rows T9 and T10 cite the whole sign-off run of revision d4ae992
on the extracted core leaves, and the sequencer bench figures of the rows R6,
R9 and T6 come from the whole sign-off run of revision b3cda12.

The first review found ten faults, listed in Table 1.

.. list-table:: Table 1. First review
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Quiet mode at tt. Output devices sized for fast mode finish charging
       their loads in about 25 ns under a slow gate ramp, so the bitline
       recharge has a corner of 19 to 36 MHz.
     - high
     - Weak long-channel quiet output devices selected by QUIET: a quiet
       pull-up in each word-line driver and a quiet precharge device in each
       column on its own gate line (PRE_BQ). The recharge has 250 ns.
     - Driver bench: quiet word-line pulse corner 8.0 MHz at tt, 5.5 MHz at
       sf_hot, 9.3 MHz at ff_hot. Read bench: quiet_corner_mhz of 4.6 to
       5.6 MHz over the five corners (limit 10 MHz). The bitline level when
       precharge turns off was 92.3% of VDD at ss_cold with a W=0.42 quiet
       precharge device; at W=0.6 it is 96.9% (read bench, ss_cold, 5 kohm),
       still just under the 97% budget. Since the word line drops at VALID,
       the lowest level over the ten read runs of the whole sign-off run of
       revision 1637212 is 98.5% (ss_cold, 10 Mohm), and the budget is met.
   * - R2
     - Fast mode, intact column. Every line keeps discharging after the
       crossing, so a latch fired three gate delays later sees both inputs
       under threshold and keeps the previous bit.
     - high
     - Each latch samples BL and its own BLR tap through a transmission-gate
       pair that opens on HOLD before the latch fires. The latch has a PMOS
       input pair on the low held common mode.
     - column_mc at tt, whole array with all latch loads: no error in either
       mode (column_typical). Read bench: no error in either mode at any
       corner. In quiet mode the lines still collapse within about 5 ns of
       the select threshold and HOLD and STB rise together, which left one
       trial sizing failing at tt; T4 below mends the strobe order. HOLD
       comes 0.18 ns after the crossing at tt and 0.29 ns at ss_cold (kick
       bench), against a budget of 0.15 ns, which stands open.
   * - R3
     - Quiet walk at tt. A sequencer clocked at 80 MHz costs far more than
       the 30 pJ main figure allows.
     - high
     - The sequencer is gated to CLK/4 in quiet mode by a clock gate of the
       kit's kind, and its energy is added to the analog pins' by a goal.
     - The flow's power analysis of one quiet walk gives 12.15 pJ a quiet
       word after the three reworks of T8 and the word-line flag below. The
       word line now drops at VALID, which brings the analog pins from
       20.0 to 18.1 pJ at tt (read bench, 5 kohm). With both, the goal reads
       30.3 pJ against 30 pJ and stands open in the pending list. On the
       extracted leaves with the read error output it reads 31.18 pJ
       (18.22 pJ on the analog pins and 12.96 pJ in the flow, whole run of
       revision b3cda12).
   * - R4
     - Latch kickback on a shared BLR pulls the intact margin below 5 sigma.
     - medium-high
     - The private held BLR tap of R2, so each latch's kick is common mode.
     - Kick bench, 16 latches on BLR and one on BL: 2.6 mV on BLR and 0.3 mV
       on BL at tt, 1.2 mV and 0.2 mV at ss_cold.
   * - R5
     - Quiet mode, ss_cold, one of 40 samples. A small select device's
       threshold mismatch turns an intact read negative.
     - medium
     - Select devices of 4 um2 (W=4 L=1), word line budgeted at 0.75 pF.
     - column_mc, 40 samples at ss_cold, both modes, final driver and all
       latch loads: smallest differential 46.1 mV, 6.3 times the latch
       offset sigma of 7.29 mV (goal 5). The first reference value gave
       22.3 mV and was lowered to 1.5 kohm.
   * - R6
     - Quiet walk aborted with WL high. The clamped bias leaves WL floating,
       and gate charge holds the lines only for a fraction of a millisecond.
     - medium
     - Bias-free EN-gated hold devices on every word line and precharge line.
       On EN_IN falling the sequencer drops WL_EN and PRE, waits 200 ns and
       then drops EN.
     - Leakage bench, abort 150 ns into a quiet word, 1 ms of power-down at
       ff_hot: 6.8 nA on the analog pins, every word line under 0.1 uV and
       both precharge lines within 0.2 uV of VDDD. EN fell 264 ns after
       EN_IN. The sequencer bench drops EN_IN mid-word in both modes and
       checks that the word line and precharge fall first and EN at least
       200 ns later (seq_bench.failures 0).
   * - R7
     - Quiet mode at ff, 70 C, 1.62 V with low passives gives a shorter pulse
       than any locked corner.
     - medium-high
     - sf_hot and fs_cold carry low and high passives.
     - quiet_corner at sf_hot in the sign-off run. The driver bench shows
       ff_hot, not sf_hot, as the fastest word-line pulse (9.3 MHz). The
       crossing runs (doc/crossings.rst) give 6.39 MHz for that pulse at ff,
       1.62 V, 70 C with low passives, and no error in the column, core and
       uniform benches there.
   * - R8
     - Quiet mode at tt. The bitlines dump their charge into VSS within a
       few nanoseconds of the word line crossing the select threshold.
     - medium
     - The read bench prints quiet_ground_mhz for the VSS pin, and the
       project row quiet_pins holds the VDDS and VSS pin corners to 10 MHz
       since the VDDS decoupling of T1. The ground return itself is not
       starved (S5).
     - Read bench at tt before T1: quiet_ground_mhz 19.8 MHz with 5 kohm
       blown fuses and 73.8 MHz with 10 Mohm. After T1, on the extracted
       core leaves, quiet_ground_mhz reads 5.25 to 5.50 MHz over the ten read
       runs of the whole run of revision d4ae992, within quiet_pins. The FFT
       script's test holds two pulses of known corner on two pins.
   * - R9
     - Fast mode. Capture at cycle 6 put DOUT 62.5 ns after the word-line
       start.
     - low
     - Capture at cycle 5, with DSTB rising on the capture edge.
     - Read bench at tt: WL_EN to DSTB 50.0 ns. The sequencer bench checks
       50 ns or less in every fast word (seq_bench.failures 0).
   * - R10
     - One CI landing runs the read bench ten times, and a circuit fault on
       a read row would rerun all ten.
     - low
     - The planted circuit fault aims at column_typical, one run of the
       column bench at tt.
     - One CI run took 1635 s of wall time on 8 cores; its ngspice runs
       summed to about 10,300 CPU seconds, 7,800 of them in the ten read
       runs (13 minutes each, over the 7-minute budget). A later run printed
       11,060 CPU seconds for the whole of CI.

The second review found five more cases, listed in Table 2.

.. list-table:: Table 2. Second review
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - After a quiet walk, a one-cycle START falls between gated clock edges
       three times in four.
     - high
     - START is captured on the free-running clock and held until the walk
       takes it, through bias settling too.
     - Icarus test of the sequencer: a one-cycle START in each of the four
       prescaler phases after a quiet walk, in both modes, starts a walk
       every time. A copy that samples START only on gated edges fails 8 of
       the 14 walks.
   * - S2
     - In quiet mode DSTB lasts four CLK cycles, so a receiver that shifts
       on every CLK edge takes each word four times.
     - medium
     - DSTB comes from a flop on the free-running clock and lasts exactly one
       CLK cycle in both modes.
     - The same test counts 8 DSTB cycles a walk in both modes. A copy that
       times DSTB in the gated domain gives 32.
   * - S3
     - A wake-up after a fast walk precharges every bitline through the fast
       devices, a pulse of over 1 mA on VDDD.
     - medium
     - The sequencer wakes in quiet mode whatever QUIET was last sampled, so
       the first precharge is a quiet one.
     - The Icarus test powers down after a fast walk and checks that QUIET is
       high when the wake-up precharge starts.
   * - S4
     - A bias that never starts reads a settling time of zero, because its
       leakage at 20 us is taken as the final value.
     - medium
     - The bias_startup bench takes its reference from a second copy of the
       bias forced into its conducting state, and a bias that never starts
       reads 10 us.
     - A scratch copy with the start-up leg disconnected printed settle_us of
       10 at tt and ss_cold. The product reads 0.47 to 0.65 us at the five
       corners.
   * - S5
     - A starved source-line return removes the difference between fuses, as
       1.6 uA through 300 ohm moves the select source by under 3 mV.
     - medium
     - The ground return is not starved. Each row's source line is met1
       returned to VSS at both ends (T7), and the VSS pin current is shaped
       by the decoupling of T1 and the drivers' own MORAC pulses instead, so
       nothing is released before HOLD.
     - Uniform bench, all-intact and all-blown words in both modes: no error
       at any corner, source line rise 16.5 to 27.6 mV. The project row
       quiet_pins holds the VSS pin's quiet corner to 10 MHz at every corner
       (see the README for the figures of the last whole run).

The review of the first cut, made on its netlists, benches, sequencer and the
waveforms of one whole sign-off run, found ten more cases, listed in Table 3.
The figures in its last column come from ``signoff sim`` runs of the benches
named there on the schematic, at the corners named; the whole sign-off run
recorded in the README repeats them at every corner.

.. list-table:: Table 3. Review of the first cut
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T1
     - Quiet mode. The latch bank and the strobe draw 3 to 5 mA spikes of
       about 0.3 ns from an undecoupled VDDS, so the die-side VSS and VDDS
       move by up to 124 mV and most of the VSS and VDDS pin energy lies
       above 10 MHz.
     - high
     - wolra_decap: MIM capacitance behind a poly resistor between the VDDS
       pin and the latches' and strobe's supply (VDDSF), returned to the
       die-side VSS, so each spike closes on the die.
     - Read bench: quiet_pins_mhz and quiet_bounce_mv held by the project
       rows quiet_pins and quiet_bounce at every corner, quiet_hf_pct
       printed. Read bench with 5 kohm and 10 Mohm fuses at tt, ss_cold,
       ff_hot and sf_hot: die-side bounce 2.2 to 3.4 mV (92.9 mV at tt
       before), VDDS and VSS pin corner 4.9 to 5.6 MHz (257.6 MHz at tt
       before). The first quiet word after a fast walk refills the
       capacitor and costs 1.6 pJ more than the other words at tt. With the
       word line dropped at VALID, the whole sign-off run of revision
       1637212 gives a die-side bounce of 2.2 to 4.3 mV and a VDDS and VSS
       pin corner of 5.0 to 5.63 MHz over the ten read runs.
   * - T2
     - Every read bench tied an intact cell's fuse to VSS through 1 mohm, so
       the intact margins were never shown at the 300 ohm worst intact fuse.
     - medium
     - Intact cells read through a 160 ohm bench resistor, which brings the
       lowest link with heads (143 ohm at ff_hot) to 300 ohm or more.
     - read, column_mc, uniform and core_read all read at 300 ohm or more.
       With the first-cut strobe this exposed the quiet strobe order (T4).
   * - T3
     - column_mc read its quiet word after a fast one, so it never started a
       blown cell from the quiet precharge level after an intact read.
     - medium
     - column_mc reads a fast word of row 0, then quiet words of row 1 and of
       row 0, which holds the inverse data on the same bitlines.
     - column_mc, 40 samples at ss_cold: see bitline_differential in the
       README.
   * - T4
     - Quiet mode. HOLD and STB rose together, so a latch tail could turn on
       while its pass pair still conducted.
     - medium
     - STB starts from a replica of a latch's hold inverter and follows it by
       three inverters. The column, uniform, core and read benches run with
       trtol=1 and a 1e12 ohm node shunt, because at the default trtol the
       column bench stepped over the quiet strobe event in one 2 ns step.
     - column_mc prints tail_margin_ps (the later of HOLD and HOLDB at
       mid-supply to CLKB at 75% of VDDS, worst of three words), held by the
       project row strobe_order (50 ps or more) at every corner: 354 ps at
       tt, 529 ps at ss_cold, 141 ps at ff_hot, 454 ps at sf_hot, 432 ps at
       fs_cold. The first-cut strobe gave 12 ps in quiet mode at tt.
   * - T5
     - One read run took 13 minutes, and CI over 30 minutes.
     - medium
     - The read and column benches share array_rig.sp. The column bench's
       per-column measures are a loop. The node shunt mends Newton stalls
       on floating nodes, which had made the leakage bench time out.
     - CPU figures of the benches and of one CI run are in the README.
       One read run took 8 to 13 minutes on the shared machine, still over
       the 7-minute budget, and the column bench about 80 to 150 s a sample
       with the finer step. The read bench's second pattern then turned out
       to save every node of the circuit (3796 vectors, a 779 MB raw file),
       because ngspice's reset drops the save list; the read, core_read and
       latch_mc decks now give the list again after each reset. That cut
       one read run at tt with 5 kohm fuses from 8 min 16 s to 7 min 9 s of
       CPU time (``signoff sim signoff/wolra.toml read --corner tt --at
       rblown=5e3``), still 9 s over the budget; core_read and latch_mc
       kept their CPU time and their figures. One CI run on a clean clone
       had taken 3149 s on the shared machine; the next (revision 1637212,
       alone on 8 cores) took 1461 s, within the 30-minute aim. The read
       run's 9 s over its budget stands in the pending list.
   * - T6
     - A word whose VALID never comes is not reported, so the SoC keeps stale
       trim.
     - medium
     - The sequencer gives such a word no DSTB and sets RDERR on its
       capture edge. RDERR holds until the next accepted START, and DOUT and
       WADDR keep the last word that was read.
     - Sequencer bench (``signoff sim signoff/wolra.toml seq_bench``), which
       holds VALID low for word 3 in one quiet and one fast walk:
       seq_bench.failures 0. The read bench prints the walks with RDERR set
       (unread_reports): 0 in all ten read runs of the whole run of
       revision b3cda12, with read.errors 0. The planted logic fault, an
       error gate without BUSY, gave 5 failures.
   * - T7
     - The link had no contact heads, so the intact fuse missed the
       contacts' resistance, and each cell had its own return, so no
       all-intact word with a shared source line was ever read.
     - high
     - The link is W=0.6 L=1.65 with a head of eight poly contacts at each
       end, modelled as rcp1/8. Each row's source line is one net of 100 um
       of met1 returned to VSS at both ends, and the reference cells return
       through it.
     - fuse bench: intact_ohm 182.5 ohm at tt, 225.1 ohm at ss_cold (limit
       300). The uniform bench reads an all-intact and an all-blown word in
       both modes, project row uniform_words: no error at any corner with
       5 kohm and 10 Mohm, source line rise 16.5 to 27.6 mV.
   * - T8
     - The sequencer clocked 6 flops at 80 MHz and 48 at 20 MHz, about
       33 pJ a quiet word, so the IP missed the 30 pJ main figure.
     - high
     - The sequencer was reworked three times for quiet mode (falling-edge
       prescaler with one stage on CLK, a three-bit ring phase counter on
       the step clock with a half toggle, word count and capture clocked by
       ripple clocks, mode and capture groups behind the kit's clock gate)
       and goes through the stock flow, whose power analysis of one quiet
       walk gives flow.energy_quiet_pj.
     - Flow bench (flow/run.sh, ``signoff sim signoff/wolra.toml flow``): no
       route violation, setup and hold slack 1.302 and 0.799 ns at the slow
       Liberty and 8.465 and 0.207 ns at the fast one with a 5% derate,
       flow.energy_quiet_pj 12.15 pJ, leakage 2862 nW at the fast Liberty.
       The three reworks gave 14.32, 12.32 and 11.99 pJ, and the word-line
       flag added with the drop of the word line at VALID brings it to
       12.15 pJ; the goal quiet_energy_all_pins_pj reads 30.3 pJ against
       30 pJ and stands open with that figure (note "Sequencer energy over
       its quiet-word budget", sections 3 to 5).
   * - T9
     - The held differential of a blown column rests on the ratio of BL and
       BLR capacitance, which the layout replaces.
     - high
     - BLR is drawn as three copies of the data track. Each data column
       carries dummy taps for its share of BLR's sixteen latch taps and
       detector, and a metal3 load plate for the latch's input routing that
       its compact dummy taps lack (note "Reference bitline heavy once
       extracted"). The reference value was not moved.
     - Ratio bench, project row bitline_ratio (0.5% at every corner): -0.70%
       at tt on the schematic, +10.18% on the first extraction, and an absolute error of 0.03 to 0.28% (worst sf_hot)
       over the five corners in the whole sign-off run. column_mc on the
       extracted leaves, 40 samples at ss_cold: no error, smallest differential 131.1 mV, 14.1 times the extracted latch's offset sigma of 9.30 mV (goal 5); on the schematic 136.5 mV (revision 1637212). The planted
       layout fault (the three BLR tracks strapped at every row) moves the
       ratio by about +1.75% and is caught by bitline_ratio (faults check of that run: 1.44 to 1.93% over the five corners).
   * - T10
     - A planted fault on a drawn leaf would be simulated from the unchanged
       layout.
     - medium
     - A second circuit fault patches wolra_bias, which stays schematic: the
       foot of the start-up leg takes ENB in place of EN. The drain-side fuse
       fault now patches the schematic and the layout script of wolra_col
       together and is built with the layout, so the bench simulates the
       patched extraction.
     - The bias fault raises the bias current with EN low from 0.03 nA to
       63 uA at tt, so bias_powerdown (10 nA, every corner) catches it. The
       patched column passes DRC and LVS. In the faults check of that run the drain-side
       fault lowered the held differential of the column bench at tt from
       223.0 to 135.0 mV and read every bit correctly, so column_typical did
       not fail and the fault stands in the pending list.

The review of the built specification, made on the landed netlists, layout
scripts, benches, model and one whole sign-off run on the extracted core,
found twelve more cases, listed in Table 4. The cases that are not built yet
stand in signoff/pending under their IDs.

.. list-table:: Table 4. Review of the built specification
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - T11
     - Quiet mode. Each edge of a quiet word rings the VDDD and VSS package
       inductors against the drivers' die capacitance at about 2.5 GHz,
       and over half of the VDDD and VSS pins' switching energy lies above
       10 MHz.
     - high
     - wolra_damp, 12.7 pF of MIM capacitance behind 26 ohm of res_high_po
       from VDDD to VSS, damps the ring (note "The drivers' supply rang the
       package after every edge"). The shaping of every edge and the row
       quiet_hf are not built yet.
     - Read bench at tt, 5 kohm, extracted leaves (signoff sim): VDDD - VSS
       from 2 to 12 ns after a precharge edge 2.26 mV peak to peak before,
       under 0.01 mV with wolra_damp; die-side bounce 4.33 to 2.65 mV; share above
       10 MHz 60.5 to 57.1% on VDDD and 67.3 to 63.6% on VSS;
       quiet_corner 5.375 MHz before and after.
   * - T12
     - The dummy taps of wolra_col are referenced to VDDD, so the bitline
       collapse draws its charge through the VDDD pin.
     - high
     - Not built yet.
     - None yet.
   * - T13
     - The model bench's transistor word is not the product's quiet word.
     - high
     - Not built yet.
     - model_agreement stays missed at 38.6%.
   * - T14
     - DA and DB of wolra_sa differ in wiring, and latch_mc holds both
       inputs at VDD/2.
     - medium
     - Not built yet.
     - latch_offset_sigma 9.30 mV (extracted) as before.
   * - T15
     - The quiet word's energy has no budget that reaches the main figure.
     - high
     - Not built yet.
     - quiet_energy_all_pins_pj stays missed.
   * - T16
     - CI time: the whole run took 96% of the 120 minutes after which a
       submission does not land.
     - high
     - The benches were profiled with ngspice's own accounting; wolra_damp
       takes out the ring that set the steps, and the column bench runs at
       a charge tolerance of 1 fC, shown not to move its figures (README,
       section 3).
     - Whole CI run of ef3955c on a clean clone, 8 cores: 4734 s and 563
       CPU minutes, against 11005 s and 1350 CPU minutes for e400528 on the
       same machine; the 60-minute landing limit on 8 cores, the 30-minute
       aim and the 160 CPU-minute aim are still missed (open item ci_time).
       Every row met before stays met.
   * - T17
     - QUIET changes on the clock edge that turns the precharge off before
       the first quiet word.
     - medium
     - Not built yet.
     - None yet.
   * - T18
     - VDDS behind a single series element leaves about 20% of its pin's
       switching energy above 10 MHz.
     - high
     - Not built yet.
     - The read bench prints 20.8% on VDDS at tt.
   * - T19
     - The CI budget must be set from the profile, an allowance a bench.
     - high
     - The profile is in the README, section 3; the allowance a bench is
       not written yet.
     - See T16.
   * - T20
     - quiet_word_line would lose its meaning on the product's word.
     - high
     - The driver's fit word stays the source of quiet_word_line; it
       becomes a constraint once T13 is built.
     - quiet_word_line 98.3% as before.
   * - T21
     - The mode change moved by T17 would fall in no judged window.
     - medium
     - Not built yet (follows T17).
     - None yet.
   * - T22
     - The latch offset budget and its mean are not judged.
     - medium
     - Not built yet.
     - None yet.
