#!/usr/bin/env python3
"""Settling time of the tail and sink currents after a supply ramp, from the waveform that the deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM = "startup.dat"
COLUMNS = ["time", "i(vtail)", "i(vsink)", "i(vtaild)", "i(vsinkd)"]
BAND = 0.01
FINAL_WINDOW = 5e-6
RAMP_START = 0.0
RATIO_LIMITS = (0.5, 1.5)

# a dead core in both copies would give a ratio near 1 on leakage alone
MIN_DESIGN = 1e-6


def read_waveform(path):
    """Return time and a dict of the current columns, keyed by vector name."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    header = lines[0].split()
    if header != COLUMNS:
        raise ValueError(f"{path}: unexpected header {lines[0]!r}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: rows must have {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, k] for k, name in enumerate(COLUMNS) if k > 0}


def window_average(time, signal, window):
    """Time-weighted mean of signal over the last window seconds."""
    start = time[-1] - window
    if start < time[0]:
        raise ValueError("record shorter than the averaging window")
    grid = np.concatenate(([start], time[time > start]))
    values = np.interp(grid, time, signal)
    area = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return area / window


def last_exit(time, signal, final, band=BAND):
    """Time at which signal leaves the band around final for the last time.

    A signal that ends outside the band gives the end of the record.
    """
    tolerance = band * abs(final)
    outside = np.abs(signal - final) > tolerance
    if not outside.any():
        return time[0]
    k = np.nonzero(outside)[0][-1]
    if k == len(time) - 1:
        return time[-1]
    edge = final + tolerance if signal[k] > final else final - tolerance
    fraction = (edge - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def settling(time, current, design, window=FINAL_WINDOW, ramp_start=RAMP_START):
    """Return t_us, ifinal_ua and iratio of one current.

    Outside the ratio limits the time is the run length, so the row fails.
    """
    final = window_average(time, current, window)
    reference = window_average(time, design, window)
    ratio = final / reference if reference > 0 else 0.0
    started = reference >= MIN_DESIGN and RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]
    t_exit = last_exit(time, current, final) if started else time[-1]
    return (t_exit - ramp_start) * 1e6, final * 1e6, ratio


def figures(time, currents, ramp_start=RAMP_START):
    """Figures of the row: the later of the tail's and the sink's times, and each one's own."""
    t_tail, itail, tail_ratio = settling(time, currents["i(vtail)"], currents["i(vtaild)"],
                                         ramp_start=ramp_start)
    t_sink, isink, sink_ratio = settling(time, currents["i(vsink)"], currents["i(vsinkd)"],
                                         ramp_start=ramp_start)
    return {
        "t_us": max(t_tail, t_sink),
        "t_tail_us": t_tail,
        "t_sink_us": t_sink,
        "itail_ua": itail,
        "isink_ua": isink,
        "tail_ratio": tail_ratio,
        "sink_ratio": sink_ratio,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, currents = read_waveform(Path(folder) / WAVEFORM)
        result = figures(time, currents)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
