#!/usr/bin/env python3
# =============================================================================
# core_post.py  Figures of the drawn-core read bench
# =============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wolra_measure import MeasureError, crossings, level_at, read_raw, settle_time, vector, worst

CELLS = (("intact", 0), ("blown", 1))
MODES = ("fast", "quiet")


def analyse(path, expected, vdd):
    """Per mode: (bit read, strobe fired, held differential, latency) of one cell read twice."""
    wave = read_raw(path)
    time = vector(wave, "time")
    half = vdd / 2
    starts = crossings(time, vector(wave, "wl_en0"), half, True)
    stops = crossings(time, vector(wave, "wl_en0"), half, False)
    if len(starts) != len(MODES) or len(stops) != len(MODES):
        raise MeasureError(f"{path}: {len(starts)} word-line starts and {len(stops)} stops, {len(MODES)} words expected")
    strobes = crossings(time, vector(wave, "xcore.stb"), half, True)
    positive = vector(wave, "xcore.xsa.hp") - vector(wave, "xcore.xsa.hn")
    sign = 1 if expected else -1
    reads = {}
    for mode, start, stop in zip(MODES, starts, stops):
        fired = strobes[(strobes > start) & (strobes < stop)]
        bit = level_at(time, vector(wave, "q"), stop) > half
        differential = sign * level_at(time, positive, fired[0]) if len(fired) else math.nan
        # Data is valid once the strobe has fired and Q has settled, so a Q
        # that was already right counts from the strobe.
        settled = settle_time(time, vector(wave, "q"), half, start, stop, bool(expected))
        latency = max(fired[0] - start, settled) if mode == "fast" and len(fired) and math.isfinite(settled) else math.nan
        reads[mode] = (bit, len(fired) > 0, differential, latency)
    return reads


def errors(reads, expected):
    """A bit read wrong, or read with no strobe in its word, counts as an error."""
    return sum(1 for bit, fired, _, _ in reads.values() if not fired or bit != bool(expected))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    results = {name: analyse(folder / f"core_{name}.raw", expected, vdd) for name, expected in CELLS}

    for name, expected in CELLS:
        for mode, (bit, fired, differential, _) in results[name].items():
            print(f"{name:6s} {mode:5s}: read {int(bit)} (expected {expected}), strobe {'fired' if fired else 'missing'}, "
                  f"held differential {differential * 1e3:7.1f} mV")

    print(f"errors = {sum(errors(results[name], expected) for name, expected in CELLS)}")
    # Words whose strobe never fired, or that settled wrong, are counted above
    # and have no differential or latency.
    differentials = [r[2] for name, _ in CELLS for r in results[name].values() if math.isfinite(r[2])]
    latencies = [results[name]["fast"][3] for name, _ in CELLS if math.isfinite(results[name]["fast"][3])]
    print(f"differential_mv = {worst(differentials, larger_is_worse=False) * 1e3:.2f}")
    print(f"latency_fast_ns = {worst(latencies) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
