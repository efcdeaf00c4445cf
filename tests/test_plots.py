# =============================================================================
# test_plots.py  Tests of the datasheet figure helpers
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
from plots import PlotError, columns_of_row, ohm_text, printed_words, run_vdd, spectrum, spectrum_corner_mhz
from test_measure import gaussian_corner_mhz
from wolra_measure import corner_mhz, read_raw

CASES = ROOT / "tests/cases"


def test_spectrum_gives_the_corner_of_the_bench():
    wave = read_raw(CASES / "pulse_20ns.raw")
    frequency, decibels = spectrum(wave["time"], wave["i(vvddd)"], 50e-9, 500e-9)
    assert decibels.max() == pytest.approx(0)
    assert spectrum_corner_mhz(frequency, decibels) == pytest.approx(
        corner_mhz(wave["time"], wave["i(vvddd)"], 50e-9, 500e-9), abs=1e-9)


def test_spectrum_corner_follows_pulse_width():
    time = np.arange(0, 600e-9, 0.1e-9)
    narrow = np.exp(-((time - 300e-9) / 5e-9) ** 2 / 2)
    wide = np.exp(-((time - 300e-9) / 10e-9) ** 2 / 2)
    corners = [spectrum_corner_mhz(*spectrum(time, pulse, 50e-9, 500e-9)) for pulse in (narrow, wide)]
    assert corners[0] == pytest.approx(gaussian_corner_mhz(5e-9, 250e-9), rel=0.05)
    assert corners[1] == pytest.approx(gaussian_corner_mhz(10e-9, 250e-9), rel=0.05)
    assert corners[0] > 1.5 * corners[1]


def test_checkerboard_columns():
    assert columns_of_row(0) == (1, 0)
    assert columns_of_row(1) == (0, 1)


def test_printed_words_are_read(tmp_path):
    (tmp_path / "post.log").write_text(
        "quiet word checkerboard 0:  18.10 pJ, supply corner  5.12 MHz\n"
        "quiet word inverse      7:  17.95 pJ, supply corner  5.50 MHz\n")
    assert printed_words(tmp_path) == {("checkerboard", 0): (18.10, 5.12), ("inverse", 7): (17.95, 5.50)}


def test_missing_printed_words_fail(tmp_path):
    (tmp_path / "post.log").write_text("errors = 0\n")
    with pytest.raises(PlotError):
        printed_words(tmp_path)


def test_vdd_of_the_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run at ss_cold\n.param vdd=1.62\n.param rblown=5000.0\n")
    assert run_vdd(tmp_path) == 1.62
    (tmp_path / "run.sp").write_text(".param vdd=1.62\n.param rblown=5000.0\n.end\n.param vdd=1.62\n")
    assert run_vdd(tmp_path) == 1.62
    (tmp_path / "run.sp").write_text(".param vdd=1.62\n.param vdd=1.8\n")
    with pytest.raises(PlotError):
        run_vdd(tmp_path)
    (tmp_path / "run.sp").write_text("* run at ss_cold\n.param rblown=5000.0\n")
    with pytest.raises(PlotError):
        run_vdd(tmp_path)


def test_fuse_values_in_words():
    assert ohm_text(5000.0) == "5 kohm"
    assert ohm_text(1e7) == "10 Mohm"
    assert ohm_text(300.0) == "300 ohm"
