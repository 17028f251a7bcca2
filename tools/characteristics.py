#!/usr/bin/env python3
"""Table of electrical characteristics from the report and values of one signoff run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATISTIC = re.compile(r"^(.+), 3sigma of (\d+) samples$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (\w+)[^:]*: (.*)$")
SAMPLE = re.compile(r"\bsample\b", re.IGNORECASE)

# the decks' own defaults, where a row sweeps them
TYPICAL = {"vcm": 0.9, "duty": 0.5}
PARAMETER_UNITS = {"vdd": "V", "temp": "C", "vcm": "V", "duty": ""}
PARAMETER_NAMES = {"vdd": "", "temp": "", "vcm": "vcm ", "duty": "duty "}


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Rows of the specification's locked file first, then the configuration's own, and the corners."""
    config = read_toml(path)
    included = read_toml(Path(root) / config["include"]) if "include" in config else {}
    corners = {corner["name"]: corner for corner in included.get("corner", []) + config.get("corner", [])}
    rows = included.get("spec", []) + config.get("spec", [])
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a row name is repeated")
    if not corners:
        raise ValueError(f"{path}: no corners")
    library = config.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return rows, corners, library, drawn


# run records

def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"].get("notes", [])
        verdict = report["verdict"]
    except (KeyError, TypeError):
        raise ValueError(f"{path}: no verdict or no spec items") from None

    # stretch rows gate nothing, so signoff reports them in a note and not as an item
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            if match.group(1) in items:
                raise ValueError(f"{path}: row {match.group(1)} is both an item and a stretch note")
            items[match.group(1)] = {"name": match.group(1), "status": f"{match.group(2)}, stretch",
                                     "text": match.group(3)}
    return verdict, items


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows or rows[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    entries = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(row)} fields")
        try:
            value = float(row[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: value {row[2]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value {row[2]!r}")
        entries.append(dict(zip(VALUES_HEADER, row), value=value, line=number))
    return entries


def parse_where(where):
    """Corner, parameters and whether mismatch was on, from a point of values.csv."""
    match = STATISTIC.match(where)
    point = match.group(1) if match else where
    words = point.replace(",", " ").split()
    if not words:
        raise ValueError(f"empty point {where!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            try:
                parameters[name] = float(value)
            except ValueError:
                raise ValueError(f"point {where!r}: {word!r}") from None
    mismatch = bool(match) or bool(SAMPLE.search(where))
    return words[0], parameters, mismatch


def netlists(folder):
    """Cells of a run folder's cells.spice, split into extracted and schematic."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    extracted, schematic = set(), set()
    for heading, following in zip(lines, lines[1:]):
        words = following.split()
        if not heading.startswith("* ") or len(words) < 2 or words[0].lower() != ".subckt":
            continue
        cell = heading[2:].split(",")[0].strip()
        if cell == words[1]:
            (extracted if "extracted" in heading else schematic).add(cell)
    if not extracted and not schematic:
        raise ValueError(f"{path}: no cell headings")
    return frozenset(extracted), frozenset(schematic)


def bench_netlists(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise ValueError(f"{Path(run) / 'spec' / bench}: no run folders")
    found = {netlists(folder) for folder in folders}
    if len(found) != 1:
        raise ValueError(f"{Path(run) / 'spec' / bench}: runs on different netlists")
    return found.pop()


# table cells

def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.4e}"
    return text


def words_list(values):
    values = [str(value) for value in values]
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def parameter_text(name, values):
    values = values if isinstance(values, list) else [values]
    unit = PARAMETER_UNITS.get(name, "")
    prefix = PARAMETER_NAMES.get(name, f"{name} ")
    return f"{prefix}{words_list([f'{value:g}' for value in values])}{' ' + unit if unit else ''}"


def conditions_text(row, corners, layout_figure=False):
    if layout_figure:
        return "drawn layout"
    names = row.get("corners", list(corners))
    parts = [f"{'corner' if len(names) == 1 else 'corners'} {words_list(names)}"]
    at = row.get("at", {})
    for name in ("vdd", "temp"):
        if name in at:
            parts.append(parameter_text(name, at[name]))
    parts += [parameter_text(name, values) for name, values in at.items() if name not in ("vdd", "temp")]
    if "samples" in row:
        statistic = row.get("statistic")
        if statistic == "3sigma":
            parts.append(f"{row['samples']} mismatch samples, mean -/+ 3 sigma")
        elif statistic:
            parts.append(f"{row['samples']} mismatch samples, {statistic}")
        else:
            parts.append(f"every one of {row['samples']} mismatch samples")
    return ", ".join(parts)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none, reported"
    return f"{text} (stretch)" if row.get("stretch") and (low is not None or high is not None) else text


def source_text(extracted, schematic, model=False):
    parts = []
    if extracted:
        parts.append(f"extracted layout ({', '.join(sorted(extracted))})")
    if schematic:
        parts.append(f"schematic ({', '.join(sorted(schematic))})")
    text = ", ".join(parts)
    return f"model against {text}" if model else text


def status_text(item):
    status = item.get("status")
    if not status:
        raise ValueError(f"row {item['name']}: no status in report.json")
    return f"{status}, pending" if item.get("pending") else status


def typical(row, entries_by_figure, tt):
    """Typical value and the point it comes from, or None and the reason."""
    own = [entry for entry in entries_by_figure[row["figure"]] if entry["row"] == row["name"]]
    own_tt = [entry for entry in own if entry["corner"] == tt["name"]]
    candidates = [entry for entry in own_tt if not entry["mismatch"]]
    if not candidates:
        # the same figure from another row's run without mismatch, at one of this row's points
        points = [entry["parameters"] for entry in own_tt]
        candidates = [entry for entry in entries_by_figure[row["figure"]]
                      if entry["corner"] == tt["name"] and not entry["mismatch"]
                      and entry["parameters"] in points]
    if not candidates:
        return None, "no run without mismatch"
    nominal = dict(TYPICAL, vdd=tt["vdd"], temp=tt["temp"])
    names = {name for entry in candidates for name in entry["parameters"]}
    for name in sorted(names):
        values = {entry["parameters"].get(name) for entry in candidates}
        if len(values) > 1:
            candidates = [entry for entry in candidates if entry["parameters"].get(name) == nominal.get(name)]
    values = {(entry["where"], entry["value"]) for entry in candidates}
    if len(values) != 1:
        return None, "no tt run at the typical conditions"
    entry = candidates[0]
    source = entry["where"] if entry["row"] == row["name"] else f"{entry['row']}, {entry['where']}"
    return entry["value"], source


def build_table(run, config, root=ROOT):
    rows, corners, library, drawn = read_config(config, root)
    verdict, items = read_report(Path(run) / "report.json")
    entries = read_values(Path(run) / "spec" / "values.csv")
    if "tt" not in corners:
        raise ValueError(f"{config}: no tt corner")
    names = {row["name"] for row in rows}
    for entry in entries:
        if entry["row"] not in names:
            raise ValueError(f"values.csv:{entry['line']}: row {entry['row']!r} is not in {config}")
        entry["corner"], entry["parameters"], entry["mismatch"] = parse_where(entry["where"])

    figures_of_rows = {row["name"]: row["figure"] for row in rows}
    entries_by_figure = {}
    for row in rows:
        entries_by_figure.setdefault(row["figure"], [])
    for entry in entries:
        entries_by_figure[figures_of_rows[entry["row"]]].append(entry)

    configured = (frozenset(cell for cell in library if cell in drawn),
                  frozenset(cell for cell in library if cell not in drawn))
    lines, mislabelled = [], []
    for row in rows:
        if row["name"] not in items:
            raise ValueError(f"row {row['name']} is not in report.json")
        item = items[row["name"]]
        own = [entry for entry in entries if entry["row"] == row["name"]]
        bench, _, figure = row["figure"].partition(".")
        model = bench == "model"
        # a cell's own size, or a command that sums the drawn blocks' areas
        layout_figure = (bench in library and figure.startswith(("area", "width", "height"))
                         or figure.endswith("_um2"))

        if not own:
            cells = ["not run"] * 3
            typical_from = item.get("text", "")
            extracted, schematic = configured
        elif layout_figure:
            if len({entry["value"] for entry in own}) != 1:
                raise ValueError(f"row {row['name']}: a layout figure with several values")
            cells = [number(own[0]["value"])] * 3
            typical_from = "layout"
        else:
            low = min(entry["value"] for entry in own)
            high = max(entry["value"] for entry in own)
            value, typical_from = typical(row, entries_by_figure, corners["tt"])
            cells = [number(low), number(value) if value is not None else "", number(high)]
            # a peak-to-peak or one-sided figure has no meaningful bound on its other side
            if row.get("statistic") == "3sigma" and (row.get("min") is None) != (row.get("max") is None):
                cells[0 if row.get("min") is None else 2] = ""
            extracted, schematic = bench_netlists(run, bench)
            if extracted - configured[0] or (configured[0] & schematic):
                raise ValueError(f"row {row['name']}: its runs do not simulate the configured netlists")
            if extracted and {entry["netlist"] for entry in own} != {"layout"}:
                mislabelled.append(row["name"])
        if own and {entry["unit"] for entry in own} != {row.get("unit", "")}:
            raise ValueError(f"row {row['name']}: the unit in values.csv is not {row.get('unit', '')!r}")

        if layout_figure:
            source = f"layout ({bench})" if bench in library else f"layout ({', '.join(sorted(drawn))})"
        else:
            source = source_text(extracted, schematic, model)
        lines.append([row.get("about", row["name"]), conditions_text(row, corners, layout_figure), *cells,
                      row.get("unit", ""), limit_text(row), typical_from, source,
                      f"{row['name']} ({status_text(item)})"])
    return verdict, lines, mislabelled


def rst_cell(text):
    text = str(text)
    for character in "\\|*`":
        text = text.replace(character, "\\" + character)
    if text and not any(character.isalnum() for character in text):
        text = "\\" + text
    return text


def render(run, command, verdict, lines):
    header = ["Parameter", "Conditions", "Min", "Typical", "Max", "Unit", "Limit",
              "Typical from", "Source", "Row (status)"]
    out = [
        f".. generated by tools/characteristics.py from {run}, do not edit",
        "",
        f"The figures come from ``{command}``, whose verdict was SIGNOFF {verdict}.",
        "Min and max are taken over every corner, point and mismatch sample of a row.",
        "A row judged on mean -/+ 3 sigma gives the lowest mean - 3 sigma and the highest",
        "mean + 3 sigma over its points, or only the side that its limit bounds when it has",
        "one limit. Typical is the value at tt without mismatch, from",
        "the run named under Typical from. A row that has no figure in the run reads not run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + lines:
        for k, cell in enumerate(cells):
            out.append(f"   {'* -' if k == 0 else '  -'} {rst_cell(cell)}".rstrip())
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/chopamp",
                        help="output folder of signoff run")
    parser.add_argument("--config", default="signoff/chopamp.toml")
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's paths start from")
    parser.add_argument("--command", default="signoff run signoff/chopamp.toml",
                        help="the command that made the run")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args(argv)

    try:
        verdict, lines, mislabelled = build_table(args.run, args.config, args.root)
    except (OSError, ValueError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(args.run, args.command, verdict, lines))
    if mislabelled:
        print(f"note: values.csv gives no layout label to rows whose runs simulate an extracted cell: "
              f"{', '.join(mislabelled)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
