# =============================================================================
# test_read_rig.py  Sequencer outputs through the read benches' rig
# =============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build/cosim/wolra_seq_cosim.so"

# A fast walk from 2.5 us whose latches never fire: every word is reported
# unread and none is strobed
STIMULUS = """* Read rig with a walk whose VALID never comes
.param vdd=1.8
.include rig.sp
vclk clk_ctl 0 0
vrst rst_src 0 pwl(0 0 20n 0 21n 1.8)
ven en_src 0 pwl(0 0 50n 0 51n 1.8)
vquiet quiet_src 0 0
vstart start_src 0 pwl(0 0 2.5u 0 2.5002u 1.8 2.5125u 1.8 2.5127u 0)
vvalid valid 0 0
{data}
.control
set num_threads=1
tran 1n 4u
meas tran busy_rise when v(busy)=0.9 rise=1
meas tran busy_fall when v(busy)=0.9 fall=1
meas tran rderr_rise when v(rderr)=0.9 rise=1
meas tran wl0_rise when v(wl_en0)=0.9 rise=1
meas tran rderr_end find v(rderr) at=3.9u
meas tran dstb_max max v(dstb)
.endc
.end
"""


def test_busy_and_rderr_reach_their_nodes(tmp_path):
    assert LIBRARY.is_file(), "run make cosim first"
    rig = (ROOT / "benches/read_rig.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "rig.sp").write_text(rig)
    data = "\n".join(f"vd{bit} d{bit} 0 0" for bit in range(16))
    (tmp_path / "rig_test.sp").write_text(STIMULUS.format(data=data))
    run = subprocess.run(["ngspice", "-b", "rig_test.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}
    for name in ("busy_rise", "busy_fall", "rderr_rise", "wl0_rise", "rderr_end", "dstb_max"):
        assert name in found, run.stdout

    # Eight fast words of 100 ns, the error on the first capture step, four
    # CLK cycles after the word line
    assert abs(found["busy_fall"] - found["busy_rise"] - 800e-9) < 2e-9
    assert abs(found["rderr_rise"] - found["wl0_rise"] - 50e-9) < 2e-9
    assert found["rderr_end"] > 1.7
    assert found["dstb_max"] < 0.1
