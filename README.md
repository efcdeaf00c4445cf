# WOLRA eFuse read path

WOLRA reads the 128-bit poly eFuse trim bank (eight words of 16 bits) of a
wrist-worn ECG and bioimpedance chip on SKY130. A word is read by precharging
16 data bitlines and one reference bitline, raising one word line, and letting
each bitline discharge through its res_generic_po fuse link, which sits on the
source side of a 4 um2 select transistor. A crossing detector on the reference
bitline (res_high_po reference cells of about 2 kohm, scaled x3) makes each
StrongARM latch hold its bitline and its own tap of the reference bitline, and
then fires the 16 latches, so the strobe tracks the discharge in both modes.
A SystemVerilog sequencer walks the eight words and shifts them out.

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
  CLK, RST_N, EN_IN, QUIET_IN, START --> wolra_seq --> EN, QUIET, PRE, WL_EN[7:0], ARM
                                                   --> DOUT[15:0], DSTB, WADDR[2:0], BUSY
```

## 1 Results

The table gives the first-cut figures. Every figure comes from the schematic
(xschem leaves with junction areas and estimated wire loads, no extracted
layout), from the whole sign-off run `signoff run signoff/wolra.toml` made by
.ci/run on a clean clone of this revision; none comes from the model or an
extracted layout. Corners are those of the specification: tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high passives), ff_hot (1.98 V, 70 C, low passives), sf_hot
(1.62 V, 70 C, low passives) and fs_cold (1.62 V, 0 C, high passives).

The results are listed below. "Worst" is the worst value over the row's
corners and its fuse values (5 kohm and 10 Mohm blown fuses where the row sets
them).

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| read_typical | read.errors | 0 bits | 0 | tt | met |
| read_corners | read.errors | 0 bits | 0 | all five corners | met |
| fast_latency | read.latency_fast_ns | 60 ns | 7.08 ns | ss_cold | met |
| quiet_corner | read.quiet_corner_mhz | 10 MHz | 5.63 MHz | ff_hot | met |
| quiet_corner_stretch | read.quiet_corner_mhz | 5 MHz | 5.63 MHz | ff_hot | missed (stretch) |
| quiet_energy | read.energy_quiet_pj, analog pins | 30 pJ | 19.9 pJ | tt | met |
| leakage | leakage.analog_na | 200 nA | 6.8 nA | ff_hot | met |
| bitline_differential | column_mc.differential_mv, 40 samples | 0 mV | 46.1 mV | ss_cold | met |
| latch_offset_sigma | latch_mc.offset_mv, 40 samples | reported | 7.29 mV | ss_cold | measured |
| differential_over_offset_sigma | goal | 5 | 6.32 | ss_cold | met |
| bias_startup | bias_startup.settle_us | 2 us | 0.65 us | fs_cold | met |
| intact_fuse | fuse.intact_ohm | 300 ohm | 206 ohm | ss_cold | met |
| column_typical | column_mc.errors (project row) | 0 bits | 0 | tt | met |

The model, the sequencer bench, its reset test and flow, the sequencer's energy
and leakage, and the goal that adds the sequencer's energy to the analog pins
are not built yet and stand in signoff/pending.

The benches also print figures that no row judges, listed below.

| Figure | tt | Range over the corners |
|---|---|---|
| WL_EN to DSTB, fast mode | 50.0 ns | 50.0 ns |
| quiet_ground_mhz, VSS pin | 19.9 MHz (5 kohm) | 10.3 to 84.8 MHz |
| bitline level when precharge turns off, quiet | 99.6% of VDD | 92.4% (ss_cold) to 100% |
| bias unit current | 0.99 uA | 0.77 to 1.31 uA |
| bias static current | 2.49 uA | 1.94 to 3.26 uA |

## 2 Use

The project needs the tools of the `chip` machine (xschem, ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Python 3 with NumPy and pytest) and the
sign-off command `signoff`, which judges every row. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending.

| Command | What it does |
|---|---|
| `make` | netlists the leaves from xschem and builds the sequencer for d_cosim |
| `make check` | runs the tests of the measurements and the sequencer |
| `make read` | reads all eight words at tt in both modes, both patterns, and prints the words, energy, latency and corner |
| `signoff sim signoff/wolra.toml BENCH --corner tt` | runs one bench at one corner |
| `bash .ci/run` | the whole of CI: build, tests, sign-off, open items |

One whole CI run (`bash .ci/run` on a clean clone, 8 cores, sharing them with
one other read run) took 1843 s of wall time and 11,060 CPU seconds (182 min
26 s user and 1 min 55 s system, as .ci/run prints). An earlier run with the
cores to itself took 1635 s, and there the ten read runs took about 7,800 CPU
seconds (13 minutes each).

## 3 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | wolra_array, wolra_top and wolra_core, hand-written SPICE |
| rtl/ | wolra_seq.sv, its clock gate and the d_cosim wrapper |
| benches/ | ngspice decks, the read bench's post script and its measurements |
| signoff/ | wolra.toml, the locked limits and the list of open items |
| doc/ | design review and notes on design failures |
| tests/ | measurement and sequencer tests, cases/, faults/ |
