#!/usr/bin/env python3
# =============================================================================
# read_post.py  Figures of the whole-circuit read bench
# =============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wolra_measure import (MeasureError, corner_mhz, count_errors, crossings, energy_pj, level_at,
                           quiet_supplies, read_raw, settle_time, strobed_words, vector, worst)

COLUMNS = 16
ROWS = 8
QUIET_PERIOD = 500e-9
# The bounce reference lies half a quiet step before the walk, with the
# precharge and word-line inputs still at rest.
BOUNCE_MARGIN = 25e-9
PATTERNS = ("checkerboard", "inverse")


def expected_word(pattern, row):
    """Blown cells read 1. Pattern 0 blows the cells of odd parity (column + row)."""
    return sum((((column + row) % 2) != pattern) << column for column in range(COLUMNS))


def analyse(path, pattern, vdd):
    wave = read_raw(path)
    time = vector(wave, "time")
    half = vdd / 2
    quiet = vector(wave, "quiet")
    result = {"words": []}

    # Words by the strobe, half a clock cycle after DSTB rises
    words = strobed_words(time, vector(wave, "dstb"), [vector(wave, f"dout{c}") for c in range(COLUMNS)],
                          [vector(wave, f"waddr{b}") for b in range(3)], half, 6e-9)
    received = {}
    for edge, address, value in words:
        mode = "quiet" if level_at(time, quiet, edge) > half else "fast"
        received.setdefault((mode, address), value)
        result["words"].append((mode, address, value, edge))
    # A word reported unread has no strobe, so count_errors counts its bits
    result["reports"] = len(crossings(time, vector(wave, "rderr"), half, True))
    expected = {(mode, row): (expected_word(pattern, row), COLUMNS) for mode in ("fast", "quiet") for row in range(ROWS)}
    result["errors_fast"] = count_errors({k: v for k, v in expected.items() if k[0] == "fast"}, received)
    result["errors_quiet"] = count_errors({k: v for k, v in expected.items() if k[0] == "quiet"}, received)

    # Fast latency: word-line driver input to the last latch output settling
    latencies, strobe_delays = [], []
    for mode, address, value, edge in result["words"]:
        if mode != "fast":
            continue
        starts = crossings(time, vector(wave, f"wl_en{address}"), half, True)
        starts = starts[starts < edge]
        if not len(starts):
            raise MeasureError(f"no word-line start before the fast strobe at {edge:.4g} s")
        start = starts[-1]
        strobe_delays.append(edge - start)
        want = expected_word(pattern, address)
        latencies.append(max(settle_time(time, vector(wave, f"d{c}"), half, start, edge, bool(want >> c & 1))
                             for c in range(COLUMNS)))
    result["latency"] = latencies
    result["wl_to_dstb"] = strobe_delays

    # Quiet words start where precharge turns off. QUIET changes on the same
    # clock edge as PRE, so the mode is read one step later.
    word_starts = [t for t in crossings(time, vector(wave, "pre"), half, False) if level_at(time, quiet, t + 25e-9) > half]
    if len(word_starts) != ROWS:
        raise MeasureError(f"{path}: {len(word_starts)} quiet words found where {ROWS} were read")
    vss = vector(wave, "vss")
    pins = [(vector(wave, name) - vss, -vector(wave, f"i(v{name})")) for name in ("vddd", "vdds", "vdda")]
    supply, ground = -vector(wave, "i(vvddd)"), vector(wave, "i(vvss)")
    result["corner"] = [corner_mhz(time, supply, start, QUIET_PERIOD) for start in word_starts]
    result["ground"] = [corner_mhz(time, ground, start, QUIET_PERIOD) for start in word_starts]
    result["energy"] = [energy_pj(time, pins, start, QUIET_PERIOD) for start in word_starts]
    result["supplies"] = quiet_supplies(wave, word_starts, QUIET_PERIOD, BOUNCE_MARGIN)
    lines = [vector(wave, f"xtop.xarray.bl{c}") for c in range(COLUMNS)] + [vector(wave, "xtop.xarray.blr")]
    result["precharged"] = [min(level_at(time, line, start) for line in lines) / vdd for start in word_starts]
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    results = [analyse(folder / f"read_pattern{pattern}.raw", pattern, vdd) for pattern in range(len(PATTERNS))]

    for pattern, result in enumerate(results):
        for mode, address, value, edge in result["words"]:
            print(f"word {PATTERNS[pattern]:12s} {mode:5s} {address}: {value:04x} (expected {expected_word(pattern, address):04x}) at {edge * 1e9:8.1f} ns")
        for index, (energy, corner) in enumerate(zip(result["energy"], result["corner"])):
            print(f"quiet word {PATTERNS[pattern]:12s} {index}: {energy:6.2f} pJ, supply corner {corner:5.2f} MHz")

    print(f"errors = {sum(r['errors_fast'] + r['errors_quiet'] for r in results)}")
    print(f"errors_fast = {sum(r['errors_fast'] for r in results)}")
    print(f"errors_quiet = {sum(r['errors_quiet'] for r in results)}")
    print(f"unread_reports = {sum(r['reports'] for r in results)}")
    latency = [value for r in results for value in r["latency"]]
    print(f"latency_fast_ns = {worst(latency) * 1e9 if latency and not any(map(math.isnan, latency)) else math.nan:.4f}")
    print(f"wl_to_dstb_ns = {worst(d for r in results for d in r['wl_to_dstb']) * 1e9:.4f}")
    print(f"quiet_corner_mhz = {worst(c for r in results for c in r['corner']):.4f}")
    print(f"quiet_ground_mhz = {worst(c for r in results for c in r['ground']):.4f}")
    for pin in ("vddd", "vdds", "vdda", "vss"):
        share = worst(r["supplies"]["hf_by_pin"][pin] for r in results)
        print(f"quiet {pin} pin: {share:6.2f}% of its switching energy above 10 MHz")
    print(f"quiet_pins_mhz = {worst(r['supplies']['pins_mhz'] for r in results):.4f}")
    print(f"quiet_bounce_mv = {worst(r['supplies']['bounce_mv'] for r in results):.4f}")
    print(f"quiet_hf_pct = {worst(r['supplies']['hf_pct'] for r in results):.4f}")
    print(f"energy_quiet_pj = {worst(sum(r['energy']) / len(r['energy']) for r in results):.4f}")
    print(f"bl_precharged_pct = {worst((p for r in results for p in r['precharged']), larger_is_worse=False) * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
