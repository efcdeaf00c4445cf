#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet figures from the waveforms of a sign-off run
# =============================================================================

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from read_post import COLUMNS, PATTERNS, QUIET_PERIOD, expected_word
from table import TableError, checkout_path, git_revision, read_cells
from wolra_measure import (THREE_DB, MeasureError, corner_mhz, crossings, energy_pj, level_at, read_raw,
                           vector)

SIZE = (8, 5)
DPI = 100
FAST_PERIOD = 100e-9
FAST_STEP = 12.5e-9
QUIET_STEP = 50e-9
SPECTRUM_STEP = 0.1e-9
SPECTRUM_PADDING = 16
SHOWN_ROW = 1
PIN_COLOURS = {"vddd": "tab:blue", "vdds": "tab:orange", "vdda": "tab:green"}
POST_WORD = re.compile(r"^quiet word (\w+)\s+(\d+):\s+(\S+) pJ, supply corner\s+(\S+) MHz$")


# matplotlib and Pillow are loaded only to draw, so the tests of the helpers
# run where they are not installed
plt = None


def load_pyplot():
    global plt
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    plt = matplotlib.pyplot


class PlotError(Exception):
    """A run folder or waveform that the figures need is missing or does not agree with the bench."""


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def run_vdd(folder):
    found = set(re.findall(r"^\.param vdd=(\S+)$", (folder / "run.sp").read_text(), re.M))
    if len(found) != 1:
        raise PlotError(f"{folder / 'run.sp'}: vdd parameters {sorted(found)}, one value expected")
    return float(found.pop())


def source_text(folder):
    extracted, schematic = read_cells(folder / "cells.spice")
    if not extracted:
        return "schematic"
    short = [" ".join(cell.removeprefix("wolra_") for cell in cells) for cells in (extracted, schematic)]
    return f"extracted {short[0]}" + (f", schematic {short[1]}" if schematic else "")


def footer(figure, run_folder, bench_folder, revision):
    text = (f"{checkout_path(run_folder)} of revision {revision}, {bench_folder.name}: "
            f"{source_text(bench_folder)}")
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", ha="left", va="bottom")


def save(figure, path):
    from PIL import Image

    # A palette of 64 colours keeps a line plot near a quarter of its RGB size
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def printed_words(folder):
    """{(pattern name, quiet word index): (energy pJ, corner MHz)} as the read bench printed them."""
    logs = [folder / name for name in ("post.log", "run.log") if (folder / name).exists()]
    words = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = POST_WORD.match(line.strip())
            if match:
                words[(match[1], int(match[2]))] = (float(match[3]), float(match[4]))
    if not words:
        raise PlotError(f"{folder}: the read bench printed no quiet word")
    return words


# -----------------------------------------------------------------------------
# Words of a read run
# -----------------------------------------------------------------------------

class ReadRun:
    """The two pattern waveforms of one read run, with their word starts."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = run_vdd(folder)
        self.half = self.vdd / 2
        self.waves = [read_raw(folder / f"read_pattern{pattern}.raw") for pattern in range(len(PATTERNS))]
        self.printed = printed_words(folder)

    def starts(self, pattern, quiet):
        """Word starts (precharge off) of one mode, as the read bench finds them."""
        wave = self.waves[pattern]
        time = vector(wave, "time")
        falls = crossings(time, vector(wave, "pre"), self.half, False)
        mode = vector(wave, "quiet")
        found = [t for t in falls if (level_at(time, mode, t + 25e-9) > self.half) == quiet]
        if len(found) != 8:
            raise PlotError(f"{self.folder}: {len(found)} {'quiet' if quiet else 'fast'} words where 8 were read")
        return found

    def energies(self, pattern):
        """{pin: [pJ of each quiet word]} with the bench's energy_pj, checked against the printed totals."""
        wave = self.waves[pattern]
        time = vector(wave, "time")
        vss = vector(wave, "vss")
        split = {pin: [energy_pj(time, [(vector(wave, pin) - vss, -vector(wave, f"i(v{pin})"))], start, QUIET_PERIOD)
                       for start in self.starts(pattern, True)]
                 for pin in PIN_COLOURS}
        for index in range(8):
            total = sum(split[pin][index] for pin in split)
            printed = self.printed.get((PATTERNS[pattern], index))
            if printed is None or abs(total - printed[0]) > 0.006:
                raise PlotError(f"quiet word {PATTERNS[pattern]} {index}: {total:.3f} pJ by pin against "
                                f"{printed} printed by the bench")
        return split

    def corners(self, pattern):
        wave = self.waves[pattern]
        time = vector(wave, "time")
        supply = -vector(wave, "i(vvddd)")
        values = [corner_mhz(time, supply, start, QUIET_PERIOD) for start in self.starts(pattern, True)]
        for index, value in enumerate(values):
            printed = self.printed.get((PATTERNS[pattern], index))
            if printed is None or abs(value - printed[1]) > 0.006:
                raise PlotError(f"quiet word {PATTERNS[pattern]} {index}: corner {value:.3f} MHz against "
                                f"{printed} printed by the bench")
        return values


def spectrum(time, current, start, period):
    """(frequency, magnitude in dB below the peak) as corner_mhz takes it."""
    count = int(round(period / SPECTRUM_STEP))
    samples = np.interp(start + SPECTRUM_STEP * np.arange(count), time, current)
    samples = samples - samples.mean()
    magnitude = np.abs(np.fft.rfft(samples, count * SPECTRUM_PADDING))
    frequency = np.fft.rfftfreq(count * SPECTRUM_PADDING, SPECTRUM_STEP)
    return frequency, 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-12))


def spectrum_corner_mhz(frequency, decibels):
    """Highest frequency within 3 dB of the peak."""
    return float(frequency[decibels >= 20 * np.log10(THREE_DB)].max() / 1e6)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def plot_quiet_supply(read, run_folder, revision, out):
    """VDDD pin current of the quiet word with the highest corner, and its spectrum."""
    corners = [(value, pattern, index) for pattern in range(len(PATTERNS))
               for index, value in enumerate(read.corners(pattern))]
    value = max(corner[0] for corner in corners)
    _, pattern, index = next(corner for corner in corners if corner[0] == value)
    sharing = sum(corner[0] == value for corner in corners)
    wave = read.waves[pattern]
    time = vector(wave, "time")
    supply = -vector(wave, "i(vvddd)")
    start = read.starts(pattern, True)[index]
    frequency, decibels = spectrum(time, supply, start, QUIET_PERIOD)
    if abs(spectrum_corner_mhz(frequency, decibels) - value) > 1e-9:
        raise PlotError("the plotted spectrum does not give the corner of corner_mhz")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    inside = (time >= start) & (time <= start + QUIET_PERIOD)
    left.plot((time[inside] - start) * 1e9, supply[inside] * 1e3, color="tab:blue", linewidth=1)
    left.set_xlabel("time from precharge off (ns)")
    left.set_ylabel("VDDD pin current (mA)")
    left.set_title(f"Quiet word {index}, {PATTERNS[pattern]} pattern", fontsize=10)
    left.grid(alpha=0.3)

    shown = frequency <= 40e6
    right.plot(frequency[shown] / 1e6, decibels[shown], color="tab:blue", linewidth=1)
    right.axhline(-3, color="0.4", linestyle=":", linewidth=1)
    right.axvline(value, color="tab:red", linewidth=1)
    right.axvline(10, color="0.2", linestyle="--", linewidth=1)
    right.annotate(f"-3 dB at {value:.2f} MHz", (value, -3), (value + 12, -25), color="tab:red", fontsize=9,
                   arrowprops={"arrowstyle": "-", "color": "tab:red"})
    right.text(10.3, -45, "10 MHz limit", fontsize=8, color="0.2")
    right.set_ylim(-50, 3)
    right.set_xlabel("frequency (MHz)")
    right.set_ylabel("magnitude (dB below peak)")
    right.set_title("Spectrum, mean removed, padded 16 times", fontsize=10)
    right.grid(alpha=0.3)
    footer(figure, run_folder, read.folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "quiet_supply.png")
    return {"pattern": PATTERNS[pattern], "word": index, "corner_mhz": value, "words": len(corners),
            "sharing": sharing}


def columns_of_row(row):
    """(blown column, intact column) of a row in the checkerboard pattern."""
    word = expected_word(0, row)
    blown = next(column for column in range(COLUMNS) if word >> column & 1)
    intact = next(column for column in range(COLUMNS) if not word >> column & 1)
    return blown, intact


def word_window(read, quiet):
    """(wave, time, start, stop) of the shown row in the checkerboard pattern."""
    wave = read.waves[0]
    time = vector(wave, "time")
    start = read.starts(0, quiet)[SHOWN_ROW]
    stop = start + (QUIET_PERIOD if quiet else FAST_PERIOD)
    rises = crossings(time, vector(wave, f"wl_en{SHOWN_ROW}"), read.half, True)
    if not np.any((rises > start) & (rises < stop)):
        raise PlotError(f"WL_EN{SHOWN_ROW} does not rise in word {SHOWN_ROW} of the {'quiet' if quiet else 'fast'} walk")
    return wave, time, start, stop


def plot_read(read, run_folder, revision, out, quiet):
    """Controls, bitlines and latch outputs of one word, with a zoom on the BLR crossing."""
    wave, time, start, stop = word_window(read, quiet)
    margin = 0.05 * (stop - start)
    inside = (time >= start - margin) & (time <= stop)
    shown = (time[inside] - start) * 1e9
    blown, intact = columns_of_row(SHOWN_ROW)
    falls = crossings(time, vector(wave, "xtop.xarray.blr"), read.half, False)
    falls = falls[(falls > start) & (falls < stop)]
    if not len(falls):
        raise PlotError(f"BLR does not cross half the supply in word {SHOWN_ROW}")
    before, after = (15e-9, 10e-9) if quiet else (4e-9, 4e-9)
    near = (time >= falls[0] - before) & (time <= falls[0] + after)
    zoom = (time[near] - start) * 1e9

    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(3, 2, width_ratios=(2.2, 1), height_ratios=(1.1, 1.4, 1.2))
    controls_axis = figure.add_subplot(grid[0, 0])
    lines_axis = figure.add_subplot(grid[1, 0], sharex=controls_axis)
    outputs_axis = figure.add_subplot(grid[2, 0], sharex=controls_axis)
    lines_zoom = figure.add_subplot(grid[0:2, 1])
    outputs_zoom = figure.add_subplot(grid[2, 1], sharex=lines_zoom)

    precharge = "PRE_BQ" if quiet else "PRE_BF"
    controls = [(precharge, f"xtop.xarray.{precharge.lower()}"), (f"WL{SHOWN_ROW}", f"xtop.xarray.wl{SHOWN_ROW}"),
                ("HOLD", "xtop.xarray.hold"), ("STB", "xtop.xarray.stb")]
    levels = [1.3 * (len(controls) - 1 - offset) for offset in range(len(controls))]
    for level, (label, name) in zip(levels, controls):
        controls_axis.plot(shown, vector(wave, name)[inside] / read.vdd + level, linewidth=1)
    controls_axis.set_yticks([level + 0.5 for level in levels], [label for label, _ in controls], fontsize=8)
    controls_axis.tick_params(labelbottom=False)
    figure.suptitle(f"{'Quiet' if quiet else 'Fast'} word {SHOWN_ROW}, checkerboard pattern "
                    f"(column {blown} blown, column {intact} intact)", fontsize=10)

    for axis, selection, times in ((lines_axis, inside, shown), (lines_zoom, near, zoom)):
        for label, name, style in ((f"BL{blown} (blown)", f"xtop.xarray.bl{blown}", "-"),
                                   (f"BL{intact} (intact)", f"xtop.xarray.bl{intact}", "-"),
                                   ("BLR", "xtop.xarray.blr", "--")):
            axis.plot(times, vector(wave, name)[selection], style, linewidth=1, label=label)
    lines_axis.set_ylabel("V")
    lines_axis.tick_params(labelbottom=False)
    lines_zoom.axhline(read.half, color="0.5", linestyle=":", linewidth=0.8)
    lines_zoom.legend(fontsize=7, loc="upper right")
    lines_zoom.set_title("BLR crossing", fontsize=9)
    lines_zoom.tick_params(labelbottom=False)

    for axis, selection, times in ((outputs_axis, inside, shown), (outputs_zoom, near, zoom)):
        for label, name in ((f"D{blown}", f"d{blown}"), (f"D{intact}", f"d{intact}"), ("VALID", "valid"),
                            ("DSTB", "dstb")):
            axis.plot(times, vector(wave, name)[selection], linewidth=1, label=label)
        axis.set_xlabel("time from precharge off (ns)", fontsize=9)
    outputs_axis.set_ylabel("V")
    outputs_axis.legend(fontsize=7, loc="center left", ncol=4)
    for axis in (controls_axis, lines_axis, outputs_axis, lines_zoom, outputs_zoom):
        axis.grid(alpha=0.3)
    footer(figure, run_folder, read.folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / f"read_{'quiet' if quiet else 'fast'}.png")


def plot_timing(read, run_folder, revision, out):
    """Digital timing of a fast and a quiet word, the signals cut at VDD/2."""
    blown, _ = columns_of_row(SHOWN_ROW)
    signals = [("PRE", "pre"), (f"WL_EN{SHOWN_ROW}", f"wl_en{SHOWN_ROW}"), ("ARM", "arm"), ("VALID", "valid"),
               (f"D{blown}", f"d{blown}"), ("DSTB", "dstb")]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, quiet in zip(axes, (False, True)):
        wave, time, start, stop = word_window(read, quiet)
        step = QUIET_STEP if quiet else FAST_STEP
        inside = (time >= start - step) & (time <= stop + step)
        shown = (time[inside] - start) * 1e9
        levels = [1.2 * (len(signals) - 1 - offset) for offset in range(len(signals))]
        for level, (label, name) in zip(levels, signals):
            digital = (vector(wave, name)[inside] > read.half).astype(float)
            axis.step(shown, 0.7 * digital + level, where="post", linewidth=1.2)
        axis.set_yticks([level + 0.35 for level in levels], [label for label, _ in signals], fontsize=8)
        for count in range(int(round((stop - start) / step)) + 1):
            axis.axvline(count * step * 1e9, color="0.8", linewidth=0.6, zorder=0)
        axis.set_xlabel("time from precharge off (ns)")
        axis.set_title(f"{'Quiet' if quiet else 'Fast'} word, {step * 1e9:g} ns steps", fontsize=10)
    footer(figure, run_folder, read.folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "timing.png")


def plot_energy(read, run_folder, revision, out):
    """Energy of each quiet word by analog supply pin, both patterns."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    means = {}
    for pattern, axis in enumerate(axes):
        split = read.energies(pattern)
        bottom = np.zeros(8)
        for pin, values in split.items():
            axis.bar(np.arange(8), values, bottom=bottom, color=PIN_COLOURS[pin], label=pin.upper(), width=0.7)
            bottom += values
        means[PATTERNS[pattern]] = {pin: float(np.mean(values)) for pin, values in split.items()}
        mean = float(bottom.mean())
        axis.axhline(mean, color="0.2", linestyle="--", linewidth=1)
        axis.text(7.4, mean * 1.03, f"mean {mean:.2f} pJ", ha="right", fontsize=8)
        axis.set_ylim(0, 1.2 * bottom.max())
        axis.set_xticks(range(8))
        axis.set_xlabel("quiet word")
        axis.set_title(f"{PATTERNS[pattern].capitalize()} pattern", fontsize=10)
        axis.grid(alpha=0.3, axis="y")
    axes[0].set_ylabel("energy per word (pJ)")
    axes[0].legend(fontsize=8, loc="upper left", ncol=3)
    footer(figure, run_folder, read.folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "energy_by_pin.png")
    return means


def plot_core(folder, run_folder, revision, out):
    """Held latch inputs and strobe of the drawn core, intact and blown cell, both modes."""
    vdd = run_vdd(folder)
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col", gridspec_kw={"height_ratios": [1, 1.3]})
    for cell in ("intact", "blown"):
        wave = read_raw(folder / f"core_{cell}.raw")
        time = vector(wave, "time")
        starts = crossings(time, vector(wave, "wl_en0"), vdd / 2, True)
        if len(starts) != 2:
            raise PlotError(f"{folder}: {len(starts)} word-line starts in core_{cell}.raw, 2 expected")
        for column, (start, length) in enumerate(zip(starts, (60e-9, 450e-9))):
            inside = (time >= start - 0.1 * length) & (time <= start + length)
            shown = (time[inside] - start) * 1e9
            held = (vector(wave, "xcore.xsa.hp") - vector(wave, "xcore.xsa.hn"))[inside]
            axes[1][column].plot(shown, held, linewidth=1, label=f"HP - HN, {cell}")
            axes[0][column].plot(shown, vector(wave, "q")[inside], linewidth=1, label=f"Q, {cell}")
            if cell == "intact":
                axes[0][column].plot(shown, vector(wave, "xcore.stb")[inside], "k--", linewidth=1, label="STB")
                axes[0][column].set_title(f"{'Fast' if column == 0 else 'Quiet'} word", fontsize=10)
            axes[1][column].set_xlabel("time from WL_EN0 (ns)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("held differential (V)")
    footer(figure, run_folder, folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "core_strobe.png")


def plot_bias(folder, run_folder, revision, out):
    """Supply ramp, EN and the quiet starving current against its conducting reference."""
    wave = read_raw(folder / "bias_startup.raw")
    time = vector(wave, "time") * 1e6
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 1.3]})
    axes[0].plot(time, vector(wave, "vdda"), linewidth=1, label="VDDA (die side)")
    axes[0].plot(time, vector(wave, "en"), linewidth=1, label="EN")
    axes[0].plot(time, vector(wave, "vbn"), linewidth=1, label="VBN")
    axes[0].set_ylabel("V")
    axes[1].plot(time, vector(wave, "i(vq)") * 1e6, linewidth=1, label="starving current")
    axes[1].plot(time, vector(wave, "i(vqh)") * 1e6, "k--", linewidth=1, label="reference bias, held conducting")
    axes[1].set_ylabel("uA")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    footer(figure, run_folder, folder, revision)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "bias_startup.png")


def write_energy_table(means, read, run_folder, revision, path, table=9):
    """Generated table of the mean quiet-word energy by pin."""
    lines = [
        ".. " + "=" * 77,
        ".. energy_table.rst  Generated energy by pin, do not edit",
        ".. " + "=" * 77,
        ".. Written by doc/plots.py (make datasheet-plots) from the read run",
        f".. {checkout_path(read.folder)} of revision {revision}.",
        "",
        f".. list-table:: Table {table}. Mean quiet-word energy by pin, {read.folder.name}",
        "   :header-rows: 1",
        "   :widths: 30 35 35",
        "",
        "   * - Pin",
        *[f"     - {pattern.capitalize()} (pJ)" for pattern in PATTERNS],
    ]
    for pin in PIN_COLOURS:
        lines.append(f"   * - {pin.upper()}")
        lines += [f"     - {means[pattern][pin]:.2f}" for pattern in PATTERNS]
    lines.append("   * - All three")
    lines += [f"     - {sum(means[pattern].values()):.2f}" for pattern in PATTERNS]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def ohm_text(value):
    for scale, unit in ((1e6, "Mohm"), (1e3, "kohm"), (1, "ohm")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} ohm"


def run_text(run_folder, bench_folder, revision):
    """Words naming a bench run, its configuration, revision, corner, fuses and netlists."""
    corner, _, fuse = bench_folder.name.partition("_rblown_")
    extracted, schematic = read_cells(bench_folder / "cells.spice")
    netlists = f"on the extracted {', '.join(extracted)}" if extracted else "on the schematic"
    if extracted and schematic:
        netlists += f" and the schematic {', '.join(schematic)}"
    return (f"run {bench_folder.name} of ``signoff run signoff/{run_folder.name}.toml`` in "
            f"{checkout_path(run_folder)} of revision {revision}, at {corner}"
            f"{f' with {ohm_text(float(fuse))} blown fuses' if fuse else ''}, {netlists}")


def write_notes(notes, run_folder, revision, path):
    """Generated substitutions that the figure captions of the datasheet use."""
    lines = [
        ".. " + "=" * 77,
        ".. figure_notes.rst  Generated figure captions, do not edit",
        ".. " + "=" * 77,
        ".. Written by doc/plots.py (make datasheet-plots) from the runs in",
        f".. {checkout_path(run_folder)} of revision {revision}.",
        "",
    ]
    lines += [f".. |{name}| replace:: {text}" for name, text in notes.items()]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run")
    parser.add_argument("run", help="folder of a whole sign-off run of signoff/wolra.toml")
    parser.add_argument("--core", help="folder of a sign-off run of signoff/wolra_core.toml")
    parser.add_argument("--read", default="tt_rblown_5000.0", help="read run folder under spec/read")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    run_folder, out = Path(arguments.run), Path(arguments.out)
    load_pyplot()
    revision = git_revision(run_folder)

    read = ReadRun(run_folder / "spec/read" / arguments.read)
    notes = {"read_run": run_text(run_folder, read.folder, revision)}
    quiet = plot_quiet_supply(read, run_folder, revision, out)
    shared = f", reached by {quiet['sharing']} of them" if quiet["sharing"] > 1 else ""
    notes["quiet_word"] = (f"quiet word {quiet['word']} of the {quiet['pattern']} pattern, whose VDDD corner of "
                           f"{quiet['corner_mhz']:.2f} MHz is the highest of the run's {quiet['words']} quiet "
                           f"words{shared}")
    plot_read(read, run_folder, revision, out, quiet=False)
    plot_read(read, run_folder, revision, out, quiet=True)
    plot_timing(read, run_folder, revision, out)
    means = plot_energy(read, run_folder, revision, out)
    write_energy_table(means, read, run_folder, revision, out / "energy_table.rst")
    bias = run_folder / "spec/bias_startup/tt"
    plot_bias(bias, run_folder, revision, out)
    notes["bias_run"] = run_text(run_folder, bias, revision)
    if arguments.core:
        core_folder = Path(arguments.core)
        core_revision = git_revision(core_folder)
        core_read = core_folder / "spec/core_read" / arguments.read
        plot_core(core_read, core_folder, core_revision, out)
        notes["core_run"] = run_text(core_folder, core_read, core_revision)
    write_notes(notes, run_folder, revision, out / "figure_notes.rst")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, MeasureError, TableError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
