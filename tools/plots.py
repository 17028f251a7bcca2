#!/usr/bin/env python3
"""Datasheet curves of the amplifier from the run folders of one signoff run or sim."""

import argparse
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("startup", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

spec = importlib.util.spec_from_file_location("characteristics", ROOT / "tools" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)
read_values = characteristics.read_values

SIZE = (6.0, 3.5)
DPI = 100
FONT = 8
MAX_BYTES = 60_000

LOOP_FILE = "loop.dat"
CLOSED_LOOP_FILE = "closed_loop.dat"
REFERENCE_HZ = 100.0
RAMP_US = 10.0
BIN_UV = 2.0

# the decks' meas interpolates linearly in frequency and this code in log frequency,
# which differ by well under 0.1 % at 40 points a decade
FREQUENCY_TOLERANCE = 0.002
PHASE_TOLERANCE_DEG = 0.2
# startup.py prints its times with four decimals
TIME_TOLERANCE_US = 0.001
# signoff writes six digits, as the decks print them
RUN_TOLERANCE = 1e-5

STATISTIC = characteristics.STATISTIC
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TITLE_LINE = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(, .*)?$")


# records

def read_columns(path, header):
    """Numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"{path}: empty")
    if lines[0] != header:
        raise ValueError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(header):
            raise ValueError(f"{path}:{number}: {len(line)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in line])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {header[0]} is not increasing")
    return data


def read_response(path, names):
    """Frequency and one complex vector per name, which wrdata writes as real and imaginary columns."""
    header = ["frequency"] + [name for name in names for _ in range(2)]
    data = read_columns(path, header)
    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return data[:, 0], vectors


def printed_figure(folder, name):
    """A figure that the deck or its post script printed exactly once."""
    found = []
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                try:
                    found.append(float(match.group(2)))
                except ValueError:
                    raise ValueError(f"{path}: {name} = {match.group(2)!r}") from None
    if len(found) != 1:
        raise ValueError(f"{folder}: {name} printed {len(found)} times")
    return found[0]


def check_figure(folder, name, computed, printed, tolerance, relative=False):
    error = abs(computed - printed) / abs(printed) if relative else abs(computed - printed)
    if not error <= tolerance:
        raise ValueError(f"{folder}: {name} is {computed:.6g} from the record and {printed:.6g} as printed")


def check_run_value(entries, row, folder, printed):
    """A figure printed by a run of the curves against the signoff run's value of its row there."""
    words = Path(folder).name.split("_")
    where = " ".join([words[0]] + [f"{name}={value}" for name, value in zip(words[1::2], words[2::2])])
    values = [entry["value"] for entry in entries if entry["row"] == row and entry["where"] == where]
    if len(values) != 1:
        raise ValueError(f"values.csv holds {len(values)} values of row {row} at {where}")
    if not abs(values[0] - printed) <= RUN_TOLERANCE * abs(values[0]):
        raise ValueError(f"{folder}: {printed:.6g} printed, the run's row {row} has {values[0]:.6g} at {where}")


# run description

def point_folder(run, bench, point):
    folder = Path(run) / "spec" / bench / point
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such run")
    return folder


def conditions(folder):
    """Corner, supply and temperature from the title line that signoff gives the deck."""
    path = Path(folder) / "run.sp"
    try:
        title = path.read_text().splitlines()[0].strip()
    except (OSError, IndexError):
        raise ValueError(f"{path}: no title line") from None
    match = TITLE_LINE.match(title)
    if not match:
        raise ValueError(f"{path}: unexpected title line {title!r}")
    return f"{match.group(1)}, {match.group(2)} V, {match.group(3)} C"


def netlist_source(folder):
    """Which cells a run simulated from their extraction and which from their schematics."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    extracted, schematic = [], []
    for heading, following in zip(lines, lines[1:]):
        words = following.split()
        if not heading.startswith("* ") or len(words) < 2 or words[0].lower() != ".subckt":
            continue
        cell = heading[2:].split(",")[0].strip()
        if cell != words[1]:
            continue
        (extracted if "extracted" in heading else schematic).append(cell)
    if not extracted and not schematic:
        raise ValueError(f"{path}: no cell headings")
    parts = []
    if extracted:
        parts.append(f"extracted layout of {', '.join(sorted(extracted))}")
    if schematic:
        parts.append(f"schematics of {', '.join(sorted(schematic))}")
    return " and ".join(parts)


def caption(command, folders):
    sources = sorted({netlist_source(folder) for folder in folders})
    if len(sources) != 1:
        raise ValueError(f"runs on different netlists: {'; '.join(sources)}")
    return f"{command}\n{sources[0]}"


# measurements

def falling_crossing(frequency, level, target):
    """First frequency at which level falls through target, interpolated in log frequency."""
    for k in range(len(frequency) - 1):
        if level[k] >= target > level[k + 1]:
            fraction = (level[k] - target) / (level[k] - level[k + 1])
            return 10 ** (np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k]))
    raise ValueError(f"the response never falls through {target:g} dB")


def magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def phase_deg(response):
    return np.degrees(np.unwrap(np.angle(response)))


def crossover(frequency, loop_gain):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain."""
    frequency_c = falling_crossing(frequency, magnitude_db(loop_gain), 0.0)
    phase = np.interp(np.log10(frequency_c), np.log10(frequency), phase_deg(loop_gain))
    return frequency_c, 180.0 + phase


def bandwidth(frequency, gain, reference_hz=REFERENCE_HZ):
    """Gain (dB) at the reference frequency and the frequency (Hz) where it has fallen by 3 dB."""
    level = magnitude_db(gain)
    reference = np.interp(np.log10(reference_hz), np.log10(frequency), level)
    return reference, falling_crossing(frequency, level, reference - 3.0)


# drawing

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": FONT})
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, path, title, text, top=0.97):
    figure.suptitle(title, fontsize=FONT + 1)
    figure.text(0.01, 0.015, text, fontsize=FONT - 1, color="0.3")
    figure.tight_layout(rect=(0, 0.08, 1, top))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if Path(path).stat().st_size > MAX_BYTES:
        raise ValueError(f"{path}: {Path(path).stat().st_size} bytes, more than {MAX_BYTES}")


def plot_loop(run, command, path, entries):
    folder = point_folder(run, "loop", "tt")
    frequency, vectors = read_response(folder / LOOP_FILE, ["lg", "lgu"])
    loops = [("feedback for gain 100", "lg", "ugf_khz", 1e3, "kHz", "pm_deg", "phase_margin", "C0"),
             ("unity-gain feedback", "lgu", "ugf_unity_mhz", 1e6, "MHz", "pm_unity_deg", "unity_phase_margin",
              "C1")]

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for label, vector, f_name, f_scale, f_unit, pm_name, row, color in loops:
        loop_gain = vectors[vector]
        frequency_c, margin = crossover(frequency, loop_gain)
        check_figure(folder, f_name, frequency_c / f_scale, printed_figure(folder, f_name),
                     FREQUENCY_TOLERANCE, relative=True)
        check_figure(folder, pm_name, margin, printed_figure(folder, pm_name), PHASE_TOLERANCE_DEG)
        check_run_value(entries, row, folder, printed_figure(folder, pm_name))
        top.semilogx(frequency, magnitude_db(loop_gain), color=color,
                     label=f"{label}, 0 dB at {frequency_c / f_scale:.4g} {f_unit}")
        bottom.semilogx(frequency, phase_deg(loop_gain), color=color)
        top.plot([frequency_c], [0.0], "o", color=color, markersize=4)
        top.axvline(frequency_c, color=color, linestyle=":", linewidth=0.8)
        bottom.axvline(frequency_c, color=color, linestyle=":", linewidth=0.8)
        bottom.vlines(frequency_c, -180.0, margin - 180.0, color=color, linewidth=2.0)
        bottom.annotate(f"margin {margin:.1f} deg", (frequency_c, -135.0), textcoords="offset points",
                        xytext=(-4, 0), ha="right", color=color)
    top.axhline(0, color="0.4", linewidth=0.8)
    bottom.axhline(-180, color="0.4", linewidth=0.8)
    bottom.set_ylim(-200, 10)
    bottom.set_yticks([-180, -135, -90, -45, 0])
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.legend(*top.get_legend_handles_labels(), loc="upper center", ncol=2, frameon=False,
                  columnspacing=1.0, handlelength=1.5, bbox_to_anchor=(0.5, 0.94))
    for axis in (top, bottom):
        axis.grid(True, which="major", linewidth=0.3)
    finish(figure, path, f"Loop gain with 10 pF load, clock held high, {conditions(folder)}",
           caption(command, [folder]), top=0.91)


def plot_closed_loop(run, command, path, entries, corners=("tt", "ss")):
    folders = [point_folder(run, "ac", corner) for corner in corners]

    figure, axis = new_figure()
    for folder, color in zip(folders, ("C0", "C3")):
        frequency, vectors = read_response(folder / CLOSED_LOOP_FILE, ["closed_loop"])
        gain = vectors["closed_loop"]
        reference, frequency_3db = bandwidth(frequency, gain)
        check_figure(folder, "bw_khz", frequency_3db / 1e3, printed_figure(folder, "bw_khz"),
                     FREQUENCY_TOLERANCE, relative=True)
        check_run_value(entries, "bandwidth", folder, printed_figure(folder, "bw_khz"))
        axis.semilogx(frequency, magnitude_db(gain), color=color,
                      label=f"{conditions(folder)}: {reference:.2f} dB at 100 Hz, "
                            f"-3 dB at {frequency_3db / 1e3:.3g} kHz")
        axis.plot([frequency_3db], [reference - 3.0], "o", color=color, markersize=4)
        axis.vlines(frequency_3db, -20, reference - 3.0, color=color, linestyle=":", linewidth=0.8)
    axis.set_ylim(-20, 50)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vout / vsource (dB)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(loc="lower left")
    finish(figure, path, "Closed-loop gain, 1 kOhm source, 10 pF load, clock held high",
           caption(command, folders))


def plot_startup(run, command, path, entries, point="tt_vdd_1.6"):
    folder = point_folder(run, "startup", point)
    time, currents = startup.read_waveform(folder / startup.WAVEFORM)
    result = startup.figures(time, currents)
    for name in ("t_tail_us", "t_sink_us", "t_us"):
        check_figure(folder, name, result[name], printed_figure(folder, name), TIME_TOLERANCE_US)
    check_run_value(entries, "startup", folder, printed_figure(folder, "t_us"))
    time_us = time * 1e6
    traces = [("tail", "i(vtail)", "itail_ua", "t_tail_us", "C0", "-"),
              ("sink", "i(vsink)", "isink_ua", "t_sink_us", "C1", "--")]

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for label, vector, final_name, settle_name, color, style in traces:
        current_ua = currents[vector] * 1e6
        final_ua = result[final_name]
        settle_us = result[settle_name]
        top.plot(time_us, current_ua, color=color, label=f"{label}, final {final_ua:.1f} uA")
        bottom.plot(time_us, 100 * (current_ua / final_ua - 1), color=color, linestyle=style,
                    label=f"{label} inside 1 % from {settle_us:.2f} us")
        bottom.axvline(settle_us, color=color, linestyle=style, linewidth=0.8)
    bottom.axhspan(-100 * startup.BAND, 100 * startup.BAND, color="C2", alpha=0.2, linewidth=0,
                   label="1 % band")
    for axis in (top, bottom):
        axis.axvspan(0, RAMP_US, color="0.93", linewidth=0, zorder=0)
        axis.grid(True, linewidth=0.3)
    bottom.set_ylim(-5, 5)
    bottom.set_xlim(0, time_us[-1])
    top.set_ylabel("current (uA)")
    bottom.set_ylabel("from final (%)")
    bottom.set_xlabel(f"time (us), supply ramp from 0 to {RAMP_US:g} us shaded grey")
    top.legend(loc="lower right")
    bottom.legend(loc="upper right")
    finish(figure, path,
           f"Tail and sink currents through a 10 us supply ramp, {conditions(folder)}",
           caption(command, [folder]))


# residual offset

def worst_point(entries, row):
    """Point of a 3sigma row whose mean -/+ 3 sigma reaches furthest from zero."""
    points = {}
    for entry in entries:
        if entry["row"] != row:
            continue
        match = STATISTIC.match(entry["where"])
        if not match:
            raise ValueError(f"row {row}: {entry['where']!r} is not a 3sigma figure")
        points.setdefault((match.group(1), int(match.group(2))), []).append(entry["value"])
    if not points:
        raise ValueError(f"row {row}: no values")
    for (where, _), bounds in points.items():
        if len(bounds) != 2:
            raise ValueError(f"row {row} at {where}: {len(bounds)} values, expected mean -/+ 3 sigma")
    where, count = max(points, key=lambda key: max(abs(value) for value in points[key]))
    return where, count, sorted(points[(where, count)])


def sample_folders(bench_folder, where, count):
    stem = where.replace(" ", "_").replace("=", "_")
    folders = [Path(bench_folder) / f"{stem}_sample_{k}" for k in range(1, count + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise ValueError(f"{bench_folder}: no sample runs {', '.join(missing)}")
    return folders


def row_limits(path, row):
    try:
        with open(path, "rb") as handle:
            rows = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if row not in rows or "min" not in rows[row] or "max" not in rows[row]:
        raise ValueError(f"{path}: row {row} has no min and max")
    return rows[row]["min"], rows[row]["max"]


def plot_offset(run, command, path, entries, limits, row="offset", bench="offset", figure_name="vos_uv"):
    where, count, bounds = worst_point(entries, row)
    folders = sample_folders(Path(run) / "spec" / bench, where, count)
    samples = np.array([printed_figure(folder, figure_name) for folder in folders])
    mean = samples.mean()
    sigma = samples.std(ddof=1)

    # the samples must give back the report's bounds, or these are not the row's runs
    for bound, value in zip(bounds, (mean - 3 * sigma, mean + 3 * sigma)):
        if abs(bound - value) > 1e-6 * max(1.0, abs(bound)):
            raise ValueError(f"row {row} at {where}: the samples give {value:.6g}, values.csv {bound:.6g}")
    reach = abs(mean) + 3 * sigma

    figure, axis = new_figure()
    low, high = limits
    span = max(abs(low), abs(high), reach) * 1.1
    edge = np.ceil(span / BIN_UV) * BIN_UV
    axis.hist(samples, bins=np.arange(-edge, edge + BIN_UV / 2, BIN_UV), color="C0", edgecolor="white",
              label=f"{count} samples")
    axis.axvspan(-edge, low, color="C3", alpha=0.12, linewidth=0)
    axis.axvspan(high, edge, color="C3", alpha=0.12, linewidth=0,
                 label=f"outside the limits, {low:g} to {high:g} uV")
    axis.axvline(mean, color="black", linewidth=1.0, label=f"mean {mean:.1f} uV")
    axis.axvline(mean - 3 * sigma, color="black", linestyle="--", linewidth=0.8,
                 label=f"mean -/+ 3 sigma, {mean - 3 * sigma:.1f} and {mean + 3 * sigma:.1f} uV")
    axis.axvline(mean + 3 * sigma, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlim(-span, span)
    axis.set_xlabel(f"input-referred residual offset (uV), |mean| + 3 sigma = {reach:.1f} uV")
    axis.set_ylabel("samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="upper right")
    finish(figure, path,
           f"Residual offset of {count} mismatch samples, row {row} at its worst point ({conditions(folders[0])})",
           caption(command, folders))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/chopamp",
                        help="output folder of signoff run signoff/chopamp.toml")
    parser.add_argument("--command", default="signoff run signoff/chopamp.toml",
                        help="the command that made the run, for the captions")
    parser.add_argument("--curves", help="output folder of a signoff sim of loop, ac and startup, "
                                         "in place of the run's own")
    parser.add_argument("--curves-command", help="the command that made --curves")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "chopamp.limits.toml"))
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    if bool(args.curves) != bool(args.curves_command):
        parser.error("--curves and --curves-command go together")
    curves = args.curves or args.run
    curves_command = args.curves_command or args.command

    doc = Path(args.doc)
    try:
        entries = read_values(Path(args.run) / "spec" / "values.csv")
        plot_loop(curves, curves_command, doc / "loop.png", entries)
        plot_closed_loop(curves, curves_command, doc / "closed_loop.png", entries)
        plot_startup(curves, curves_command, doc / "startup.png", entries)
        plot_offset(args.run, args.command, doc / "offset_histogram.png", entries,
                    row_limits(args.limits, "offset"))
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
