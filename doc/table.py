#!/usr/bin/env python3
# =============================================================================
# table.py  Electrical table of the datasheet from sign-off runs
# =============================================================================

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt"
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (\w+)")
SUFFIX_UNITS = {"ns": "ns", "us": "us", "ps": "ps", "mhz": "MHz", "pj": "pJ", "mv": "mV", "ua": "uA",
                "na": "nA", "nw": "nW", "pct": "%", "ohm": "ohm", "errors": "bits", "ff": "fF"}
STATUS_WORDS = {"pass": "met", "fail": "missed"}

# Command benches read no extracted netlist, so their source is named here.
# A new command bench must be added before its run can be tabulated. The
# model bench prints the model's figures beside those of one quiet word of
# the extracted driver and columns.
COMMAND_SOURCES = {"flow": "flow", "model": "model and extracted", "seq_bench": "RTL", "seq_reset": "RTL"}


class TableError(Exception):
    """A run folder, report or configuration is missing or cannot be read."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not a finite figure")
    return value


def load_config(path, root=ROOT):
    """Rows, goals, benches and corners of a configuration and the files that it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    config = {"spec": [], "goal": [], "bench": [], "corner": []}
    if "include" in data:
        included = load_config(root / data["include"], root)
        for key in config:
            config[key] += included[key]
    for key in config:
        config[key] += data.get(key, [])
    config["name"] = data.get("name", path.name.removesuffix(".toml"))
    return config


def load_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"]:
        raise TableError(f"{path}: no spec check in the report")
    if not isinstance(report.get("name"), str) or not isinstance(report.get("verdict"), str):
        raise TableError(f"{path}: the report names no configuration or verdict")
    return report


def load_values(folder):
    """{row: [(where, value, unit)]} from the run's spec/values.csv."""
    path = Path(folder) / "spec/values.csv"
    lines = read_text(path).splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise TableError(f"{path}: unexpected header {lines[:1]}")
    values = {}
    for number_of_line, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise TableError(f"{path}:{number_of_line}: {len(fields)} fields where 5 were expected")
        row, where, text, unit, _ = fields
        values.setdefault(row, []).append((where, number(text, f"{path}:{number_of_line}"), unit))
    return values


def corner_of(name, corners):
    """The corner at the start of a run's where text or folder name."""
    for corner in sorted(corners, key=len, reverse=True):
        if name.startswith(corner) and (name == corner or not name[len(corner)].isalnum()):
            return corner
    raise TableError(f"{name!r} names none of the corners {corners}")


def read_cells(path):
    """(extracted cells, schematic cells) of a run's cells.spice."""
    text = read_text(path)
    found = [CELL_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found and not text.startswith("* The cells of bench"):
        raise TableError(f"{path}: names no cell and is not a list of a bench's cells")
    return (tuple(sorted({match[1] for match in found if match[2]})),
            tuple(sorted({match[1] for match in found if not match[2]})))


def bench_runs(folder, bench, corners, deck=True):
    """[(corner, {figure: value}, (extracted cells, schematic cells))] of every run of a bench.

    A command bench reads no cell from the run's cells.spice, so its cells are None.
    """
    runs = []
    for run in sorted((Path(folder) / "spec" / bench).glob("*/")):
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).exists():
                for line in read_text(run / log).splitlines():
                    match = FIGURE_LINE.match(line.strip())
                    if match:
                        figures[match[1]] = number(match[2], f"{run / log}: {match[1]}")
        if not figures:
            raise TableError(f"{run}: no figure was printed")
        cells = read_cells(run / "cells.spice") if deck else None
        runs.append((corner_of(run.name, corners), figures, cells))
    return runs


def git_revision(folder):
    """Short commit of the checkout that holds the run folder, marked when it had local changes."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        if result.returncode:
            raise TableError(f"{folder}: git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return commit + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def checkout_path(folder):
    """The run folder relative to the root of its checkout."""
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if result.returncode:
        raise TableError(f"{folder}: not in a checkout: {result.stderr.strip()}")
    return Path(folder).resolve().relative_to(Path(result.stdout.strip()).resolve())


# -----------------------------------------------------------------------------
# Summaries
# -----------------------------------------------------------------------------

def summarize(pairs):
    """(least, typical, greatest) of (corner, value) pairs; typical is the tt value or range, or None."""
    if not pairs:
        raise TableError("no value to summarize")
    values = [value for _, value in pairs]
    typical = [value for corner, value in pairs if corner == TYPICAL]
    return min(values), (min(typical), max(typical)) if typical else None, max(values)


def unit_of(figure):
    words = figure.split("_")
    return "bits" if "errors" in words else SUFFIX_UNITS.get(words[-1], "")


def source_of(runs, bench, config):
    """Source mark of a bench: extracted, schematic, devices (kit devices only), the command bench's own, or -
    where it is not built."""
    kind = next((entry for entry in config["bench"] if entry["name"] == bench), None)
    if kind is None:
        return "-"
    if "command" in kind:
        if bench not in COMMAND_SOURCES:
            raise TableError(f"command bench {bench} has no source mark in table.py")
        return COMMAND_SOURCES[bench]
    if not runs:
        return "-"
    cells = {run[2] for run in runs if run[2] is not None}
    if not cells:
        raise TableError(f"bench {bench}: no run lists its cells")
    if not any(extracted or schematic for extracted, schematic in cells):
        return "devices"
    return "extracted" if any(extracted for extracted, _ in cells) else "schematic"


def status_word(item):
    """A report item's status, marked open where the pending list holds it."""
    word = STATUS_WORDS.get(item.get("status"), item.get("status", "unknown"))
    text = item.get("text", "")
    if "there is no [[bench]]" in text:
        word = "not built"
    return f"{word} (open)" if item.get("pending") or "[open:" in text else word


def row_status(row, report):
    """Status of a row as the report gives it."""
    spec = report["checks"]["spec"]
    for item in spec.get("items", []):
        if item.get("name") == row["name"]:
            return status_word(item)
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match and match[1] == row["name"]:
            return f"{match[2]} (stretch)"
    raise TableError(f"row {row['name']} has no result in report {report['name']}")


class Run:
    """One sign-off run folder with its report, values and bench runs."""

    def __init__(self, folder, config_path=None, revision=None, shown=None):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TableError(f"{folder}: no such run folder")
        self.shown = shown or checkout_path(self.folder)
        self.report = load_report(self.folder)
        self.name = self.report["name"]
        self.config = load_config(config_path or ROOT / "signoff" / f"{self.name}.toml")
        self.values = load_values(self.folder)
        self.revision = revision or git_revision(self.folder)
        self.corners = [corner["name"] for corner in self.config["corner"]]
        if TYPICAL not in self.corners:
            raise TableError(f"configuration {self.name} has no {TYPICAL} corner")
        self.benches = {bench["name"]: bench_runs(self.folder, bench["name"], self.corners, "command" not in bench)
                        for bench in self.config["bench"]}

    def rows(self):
        """(name, least, typical, greatest, unit, limit, source, status) of every row."""
        lines = []
        for row in self.config["spec"]:
            bench = row["figure"].split(".")[0]
            source = source_of(self.benches.get(bench, []), bench, self.config)
            pairs = [(corner_of(where, self.corners), value) for where, value, _ in self.values.get(row["name"], [])]
            units = {unit for _, _, unit in self.values.get(row["name"], [])}
            if units and units != {row.get("unit", "")}:
                raise TableError(f"row {row['name']}: unit {units} in the values, {row.get('unit')} in the configuration")
            summary = summarize(pairs) if pairs else (None, None, None)
            lines.append((row["name"], *summary, row.get("unit", ""), limit_text(row), source,
                          row_status(row, self.report)))
        return lines

    def goals(self):
        """(name, value, limit, source, status) of every goal."""
        items = {item["name"]: item for item in self.report["checks"].get("goals", {}).get("items", [])}
        lines = []
        for goal in self.config["goal"]:
            if goal["figure"] not in items:
                raise TableError(f"goal {goal['figure']} has no result in report {self.name}")
            value = self.report.get("figures", {}).get(goal["figure"])
            parts = re.findall(r"spec\.(\w+)", goal.get("value", ""))
            sources = []
            for row in self.config["spec"]:
                if row["name"] in parts:
                    bench = row["figure"].split(".")[0]
                    mark = source_of(self.benches.get(bench, []), bench, self.config)
                    if mark not in sources:
                        sources.append(mark)
            lines.append((goal["figure"], value, limit_text(goal), " and ".join(sources) or "-",
                          status_word(items[goal["figure"]])))
        return lines

    def printed(self):
        """(bench.figure, least, typical, greatest, unit, source) of every figure that no row judges."""
        judged = {row["figure"] for row in self.config["spec"]}
        lines = []
        for bench, runs in self.benches.items():
            source = source_of(runs, bench, self.config)
            names = sorted({name for _, figures, _ in runs for name in figures})
            for name in names:
                if f"{bench}.{name}" in judged:
                    continue
                pairs = [(corner, figures[name]) for corner, figures, _ in runs if name in figures]
                lines.append((f"{bench}.{name}", *summarize(pairs), unit_of(name), source))
        return lines

    def netlists(self):
        """(bench, extracted cells, schematic cells) of every bench that reads cells."""
        lines = []
        for bench, runs in self.benches.items():
            cells = {run[2] for run in runs if run[2] is not None}
            if len(cells) > 1:
                raise TableError(f"bench {bench}: its runs read different netlists")
            if cells:
                extracted, schematic = next(iter(cells))
                lines.append((bench, extracted, schematic))
        return lines


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def limit_text(entry):
    parts = []
    if "min" in entry:
        parts.append(f"at least {entry['min']:g}")
    if "max" in entry:
        parts.append(f"at most {entry['max']:g}")
    return " and ".join(parts) or "reported"


def figure_text(value):
    return "-" if value is None else f"{value:.4g}"


def typical_text(typical):
    if typical is None:
        return "-"
    low, high = (figure_text(value) for value in typical)
    return low if low == high else f"{low} to {high}"


def list_table(title, header, widths, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        cells = [str(cell) if str(cell) else "-" for cell in line]
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def render(runs, first_table=1):
    """The generated reStructuredText of the runs' rows, goals and printed figures."""
    names = ", ".join(f"{run.name} of revision {run.revision} ({run.report['verdict']})" for run in runs)
    out = [
        ".. " + "=" * 77,
        ".. electrical_table.rst  Generated electrical table, do not edit",
        ".. " + "=" * 77,
        ".. Written by doc/table.py (make datasheet-table) from the sign-off runs",
        f".. {names}. Edit the generator, not this file.",
        "",
    ]
    table = first_table
    runs_text = " and ".join(f"``signoff run signoff/{run.name}.toml`` ({run.shown}, revision "
                             f"{run.revision}, ended SIGNOFF {run.report['verdict']})" for run in runs)
    out.append(f"The figures below come from {runs_text}. Min and max are taken over every corner, sample and "
               f"swept value of a row, and typ is the value at {TYPICAL}, or its range where a row sweeps a "
               "parameter there. The column From gives the netlists that the bench read, as listed in "
               f"Table {first_table + 3}. The rows of the specification and of the project are listed in "
               f"Table {table}.\n")
    lines = [(name, figure_text(low), typical_text(typical), figure_text(high), unit, limit, source, status, run.name)
             for run in runs for name, low, typical, high, unit, limit, source, status in run.rows()]
    out.append(list_table(f"Table {table}. Rows of the specification and the project", ("Row", "Min", "Typ", "Max",
                          "Unit", "Limit", "From", "Status", "Run"), (18, 9, 12, 9, 6, 12, 10, 12, 10), lines))
    table += 1

    out.append(f"The goals, which combine the figures of rows, are listed in Table {table}.\n")
    lines = [(name, figure_text(value), limit, source, status, run.name)
             for run in runs for name, value, limit, source, status in run.goals()]
    out.append(list_table(f"Table {table}. Goals", ("Goal", "Value", "Limit", "From", "Status", "Run"),
                          (30, 10, 14, 16, 14, 12), lines))
    table += 1

    out.append(f"The benches also print figures that no row judges. They are listed in Table {table}.\n")
    lines = [(name, figure_text(low), typical_text(typical), figure_text(high), unit, source, run.name)
             for run in runs for name, low, typical, high, unit, source in run.printed()]
    out.append(list_table(f"Table {table}. Printed figures", ("Figure", "Min", "Typ", "Max", "Unit", "From", "Run"),
                          (30, 10, 14, 10, 8, 12, 12), lines))
    table += 1

    out.append("A bench marked extracted reads the drawn leaves from their layouts, with wiring capacitance, "
               "and every other leaf from its schematic. A bench marked devices simulates devices of the kit and "
               f"no cell of the project. The netlists that sign-off supplies to each bench are listed in Table {table}, "
               "and a deck can include further netlists itself.\n")
    lines = [(bench, ", ".join(extracted) or "none", ", ".join(schematic) or "none", run.name)
             for run in runs for bench, extracted, schematic in run.netlists()]
    out.append(list_table(f"Table {table}. Netlists of the benches", ("Bench", "Extracted", "Schematic", "Run"),
                          (14, 40, 34, 12), lines))
    return "\n".join(out)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def render_pending(path, first_table):
    """The open items of a pending file as generated tables, one under each of its comment headings."""
    out = [
        ".. " + "=" * 77,
        ".. open_items.rst  Generated list of open items, do not edit",
        ".. " + "=" * 77,
        f".. Written by doc/table.py (make datasheet-table) from {shown(path)}.",
        "",
    ]
    groups, banner = [], False
    for number_of_line, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if text.startswith("# ="):
            banner = not banner
        elif not text or banner:
            continue
        elif text.startswith("#"):
            groups.append((text.lstrip("# "), []))
        else:
            key, _, reason = text.partition(" ")
            if line[0].isspace() or not reason.strip() or not groups:
                raise TableError(f"{path}:{number_of_line}: an item on one line, under a heading, with a reason "
                                 "was expected")
            groups[-1][1].append((f"``{key}``", " ".join(reason.split())))
    if banner or not any(items for _, items in groups):
        raise TableError(f"{path}: no open item, or an unclosed banner")
    table = first_table
    for heading, items in groups:
        if not items:
            continue
        out.append(f"Table {table} lists the items under the heading \"{heading}\".\n")
        out.append(list_table(f"Table {table}. {heading}", ("Item", "Reason"), (30, 70), items))
        table += 1
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Electrical table of the datasheet")
    parser.add_argument("runs", nargs="+", help="sign-off run folders, each holding report.json")
    parser.add_argument("--out", default=str(ROOT / "doc/electrical_table.rst"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--pending-out", default=str(ROOT / "doc/open_items.rst"))
    parser.add_argument("--first-table", type=int, default=1, help="number of the first electrical table")
    parser.add_argument("--first-pending-table", type=int, default=1, help="number of the first table of open items")
    arguments = parser.parse_args()
    runs = [Run(folder) for folder in arguments.runs]
    table = render(runs, arguments.first_table)
    pending = render_pending(arguments.pending, arguments.first_pending_table)
    Path(arguments.out).write_text(table)
    Path(arguments.pending_out).write_text(pending)
    print(f"wrote {arguments.out} and {arguments.pending_out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
