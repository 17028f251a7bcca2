#!/usr/bin/env python3
"""Run each block's shortest testbench at the crossings and write doc/crossings.rst."""

import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
OUT = "build/crossings"
PAGE = "doc/crossings.rst"
JOBS = 2

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(not measured|met|missed|measured)(?: on the [\w -]+?)?( \(stretch\))?")
POINT_UNITS = {"vcm": "V", "vdd": "V", "temp": "C"}


class CrossingsError(Exception):
    pass


def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    for key in ("corner", "bench", "spec"):
        if not config.get(key):
            raise CrossingsError(f"{path}: no [[{key}]] entries")
    return config


def sim_command(config, signoff="signoff"):
    # no --corner, which would replace the corners that a row names
    benches = [bench["name"] for bench in config["bench"]]
    return [signoff, "sim", CONFIG, *benches, "--samples", "0", "-j", str(JOBS), "--out", OUT]


def row_corners(row, config):
    return row.get("corners") or [corner["name"] for corner in config["corner"]]


def points(row):
    """Every combination of the row's `at` values, as sorted (name, value) tuples."""
    sweep = row.get("at", {})
    names = sorted(sweep)
    lists = [sweep[name] if isinstance(sweep[name], list) else [sweep[name]] for name in names]
    return [tuple(zip(names, (float(value) for value in combination)))
            for combination in itertools.product(*lists)]


def parse_where(text, corners):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise CrossingsError(f"unknown crossing in {text!r}")
    point = []
    for token in tokens[1:]:
        name, equals, value = token.partition("=")
        if not equals or not name:
            raise CrossingsError(f"cannot read {token!r} in {text!r}")
        try:
            point.append((name, float(value)))
        except ValueError:
            raise CrossingsError(f"cannot read {token!r} in {text!r}") from None
    return tokens[0], tuple(sorted(point))


def read_values(text, config):
    """Map (row, corner, point) to (value, netlist) from signoff's values.csv."""
    rows = {row["name"]: row for row in config["spec"]}
    corners = {corner["name"] for corner in config["corner"]}
    lines = text.splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise CrossingsError("values.csv: unexpected header")
    values = {}
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        where = f"values.csv line {number}"
        if len(record) != len(VALUES_HEADER):
            raise CrossingsError(f"{where}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, place, value, unit, netlist = record
        if name not in rows:
            raise CrossingsError(f"{where}: unknown row {name!r}")
        if unit != rows[name].get("unit", ""):
            raise CrossingsError(f"{where}: unit {unit!r}, the row's is {rows[name].get('unit')!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise CrossingsError(f"{where}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise CrossingsError(f"{where}: value {value!r} is not finite")
        corner, point = parse_where(place, corners)
        key = (name, corner, point)
        if key in values:
            raise CrossingsError(f"{where}: second value of {name} at {place}")
        values[key] = (number_value, netlist)
    return values


def read_statuses(text, config):
    """Map row name to 'met', 'missed' or 'measured' from signoff's table.md."""
    by_about = {row.get("about", row["name"]): row["name"] for row in config["spec"]}
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise CrossingsError("table.md: unexpected header")
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise CrossingsError(f"table.md line {number}: {len(cells)} cells")
        about, status = cells[0], cells[-1]
        if about not in by_about:
            raise CrossingsError(f"table.md line {number}: unknown row {about!r}")
        match = STATUS.fullmatch(status)
        if not match:
            raise CrossingsError(f"table.md line {number}: cannot read status {status!r}")
        name = by_about[about]
        if match.group(1) == "not measured":
            raise CrossingsError(f"table.md: row {name} was not measured")
        statuses[name] = match.group(1)
    missing = [row["name"] for row in config["spec"] if row["name"] not in statuses]
    if missing:
        raise CrossingsError(f"table.md: no line for {', '.join(missing)}")
    return statuses


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def verdict(row, value):
    if "min" not in row and "max" not in row:
        return "reported"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


def results(config, values, statuses):
    """Every figure at every crossing, checked complete and against signoff's own row status."""
    table = []
    for row in config["spec"]:
        corners = row_corners(row, config)
        expected = {(row["name"], corner, point) for corner in corners for point in points(row)}
        found = {key for key in values if key[0] == row["name"]}
        if found - expected:
            extra = sorted(f"{corner} {dict(point)}" for _, corner, point in found - expected)
            raise CrossingsError(f"row {row['name']}: unexpected points {', '.join(extra)}")
        if expected - found:
            lost = sorted(f"{corner} {dict(point)}" for _, corner, point in expected - found)
            raise CrossingsError(f"row {row['name']}: no value at {', '.join(lost)}")
        failed = False
        for point in points(row):
            cells = {}
            for corner in corners:
                value, netlist = values[(row["name"], corner, point)]
                cells[corner] = (value, verdict(row, value), netlist)
                failed = failed or cells[corner][1] == "fail"
            table.append((row, point, cells))

        status = statuses[row["name"]]
        if (status == "missed") != failed:
            raise CrossingsError(f"row {row['name']}: signoff says {status}, the figures say "
                                 f"{'a figure fails' if failed else 'every figure passes'}")
    return table


def check_exit(code, config, statuses):
    """signoff sim exits 1 when a gating row is missed and 0 otherwise. Any other code is a crash."""
    gating = {row["name"] for row in config["spec"] if not row.get("stretch")}
    missed = any(statuses[name] == "missed" for name in gating)
    if code != (1 if missed else 0):
        raise CrossingsError(f"signoff sim exited with {code}, "
                             f"{'with' if missed else 'with no'} gating row missed")


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "min" in row:
        text = f"{number(row['min'])} {unit} or more"
    elif "max" in row:
        text = f"{number(row['max'])} {unit} or less"
    else:
        return "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def point_text(point):
    if not point:
        return ""
    return ", ".join(f"{name} {value:g} {POINT_UNITS.get(name, '')}".strip() for name, value in point)


def corner_text(corner):
    passives = f"{corner.get('res', 'nominal')} res, {corner.get('cap', 'nominal')} cap"
    return [corner["name"], corner["process"], passives, f"{corner['vdd']:g}", f"{corner['temp']:g}"]


def list_table(header, lines, indent="   "):
    out = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for line in [header, *lines]:
        for k, cell in enumerate(line):
            out.append(f"{indent}{'* -' if k == 0 else '  -'} {cell}".rstrip())
    return out


def sources(config):
    """Which cells ran from an extraction and which from their schematics, from the config."""
    layouts = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    others = sorted(set(config.get("library", {}).get("cells", [])) - set(layouts))
    if not layouts:
        return "All figures come from the schematic netlists."
    return (f"{' and '.join(layouts)} is simulated from its extracted layout and "
            f"{', '.join(others)} from their schematics.")


def render(config, table, command):
    corners = [corner["name"] for corner in config["corner"]]
    title = "Corner crossings"
    intro = (
        "The corners tt, ss and ff move the devices, the passives, the supply and the "
        "temperature together. Before the corners count as closed, each block's shortest "
        "testbench is also run once at the crossings that the specification's ranges "
        "allow: slow devices cold at the high supply, fast devices hot at the low supply, "
        "the passives against the transistors, and the skewed devices (fast n with slow p, "
        "and slow n with fast p) at both temperature ends. The runs are made outside CI, without "
        "mismatch, and every figure is held to the limit of its row in the sign-off "
        "configuration. Failures are recorded here and do not stop the run. "
        f"{sources(config)} This page is generated by "
        "tools/crossings.py (``make crossings``), which runs the command below and reads "
        "the spec/table.md and spec/values.csv that it leaves."
    )
    lines = [
        ".. generated by tools/crossings.py, do not edit",
        "",
        title,
        "=" * len(title),
        "",
        *textwrap.wrap(intro, 80),
        "",
        ".. code-block:: sh",
        "",
        "   " + " ".join(command),
        "",
        "Crossings",
        "---------",
        "",
    ]
    lines += list_table(["Crossing", "Devices", "Passives", "Supply (V)", "Temperature (C)"],
                        [corner_text(corner) for corner in config["corner"]])

    lines += ["", "Figures", "-------", ""]
    figure_lines = []
    for row, point, cells in table:
        figure = f"``{row['figure']}``"
        figure_lines.append([figure, point_text(point), limit_text(row)]
                            + [cell_text(cells[corner]) if corner in cells else "not run" for corner in corners])
    lines += list_table(["Figure", "Point", "Limit", *corners], figure_lines)

    lines += ["", "Failures", "--------", ""]
    failures = []
    for row, point, cells in table:
        for corner in cells:
            value, result, _ = cells[corner]
            if result != "fail":
                continue
            where = ", ".join(filter(None, [corner, point_text(point)]))
            note = ", a stretch row that gates nothing" if row.get("stretch") else ""
            failures.append(f"- ``{row['figure']}`` ({row['name']}) at {where} is "
                            f"{number(value)} {row.get('unit', '')}, against "
                            f"{limit_text(row).replace(' (stretch)', '')}{note}.")
    lines += failures if failures else ["No figure is outside its limit."]
    return "\n".join(lines) + "\n", len(failures)


def cell_text(cell):
    value, result, _ = cell
    return number(value) if result == "reported" else f"{number(value)}, {result}"


def run_sim(command):
    """Run signoff sim with its output passed through; return its exit code and output."""
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CrossingsError(f"cannot start {command[0]}: {error}") from None
    output = []
    for line in process.stdout:
        sys.stdout.write(line)
        output.append(line)
    return process.wait(), "".join(output)


def main():
    signoff = os.environ.get("SIGNOFF", "signoff")
    try:
        config = load_config(ROOT / CONFIG)
        command = sim_command(config, signoff)

        # a run that dies before signoff empties the folder would leave the last results behind
        shutil.rmtree(ROOT / OUT, ignore_errors=True)
        start = time.monotonic()
        code, output = run_sim(command)
        elapsed = time.monotonic() - start
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        (ROOT / OUT / "sim.log").write_text(output)

        spec = ROOT / OUT / "spec"
        try:
            table_text = (spec / "table.md").read_text()
            values_text = (spec / "values.csv").read_text()
        except OSError as error:
            raise CrossingsError(f"signoff sim left no results: {error}") from None
        statuses = read_statuses(table_text, config)
        check_exit(code, config, statuses)
        table = results(config, read_values(values_text, config), statuses)

        shown = sim_command(config)
        page, failures = render(config, table, shown)
        (ROOT / PAGE).write_text(page)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    count = sum(len(cells) for _, _, cells in table)
    print(f"crossings: {count} figures in {elapsed:.0f} s, {failures} outside their limits, "
          f"written to {PAGE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
