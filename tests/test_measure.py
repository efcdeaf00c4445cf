# =============================================================================
# test_measure.py  Tests of the bench measurements
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wolra_measure import (MeasureError, bounce_mv, corner_mhz, count_errors, crossings, energy_pj,
                           hf_share_pct, quiet_supplies, read_raw, settle_time, strobed_words, vector, worst)

CASES = Path(__file__).resolve().parent / "cases"


def gaussian_corner_mhz(sigma, centre, period=500e-9):
    """The -3 dB point of a Gaussian pulse less its mean over the window, from its closed-form spectrum.

    The pulse gives exp(-2 pi^2 sigma^2 f^2) with the delay of its centre, the
    removed mean a sinc centred in the window. Without the mean removal the
    answer would be sqrt(ln 2) / (2 pi sigma).
    """
    frequency = np.linspace(1e3, 200e6, 400001)
    pulse = np.exp(-2 * (math.pi * sigma * frequency) ** 2) * np.exp(-2j * math.pi * frequency * centre)
    mean = np.sinc(frequency * period) * np.exp(-1j * math.pi * frequency * period)
    magnitude = np.abs(pulse - mean)
    return frequency[magnitude >= 10 ** (-3 / 20) * magnitude.max()].max() / 1e6


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def test_pulse_corner_matches_closed_form():
    wave = read_raw(CASES / "pulse_20ns.raw")
    found = corner_mhz(wave["time"], wave["i(vvddd)"], 50e-9, 500e-9)
    assert found == pytest.approx(gaussian_corner_mhz(20e-9, 250e-9), rel=0.05)


def test_corner_follows_pulse_width():
    time = np.arange(0, 600e-9, 0.1e-9)
    for sigma in (5e-9, 10e-9, 20e-9):
        pulse = np.exp(-((time - 300e-9) / sigma) ** 2 / 2)
        assert corner_mhz(time, pulse, 50e-9, 500e-9) == pytest.approx(gaussian_corner_mhz(sigma, 250e-9), rel=0.05)


def test_two_pins_keep_their_own_corners():
    wave = read_raw(CASES / "two_pins.raw")
    supply = corner_mhz(wave["time"], wave["i(vvddd)"], 50e-9, 500e-9)
    ground = corner_mhz(wave["time"], wave["i(vvss)"], 50e-9, 500e-9)
    assert supply == pytest.approx(gaussian_corner_mhz(40e-9, 250e-9), rel=0.05)
    assert ground == pytest.approx(gaussian_corner_mhz(8e-9, 200e-9), rel=0.05)
    assert ground > 3 * supply


def test_sign_of_current_does_not_matter():
    wave = read_raw(CASES / "pulse_20ns.raw")
    assert corner_mhz(wave["time"], -wave["i(vvddd)"], 50e-9, 500e-9) == pytest.approx(
        corner_mhz(wave["time"], wave["i(vvddd)"], 50e-9, 500e-9))


def test_window_outside_run_fails():
    wave = read_raw(CASES / "pulse_20ns.raw")
    with pytest.raises(MeasureError):
        corner_mhz(wave["time"], wave["i(vvddd)"], 300e-9, 500e-9)


def test_flat_current_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        corner_mhz(time, np.full_like(time, 1e-3), 0, 500e-9)


# -----------------------------------------------------------------------------
# Quiet supplies
# -----------------------------------------------------------------------------

def quiet_case():
    wave = read_raw(CASES / "quiet_pins.raw")
    bounce = read_raw(CASES / "bounce.raw")
    for name in ("vddd", "vdds", "vdda", "vss"):
        wave[name] = np.interp(wave["time"], bounce["time"], bounce[name])
    for name in ("i(vvddd)", "i(vvdda)"):
        wave[name] = np.full_like(wave["time"], 1e-6) + 1e-9 * np.sin(2 * math.pi * 2e6 * wave["time"])
    return wave


def test_pins_corner_is_the_widest_pulse():
    wave = quiet_case()
    figures = quiet_supplies(wave, [0.0, 500e-9], 500e-9, 0.0)
    assert figures["pins_mhz"] == pytest.approx(gaussian_corner_mhz(5e-9, 250e-9), rel=0.05)


def test_pins_corner_in_both_orders():
    # First word: VDDS (8 ns) is the wider corner; second word: VSS (5 ns)
    first, second = gaussian_corner_mhz(8e-9, 300e-9), gaussian_corner_mhz(5e-9, 250e-9)
    assert quiet_supplies(quiet_case(), [0.0], 500e-9, 0.0)["pins_mhz"] == pytest.approx(first, rel=0.05)
    assert quiet_supplies(quiet_case(), [500e-9], 500e-9, 0.0)["pins_mhz"] == pytest.approx(second, rel=0.05)
    swapped = quiet_case()
    swapped["i(vvdds)"], swapped["i(vvss)"] = swapped["i(vvss)"], swapped["i(vvdds)"]
    for wave in (quiet_case(), swapped):
        for starts in ([0.0, 500e-9], [500e-9, 0.0]):
            assert quiet_supplies(wave, starts, 500e-9, 0.0)["pins_mhz"] == pytest.approx(second, rel=0.05)


def test_bounce_of_known_steps():
    wave = read_raw(CASES / "bounce.raw")
    nodes = [wave[name] for name in ("vddd", "vdds", "vdda", "vss")]
    assert bounce_mv(wave["time"], nodes, 100e-9, 440e-9) == pytest.approx(6.0, rel=1e-6)
    assert bounce_mv(wave["time"], nodes, 100e-9, 449e-9) == pytest.approx(6.0, rel=1e-3)
    assert bounce_mv(wave["time"], nodes, 100e-9, 450e-9) == pytest.approx(9.0, rel=1e-6)
    assert bounce_mv(wave["time"], nodes[::-1], 100e-9, 450e-9) == pytest.approx(9.0, rel=1e-6)
    assert bounce_mv(wave["time"], nodes[::-1], 100e-9, 580e-9) == pytest.approx(9.0, rel=1e-6)
    # VDDA's step counts only from a reference before it
    assert bounce_mv(wave["time"], nodes[2:3], 100e-9, 580e-9) == pytest.approx(0.0, abs=1e-9)
    assert bounce_mv(wave["time"], nodes[2:3], 10e-9, 580e-9) == pytest.approx(3.0, rel=1e-6)


def test_bounce_window_comes_from_the_words():
    wave = quiet_case()
    assert quiet_supplies(wave, [500e-9, 100e-9], 500e-9, 50e-9)["bounce_mv"] == pytest.approx(9.0, rel=1e-6)
    assert quiet_supplies(wave, [100e-9], 300e-9, 50e-9)["bounce_mv"] == pytest.approx(6.0, rel=1e-6)
    # A reference 80 ns before a word at 120 ns lies before the VDDA step
    assert quiet_supplies(wave, [120e-9], 150e-9, 80e-9)["bounce_mv"] == pytest.approx(3.0, rel=1e-6)


def test_bounce_window_outside_run_fails():
    wave = read_raw(CASES / "bounce.raw")
    with pytest.raises(MeasureError):
        bounce_mv(wave["time"], [wave["vss"]], 100e-9, 700e-9)
    with pytest.raises(MeasureError):
        bounce_mv(wave["time"], [wave["vss"]], -10e-9, 300e-9)
    with pytest.raises(MeasureError):
        bounce_mv(wave["time"], [wave["vss"]], 300e-9, 300e-9)


def test_hf_share_of_known_split():
    wave = read_raw(CASES / "hf_split.raw")
    assert hf_share_pct(wave["time"], wave["i(vvddd)"], 0.0, 500e-9) == pytest.approx(20.0, abs=0.2)
    assert hf_share_pct(wave["time"], wave["i(vvss)"], 0.0, 500e-9) == pytest.approx(50.0, abs=0.2)
    assert hf_share_pct(wave["time"], wave["i(vvss)"], 0.0, 500e-9, cutoff=40e6) == pytest.approx(0.0, abs=0.2)


def test_hf_share_picks_the_worst_pin():
    split = read_raw(CASES / "hf_split.raw")
    wave = quiet_case()
    for name, other in (("i(vvddd)", "i(vvss)"), ("i(vvss)", "i(vvddd)")):
        wave[name] = np.interp(wave["time"], split["time"], split["i(vvss)"], right=1e-3)
        wave[other] = np.interp(wave["time"], split["time"], split["i(vvddd)"], right=1e-3)
        figures = quiet_supplies(wave, [0.0], 500e-9, 0.0)
        assert figures["hf_pct"] == pytest.approx(50.0, abs=0.2)
        assert figures["hf_by_pin"][name[3:-1]] == pytest.approx(50.0, abs=0.2)


def test_flat_current_has_no_share():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        hf_share_pct(time, np.full_like(time, 1e-3), 0, 500e-9)


def test_quiet_supplies_without_a_pin_fails():
    wave = quiet_case()
    del wave["i(vvdds)"]
    with pytest.raises(MeasureError):
        quiet_supplies(wave, [0.0], 500e-9, 0.0)


def test_quiet_supplies_without_words_fails():
    with pytest.raises(MeasureError):
        quiet_supplies(quiet_case(), [], 500e-9, 0.0)


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_raw(CASES / "no_such_case.raw")


def test_truncated_file_fails():
    with pytest.raises(MeasureError):
        read_raw(CASES / "truncated.raw")


def test_garbled_values_fail():
    with pytest.raises(MeasureError):
        read_raw(CASES / "garbled.raw")


def test_missing_vector_fails():
    wave = read_raw(CASES / "pulse_20ns.raw")
    with pytest.raises(MeasureError):
        vector(wave, "i(vvss)")


# -----------------------------------------------------------------------------
# Worst, energy, words
# -----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst([3.0, 7.0]) == 7.0
    assert worst([7.0, 3.0]) == 7.0
    assert worst([3.0, 7.0], larger_is_worse=False) == 3.0
    assert worst([7.0, 3.0], larger_is_worse=False) == 3.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


def test_energy_of_constant_power():
    time = np.linspace(0, 1e-6, 101)
    volts, amps = np.full_like(time, 1.8), np.full_like(time, 10e-6)
    # 1.8 V x 10 uA x 500 ns = 9 pJ
    assert energy_pj(time, [(volts, amps)], 100e-9, 500e-9) == pytest.approx(9.0, rel=1e-6)
    assert energy_pj(time, [(volts, amps), (volts, 2 * amps)], 100e-9, 500e-9) == pytest.approx(27.0, rel=1e-6)


def test_crossings_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(crossings(time, signal, 0.5, True)) == pytest.approx([0.5])
    assert list(crossings(time, signal, 0.5, False)) == pytest.approx([2.5])


def test_strobed_words_read_value_and_address():
    time = np.linspace(0, 100e-9, 1001)
    strobe = np.where((time > 40e-9) & (time < 52e-9), 1.8, 0.0)
    data = [np.full_like(time, 1.8 if bit in (0, 2) else 0.0) for bit in range(4)]
    address = [np.full_like(time, 0.0), np.full_like(time, 1.8), np.full_like(time, 0.0)]
    words = strobed_words(time, strobe, data, address, 0.9, 6e-9)
    assert len(words) == 1
    assert words[0][1:] == (2, 0b0101)


def test_missing_word_counts_every_bit():
    expected = {("fast", 0): (0x5555, 16), ("fast", 1): (0xAAAA, 16)}
    assert count_errors(expected, {("fast", 0): 0x5555}) == 16
    assert count_errors(expected, {("fast", 0): 0x5554, ("fast", 1): 0xAAAA}) == 1


def test_settle_time_of_a_late_edge():
    time = np.linspace(0, 100e-9, 1001)
    signal = np.where(time > 30e-9, 1.8, 0.0)
    assert settle_time(time, signal, 0.9, 10e-9, 60e-9, True) == pytest.approx(20e-9, abs=0.2e-9)
    assert math.isnan(settle_time(time, signal, 0.9, 10e-9, 60e-9, False))
