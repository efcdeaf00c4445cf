#!/usr/bin/env python3
# =============================================================================
# make_core_cases.py  Writes the core read bench cases
# =============================================================================

# The folders under core/ are its output: piecewise-linear waveforms of the
# two core reads, written at their corners only, so linear interpolation
# gives the known edges exactly.

from pathlib import Path

from make_cases import write_ascii

HERE = Path(__file__).resolve().parent / "core"
VDD = 1.8
EDGE = 1e-9

# Word line starts and stops of the fast and the quiet word
WORDS = ((1512.5e-9, 1562.5e-9), (2050e-9, 2200e-9))


def pulses(spans):
    """Corners of a signal high over each (start, stop), with 1 ns edges."""
    points = [(0.0, 0.0)]
    for start, stop in spans:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0)]
    return points + [(2500e-9, 0.0)]


def steps(start_level, changes):
    """Corners of a signal that moves to each level at each time, with 1 ns edges."""
    points, level = [(0.0, start_level)], start_level
    for when, new in changes:
        points += [(when - EDGE / 2, level), (when + EDGE / 2, new)]
        level = new
    return points + [(2500e-9, level)]


def write_read(folder, name, q_changes, strobes, held):
    """One read: Q's changes, strobe times, and (hp, hn) held over each word."""
    hp = steps(1.8, [(when, plus) for when, (plus, _) in held])
    hn = steps(1.8, [(when, minus) for when, (_, minus) in held])
    signals = {
        "wl_en0": pulses(WORDS),
        "arm": pulses(WORDS),
        "q": steps(0.0 if q_changes and q_changes[0][1] else VDD, q_changes),
        "valid": pulses([(t, t + 10e-9) for t in strobes]),
        "xcore.stb": pulses([(t, t + 10e-9) for t in strobes]),
        "xcore.xsa.hp": hp,
        "xcore.xsa.hn": hn,
    }
    grid = sorted({round(t, 13) for points in signals.values() for t, _ in points})
    columns = [grid]
    for points in signals.values():
        times = [t for t, _ in points]
        levels = [v for _, v in points]
        column = []
        for t in grid:
            index = max(i for i, s in enumerate(times) if s <= t)
            if index + 1 < len(times):
                fraction = (t - times[index]) / (times[index + 1] - times[index])
                column.append(levels[index] + fraction * (levels[index + 1] - levels[index]))
            else:
                column.append(levels[index])
        columns.append(column)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time"] + [f"v({name})" for name in signals]
    write_ascii(folder / f"core_{name}.raw", names, columns)


def main():
    # Intact settles 9.5 ns after its word line, blown 8.5 ns; quiet
    # differentials 400 mV (intact) and 200 mV (blown)
    intact_held = [(1519e-9, (0.5, 1.0)), (2140e-9, (0.6, 1.0))]
    blown_held = [(1519e-9, (1.3, 1.0)), (2140e-9, (1.2, 1.0))]
    write_read(HERE / "slow_intact", "intact", [(1522e-9, 0.0)], [1520e-9, 2150e-9], intact_held)
    write_read(HERE / "slow_intact", "blown", [(1521e-9, VDD)], [1520e-9, 2150e-9], blown_held)

    # The same with the latencies the other way round
    write_read(HERE / "slow_blown", "intact", [(1521e-9, 0.0)], [1520e-9, 2150e-9], intact_held)
    write_read(HERE / "slow_blown", "blown", [(1522e-9, VDD)], [1520e-9, 2150e-9], blown_held)

    # The quiet strobe of the blown read never fires
    write_read(HERE / "no_strobe", "intact", [(1522e-9, 0.0)], [1520e-9, 2150e-9], intact_held)
    write_read(HERE / "no_strobe", "blown", [(1521e-9, VDD)], [1520e-9], blown_held)

    # The intact cell reads 1 in both words
    write_read(HERE / "wrong_bit", "intact", [(1522e-9, VDD)], [1520e-9, 2150e-9], intact_held)
    write_read(HERE / "wrong_bit", "blown", [(1521e-9, VDD)], [1520e-9, 2150e-9], blown_held)


if __name__ == "__main__":
    main()
