# =============================================================================
# test_cosim_width.py  Output vector widths through d_cosim
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VLNGGEN = Path(shutil.which("ngspice") or "ngspice").resolve().parent.parent / "share/ngspice/scripts/vlnggen"

# Input states (drive[2], drive[1], drive[0]) and the times at which they hold
STATES = {5: (0, 0, 0), 15: (0, 0, 1), 25: (1, 0, 0), 35: (0, 1, 0)}

# Output nodes in d_cosim's order: the ports as Verilator declares them
# (sim_flags, sim_out, sim_wide), each most significant bit first
NODES = ([f"f{bit}" for bit in (1, 0)] + [f"o{bit}" for bit in range(31, -1, -1)]
         + [f"w{bit}" for bit in range(32, -1, -1)])

# Each probed node and the input bit that it must follow
PROBES = {"f1": 2, "f0": 0, "o31": 1, "o0": 0, "w32": 2, "w31": 1, "w0": 0}


def deck(library):
    probes = " ".join(PROBES)
    lines = [
        "* d_cosim output vectors of 2, 32 and 33 bits",
        "v2 a2 0 pwl(0 0 20n 0 20.1n 1 30n 1 30.1n 0)",
        "v1 a1 0 pwl(0 0 30n 0 30.1n 1)",
        "v0 a0 0 pwl(0 0 10n 0 10.1n 1 20n 1 20.1n 0)",
        "abridge_in [ a2 a1 a0 ] [ d2 d1 d0 ] to_logic",
        ".model to_logic adc_bridge in_low=0.5 in_high=0.5",
        "adut [ d2 d1 d0 ] [ " + " ".join(f"d{node}" for node in NODES) + " ] width",
        f'.model width d_cosim simulation="{library}"',
        "abridge_out [ " + " ".join(f"d{node}" for node in PROBES) + f" ] [ {probes} ] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high=1",
        ".control",
        "set num_threads=1",
        "tran 0.1n 40n",
    ]
    lines += [f"meas tran {node}_{when} find v({node}) at={when}n" for node in PROBES for when in STATES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    """{(node, time): level} read from one run of the deck."""
    work = tmp_path_factory.mktemp("cosim_width")
    shutil.copy(ROOT / "tests/cosim/cosim_width.v", work)
    subprocess.run(["ngspice", "-b", str(VLNGGEN), "cosim_width.v"], cwd=work, check=True,
                   capture_output=True, text=True)
    assert (work / "cosim_width.so").is_file()
    order = (work / "cosim_width_obj_dir/outputs.h").read_text()
    assert re.findall(r"VL_DATA\(\d*,(\w+),", order) == ["sim_flags", "sim_out", "sim_wide"], order
    (work / "width.sp").write_text(deck(work / "cosim_width.so"))
    run = subprocess.run(["ngspice", "-b", "width.sp"], cwd=work, check=True, capture_output=True, text=True)
    found = {(name, int(when)): float(value)
             for name, when, value in re.findall(r"^(\w+?)_(\d+)\s*=\s*(\S+)", run.stdout, re.M)}
    assert len(found) == len(PROBES) * len(STATES), run.stdout
    return found


def wrong(levels, nodes):
    return [(node, when) for node in nodes for when, state in STATES.items()
            if round(levels[(node, when)]) != state[2 - PROBES[node]]]


def test_vectors_up_to_32_bits_come_back_in_place(levels):
    assert wrong(levels, ["f1", "f0", "o31", "o0"]) == []


def test_33_bit_vector_is_read_wrong(levels):
    """The shim tests bit i as (1 << i), an int shift. Should this fail, the
    shim has been mended and the wrapper could carry one vector again."""
    assert wrong(levels, ["w0"]) == []
    assert (("w32", 15) in wrong(levels, ["w32"])) and (("w31", 25) in wrong(levels, ["w31"]))
