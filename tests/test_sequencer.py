# =============================================================================
# test_sequencer.py  Sequencer cases in Icarus
# =============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_start_strobe_and_wake(tmp_path):
    image = tmp_path / "start_strobe.vvp"
    sources = [ROOT / "tests/seq/start_strobe_tb.sv", ROOT / "rtl/wolra_seq.sv", ROOT / "rtl/wolra_cells.sv",
               ROOT / "rtl/wolra_clkgate.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"(\d+) passed, (\d+) failed", output)
    assert found, output
    assert found[2] == "0", output
    assert found[1] == "57", output
