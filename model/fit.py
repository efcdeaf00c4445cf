#!/usr/bin/env python3
# =============================================================================
# fit.py  Model fit from the word-line driver, and its check
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from read_post import QUIET_PERIOD
from wolra_measure import MeasureError, corner_mhz, crossings, energy_pj, integrate, level_at, read_raw, vector

FAST_INPUT = 12.5e-9
QUIET_START = 100e-9
QUIET_INPUT = 150e-9
QUIET_INPUT_FALL = 300e-9
RUN_END = 610e-9

# The square-law line is fitted where the drain current exceeds this share of
# its value at V_SG = VDD, above the subthreshold tail.
FIT_FLOOR = 0.1

# Bench resistors of the fuses, as in the read bench
RINTACT = 160
RBLOWN = 5e3
COLUMNS = 16
ROWS = 8


# -----------------------------------------------------------------------------
# Output devices from the netlist
# -----------------------------------------------------------------------------

def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        text = raw.strip()
        if text.lower().startswith(".subckt"):
            inside = text.split()[1].lower() == name
            continue
        if text.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    if not lines:
        raise MeasureError(f"no subcircuit {name} in {netlist}")
    return lines


def output_devices(lines, gate):
    """The pfet lines of wolra_wldrv whose gate is the given node and whose drain or source is WL."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or "pfet_01v8" not in fields[5].lower():
            continue
        drain, node, source = (field.lower() for field in fields[1:4])
        if node == gate and "wl" in (drain, source):
            found.append(" ".join(fields[5:]))
    if not found:
        raise MeasureError(f"no pull-up with its gate on {gate} in wolra_wldrv")
    return found


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def dc_deck(header, devices, vdd):
    body = "\n".join(f"xout{index} d g s s {device}" for index, device in enumerate(devices))
    return f"""pull-up fit
.include {header}
vs s 0 {vdd}
vg g 0 0
vd d 0 0
{body}
.control
set num_threads=1
dc vg 0 {vdd} 0.005
wrdata pullup.txt i(vd)
.endc
.end
"""


def gate_deck(header, devices, vdd):
    body = "\n".join(f"xout{index} s g s s {device}" for index, device in enumerate(devices))
    return f"""pull-up gate charge
.include {header}
vs s 0 {vdd}
vg g 0 pwl(0 0 1n 0 2n {vdd})
{body}
.control
set num_threads=1
tran 0.01n 10n
meas tran gate_charge integ i(vg) from=0 to=10n
echo "gate_charge = $&gate_charge"
.endc
.end
"""


def fuse_lines():
    """Checkerboard fuses of every row to its source line, and the lines to VSS."""
    lines = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            value = RINTACT if (column + row) % 2 == 0 else RBLOWN
            lines.append(f"rf{column}_{row} fl{column}_{row} sl{row} {value}")
    for row in range(ROWS):
        lines.append(f"rsl{row}west sl{row} vss sky130_fd_pr__res_generic_m1 w=0.6 l=50")
        lines.append(f"rsl{row}east sl{row} vss sky130_fd_pr__res_generic_m1 w=0.6 l=50")
    return "\n".join(lines)


def word_deck(header, netlist, vdd):
    others = " ".join(f"wl{row}" for row in range(1, ROWS))
    columns = "\n".join(f"xcol{column} vddp vss pre_bf pre_bq wl0 {others} bl{column} "
                        + " ".join(f"fl{column}_{row}" for row in range(ROWS)) + " wolra_col"
                        for column in range(COLUMNS))
    idle = "\n".join(f"cwl{row} wl{row} vss 1f\nrwl{row} wl{row} vss 1k" for row in range(1, ROWS))
    return f"""word-line driver, one fast and one quiet word
.include {header}
.include {netlist}

* Supplies through the package model. The columns and the precharge driver
* have a pin of their own, which leaves VDDD to the word-line driver.
vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_l 1n
rvddd vddd_l vddd 0.2
vvdda vdda_pkg 0 {vdd}
lvdda vdda_pkg vdda_l 1n
rvdda vdda_l vdda 0.2
vvddp vddp_pkg 0 {vdd}
lvddp vddp_pkg vddp_l 1n
rvddp vddp_l vddp 0.2
vvss vss_pkg 0 0
lvss vss_pkg vss_l 1n
rvss vss_l vss 0.2

* Logic inputs, 1 kohm source, 1 ns edges
ven en_s 0 {vdd}
ren en_s en 1k
vquiet quiet_s 0 pwl(0 0 90n 0 91n {vdd})
rquiet quiet_s quiet 1k
vin in_s 0 pwl(0 0 12.5n 0 13.5n {vdd} 62.5n {vdd} 63.5n 0 150n 0 151n {vdd} 300n {vdd} 301n 0)
rin in_s in 1k
vpre pre_s 0 pwl(0 {vdd} 2n {vdd} 3n 0 75n 0 76n {vdd} 100n {vdd} 101n 0 350n 0 351n {vdd})
rpre pre_s pre 1k

xbias vdda vss en vbn vbp wolra_bias
.nodeset v(vbn)=0.7 v(vbp)=0.9

xdrv vddd vss en in quiet vbn vbp wl0 wolra_wldrv
xpre vddp vss en pre quiet vbn vbp pre_bf pre_bq wolra_predrv

* Word-line load: the columns and the reference column. The other word
* lines are held at VSS through 1 kohm, as their idle drivers would hold them.
{columns}
xref vddp vss pre_bf pre_bq wl0 {others} blr sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 wolra_refcol
{fuse_lines()}
cwl0 wl0 vss 1f
{idle}

.option klu
.control
set num_threads=1
set filetype=binary
save i(vvddd) vddd vss wl0 in pre quiet xdrv.gpq xdrv.gpf
tran 0.1n {RUN_END * 1e9:g}n 0 0.2n
write word.raw
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", content, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {deck.name} (see {log})")
    return content


def printed(content, name):
    match = re.search(rf"^{name} = (\S+)\s*$", content, re.MULTILINE)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise MeasureError(f"no figure {name} in the ngspice log") from None


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def square_law(source_gate, current):
    """K_p (A/V2) and |V_tp| (V) from a line through sqrt(I_D) against V_SG."""
    current = np.abs(current)
    order = np.argsort(source_gate)
    source_gate, current = source_gate[order], current[order]
    if len(current) < 10 or not np.all(np.isfinite(current)):
        raise MeasureError("the pull-up sweep is short or not finite")
    used = current >= FIT_FLOOR * current[-1]
    if used.sum() < 5:
        raise MeasureError("the pull-up sweep has too few points above the fit floor")
    slope, intercept = np.polyfit(source_gate[used], np.sqrt(current[used]), 1)
    if slope <= 0:
        raise MeasureError("the pull-up current does not rise with V_SG")
    return 2 * slope ** 2, -intercept / slope


def read_sweep(path, vdd):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2:
        raise MeasureError(f"{path}: not a two-column sweep")
    return vdd - table[:, 0], table[:, 1]


def gate_ramp(time, gate, vdd, after, before):
    """Fall time t_f of a gate ramp from VDD to 0, from its 90% and 10% points, and its start."""
    high = crossings(time, gate, 0.9 * vdd, False)
    low = crossings(time, gate, 0.1 * vdd, False)
    high = high[(high > after) & (high < before)]
    low = low[(low > after) & (low < before)]
    if not len(high) or not len(low) or low[0] <= high[0]:
        raise MeasureError(f"no gate ramp between {after:.4g} and {before:.4g} s")
    fall = (low[0] - high[0]) / 0.8
    return fall, high[0] - 0.1 * fall


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def run_model(folder, parameters):
    binary = folder / "wolra_model.vvp"
    sources = [str(ROOT / "model" / "wolra_morac.sv"), str(ROOT / "model" / "wolra_model.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-N", str(binary)] + arguments, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not header or not netlist or not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    # Square law of both pull-ups
    lines = subcircuit_lines(netlist, "wolra_wldrv")
    fits, gate_charge = {}, {}
    for mode, gate in (("quiet", "gpq"), ("fast", "gpf")):
        devices = output_devices(lines, gate)
        run_ngspice(folder, f"pullup_{mode}.sp", dc_deck(header, devices, vdd))
        (folder / "pullup.txt").rename(folder / f"pullup_{mode}.txt")
        fits[mode] = square_law(*read_sweep(folder / f"pullup_{mode}.txt", vdd))
        gate_charge[mode] = abs(printed(run_ngspice(folder, f"gate_{mode}.sp", gate_deck(header, devices, vdd)),
                                        "gate_charge"))

    # One fast and one quiet word of the transistors
    run_ngspice(folder, "word.sp", word_deck(header, netlist, vdd))
    wave = read_raw(folder / "word.raw")
    time = vector(wave, "time")
    supply = -vector(wave, "i(vvddd)")
    word_line = vector(wave, "wl0")
    fast_fall, fast_start = gate_ramp(time, vector(wave, "xdrv.gpf"), vdd, FAST_INPUT, 62e-9)
    quiet_fall, quiet_start = gate_ramp(time, vector(wave, "xdrv.gpq"), vdd, QUIET_INPUT, QUIET_INPUT_FALL)
    input_rises = crossings(time, vector(wave, "in"), vdd / 2, True)
    if len(input_rises) < 2:
        raise MeasureError("the word-line input rises fewer than twice")
    fast_input, quiet_input = input_rises[:2]

    # Load from the charge of the quiet rise, which need not be complete
    swing = level_at(time, word_line, QUIET_INPUT_FALL) - level_at(time, word_line, QUIET_INPUT)
    if swing < 0.5 * vdd:
        raise MeasureError(f"the quiet word line rose by {swing:.3f} V only")
    inside = (time >= QUIET_INPUT) & (time <= QUIET_INPUT_FALL)
    load = integrate(supply[inside], time[inside]) / swing

    # Transistor figures of the quiet word
    word_start = [t for t in crossings(time, vector(wave, "pre"), vdd / 2, False) if t > QUIET_START - 5e-9][0]
    transistor_corner = corner_mhz(time, supply, word_start, QUIET_PERIOD)
    vss = vector(wave, "vss")
    transistor_energy = energy_pj(time, [(vector(wave, "vddd") - vss, supply)], word_start, QUIET_PERIOD)
    quiet_end = [t for t in crossings(time, vector(wave, "in"), vdd / 2, False) if t > quiet_input][0]
    word_line_end = 100 * level_at(time, word_line, quiet_end) / vdd
    rise = crossings(time, word_line, 0.9 * vdd, True)
    full = crossings(time, word_line, 0.99 * vdd, True)
    transistor = {"latency_fast_ns": (rise[rise > fast_input][0] - fast_input) * 1e9}
    during = (time > quiet_input + 3e-9) & (time < quiet_end)
    peak = int(np.argmax(supply[during]))
    transistor["t_psl_quiet_ns"] = (time[during][peak] - quiet_start) * 1e9
    transistor["i_p_quiet_ua"] = supply[during][peak] * 1e6

    # A quiet word line that is not up when its input falls has no 90% or 99%
    # time; transistor_wl_end_pct still judges it.
    for name, level, edges, origin in (("latency_quiet_ns", 90, rise, quiet_input),
                                       ("t_tw_quiet_ns", 99, full, quiet_start)):
        inside_word = edges[(edges > quiet_input) & (edges < quiet_end)]
        if len(inside_word):
            transistor[name] = (inside_word[0] - origin) * 1e9
        else:
            print(f"the quiet word line is below {level}% of VDD when its input falls, "
                  f"so transistor_{name} is not printed", file=sys.stderr)

    parameters = {
        "vdd": vdd,
        "kp_quiet": fits["quiet"][0], "vtp_quiet": fits["quiet"][1],
        "kp_fast": fits["fast"][0], "vtp_fast": fits["fast"][1],
        "cl": load,
        "tf_quiet": quiet_fall, "tf_fast": fast_fall,
        "delay_quiet": quiet_start - quiet_input,
        "delay_fast": fast_start - fast_input,
        "qg_quiet": gate_charge["quiet"], "qg_fast": gate_charge["fast"],
    }
    model = run_model(folder, parameters)
    for name in ("corner_quiet_mhz", "corner_rule_quiet_mhz", "corner_pulse_quiet_mhz", "corner_rule_fast_mhz",
                 "latency_fast_ns", "latency_quiet_ns", "t_psl_quiet_ns", "t_tw_quiet_ns", "i_p_quiet_ua",
                 "energy_quiet_pj", "energy_fast_pj"):
        if name not in model:
            raise MeasureError(f"the model printed no {name}")

    print(f"kp_ua_v2 = {fits['quiet'][0] * 1e6:.4f}")
    print(f"vtp_v = {fits['quiet'][1]:.4f}")
    print(f"kp_fast_ua_v2 = {fits['fast'][0] * 1e6:.4f}")
    print(f"vtp_fast_v = {fits['fast'][1]:.4f}")
    print(f"cl_ff = {load * 1e15:.2f}")
    print(f"qg_quiet_fc = {gate_charge['quiet'] * 1e15:.2f}")
    print(f"qg_fast_fc = {gate_charge['fast'] * 1e15:.2f}")
    print(f"tf_quiet_ns = {quiet_fall * 1e9:.3f}")
    print(f"tf_fast_ns = {fast_fall * 1e9:.3f}")
    print(f"ramp_delay_quiet_ns = {(quiet_start - quiet_input) * 1e9:.3f}")
    print(f"ramp_delay_fast_ns = {(fast_start - fast_input) * 1e9:.3f}")
    print(f"corner_mhz = {model['corner_quiet_mhz']:.4f}")
    print(f"corner_rule_mhz = {model['corner_rule_quiet_mhz']:.4f}")
    print(f"corner_pulse_mhz = {model['corner_pulse_quiet_mhz']:.4f}")
    print(f"corner_rule_fast_mhz = {model['corner_rule_fast_mhz']:.4f}")
    print(f"transistor_corner_mhz = {transistor_corner:.4f}")
    print(f"corner_error_pct = {abs(model['corner_quiet_mhz'] - transistor_corner) / transistor_corner * 100:.3f}")
    for name in ("rule", "pulse"):
        error = abs(model[f"corner_{name}_quiet_mhz"] - transistor_corner) / transistor_corner * 100
        print(f"corner_{name}_error_pct = {error:.3f}")
    print(f"latency_fast_ns = {model['latency_fast_ns']:.3f}")
    print(f"latency_quiet_ns = {model['latency_quiet_ns']:.3f}")
    for name in ("t_psl_quiet_ns", "t_tw_quiet_ns", "i_p_quiet_ua"):
        print(f"{name} = {model[name]:.4f}")
    for name, value in transistor.items():
        print(f"transistor_{name} = {value:.4f}")
    print(f"transistor_wl_end_pct = {word_line_end:.3f}")
    print(f"energy_quiet_pj = {model['energy_quiet_pj']:.4f}")
    print(f"energy_fast_pj = {model['energy_fast_pj']:.4f}")
    print(f"transistor_energy_quiet_pj = {transistor_energy:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, IndexError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
