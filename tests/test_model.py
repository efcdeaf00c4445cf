# =============================================================================
# test_model.py  Tests of the MORAC relations, the model and its fit
# =============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from wolra_measure import MeasureError, corner_mhz
from fit import gate_ramp, output_devices, read_sweep, square_law, subcircuit_lines

# Inverters of our own making: one pull-up, two ramps on either side of the
# case split, and the quiet word line of the tt fit
INVERTERS = {
    "case_a": dict(kp=40e-6, vdd=1.8, vtp=0.6, tf=20e-9, cl=1e-12, case=1),
    "case_b": dict(kp=40e-6, vdd=1.8, vtp=0.6, tf=200e-9, cl=1e-12, case=2),
    "quiet_tt": dict(kp=63.7e-6, vdd=1.8, vtp=0.97, tf=48.5e-9, cl=0.597e-12, case=1),
}

GOOD = {"vdd": 1.8, "kp_quiet": 63.7e-6, "vtp_quiet": 0.97, "kp_fast": 1.15e-3, "vtp_fast": 0.78, "cl": 0.6e-12,
        "tf_quiet": 48.5e-9, "tf_fast": 4.2e-9, "delay_quiet": 4.8e-9, "delay_fast": 0.15e-9, "qg_quiet": 35e-15,
        "qg_fast": 16e-15}


# -----------------------------------------------------------------------------
# Reference: the square-law inverter by fixed-step integration
# -----------------------------------------------------------------------------

def square_law_inverter(kp, vdd, vtp, tf, cl, steps=40000, **_):
    """Output of a square-law PMOS into C_L under an input falling over tf, by fixed-step RK4.

    Returns the turn-on time, the point where the device leaves saturation
    (time, output and current), the output at tf and the time of 99% of VDD,
    output voltages normalised to VDD.
    """
    threshold = vtp / vdd

    def current(time, out):
        drive = min(time / tf, 1.0) - threshold
        rest = 1.0 - out
        if drive <= 0.0:
            return 0.0
        if rest >= drive:
            return kp * vdd ** 2 * drive ** 2 / 2
        return kp * vdd ** 2 * (drive * rest - rest ** 2 / 2)

    slope = 1.0 / (cl * vdd)
    stop = tf + 20 * cl / (kp * vdd * (1 - threshold))
    step = stop / steps
    time, out, found = 0.0, 0.0, {}
    while time < stop:
        gate = max(0.0, 1.0 - time / tf)
        if "t_pon" not in found and current(time, out) > 0.0:
            found["t_pon"] = time
        if "t_psl" not in found and "t_pon" in found and out - gate >= threshold:
            found.update(t_psl=time, v_opsl=out, I_p=current(time, out))
        if "v_of" not in found and time >= tf:
            found["v_of"] = out
        if out >= 0.99:
            found["t_tw"] = time
            return found
        k1 = current(time, out)
        k2 = current(time + step / 2, out + step / 2 * k1 * slope)
        k3 = current(time + step / 2, out + step / 2 * k2 * slope)
        k4 = current(time + step, out + step * k3 * slope)
        out += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6 * slope
        time += step
    raise AssertionError("the reference inverter never reached 99% of VDD")


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name, top in (("probe", ROOT / "tests" / "morac_probe.sv"), ("model", ROOT / "model" / "wolra_model.sv")):
        built[name] = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(built[name]), str(ROOT / "model" / "wolra_morac.sv"),
                        str(top)], check=True)
    return built


def run(binary, arguments):
    result = subprocess.run(["vvp", "-N", str(binary)] + [f"+{key}={value}" for key, value in arguments.items()],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result.returncode, figures


def probe(binaries, inverter):
    code, figures = run(binaries["probe"], {key: value for key, value in inverter.items() if key != "case"})
    assert code == 0
    return figures


# -----------------------------------------------------------------------------
# Relations against the reference
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", INVERTERS)
def test_times_and_peak_match_reference(binaries, name):
    inverter = INVERTERS[name]
    model = probe(binaries, inverter)
    reference = square_law_inverter(**inverter)
    assert model["case"] == inverter["case"]
    for figure in ("t_pon", "t_psl", "t_tw", "I_p"):
        assert model[figure] == pytest.approx(reference[figure], rel=0.02), figure


def test_case_b_output_levels_match_reference(binaries):
    model = probe(binaries, INVERTERS["case_b"])
    reference = square_law_inverter(**INVERTERS["case_b"])
    assert model["v_opsl"] == pytest.approx(reference["v_opsl"], rel=0.02)
    assert model["v_of"] == pytest.approx(reference["v_of"], rel=0.02)
    assert reference["v_opsl"] < reference["v_of"]


def test_case_a_leaves_saturation_after_the_ramp(binaries):
    reference = square_law_inverter(**INVERTERS["case_a"])
    assert reference["t_psl"] > INVERTERS["case_a"]["tf"]
    assert reference["v_opsl"] >= reference["v_of"]


@pytest.mark.parametrize("name", INVERTERS)
def test_rates_follow_reference_times(binaries, name):
    model = probe(binaries, INVERTERS[name])
    reference = square_law_inverter(**INVERTERS[name])
    a_l = math.pi / (reference["t_psl"] - reference["t_pon"])
    a_r = math.acos(-0.98) / (reference["t_tw"] - reference["t_psl"])
    assert model["a_l"] == pytest.approx(a_l, rel=0.02)
    assert model["a_r"] == pytest.approx(a_r, rel=0.02)
    assert model["f_prc"] == pytest.approx(min(a_l, a_r) / (2 * math.pi), rel=0.02)


def test_rule_takes_the_slower_side_in_both_orders(binaries):
    for name in INVERTERS:
        model = probe(binaries, INVERTERS[name])
        assert model["f_prc"] == model["f_prc_swapped"]
        assert model["f_prc"] == pytest.approx(min(model["a_l"], model["a_r"]) / (2 * math.pi), rel=1e-6)
    fast_left = probe(binaries, INVERTERS["case_a"])
    assert fast_left["a_l"] > fast_left["a_r"]
    slow_left = probe(binaries, INVERTERS["case_b"])
    assert slow_left["a_l"] < slow_left["a_r"]


def test_longer_ramp_halves_rising_rate(binaries):
    short = dict(INVERTERS["case_b"], tf=100e-9)
    assert probe(binaries, INVERTERS["case_b"])["t_pon"] == pytest.approx(2 * probe(binaries, short)["t_pon"],
                                                                         rel=1e-6)


def test_erf_matches_library(binaries):
    model = probe(binaries, INVERTERS["case_a"])
    for index in range(17):
        assert model[f"erf_{index}"] == pytest.approx(math.erf((index - 4) * 0.25), abs=2e-7)


# -----------------------------------------------------------------------------
# Spectrum against the bench measurement
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", INVERTERS)
def test_window_corner_matches_measurement(binaries, name):
    model = probe(binaries, INVERTERS[name])
    time = np.arange(0, 600e-9, 0.02e-9)
    local = time - 50e-9
    rising = (local > model["t_pon"]) & (local < model["t_psl"])
    falling = (local >= model["t_psl"]) & (local < model["t_tw"])
    current = model["I_p"] * (rising * (1 + np.cos(model["a_l"] * (local - model["t_psl"])))
                              + falling * (1 + np.cos(model["a_r"] * (local - model["t_psl"])))) / 2
    measured = corner_mhz(time, current, 0.0, 500e-9)
    assert model["corner"] / 1e6 == pytest.approx(measured, abs=0.126)
    assert model["q_morac"] == pytest.approx(np.trapezoid(current, time) if hasattr(np, "trapezoid")
                                             else np.trapz(current, time), rel=0.002)


# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

def test_model_prints_every_figure(binaries):
    code, figures = run(binaries["model"], GOOD)
    assert code == 0
    for mode in ("fast", "quiet"):
        for figure in (f"corner_{mode}_mhz", f"corner_rule_{mode}_mhz", f"corner_pulse_{mode}_mhz",
                       f"latency_{mode}_ns", f"energy_{mode}_pj"):
            assert math.isfinite(figures[figure]), figure
    assert figures["latency_quiet_ns"] > figures["latency_fast_ns"]


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_parameter_fails(binaries, name):
    code, _ = run(binaries["model"], {key: value for key, value in GOOD.items() if key != name})
    assert code != 0


@pytest.mark.parametrize("text", ["abc", "1.5x", "", "-1e-12", "nan"])
def test_garbled_parameter_fails(binaries, text):
    code, _ = run(binaries["model"], dict(GOOD, cl=text))
    assert code != 0


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def square_law_sweep(kp, vtp, vdd=1.8):
    source_gate = np.linspace(0, vdd, 361)
    return source_gate, -kp / 2 * np.clip(source_gate - vtp, 0, None) ** 2


def test_square_law_fit_recovers_device():
    kp, vtp = square_law(*square_law_sweep(50e-6, 0.8))
    assert kp == pytest.approx(50e-6, rel=0.02)
    assert vtp == pytest.approx(0.8, rel=0.02)
    doubled, _ = square_law(*square_law_sweep(100e-6, 0.8))
    assert doubled == pytest.approx(2 * kp, rel=0.02)


def test_square_law_fit_refuses_flat_sweep():
    with pytest.raises(MeasureError):
        square_law(np.linspace(0, 1.8, 361), np.zeros(361))


def test_sweep_file_garbled_or_missing_fails():
    with pytest.raises(MeasureError):
        read_sweep(CASES / "model_sweep_garbled.txt", 1.8)
    with pytest.raises(MeasureError):
        read_sweep(CASES / "no_such_sweep.txt", 1.8)


def test_sweep_file_gives_source_gate_voltage():
    source_gate, current = read_sweep(CASES / "model_sweep.txt", 1.8)
    assert source_gate[0] == pytest.approx(1.8)
    assert source_gate[-1] == pytest.approx(0.0)
    assert current[0] == pytest.approx(-4.0e-5)


def test_gate_ramp_known_fall():
    time = np.arange(0, 300e-9, 0.1e-9)
    gate = np.clip(1.8 * (1 - (time - 100e-9) / 40e-9), 0, 1.8)
    fall, start = gate_ramp(time, gate, 1.8, 90e-9, 250e-9)
    assert fall == pytest.approx(40e-9, rel=0.02)
    assert start == pytest.approx(100e-9, abs=0.5e-9)


def test_gate_ramp_refuses_rising_edge():
    time = np.arange(0, 300e-9, 0.1e-9)
    gate = np.clip(1.8 * (time - 100e-9) / 40e-9, 0, 1.8)
    with pytest.raises(MeasureError):
        gate_ramp(time, gate, 1.8, 90e-9, 250e-9)


def test_output_devices_of_each_mode():
    lines = subcircuit_lines(CASES / "model_wldrv.spice", "wolra_wldrv")
    quiet = output_devices(lines, "gpq")
    fast = output_devices(lines, "gpf")
    assert quiet == ["sky130_fd_pr__pfet_01v8 w=2.1 l=2"]
    assert len(fast) == 2 and all("l=0.25" in device for device in fast)


def test_output_devices_missing_fails():
    lines = subcircuit_lines(CASES / "model_wldrv.spice", "wolra_wldrv")
    with pytest.raises(MeasureError):
        output_devices(lines, "gpx")
    with pytest.raises(MeasureError):
        subcircuit_lines(CASES / "model_wldrv.spice", "wolra_col")
