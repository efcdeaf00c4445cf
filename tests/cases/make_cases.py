#!/usr/bin/env python3
# =============================================================================
# make_cases.py  Writes the waveform cases of the measurement tests
# =============================================================================

# The .raw files beside this script are its output. They are ngspice ASCII raw
# files holding Gaussian pulses, whose spectra are known in closed form, so the
# tests can compute the -3 dB point of a pulse less its mean independently of
# the FFT under test.

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP = 0.5e-9
COUNT = 1201


def gaussian(time, centre, sigma, charge):
    return charge / (sigma * math.sqrt(2 * math.pi)) * math.exp(-((time - centre) / sigma) ** 2 / 2)


def write_ascii(path, names, columns):
    lines = ["Title: WOLRA measurement test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def main():
    time = [index * STEP for index in range(COUNT)]

    # One supply pulse, sigma 20 ns, 5 pC
    supply = [gaussian(t, 300e-9, 20e-9, 5e-12) for t in time]
    write_ascii(HERE / "pulse_20ns.raw", ["time", "i(vvddd)"], [time, supply])

    # Two pins of unequal width: 40 ns on VDDD, 8 ns on VSS
    slow = [gaussian(t, 300e-9, 40e-9, 5e-12) for t in time]
    fast = [gaussian(t, 250e-9, 8e-9, 5e-12) for t in time]
    write_ascii(HERE / "two_pins.raw", ["time", "i(vvddd)", "i(vvss)"], [time, slow, fast])

    # Two quiet words on VDDS and VSS: the widest corner is the 5 ns pulse on
    # VSS in the second word
    time = [index * STEP for index in range(2 * COUNT)]
    supply = [gaussian(t, 300e-9, 8e-9, 2e-12) + gaussian(t, 800e-9, 30e-9, 2e-12) for t in time]
    ground = [gaussian(t, 250e-9, 30e-9, 2e-12) + gaussian(t, 750e-9, 5e-9, 2e-12) for t in time]
    write_ascii(HERE / "quiet_pins.raw", ["time", "i(vvdds)", "i(vvss)"], [time, supply, ground])

    # Die-side nodes: VDDA steps 3 mV before the reference at 100 ns, VDDS
    # drops 6 mV at 300 ns, VSS bounces 9 mV at 450 ns, VDDD sits 0.2 mV low
    # throughout. The largest bounce after the reference is VSS, 9 mV.
    time = [index * STEP for index in range(COUNT)]
    vddd = [1.7998 for t in time]
    vdds = [1.8 - (6e-3 if t >= 300e-9 else 0.0) for t in time]
    vdda = [1.8 + (3e-3 if t >= 50e-9 else 0.0) for t in time]
    vss = [9e-3 * max(0.0, 1 - abs(t - 450e-9) / 2e-9) for t in time]
    write_ascii(HERE / "bounce.raw", ["time", "vddd", "vdds", "vdda", "vss"], [time, vddd, vdds, vdda, vss])

    # Sines of whole cycles over a 500 ns word: 4 MHz and 20 MHz at half its
    # amplitude on VDDD (20% above 10 MHz), 6 MHz and 30 MHz of equal amplitude
    # on VSS (50%), each on an offset that the mean removal takes away
    def sines(t, low, high, ratio):
        return 1e-3 + 1e-4 * (math.sin(2 * math.pi * low * t) + ratio * math.sin(2 * math.pi * high * t))
    supply = [sines(t, 4e6, 20e6, 0.5) for t in time]
    ground = [sines(t, 6e6, 30e6, 1.0) for t in time]
    write_ascii(HERE / "hf_split.raw", ["time", "i(vvddd)", "i(vvss)"], [time, supply, ground])

    # A binary file cut short after its header
    header = ("Title: cut short\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\ti(vvddd)\tcurrent\nBinary:\n")
    (HERE / "truncated.raw").write_bytes(header.encode() + bytes(8 * 37))

    # Values that are not numbers
    (HERE / "garbled.raw").write_text(
        "Title: garbled\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
        "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\ti(vvddd)\tcurrent\nValues:\n 0\t0.0\n\tabc\n 1\t1e-9\n\t2.0\n")


if __name__ == "__main__":
    main()
