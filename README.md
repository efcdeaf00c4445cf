# WOLRA eFuse read path

WOLRA reads the 128-bit poly eFuse trim bank (eight words of 16 bits) of a
wrist-worn ECG and bioimpedance chip on SKY130. A word is read by precharging
16 data bitlines and one reference bitline, raising one word line, and letting
each bitline discharge through its res_generic_po fuse link, which sits on the
source side of a 4 um2 select transistor and returns through its row's shared
source line. A crossing detector on the reference bitline (res_high_po
reference cells of about 1.5 kohm, scaled x3, on the same source lines) makes
each StrongARM latch hold its bitline and its own tap of the reference
bitline, and then fires the 16 latches from a replica of their hold inverter,
so each latch compares two held nodes and the strobe tracks the discharge in
both modes. The latches and the strobe run from VDDS through wolra_decap, an
on-die MIM filter, so their spikes close on the die, and wolra_damp, MIM
capacitance behind 26 ohm from VDDD to VSS, damps the ring of the drivers'
supply against the package. A SystemVerilog
sequencer walks the eight words and shifts them out; it drops the word line
as soon as VALID says that the latches have fired.

The QUIET pin selects the mode. Fast mode (boot) reads a word in 100 ns. Quiet
mode reads a word in 500 ns with word-line and precharge drivers starved by a
beta-multiplier bias, so that the drivers' supply current is a modified
raised-cosine (MORAC) pulse with its corner below 10 MHz.

```
            VDDA            VDDD                                         VDDS
             |               |                                            |
  EN ---> wolra_bias --VBN--> wolra_predrv --PRE_BF,PRE_BQ--+------------+-------------+
             |                wolra_wldrv x8 ----WL[7:0]--->|            |             |
  QUIET -----------------------------^        wolra_col x16 (BL[15:0]) --+--> wolra_sa x16 --> D[15:0]
                                              wolra_refcol (BLR) --------+--> wolra_strobe --> HOLD, STB, VALID
                                              wolra_decap (VDDS -> VDDSF for the latches and strobe)
                                              wolra_damp (VDDD to VSS, damped decoupling)
  CLK, RST_N, EN_IN, QUIET_IN, START --> wolra_seq --> EN, QUIET, PRE, WL_EN[7:0], ARM
                                                   --> DOUT[15:0], DSTB, WADDR[2:0], BUSY, RDERR
```

The sequencer's DOUT, WADDR, BUSY, DSTB and RDERR change after a falling
edge of CLK and are sampled by the SoC on the next falling edge, as the
flow's constraints assume. DSTB lasts one CLK cycle a word in both modes.
A word whose VALID has not come by its capture step gets no DSTB, and DOUT
and WADDR keep the last word read. RDERR is set on that capture edge and
holds until the next accepted START clears it, so the SoC never takes a
stale word for the unread one. The clear follows START without a clock, so
RDERR must not be read in the cycle of START. START during a walk or a
drain is ignored and leaves RDERR as it is.

The sequencer's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| CLK, RST_N | in | 80 MHz clock, asynchronous active-low reset |
| EN_IN, QUIET_IN, START | in | enable, mode and start of a walk from the SoC |
| D[15:0], VALID | in | latched data and the strobe's fired flag from the array |
| EN, QUIET, PRE, WL_EN[7:0], ARM | out | controls of the analog path |
| DOUT[15:0], DSTB, WADDR[2:0] | out | word, its one-cycle strobe and its address |
| BUSY | out | walk in progress |
| RDERR | out | a word of the last walk had no VALID, held until the next accepted START |

## 1 Results

The figures below come from the whole sign-off run `signoff run
signoff/wolra.toml` that .ci/run made on a clean clone of revision ef3955c.
In that run the five drawn leaves of the core (wolra_col, wolra_refcol,
wolra_sa, wolra_strobe and wolra_wldrv) were extracted from their Magic
layouts with their wiring capacitance (parasitics "c") and the bias, the
precharge driver and the two decoupling cells were simulated from their schematics, so
the column "From" reads extracted for every bench that holds a drawn leaf.
The row bitline_differential also keeps its schematic figure of the run of
revision 1637212. The sequencer's energy, leakage and slack come from the
gate-level flow (routed netlist, kit Liberty), its bench and reset test from the RTL in
Icarus, and the model's figures from the model bench, which fits the model
and reads one quiet word of the extracted driver and columns in the same
run. signoff labels its rows "met on the schematic" whenever any leaf is
simulated from a schematic. Corners are those of the specification: tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, high passives), ff_hot (1.98 V, 70 C,
low passives), sf_hot (1.62 V, 70 C, low passives) and fs_cold (1.62 V, 0 C,
high passives). The datasheet (doc/datasheet.rst) gives every row and
printed figure with its minimum, typical and maximum over the corners.

"Worst" is the worst value over the row's corners and its fuse values (5 kohm
and 10 Mohm blown fuses where the row sets them). The worst intact fuse of
every read bench is 300 ohm or more.

| Row | Figure | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| read_typical | read.errors | 0 bits | 0 | tt | extracted | met |
| read_corners | read.errors | 0 bits | 0 | all five corners | extracted | met |
| fast_latency | read.latency_fast_ns | 60 ns | 8.54 ns | ss_cold | extracted | met |
| quiet_corner | read.quiet_corner_mhz | 10 MHz | 5.50 MHz | ff_hot | extracted | met |
| quiet_corner_stretch | read.quiet_corner_mhz | 5 MHz | 5.50 MHz | ff_hot | extracted | missed (stretch) |
| quiet_energy | read.energy_quiet_pj, analog pins | 30 pJ | 18.25 pJ | tt | extracted | met |
| sequencer_energy | flow.energy_quiet_pj | reported | 12.96 pJ | tt Liberty | flow | measured |
| quiet_energy_all_pins_pj | goal, analog pins and sequencer | 30 pJ | 31.21 pJ | tt | extracted and flow | missed |
| leakage | leakage.analog_na | 200 nA | 9.03 nA | ff_hot | extracted | met |
| sequencer_leakage | flow.leakage_nw | reported | 2936 nW | fast Liberty | flow | measured |
| bitline_differential | column_mc.differential_mv, 40 samples | 0 mV | 140.1 mV (schematic 136.5 mV) | ss_cold | extracted | met |
| latch_offset_sigma | latch_mc.offset_mv, 40 samples | reported | 9.30 mV | ss_cold | extracted | measured |
| differential_over_offset_sigma | goal | 5 | 15.1 | ss_cold | extracted | met |
| bias_startup | bias_startup.settle_us | 2 us | 0.72 us | fs_cold | schematic | met |
| intact_fuse | fuse.intact_ohm, link with heads | 300 ohm | 225 ohm | ss_cold | kit devices of the drawn sizes | met |
| model_agreement | model.corner_error_pct | 20% | 38.6% (model 7.63 MHz, transistors 5.50 MHz) | tt | model and extracted | missed |
| sequencer_bench | seq_bench.failures | 0 | 0 | | RTL, Icarus | met |
| sequencer_reset | seq_reset.unknown_outputs | 0 | 0 | | RTL, Icarus | met |
| flow_route | flow.route_violations | 0 | 0 | flow | flow | met |
| flow_setup_slow, flow_hold_slow | flow slack, 5% derate | 0 ns | 1.272, 0.567 ns | slow Liberty | flow | met |
| flow_setup_fast, flow_hold_fast | flow slack, 5% derate | 0 ns | 8.493, 0.192 ns | fast Liberty | flow | met |
| column_typical (project) | column_mc.errors | 0 bits | 0 | tt | extracted | met |
| uniform_words (project) | uniform.errors, all-intact and all-blown words | 0 bits | 0 | all five corners | extracted | met |
| strobe_order (project) | column_mc.tail_margin_ps | 50 ps | 306 ps | ff_hot | extracted | met |
| bias_powerdown (project) | bias_startup.ileak_na | 10 nA | 0.065 nA | sf_hot | schematic | met |
| quiet_pins (project) | read.quiet_pins_mhz, VDDS and VSS pins | 10 MHz | 5.63 MHz | ss_cold (both fuse values) and fs_cold (5 kohm) | extracted | met |
| quiet_bounce (project) | read.quiet_bounce_mv, die-side nodes | 10 mV | 2.65 mV (controls through 1 kohm, 1 ns edges) | tt, 5 kohm | extracted | met |
| bitline_ratio (project) | ratio.error_abs_pct | 0.5% | 0.28% | sf_hot | extracted | met |
| quiet_word_line (project) | model.transistor_wl_end_pct, word line when its input falls | 90% | 98.3% | ss_cold | extracted | met |
| core_read (wolra_core.toml) | core_read.errors | 0 bits | 0 | all five corners | extracted | met (SIGNOFF PASS) |

The 40 samples of bitline_differential are other draws than those of earlier
runs: wolra_damp's resistors and capacitors take mismatch draws of their
own, placed before the array's, so sample 17, the worst of the run of
b3cda12 at 131.1 mV, reads 164.3 mV here, and the worst is sample 19 at
140.1 mV (mean 183.2 mV, sigma 18.4 mV over the 40).

The read bench drives EN, QUIET, PRE, WL_EN and ARM from the sequencer's
d_cosim bridges with 1 ns edges through 1 kohm, slower than the edges of the
sequencer's kit cells on the chip. The die-side bounce of quiet_bounce was
measured with those edges.

The real-number model misses its agreement row at tt after three recorded
attempts (doc/failures/model-corner-agreement.rst). Its fitted pulse agrees
with the transistors within 9% in peak time, width and height, but the
transistor spectrum lies within 0.7 dB of the -3 dB line from 5.5 to
7.6 MHz, and about 110 fC drawn at the input edges, which the model leaves
out, moves the measured corner from 7.63 to 5.50 MHz. At the other corners
the error is 3.2 to 15.0% (doc/model.rst). The model's energy covers the
word-line drive only (2.00 pJ against 2.07 pJ on the transistors at tt).

Five faults are planted, each a patch in tests/faults/ applied to a copy.
In the faults check of the same run, four were caught: the start-up leg of
the bias footed on ENB (bias_powerdown, 63 to 140 uA with EN low), the three
BLR tracks strapped at every row in the layout (bitline_ratio, 1.44 to
1.93%), the bias's VBN diode drawn at W=4, which moves the model's quiet
corner at tt from 7.63 to 6.00 MHz (quiet_word_line, 77.1% at ss_cold), and
the sequencer's error gate without BUSY (sequencer_bench, 5 failures). The
fuse moved to the drain side of the select device lowers the column bench's
held differential at tt from 223.6 to 135.3 mV but reads every bit, so no
row catches it, and it stands in signoff/pending. The sequencer's slow and fast Liberty are the kit's ss_n40C_1v60 and
ff_100C_1v95, which bracket the specification's temperature range.

The benches also print figures that no row judges. Those below come from
the schematic run of revision 1637212 and were not read again on the
extracted leaves, except that over the ten extracted read runs of revision
ef3955c the quiet corner of the VSS pin (quiet_ground_mhz) read 5.25 to
5.50 MHz, WL_EN to DSTB 50.0 ns and quiet_hf_pct 99.1 to 99.4%, as in the
run of b3cda12. The
datasheet lists every printed figure of that run.

| Figure | tt | Range over the corners |
|---|---|---|
| WL_EN to DSTB, fast mode | 50.0 ns | 50.0 ns |
| quiet_ground_mhz, VSS pin | 5.5 MHz (5 kohm) | 5.0 to 5.63 MHz |
| quiet_hf_pct, worst pin (VDDA) and word | 99.6% | 98.7 to 99.6% |
| bitline level when precharge turns off, quiet | 99.96% of VDD | 98.5% (ss_cold, 10 Mohm) to 100% |
| quiet energy with 10 Mohm blown fuses | 13.9 pJ | 10.9 to 17.9 pJ |
| bias unit current | 0.75 uA | 0.58 to 0.99 uA |
| bias static current | 1.99 uA | 1.55 to 2.60 uA |

quiet_hf_pct stays near 99% because its worst pin is VDDA, whose switching
current is a fraction of a microampere. The read bench's log also prints
the share of VDDD, VDDS and VSS for each quiet word. The block benches were
also run at the crossings of the ranges, outside CI (doc/crossings.rst).

The logs of the read and leakage benches carry d_cosim's message "XSPICE time
is behind vtime" (in the whole run of revision d4ae992, 6 to 15 times in
each of the ten read runs, 100 in all, and once in the leakage run; in that
of b3cda12, 6 to 18 times a read run, 137 in all; in that of ef3955c, 9 to
19 times, 145 in all): ngspice rejected an analog step after the
Verilated sequencer had been run up to a CLK edge up to 0.7 ns ahead, and
Verilator cannot step back. In each of the 100 windows of the read runs,
read from their raw files, VALID and D[15:0] stay still within 2 ns and an
output due at that edge (ARM, WL_EN, PRE or DSTB) does switch; the window of
the leakage run and the windows of the runs of b3cda12 and ef3955c were not
read. Every read run of b3cda12 and of ef3955c read all its words correctly.

The Verilator shim that vlnggen builds into the d_cosim library tests output
bit i of a port as (1 << i), a shift of a 32-bit int. In a port of 33 bits
or more, bit 32 then reads as bit 0 and bit 31 as bit 31 or bit 32. The
wrapper therefore gives the sequencer two output vectors, sim_out (32 bits)
and sim_flags (BUSY and RDERR), and Verilator declares sim_flags first.
tests/test_cosim_width.py shows the misread bit and the split on a small
module, and tests/test_read_rig.py runs the read benches' rig with a walk
whose VALID never comes and finds BUSY and RDERR on their own nodes.

## 2 Drawn core

The core is one data column, the reference column, one latch with the strobe
and one word-line driver, each drawn in a short Magic Tcl script in layout/
with the kit's device generators and hand wiring. BLR is drawn as three
copies of the data track, and each data column carries dummy taps for its
share of BLR's sixteen latch taps and detector, plus a metal3 load plate for
the latch's input routing (doc/failures/bitline-ratio-latch-wiring.rst). The
latch's input pair is an ABBA common centroid with end dummies, and its
halves are mirrored. The assembly script places the leaves as in the array
(below), and its picture, doc/wolra_core_layout.png, is made by `make plot`.
The assembly itself is not judged by any configuration.

![Assembled core](doc/wolra_core_layout.png)

The leaves are listed below with the figures of `signoff run signoff/wolra_core.toml` in the same CI run, whose last line was SIGNOFF PASS; the sizes are those the scripts draw.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | DRC, LVS |
|---|---|---|---|---|
| wolra_col | 5.00 x 75.85 | 386.1 | 99.0 | pass |
| wolra_refcol | 15.00 x 82.85 | 1244.8 | 125.4 | pass |
| wolra_sa | 10.0 x 28.1 | 281.0 | 67.5 | pass |
| wolra_strobe | 19.4 x 16.3 | 316.2 | 59.2 | pass |
| wolra_wldrv | 25.5 x 10.0 | 255.0 | 58.4 | pass |

signoff/wolra_core.toml judges the core alone with its row core_read, on the
extracted leaves with the schematic bias and precharge driver and the array's
other fifteen latch taps on BLR. Its figures are listed below.

| Corner | core_read.errors | Held differential (mV) | Fast latency (ns) |
|---|---|---|---|
| tt | 0 | 357.8 | 4.20 |
| ss_cold | 0 | 391.4 | 5.97 |
| ff_hot | 0 | 326.5 | 3.08 |
| sf_hot | 0 | 253.7 | 5.17 |
| fs_cold | 0 | 329.5 (5 kohm), 399.6 (10 Mohm) | 5.38 |

## 3 Use

The project needs the tools of the `chip` machine (xschem, Magic, ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest) and the
sign-off command `signoff`, which judges every row. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the leaves from xschem, draws the five core leaves and the assembled core in Magic (build/layout/), and builds the sequencer for d_cosim |
| `make plot` | draws doc/wolra_core_layout.png from the assembled core with KLayout |
| `make check` | runs the tests of the measurements, the model and the sequencer |
| `make model` | compiles the real-number model for Icarus into build/model/ |
| `make read` | reads all eight words at tt in both modes, both patterns, and prints the words, energy, latency and corner |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its slack, violations, energy and leakage |
| `make seq-bench` | runs the self-checking sequencer bench in Icarus and prints its failures |
| `make seq-reset` | runs the sequencer's reset test in Icarus and prints the unknown output bits |
| `make crossings` | runs the block benches at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `signoff sim signoff/wolra.toml BENCH --corner tt` | runs one bench at one corner |
| `bash .ci/run` | the whole of CI: build, tests, sign-off, open items |

The datasheet, doc/datasheet.rst, takes its tables and figures from a
whole sign-off run through `make datasheet-table RUN=build/signoff/wolra`
and `make datasheet-plots RUN=build/signoff/wolra` (which needs matplotlib,
not installed by CI because CI draws no figures). The committed tables and
figures are generated files, made by doc/table.py and doc/plots.py from the
run that their captions name.

### CI time

The whole CI run on a clean clone of revision ef3955c (8 cores, empty HOME,
with nothing else of the project running) took 4734 s of wall time and 563
minutes of CPU time (560 min 19 s user and 2 min 24 s system, as .ci/run
prints). That is within the 120 minutes after which a submission does not
land, but over the 60 minutes that a landing may take on 8 cores, the
30-minute aim and the 160 CPU-minute aim. Over 200 CPU minutes it stands as
a risk to every landing: on a machine of two cores it would take about 280
minutes and could not land (open item ci_time). The run of e400528 on the
same machine took 11005 s and 1350 CPU minutes and failed, because nine of
its ten read runs reached the read bench's 60-minute time-out; that of
b3cda12 took 6899 s and 828 CPU minutes on a faster machine. The read bench
is allowed 60 minutes a run.

Where the time of the run of ef3955c went, from the run folders of
build/signoff (each run on one core, eight at once), with the time points
that ngspice's own accounting (`rusage all` after every transient) printed:

| Part | Runs | Run time, summed | Longest run | Time points |
|---|---|---|---|---|
| read | 10 (5 corners, 2 fuse values, 2 patterns each) | 227 min | 24.8 min | 601,021 |
| column_mc | 45 (5 corners, 40 samples at ss_cold) | 222 min | 5.8 min | 541,879 |
| core_read (wolra_core.toml) | 10 | 50 min | 5.2 min | 257,388 |
| uniform | 10 | 33 min | 3.5 min | 86,225 |
| latch_mc | 40 | 14 min | 0.4 min | 323,520 |
| faults (five patched copies) | 17 | 13 min | 4.6 min | |
| flow, model, leakage, ratio, bias_startup, fuse, seq_bench, seq_reset | 24 | 8 min | 2.3 min | |
| tools, build, tests, extraction, DRC and LVS | | under 1 min of wall time | | |

The profile behind the changes of ef3955c, from `signoff sim` runs on the
extracted leaves with eight runs at once on this machine (time points with
the rejected ones among them in brackets, and the transient's CPU time):

| Bench, corner | e400528 | with wolra_damp | and 1 fC (column bench) |
|---|---|---|---|
| read, tt, 5 kohm, both patterns | 106,181 (32,566), 2705 s | 62,497 (17,269), 1533 s | |
| column_mc, tt | 21,538 (6,558), 541 s | 14,024 (3,989), 412 s | 12,535 (3,654), 284 s |
| column_mc, ss_cold | 20,391 (6,221), 649 s | 13,695 (3,937), 316 s | 12,018 (3,499), 271 s |
| uniform, tt, 5 kohm | 15,539 (4,630), 358 s | 9,049 (2,405), 239 s | |

In the first pattern of the read run at tt, the lead-in to 2.5 us held 2,998
accepted points before and 2,369 after, the fast walk 13,904 and 9,255, and
the quiet walk 19,478 and 10,753. Before, every edge of a word rang the
package at 2.76 GHz and took 300 to 400 points (note "The drivers' supply
rang the package after every edge"); after, the points gather at the edges
themselves, 100 to 320 an edge in a quiet word. A point of the extracted leaves costs about
1.7 times one of the schematic: 31.6 against 18.4 ms in the first pattern
at tt before wolra_damp (52,604 and 52,100 points, 1662 and 958 s). The
extracted leaves carry more devices than their schematics (wolra_sa 40
against 27, wolra_col 39 against 35, wolra_refcol 60 against 54) and 660
wiring capacitors; with those capacitors removed, a 1.65 us window of the
column bench at tt cost 16.0 against 20.0 ms a point, so the capacitors
account for about a fifth of the extracted cost. No extraction setting was
changed.

Settings tried and not taken: trtol=7 left the read bench's points as they
were (31,031 against 31,104 in the first pattern at tt, with wolra_damp), so
its steps are not set by the truncation error; on the column bench trtol=7
and the default chgtol of 10 fC step over the quiet strobe event (held
differential 64 to 127 mV against 214 to 230 mV, tail margin -23 to
-425 ps); itl4=40 changed no point of a 1.65 us column window; Gear
integration took 12% more points than trapezoidal on that window without
wolra_damp (7,618 against 6,789). The column
bench's chgtol of 1 fC in place of 0.1 fC was taken with a tolerance of
0.5% on the held differential and 5 ps on the tail margin, and moved them by
+0.15%, +0.32% and +0.14% and by 0, 0 and -1 ps at tt, ss_cold and ff_hot
(nominal runs, with wolra_damp; the deck's comment gives the same figures).
No allowance a bench is set yet (open item T19): the read and column benches
alone take 449 of the 563 CPU minutes.

## 4 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | Magic Tcl scripts of the five drawn leaves and the core assembly, and the plot script |
| spice/ | wolra_array, wolra_top and wolra_core, hand-written SPICE |
| rtl/ | wolra_seq.sv, its kit-cell wrappers and clock gate, and the d_cosim wrapper |
| model/ | the MORAC relations and the real-number model in SystemVerilog, the script of the model bench, and the behavioural array of the sequencer benches |
| flow/ | the sequencer's stock-flow configuration, constraints and analysis script |
| crossings/ | the configuration of the crossing runs |
| benches/ | ngspice decks, the read bench's post script and its measurements |
| signoff/ | wolra.toml, wolra_core.toml, the locked limits and the list of open items |
| doc/ | datasheet with its generated tables and figures and their scripts, the model, design review, crossing runs, notes on design failures |
| tests/ | measurement, model and sequencer tests, the sequencer bench and reset test (seq/), the d_cosim width test (cosim/), cases/, faults/ |
