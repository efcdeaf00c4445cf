# =============================================================================
# test_core_post.py  Tests of the core read bench figures
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/core"


def run_post(folder, vdd="1.8"):
    result = subprocess.run([sys.executable, str(ROOT / "benches/core_post.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("case", ["slow_intact", "slow_blown"])
def test_latency_is_the_slower_read(case):
    code, figures = run_post(CASES / case)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["latency_fast_ns"] == pytest.approx(9.5, abs=0.01)
    assert figures["differential_mv"] == pytest.approx(200, abs=0.5)


def test_missing_strobe_is_an_error():
    code, figures = run_post(CASES / "no_strobe")
    assert code == 0
    assert figures["errors"] == 1
    assert figures["differential_mv"] == pytest.approx(300, abs=0.5)


def test_wrong_bit_is_an_error_and_has_no_latency():
    code, figures = run_post(CASES / "wrong_bit")
    assert code == 0
    assert figures["errors"] == 2
    assert figures["latency_fast_ns"] == pytest.approx(8.5, abs=0.01)


def test_missing_read_fails(tmp_path):
    shutil.copy(CASES / "slow_intact/core_intact.raw", tmp_path)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert not figures


def test_garbled_read_fails(tmp_path):
    shutil.copy(CASES / "slow_intact/core_intact.raw", tmp_path)
    (tmp_path / "core_blown.raw").write_text("Title: garbled\nNo. Variables: 2\nNo. Points: 2\nValues:\n 0\tx\n")
    code, _ = run_post(tmp_path)
    assert code != 0


def test_missing_supply_fails():
    code, _ = run_post(CASES / "slow_intact", vdd="")
    assert code != 0
