# =============================================================================
# test_seq_bench.py  Sequencer bench and reset test, clean and broken
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = {"seq_bench": "failures", "seq_reset": "unknown_outputs"}


def copy_project(target):
    for folder in ("rtl", "model", "tests/seq", "tests/faults"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def run(root, bench, env=None):
    """Exit code, the bench's figure or None, and its output."""
    result = subprocess.run(["bash", str(root / "tests/seq/run.sh"), bench], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(root / "work" / bench), **(env or {})})
    found = re.findall(rf"^{FIGURES[bench]} = (\d+)$", result.stdout, re.M)
    return result.returncode, int(found[0]) if len(found) == 1 else None, result.stdout + result.stderr


def slip(root, old, new):
    path = root / "rtl/wolra_seq.sv"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_clean_design_passes(tmp_path, bench):
    code, figure, output = run(copy_project(tmp_path), bench)
    assert code == 0 and figure == 0, output


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_file_fails_without_figure(tmp_path, bench):
    root = copy_project(tmp_path)
    (root / "model/wolra_array.sv").unlink()
    code, figure, output = run(root, bench)
    assert code != 0 and figure is None, output


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_simulator_fails_without_figure(tmp_path, bench):
    root = copy_project(tmp_path)
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "env", "grep", "tail", "dirname", "mkdir", "cat", "vvp"):
        (tools / tool).symlink_to(shutil.which(tool))
    code, figure, output = run(root, bench, {"PATH": str(tools)})
    assert code != 0 and figure is None and "missing tool: iverilog" in output, output


def test_unknown_bench_fails(tmp_path):
    result = subprocess.run(["bash", str(ROOT / "tests/seq/run.sh"), "nokit"], capture_output=True, text=True)
    assert result.returncode != 0


def test_planted_fault_is_caught(tmp_path):
    root = copy_project(tmp_path)
    patch = root / "tests/faults/seq_error_outside_walk.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    code, figure, output = run(root, "seq_bench")
    assert code == 0 and figure > 0, output
    assert "failed check: wake_quiet" in output


def test_fast_hold_slip_breaks_the_phase_table(tmp_path):
    root = copy_project(tmp_path)
    slip(root, "fast_cycle == 2'd3;", "fast_cycle == 2'd2;")
    code, figure, output = run(root, "seq_bench")
    assert code == 0 and figure > 0, output
    assert "failed check: phase_table" in output


def test_word_line_kept_after_valid_is_caught(tmp_path):
    root = copy_project(tmp_path)
    slip(root, "assign wl_arm = word_window && !fired;", "assign wl_arm = word_window;")
    code, figure, output = run(root, "seq_bench")
    assert code == 0 and figure > 0, output
    assert "failed check: wordline_drop_at_valid" in output


def test_unreset_data_register_is_caught(tmp_path):
    root = copy_project(tmp_path)
    slip(root, "            DOUT  <= '0;\n            WADDR <= '0;", "            WADDR <= '0;")
    code, figure, output = run(root, "seq_reset")
    assert code == 0 and figure > 0, output
