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
on-die MIM filter, so their spikes close on the die. A SystemVerilog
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
  CLK, RST_N, EN_IN, QUIET_IN, START --> wolra_seq --> EN, QUIET, PRE, WL_EN[7:0], ARM
                                                   --> DOUT[15:0], DSTB, WADDR[2:0], BUSY
```

The sequencer's DOUT, WADDR, BUSY and DSTB change after a falling edge of
CLK and are sampled by the SoC on the next falling edge, as the flow's
constraints assume. DSTB lasts one CLK cycle a word in both modes.

## 1 Results

Every figure below comes from the schematic (xschem leaves with junction
areas and estimated wire loads, no extracted layout), from the whole sign-off
run `signoff run signoff/wolra.toml` made by .ci/run on a clean clone of
revision 1637212 (the same sources and benches as this one, before these
figures were written in), except the sequencer's figures, which come from the gate-level flow
(routed netlist, kit Liberty). None comes from the model or an extracted
layout. Corners are those of the specification: tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high passives), ff_hot (1.98 V, 70 C, low passives), sf_hot
(1.62 V, 70 C, low passives) and fs_cold (1.62 V, 0 C, high passives).

The results are listed below. "Worst" is the worst value over the row's
corners and its fuse values (5 kohm and 10 Mohm blown fuses where the row sets
them). The worst intact fuse of every read bench is 300 ohm or more.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| read_typical | read.errors | 0 bits | 0 | tt | met |
| read_corners | read.errors | 0 bits | 0 | all five corners | met |
| fast_latency | read.latency_fast_ns | 60 ns | 7.33 ns | ss_cold | met |
| quiet_corner | read.quiet_corner_mhz | 10 MHz | 5.63 MHz | ff_hot | met |
| quiet_corner_stretch | read.quiet_corner_mhz | 5 MHz | 5.63 MHz | ff_hot | missed (stretch) |
| quiet_energy | read.energy_quiet_pj, analog pins | 30 pJ | 18.1 pJ | tt | met |
| sequencer_energy | flow.energy_quiet_pj | reported | 12.2 pJ | tt Liberty | measured |
| quiet_energy_all_pins_pj | goal, analog pins and sequencer | 30 pJ | 30.3 pJ | tt | missed |
| leakage | leakage.analog_na | 200 nA | 7.4 nA | ff_hot | met |
| sequencer_leakage | flow.leakage_nw | reported | 2862 nW | fast Liberty | measured |
| bitline_differential | column_mc.differential_mv, 40 samples | 0 mV | 136.5 mV | ss_cold | met |
| latch_offset_sigma | latch_mc.offset_mv, 40 samples | reported | 4.63 mV | ss_cold | measured |
| differential_over_offset_sigma | goal | 5 | 29.5 | ss_cold | met |
| bias_startup | bias_startup.settle_us | 2 us | 0.72 us | fs_cold | met |
| intact_fuse | fuse.intact_ohm, link with heads | 300 ohm | 225 ohm | ss_cold | met |
| flow_route | flow.route_violations | 0 | 0 | flow | met |
| flow_setup_slow, flow_hold_slow | flow slack, 5% derate | 0 ns | 1.302, 0.799 ns | slow Liberty | met |
| flow_setup_fast, flow_hold_fast | flow slack, 5% derate | 0 ns | 8.465, 0.207 ns | fast Liberty | met |
| column_typical (project) | column_mc.errors | 0 bits | 0 | tt | met |
| uniform_words (project) | uniform.errors, all-intact and all-blown words | 0 bits | 0 | all five corners | met |
| strobe_order (project) | column_mc.tail_margin_ps | 50 ps | 270 ps | ff_hot | met |
| bias_powerdown (project) | bias_startup.ileak_na | 10 nA | 0.065 nA | sf_hot | met |
| quiet_pins (project) | read.quiet_pins_mhz, VDDS and VSS pins | 10 MHz | 5.63 MHz | ff_hot, 5 kohm | met |
| quiet_bounce (project) | read.quiet_bounce_mv, die-side nodes | 10 mV | 4.31 mV | ff_hot, 10 Mohm | met |
| core_read (wolra_core.toml) | core_read.errors | 0 bits | 0 on the schematic | all five corners | not measured (no layout) |

The model, the sequencer bench and its reset test are not built yet, and the
energy goal is missed; each stands in signoff/pending with the planted
drain-side fuse fault, which no row catches. The sequencer's slow and fast
Liberty are the kit's ss_n40C_1v60 and ff_100C_1v95, which bracket the
specification's temperature range.

The benches also print figures that no row judges, listed below.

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
current is a fraction of a microampere. In the quiet words after the first,
VDDD reads 3.9 to 17.2%, VDDS 9.2 to 10.9% and VSS 5.1 to 18.9% over the ten
read runs; the first quiet word after the fast walk reads up to 46% on VDDD
and 60% on VSS (10 Mohm fuses), read from the runs' raw files. The block benches were also run at the crossings
of the ranges, outside CI (doc/crossings.rst).

The logs of the read and leakage benches carry d_cosim's message "XSPICE time
is behind vtime" (6 to 15 times in each of the ten read runs, 100 in all,
and once in the leakage run): ngspice rejected an analog step after the
Verilated sequencer had been run up to a CLK edge up to 0.7 ns ahead, and
Verilator cannot step back. In each of the 100 windows of the read runs,
read from their raw files, VALID and D[15:0] stay still within 2 ns and an
output due at that edge (ARM, WL_EN, PRE or DSTB) does switch; the window of
the leakage run was not read.

## 2 Use

The project needs the tools of the `chip` machine (xschem, Magic, ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest) and the
sign-off command `signoff`, which judges every row. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the leaves from xschem, draws the five core leaves and the assembled core in Magic (build/layout/), and builds the sequencer for d_cosim |
| `make plot` | draws doc/wolra_core_layout.png from the assembled core with KLayout |
| `make check` | runs the tests of the measurements and the sequencer |
| `make read` | reads all eight words at tt in both modes, both patterns, and prints the words, energy, latency and corner |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its slack, violations, energy and leakage |
| `make crossings` | runs the block benches at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `signoff sim signoff/wolra.toml BENCH --corner tt` | runs one bench at one corner |
| `bash .ci/run` | the whole of CI: build, tests, sign-off, open items |

One whole CI run (`bash .ci/run` on a clean clone of revision 1637212, 8
cores, with nothing else of the project running) took 1461 s of wall time and
175 minutes of CPU time (173 min 44 s user and 1 min 16 s system, as .ci/run
prints), within the 30-minute aim. The run before, on a shared machine and
with the read bench's second pattern saving every node, took 3149 s. One read
run at tt with 5 kohm fuses takes 7 min 9 s of CPU time, 9 s over the
7-minute budget of one read run, which stands in signoff/pending.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | Magic Tcl scripts of the five drawn leaves and the core assembly, and the plot script |
| spice/ | wolra_array, wolra_top and wolra_core, hand-written SPICE |
| rtl/ | wolra_seq.sv, its kit-cell wrappers and clock gate, and the d_cosim wrapper |
| flow/ | the sequencer's stock-flow configuration, constraints and analysis script |
| crossings/ | the configuration of the crossing runs |
| benches/ | ngspice decks, the read bench's post script and its measurements |
| signoff/ | wolra.toml, wolra_core.toml, the locked limits and the list of open items |
| doc/ | design review, crossing runs, notes on design failures and the plot of the core |
| tests/ | measurement and sequencer tests, cases/, faults/ |
