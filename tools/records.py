#!/usr/bin/env python3
"""Long records of the real-number model: the output spectrum and the offset against chop frequency.

    python3 tools/records.py spectrum --simulator build/records/verilator/records_tb
        --params build/model/params_tt.txt --out build/records/spectrum --plot doc/spectrum.png
    python3 tools/records.py offset-vs-fchop --simulator build/records/verilator/records_tb
        --params build/model/params_tt.txt --out build/records/offset_fchop --plot doc/offset_fchop.png
    python3 tools/records.py ripple-settling --simulator build/records/verilator/records_tb
        --params build/model/params_tt.txt --loop 1 --out build/records/settling --plot doc/ripple_settling.png

--loop 1 runs the model with its ripple-reduction loop enabled, whatever the file gives.

The simulator is the command that runs model/records_tb.sv (a Verilator binary,
or "vvp -n FILE.vvp"). Every run holds the input at 0 V, settles, and then steps
it by 1 mV to measure the closed-loop gain that the offset is divided by. The
script exits non-zero, with a message, when a run fails, does not settle, or
moves by more than the stated bound when the model step is halved.
"""

import argparse
import hashlib
import math
import re
import shlex
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chopped  # noqa: E402
from chopped import RecordError  # noqa: E402

MODEL_PARAMETERS = [
    "fchop", "duty", "tgap", "rs", "cp", "rf", "rg", "cn", "gm1", "a1", "p1_hz", "vos_chop",
    "vos_fixed", "c1", "cc", "rz", "gm6", "a2", "cl", "q_inp_ph1", "q_inp_ph2", "q_fb_ph1",
    "q_fb_ph2", "q_o1_ph1", "q_o1_ph2", "q_fb_open_ph1", "q_fb_open_ph2", "c8", "gm8", "cn_gap", "loop", "k_s",
    "gm3", "cint", "gm3_share", "p3_hz", "gm4", "t_release", "i3_chop", "i3_fixed", "q_cp_ph1", "q_cp_ph2", "dt",
]
PACKETS = ["q_inp_ph1", "q_inp_ph2", "q_fb_ph1", "q_fb_ph2", "q_o1_ph1", "q_o1_ph2", "q_fb_open_ph1", "q_fb_open_ph2",
           "q_cp_ph1", "q_cp_ph2"]
PLUSARG = re.compile(r"^\+(\w+)=(\S+)$")

RECORD_STEP = 40e-9
VSTEP = 1e-3
STEP_GAP = 10e-6
STEP_SETTLE = 0.6e-3
WINDOW = 0.8e-3

SPECTRUM_PERIODS = 10000
SPECTRUM_SETTLE = 2e-3
HARMONICS = 5
MARKED_HARMONICS = 10
FLOOR_GUARD_BINS = 3
PLOT_BOTTOM_DBV = -200

SETTLING_END = 400e-6
SETTLING_FINAL_PERIODS = 10
SETTLING_BAND = 0.1e-3

FCHOP_LIST = [25e3, 50e3, 100e3, 250e3, 500e3, 1000e3]
FCHOP_SETTLE = 1e-3

# bounds on the model's own figures, not limits of the specification
SETTLED_UV = 0.1
HALF_STEP_OFFSET_UV = 0.2
HALF_STEP_SHARE = 0.01

SIZE = (6, 3.5)
DPI = 100
FONT = 8


# parameter file

def parse_params(text):
    """Plusargs of a parameter file, in the model's order, and its comment lines."""
    values, notes = {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#") or line.startswith("//"):
            notes.append(line.lstrip("#/ ").strip())
            continue
        match = PLUSARG.match(line)
        if not match:
            raise RecordError(f"line {number} is not one plusarg +name=value: {line!r}")
        name, value = match.groups()
        if name not in MODEL_PARAMETERS:
            raise RecordError(f"line {number} names {name}, which is not a parameter of the model")
        if name in values:
            raise RecordError(f"line {number} gives {name} a second time")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"line {number} gives {name} the value {value!r}, which is not a number") from None
        if not math.isfinite(number_value):
            raise RecordError(f"line {number} gives {name} a value that is not finite")
        values[name] = number_value

    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"the parameter file does not give {', '.join(missing)}")
    return {name: values[name] for name in MODEL_PARAMETERS}, notes


def read_params(path):
    """Parameters, comment lines and the file's sha256, which pins the sample in the report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not text") from None
    try:
        params, notes = parse_params(text)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return params, notes + [f"sha256 {hashlib.sha256(text.encode()).hexdigest()}"]


# runs

def record_step(dt):
    return dt * max(1, round(RECORD_STEP / dt))


def simulate(simulator, params, bench, record):
    """One run of the record testbench, returning its wall time."""
    arguments = shlex.split(simulator)
    arguments += [f"+{name}={value:.17g}" for name, value in params.items()]
    arguments += [f"+{name}={value:.17g}" for name, value in bench.items()]
    arguments += [f"+record={record}"]

    Path(record).parent.mkdir(parents=True, exist_ok=True)
    Path(record).unlink(missing_ok=True)
    start = clock.monotonic()
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"cannot start {arguments[0]}: {error.strerror}") from None
    elapsed = clock.monotonic() - start

    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise RecordError(f"the run for {record} failed ({result.returncode}): {tail}")
    if not Path(record).exists():
        raise RecordError(f"the run for {record} wrote no record")
    return elapsed


def closed_loop_gain(time, vo, vi, period, before_end, after_end):
    count = round(WINDOW / period)
    figures = chopped.gain_figures(time, vo, vi, period, [after_end, before_end], count)
    return 10 ** (figures["gain_db"] / 20)


def settling_error_uv(time, vo, start, end, gain):
    """Input-referred change between the two halves of a window of whole periods."""
    middle = (start + end) / 2
    first = chopped.average(time, vo, start, middle)
    second = chopped.average(time, vo, middle, end)
    return (second - first) / gain * 1e6


# spectrum

def spectrum(time, vo, period, start, count):
    """Frequency and rms amplitude of each bin over count whole periods from start, Hann window."""
    step = float(np.median(np.diff(time)))
    if step <= 0:
        raise RecordError("the record's time does not advance")
    per_period = period / step
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise RecordError(f"the chop period holds {per_period:.6g} record steps, not a whole number")
    size = round(per_period) * count

    first = int(np.searchsorted(time, start - step / 2))
    if first + size > len(time) or abs(time[first] - start) > step / 2:
        raise RecordError(f"the record does not hold {count} periods from {start * 1e3:.6g} ms")
    segment = slice(first, first + size)
    if np.max(np.abs(np.diff(time[segment]) - step)) > 1e-3 * step:
        raise RecordError("the record is not sampled at a uniform step")

    # the printed times carry ten digits, so the step is taken from the whole span
    step = (time[first + size - 1] - time[first]) / (size - 1)

    # periodic hann, whose coherent gain is exactly 0.5 for a harmonic on a bin
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)
    bins = np.abs(np.fft.rfft(vo[segment] * window)) / (size * 0.5)
    bins[1:] *= 2 / math.sqrt(2)
    frequency = np.arange(len(bins)) / (size * step)
    return frequency, bins


def harmonic_amplitudes(frequency, amplitude, fundamental, count):
    spacing = frequency[1] - frequency[0]
    rows = []
    for order in range(1, count + 1):
        index = int(round(order * fundamental / spacing))
        if index >= len(frequency) or abs(frequency[index] - order * fundamental) > 1e-6 * fundamental:
            raise RecordError(f"harmonic {order} of {fundamental:g} Hz does not fall on a bin")
        rows.append({"order": order, "frequency": frequency[index], "rms": amplitude[index]})
    return rows


def spectral_floor(frequency, amplitude, fundamental):
    """Median and largest bin away from dc and from every harmonic."""
    spacing = frequency[1] - frequency[0]
    keep = np.ones(len(frequency), dtype=bool)
    keep[:FLOOR_GUARD_BINS] = False
    per_harmonic = fundamental / spacing
    distance = np.arange(len(frequency)) % per_harmonic
    keep &= np.minimum(distance, per_harmonic - distance) > FLOOR_GUARD_BINS - 0.5
    if not np.any(keep):
        raise RecordError("no bin lies away from the harmonics")
    rest = amplitude[keep]
    largest = int(np.argmax(rest))
    return {"median": float(np.median(rest)), "largest": float(rest[largest]),
            "largest_hz": float(frequency[keep][largest])}


def dbv(rms):
    return 20 * math.log10(max(rms, 1e-30))


def spectrum_figures(time, vo, vi, period, start, count):
    # the spectrum checks the sampling of the whole record, which chopped.window would do far slower
    frequency, amplitude = spectrum(time, vo, period, start, count)
    end = start + count * period
    gain = closed_loop_gain(time, vo, vi, period, end, end + STEP_GAP + STEP_SETTLE + WINDOW)

    dc = chopped.average(time, vo, start, end)
    tail = round(WINDOW / period)
    drift = (chopped.average(time, vo, end - tail * period, end)
             - chopped.average(time, vo, start, start + tail * period)) / gain * 1e6
    return {
        "gain": gain,
        "dc_mv": dc * 1e3,
        "vos_uv": dc / gain * 1e6,
        "drift_uv": drift,
        "ripple_mvpp": chopped.mean_swing(time, vo, start, end, count) * 1e3,
        "harmonics": harmonic_amplitudes(frequency, amplitude, 1 / period, HARMONICS),
        "floor": spectral_floor(frequency, amplitude, 1 / period),
        "frequency": frequency,
        "amplitude": amplitude,
    }


def half_step_moves(full, half):
    """Changes of the spectrum figures when the model step is halved, with the bound each has."""
    fundamental = full["harmonics"][0]["rms"]
    moves = [("vos_uv", full["vos_uv"], half["vos_uv"], HALF_STEP_OFFSET_UV),
             ("ripple_mvpp", full["ripple_mvpp"], half["ripple_mvpp"], HALF_STEP_SHARE * full["ripple_mvpp"])]
    for before, after in zip(full["harmonics"], half["harmonics"]):
        moves.append((f"harmonic_{before['order']}_mv", before["rms"] * 1e3, after["rms"] * 1e3,
                      HALF_STEP_SHARE * fundamental * 1e3))
    return moves


def spectrum_bench(params):
    period = 1 / params["fchop"]
    end = SPECTRUM_SETTLE + SPECTRUM_PERIODS * period
    tstep = end + STEP_GAP
    return {"vin": 0.0, "vstep": VSTEP, "tstep": tstep, "tstop": tstep + STEP_SETTLE + WINDOW,
            "record_start": SPECTRUM_SETTLE - period, "record_step": record_step(params["dt"])}


def run_spectrum(simulator, params, folder):
    runs = {}
    for name, dt in (("full", params["dt"]), ("half", params["dt"] / 2)):
        case = dict(params, dt=dt)
        record = Path(folder) / f"record_{name}_step.txt"
        elapsed = simulate(simulator, case, spectrum_bench(case), record)
        start = clock.monotonic()
        time, vo, vi = chopped.read_record(record)
        figures = spectrum_figures(time, vo, vi, 1 / params["fchop"], SPECTRUM_SETTLE, SPECTRUM_PERIODS)
        figures.update(dt=dt, run_s=elapsed, reduce_s=clock.monotonic() - start)
        runs[name] = figures
    return runs


def spectrum_report(runs, params_path, notes):
    full = runs["full"]
    lines = [f"parameter file = {params_path}"] + [f"note = {note}" for note in notes]
    for name, figures in runs.items():
        lines.append(f"{name}_step dt = {figures['dt']:.4g} s, run {figures['run_s']:.1f} s, "
                     f"reduced in {figures['reduce_s']:.1f} s")
    lines += [f"closed_loop_gain = {full['gain']:.6g}",
              f"dc_mv = {full['dc_mv']:.6g}",
              f"vos_uv = {full['vos_uv']:.6g}",
              f"drift_uv = {full['drift_uv']:.3g}",
              f"ripple_mvpp = {full['ripple_mvpp']:.6g}"]
    for row in full["harmonics"]:
        lines.append(f"harmonic {row['order']} at {row['frequency'] / 1e3:g} kHz = "
                     f"{dbv(row['rms']):.2f} dBV, {row['rms'] * 1e3:.4g} mV rms")
    floor = full["floor"]
    lines.append(f"floor median = {dbv(floor['median']):.1f} dBV, largest = {dbv(floor['largest']):.1f} dBV "
                 f"at {floor['largest_hz']:g} Hz")

    failures = []
    if abs(full["drift_uv"]) > SETTLED_UV:
        failures.append(f"the record drifts by {full['drift_uv']:.3g} uV input-referred, "
                        f"more than {SETTLED_UV:g} uV, so it has not settled")
    for name, before, after, bound in half_step_moves(full, runs["half"]):
        move = after - before
        lines.append(f"half step moves {name} from {before:.6g} to {after:.6g}, by {move:.3g} (bound {bound:.3g})")
        if abs(move) > bound:
            failures.append(f"halving the model step moves {name} by {move:.3g}, more than {bound:.3g}")
    return lines, failures


def plot_spectrum(figures, fundamental, path):
    plt = pyplot()
    frequency, amplitude = figures["frequency"], figures["amplitude"]
    shown = frequency >= FLOOR_GUARD_BINS * frequency[1]
    levels = 20 * np.log10(np.maximum(amplitude[shown], 1e-30))
    floor = dbv(figures["floor"]["median"])

    # bins far below any level of interest are drawn on the bottom edge, and the floor is given in words
    bottom = max(floor - 20, PLOT_BOTTOM_DBV)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(frequency[shown], np.maximum(levels, bottom), color="black", linewidth=0.5)

    marked = [order * fundamental for order in range(1, MARKED_HARMONICS + 1)
              if order * fundamental <= frequency[-1]]
    for marker in marked:
        level = dbv(amplitude[int(round(marker / frequency[1]))])
        axes.axvline(marker, color="tab:red", linewidth=0.5, linestyle=":")
        axes.plot(marker, level, "o", color="tab:red", markersize=3)

    lines = [f"{row['frequency'] / 1e3:g} kHz: {dbv(row['rms']):.1f} dBV" for row in figures["harmonics"]]
    lines.append(f"floor (median bin): {floor:.0f} dBV")
    axes.text(0.02, 0.97, "\n".join(lines), transform=axes.transAxes, va="top", fontsize=FONT - 1,
              color="tab:red", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output amplitude (dBV rms per bin)")
    axes.set_ylim(bottom, 0)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "made by make spectrum (tools/records.py) from the model"})
    plt.close(figure)


# offset against chop frequency

def fchop_bench(fchop, dt):
    period = 1 / fchop
    end = FCHOP_SETTLE + WINDOW
    tstep = end + STEP_GAP
    return {"vin": 0.0, "vstep": VSTEP, "tstep": tstep, "tstop": tstep + STEP_SETTLE + WINDOW,
            "record_start": FCHOP_SETTLE - period, "record_step": record_step(dt)}


def fchop_figures(time, vo, vi, period, settle, window):
    count = round(window / period)
    if abs(count * period - window) > 1e-6 * period:
        raise RecordError(f"the window of {window * 1e3:g} ms is not a whole number of {period * 1e6:g} us periods")
    end = settle + window
    figures = chopped.offset_figures(time, vo, period, end, count,
                                     closed_loop_gain(time, vo, vi, period, end,
                                                      end + STEP_GAP + STEP_SETTLE + window))
    figures["settling_uv"] = settling_error_uv(time, vo, settle, end, figures["closed_loop_gain"])
    return figures


def worst(rows, key):
    """The row of largest magnitude of key, the first of equals."""
    if not rows:
        raise RecordError("the table is empty")
    return max(rows, key=lambda row: abs(row[key]))


def at_chop_frequency(params, fchop):
    """Parameters at another chop frequency, with the clock's gap and phase skew kept in time.

    The skew, ph1 less ph2, is (2 duty - 1) T at the measured frequency, and the clock
    generator's delays that make it do not scale with the period.
    """
    if not fchop > 0:
        raise RecordError(f"the chop frequency {fchop:g} Hz is not positive")
    skew = (2 * params["duty"] - 1) / params["fchop"]
    return dict(params, fchop=fchop, duty=0.5 + skew * fchop / 2)


def run_fchop(simulator, params, folder, fchop_list):
    rows = []
    for fchop in fchop_list:
        row = {"fchop": fchop}
        for label, packets in (("packets", None), ("zero", 0.0)):
            case = at_chop_frequency(params, fchop)
            if packets is not None:
                case.update({name: packets for name in PACKETS})
            record = Path(folder) / f"record_{fchop / 1e3:g}k_{label}.txt"
            row[f"{label}_run_s"] = simulate(simulator, case, fchop_bench(fchop, case["dt"]), record)
            time, vo, vi = chopped.read_record(record)
            figures = fchop_figures(time, vo, vi, 1 / fchop, FCHOP_SETTLE, WINDOW)
            row[f"{label}_uv"] = figures["vos_uv"]
            row[f"{label}_settling_uv"] = figures["settling_uv"]
            row[f"{label}_gain"] = figures["closed_loop_gain"]
            if label == "packets":
                row["ripple_mvpp"] = figures["ripple_mvpp"]
        row["injection_uv"] = row["packets_uv"] - row["zero_uv"]
        rows.append(row)

    # the fastest chop, packets in, again at half the model step
    fastest = max(fchop_list)
    case = dict(at_chop_frequency(params, fastest), dt=params["dt"] / 2)
    record = Path(folder) / f"record_{fastest / 1e3:g}k_packets_half_step.txt"
    elapsed = simulate(simulator, case, fchop_bench(fastest, case["dt"]), record)
    time, vo, vi = chopped.read_record(record)
    half = fchop_figures(time, vo, vi, 1 / fastest, FCHOP_SETTLE, WINDOW)
    half.update(fchop=fastest, run_s=elapsed)
    return rows, half


def fchop_report(rows, half, params_path, notes):
    lines = [f"parameter file = {params_path}"] + [f"note = {note}" for note in notes]
    lines.append("fchop_khz packets_uv zero_uv injection_uv ripple_mvpp gain settling_uv run_s")
    failures = []
    for row in rows:
        lines.append(f"{row['fchop'] / 1e3:g} {row['packets_uv']:.4g} {row['zero_uv']:.4g} "
                     f"{row['injection_uv']:.4g} {row['ripple_mvpp']:.4g} {row['packets_gain']:.5g} "
                     f"{max(abs(row['packets_settling_uv']), abs(row['zero_settling_uv'])):.2g} "
                     f"{row['packets_run_s'] + row['zero_run_s']:.1f}")
        for label in ("packets", "zero"):
            if abs(row[f"{label}_settling_uv"]) > SETTLED_UV:
                failures.append(f"{row['fchop'] / 1e3:g} kHz ({label}) moves by {row[f'{label}_settling_uv']:.3g} uV "
                                f"between the halves of its window, more than {SETTLED_UV:g} uV")
    top = worst(rows, "packets_uv")
    lines.append(f"worst offset = {top['packets_uv']:.4g} uV at {top['fchop'] / 1e3:g} kHz")
    top = worst(rows, "injection_uv")
    lines.append(f"worst injection term = {top['injection_uv']:.4g} uV at {top['fchop'] / 1e3:g} kHz")

    full = next(row for row in rows if row["fchop"] == half["fchop"])
    move = half["vos_uv"] - full["packets_uv"]
    lines.append(f"half step at {half['fchop'] / 1e3:g} kHz: {half['vos_uv']:.4g} uV, moves by {move:.3g} uV "
                 f"(bound {HALF_STEP_OFFSET_UV:g} uV), run {half['run_s']:.1f} s")
    if abs(move) > HALF_STEP_OFFSET_UV:
        failures.append(f"halving the model step at {half['fchop'] / 1e3:g} kHz moves the offset by {move:.3g} uV, "
                        f"more than {HALF_STEP_OFFSET_UV:g} uV")
    return lines, failures


def plot_fchop(rows, path):
    plt = pyplot()
    from matplotlib import ticker
    fchop = np.array([row["fchop"] for row in rows]) / 1e3
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(fchop, [row["packets_uv"] for row in rows], "o-", color="black", markersize=3,
                  linewidth=0.8, label="offset, measured packets")
    axes.semilogx(fchop, [row["zero_uv"] for row in rows], "s--", color="tab:blue", markersize=3,
                  linewidth=0.8, label="offset, packets zero")
    axes.axhline(0, color="gray", linewidth=0.3)
    axes.set_xlabel("chop frequency (kHz)")
    axes.set_ylabel("input-referred offset (uV)")
    axes.grid(True, which="major", linewidth=0.3)

    ripple = axes.twinx()
    ripple.loglog(fchop, [row["ripple_mvpp"] for row in rows], "^:", color="tab:red", markersize=3,
                  linewidth=0.8, label="ripple at out")
    ripple.set_ylabel("output ripple (mVpp)", color="tab:red")
    ripple.tick_params(axis="y", which="both", colors="tab:red")
    ripple.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    ripple.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    ripple.yaxis.set_minor_formatter(ticker.NullFormatter())

    # the twin's log scale resets the shared frequency ticks, so they are set last
    axes.set_xticks(fchop, [f"{value:g}" for value in fchop])
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())

    handles = axes.get_legend_handles_labels()[0] + ripple.get_legend_handles_labels()[0]
    axes.legend(handles=handles, fontsize=FONT - 1, loc="upper center")
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "made by make offset-vs-fchop (tools/records.py) from the model"})
    plt.close(figure)


# ripple settling of the loop

def settling_bench(params):
    return {"vin": 0.0, "vstep": VSTEP, "tstep": SETTLING_END + STEP_GAP, "tstop": SETTLING_END + 2 * STEP_GAP,
            "record_start": 0.0, "record_step": record_step(params["dt"])}


def settling_figures(time, vo, period, end):
    """Peak-to-peak of every whole period from the start, the final ripple and the settling time."""
    count = int(end / period + 1e-9)
    swings = []
    for index in range(count):
        _, points = chopped.clip(time, vo, index * period, (index + 1) * period)
        swings.append(float(points.max() - points.min()))
    if count <= SETTLING_FINAL_PERIODS or time[-1] < end - 1e-6 * period:
        raise RecordError(f"the record does not hold {SETTLING_FINAL_PERIODS} periods past its start")
    final = float(np.mean(swings[-SETTLING_FINAL_PERIODS:]))
    outside = [index for index, swing in enumerate(swings) if swing > final + SETTLING_BAND]
    settled = (outside[-1] + 1) * period if outside else 0.0
    return {"swings_mvpp": [swing * 1e3 for swing in swings], "final_mvpp": final * 1e3,
            "first_mvpp": swings[0] * 1e3, "settled_us": settled * 1e6}


def run_settling(simulator, params, folder):
    record = Path(folder) / "record.txt"
    elapsed = simulate(simulator, params, settling_bench(params), record)
    time, vo, _ = chopped.read_record(record)
    figures = settling_figures(time, vo, 1 / params["fchop"], SETTLING_END)
    figures["run_s"] = elapsed
    return figures


def settling_report(figures, params, params_path, notes):
    lines = [f"parameter file = {params_path}"] + [f"note = {note}" for note in notes]
    lines += [f"loop = {params['loop']:g}",
              f"first_period_mvpp = {figures['first_mvpp']:.4g}",
              f"final_ripple_mvpp = {figures['final_mvpp']:.4g}",
              f"settled_us = {figures['settled_us']:.4g}",
              f"run_s = {figures['run_s']:.1f}"]
    failures = []
    if figures["settled_us"] * 1e-6 > SETTLING_END - SETTLING_FINAL_PERIODS / params["fchop"]:
        failures.append("the ripple has not settled before the final periods of the record")
    return lines, failures


def plot_settling(figures, period, path):
    plt = pyplot()
    swings = figures["swings_mvpp"]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogy(np.arange(1, len(swings) + 1) * period * 1e6, swings, color="black", linewidth=0.8)
    axes.set_xlabel("time from the clock's start (us)")
    axes.set_ylabel("output ripple in each period (mVpp)")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "made by make ripple-settling (tools/records.py) from the model"})
    plt.close(figure)


# command line

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": FONT})
    return plt


def finish(lines, failures, folder, name):
    lines = lines + [f"FAILED: {failure}" for failure in failures]
    Path(folder, name).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["spectrum", "offset-vs-fchop", "ripple-settling"])
    parser.add_argument("--simulator", required=True, help="command that runs the record testbench")
    parser.add_argument("--params", type=Path, required=True, help="model parameters, one +name=value a line")
    parser.add_argument("--out", type=Path, required=True, help="folder for the records and the figures")
    parser.add_argument("--plot", type=Path, required=True, help="PNG to write")
    parser.add_argument("--fchop-khz", type=float, action="append",
                        help="chop frequency, offset-vs-fchop only (default 25 to 1000 kHz)")
    parser.add_argument("--dt", type=float, help="model step in s, in place of the parameter file's")
    parser.add_argument("--loop", type=int, choices=[0, 1], help="ripple-reduction loop, in place of the file's")
    options = parser.parse_args(arguments)

    try:
        params, notes = read_params(options.params)
        if options.dt is not None:
            if not options.dt > 0:
                raise RecordError(f"the model step {options.dt:g} s is not positive")
            params = dict(params, dt=options.dt)
        if options.loop is not None:
            params = dict(params, loop=float(options.loop))
        options.out.mkdir(parents=True, exist_ok=True)
        options.plot.parent.mkdir(parents=True, exist_ok=True)
        if options.mode == "spectrum":
            runs = run_spectrum(options.simulator, params, options.out)
            lines, failures = spectrum_report(runs, options.params, notes)
            plot_spectrum(runs["full"], params["fchop"], options.plot)
            return finish(lines, failures, options.out, "figures.txt")

        if options.mode == "ripple-settling":
            figures = run_settling(options.simulator, params, options.out)
            lines, failures = settling_report(figures, params, options.params, notes)
            plot_settling(figures, 1 / params["fchop"], options.plot)
            return finish(lines, failures, options.out, "figures.txt")

        fchop_list = [value * 1e3 for value in options.fchop_khz] if options.fchop_khz else FCHOP_LIST
        rows, half = run_fchop(options.simulator, params, options.out, fchop_list)
        lines, failures = fchop_report(rows, half, options.params, notes)
        plot_fchop(rows, options.plot)
        return finish(lines, failures, options.out, "table.txt")
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
