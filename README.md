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
layout), from the whole sign-off run `signoff run signoff/wolra.toml` of this
revision. Corners are those of the specification: tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high passives), ff_hot (1.98 V, 70 C, low passives), sf_hot
(1.62 V, 70 C, low passives) and fs_cold (1.62 V, 0 C, high passives).

RESULTS_TABLE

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

CPU_LINE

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
