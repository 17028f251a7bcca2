#!/usr/bin/env python3
"""Settling time of the bias start-up bench, from the waveform that the deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM = "startup.dat"
BAND = 0.01
FINAL_WINDOW = 5e-6
RAMP_START = 0.0
RATIO_LIMITS = (0.5, 1.5)

# a dead core in both copies would give a ratio near 1 on leakage alone
MIN_DESIGN = 1e-6


def read_waveform(path):
    """Return time, ramped-copy current and design-copy current."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    header = lines[0].split()
    if header[:1] != ["time"] or len(header) != 3:
        raise ValueError(f"{path}: unexpected header {lines[0]!r}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path}: rows must have 3 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 2]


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
    """Return t_us, ifinal_ua and iratio.

    Outside the ratio limits the time is the run length, so the row fails.
    """
    final = window_average(time, current, window)
    reference = window_average(time, design, window)
    ratio = final / reference if reference > 0 else 0.0
    started = reference >= MIN_DESIGN and RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]
    t_exit = last_exit(time, current, final) if started else time[-1]
    return (t_exit - ramp_start) * 1e6, final * 1e6, ratio


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, current, design = read_waveform(Path(folder) / WAVEFORM)
        t_us, ifinal_ua, iratio = settling(time, current, design)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"t_us = {t_us:.4f}")
    print(f"ifinal_ua = {ifinal_ua:.4f}")
    print(f"iratio = {iratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
