#!/usr/bin/env python3
# =============================================================================
# figures.py  Flow figures from the route, timing and power reports
# =============================================================================

import math
import re
import sys
from pathlib import Path

WORDS_PER_WALK = 8
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"not a finite number: {text}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# -----------------------------------------------------------------------------
# Parsers
# -----------------------------------------------------------------------------

def route_violations(drc_report, route_log):
    """Violations in the detailed router's DRC report, checked against its log.

    The report holds one 'violation type' entry a violation and is empty when
    there is none; the log's last count must agree.
    """
    found = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != found:
        raise ReportError(f"the DRC report lists {found} violations, the route log {counts[-1]}")
    return found


def worst_slack(report, check):
    """Worst slack in ns from report_worst_slack, check 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"^worst slack {check} {NUMBER}\s*$", report, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(found)}")
    return number(found[0])


def power_total(report):
    """(internal, switching, leakage, total) in W from the Total row of report_power."""
    rows = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", report, re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (number(value) for value in rows[0])
    if min(internal, switching, leakage, total) < 0:
        raise ReportError("negative power in the Total row")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-15):
        raise ReportError("the Total row does not add up")
    return internal, switching, leakage, total


def walk_time_ns(log):
    """Length of the simulated walk from the testbench's walk_ns line."""
    found = re.findall(rf"^walk_ns = {NUMBER}\s*$", log, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one walk_ns line in the walk log, found {len(found)}")
    value = number(found[0])
    if value <= 0:
        raise ReportError("walk time is not positive")
    return value


def energy_per_word_pj(total_w, walk_ns, words=WORDS_PER_WALK):
    return total_w * walk_ns * 1e-9 / words * 1e12


# -----------------------------------------------------------------------------
# Figures of one run
# -----------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    orfs = "orfs/{}/sky130hd/wolra_seq/base"
    figure = {}

    figure["route_violations"] = route_violations(read(work / orfs.format("reports") / "5_route_drc.rpt"),
                                                  read(work / orfs.format("logs") / "5_2_route.log"))
    for corner in ("slow", "fast"):
        report = read(work / f"timing_{corner}.rpt")
        figure[f"setup_slack_{corner}_ns"] = worst_slack(report, "max")
        figure[f"hold_slack_{corner}_ns"] = worst_slack(report, "min")

    total = power_total(read(work / "power_typical.rpt"))[3]
    figure["energy_quiet_pj"] = energy_per_word_pj(total, walk_time_ns(read(work / "quiet_walk.log")))
    figure["leakage_nw"] = power_total(read(work / "power_fast.rpt"))[2] * 1e9
    return figure


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
