#!/usr/bin/env python3
"""Figures of the chopped offset and gain benches, averaged over whole chop periods.

The deck ends its transient with

    set wr_singlescale
    set wr_vecnames
    let vo = v(out) - v(ref)
    let vi = v(sig) - v(ref)
    wrdata chopped.txt vo vi

which leaves $SIGNOFF_DIR/chopped.txt: a header line "time vo vi", then one
line of three numbers (s, V, V) for every time point, in time order. The
offset deck also writes $SIGNOFF_DIR/gain.txt, one line
"closed_loop_gain = NUMBER" from an .ac at 10 Hz of the same netlist and
sample with the clock held, and $SIGNOFF_DIR/balance.txt, a header line
"time balance" and the record of v(o1) - v(g).

    python3 benches/chopped.py offset --period-us 4 --end-us 120 --periods 10
        vos_uv            mean of vo over the periods that end at 120 us, divided by
                          the closed-loop gain of gain.txt
        ripple_mvpp       mean over those periods of the peak-to-peak vo in each
        closed_loop_gain  the gain that vos_uv was divided by
        o1_minus_g_mv     mean of v(o1) - v(g) over the same periods
        ripple_settle_us  from the clock's start (--start-us) to the end of the last whole
                          period whose peak-to-peak vo exceeds the final ripple (ripple_mvpp)
                          by more than --band-mvpp

    python3 benches/chopped.py gain --period-us 4 --end-us 120 --end-us 240 --periods 10
        gain_db      20 log10 of the vo step over the vi step, each the mean over
                     the periods that end at the first end less that at the second
        vo_step_mv, vi_step_mv

Each window must lie inside the record and hold at least 20 time points in
every period. The script exits non-zero, with a message and no figure, when it
cannot measure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS_PER_PERIOD = 20
HEADER = ["time", "vo", "vi"]
BALANCE_HEADER = ["time", "balance"]
GAIN_NAME = "closed_loop_gain"

# a gain of 100 set by the feedback network, so anything outside this range is a broken run
GAIN_RANGE = (10.0, 1000.0)


class RecordError(Exception):
    pass


# record

def parse_record(text, header=HEADER):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError("the record is empty")
    if [name.lower() for name in lines[0]] != header:
        raise RecordError(f"the header is {' '.join(lines[0])!r}, not {' '.join(header)!r}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"line {number} holds a value that is not finite")
        values.append(row)
    if len(values) < 2:
        raise RecordError("the record holds fewer than two time points")

    columns = np.array(values).T
    time = columns[0]
    # equal neighbours are kept because ngspice can print two close time points alike
    if np.any(np.diff(time) < 0):
        line = int(np.argmax(np.diff(time) < 0)) + 3
        raise RecordError(f"time goes back at line {line}")
    return tuple(columns)


def parse_gain(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != GAIN_NAME or lines[0][1] != "=":
        raise RecordError(f"the gain file does not hold one line '{GAIN_NAME} = NUMBER'")
    try:
        gain = float(lines[0][2])
    except ValueError:
        raise RecordError(f"the closed-loop gain {lines[0][2]!r} is not a number") from None
    if not math.isfinite(gain) or not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise RecordError(f"the closed-loop gain {gain:g} lies outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}")
    return gain


def read_gain(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not text") from None
    return parse_gain(text)


def read_record(path, header=HEADER):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path} is not text") from None
    return parse_record(text, header)


# windows

def window(time, period, end, count):
    """Start and end of count whole periods ending at end, checked against the record."""
    if period <= 0 or count < 1:
        raise RecordError("the period and the number of periods must be positive")
    start = end - count * period

    # a stop time printed with ten digits can fall short of the exact end by rounding
    slack = 1e-6 * period
    if time[0] > start or time[-1] < end - slack:
        raise RecordError(f"the record spans {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us, "
                          f"not the window {start * 1e6:.6g} to {end * 1e6:.6g} us")
    end = min(end, time[-1])

    for index in range(count):
        low, high = start + index * period, min(start + (index + 1) * period, end)
        points = np.count_nonzero((time >= low) & (time < high))
        if points < MIN_POINTS_PER_PERIOD:
            raise RecordError(f"period {index + 1} of the window ending at {end * 1e6:.6g} us holds "
                              f"{points} time points, fewer than {MIN_POINTS_PER_PERIOD}")
    return start, end


def clip(time, values, start, end):
    """Points of a piecewise-linear record on [start, end], with interpolated edges."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, end, side="left")

    def at(moment, index):
        if index >= len(time):
            return values[-1]
        if index == 0 or time[index] == moment:
            return values[index]
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    times = np.concatenate(([start], time[first:last], [end]))
    points = np.concatenate(([at(start, first)], values[first:last], [at(end, last)]))
    return times, points


def average(time, values, start, end):
    times, points = clip(time, values, start, end)
    area = np.sum(np.diff(times) * (points[1:] + points[:-1]) / 2)
    return area / (end - start)


def mean_swing(time, values, start, end, count):
    period = (end - start) / count
    swings = []
    for index in range(count):
        _, points = clip(time, values, start + index * period, start + (index + 1) * period)
        swings.append(points.max() - points.min())
    return float(np.mean(swings))


# figures

def offset_figures(time, vo, period, end, count, gain):
    start, end = window(time, period, end, count)
    return {
        "vos_uv": average(time, vo, start, end) / gain * 1e6,
        "ripple_mvpp": mean_swing(time, vo, start, end, count) * 1e3,
        "closed_loop_gain": gain,
    }


def settling_time(time, vo, period, start, end, count, band):
    """Time from start to the end of the last whole period whose swing exceeds the final one by band.

    The final swing is the mean over the count periods that end at end, and 0 means that no
    period after start exceeds it by band.
    """
    if band <= 0:
        raise RecordError("the settling band must be positive")
    first, end = window(time, period, end, count)
    if start < time[0] or start >= first:
        raise RecordError(f"the clock's start at {start * 1e6:.6g} us lies outside the record or inside the final window")
    final = mean_swing(time, vo, first, end, count)
    periods = int((end - start) / period + 1e-6)
    settled = 0.0
    for index in range(periods):
        low, high = start + index * period, start + (index + 1) * period
        points = np.count_nonzero((time >= low) & (time < high))
        if points < MIN_POINTS_PER_PERIOD:
            raise RecordError(f"the period from {low * 1e6:.6g} us holds {points} time points, fewer than {MIN_POINTS_PER_PERIOD}")
        _, values = clip(time, vo, low, high)
        if values.max() - values.min() > final + band:
            settled = high - start
    return settled


def gain_figures(time, vo, vi, period, ends, count):
    first, second = sorted(ends)
    if second - first < count * period * (1 - 1e-9):
        raise RecordError("the two windows overlap")
    levels = []
    for end in ends:
        start, end = window(time, period, end, count)
        levels.append((average(time, vo, start, end), average(time, vi, start, end)))
    vo_step = levels[0][0] - levels[1][0]
    vi_step = levels[0][1] - levels[1][1]

    if vi_step == 0:
        raise RecordError("vi is the same in both windows")
    ratio = vo_step / vi_step
    if ratio <= 0:
        raise RecordError(f"vo steps by {vo_step * 1e3:.4g} mV against {vi_step * 1e3:.4g} mV of vi, "
                          "so the gain is not positive")
    return {"gain_db": 20 * math.log10(ratio), "vo_step_mv": vo_step * 1e3, "vi_step_mv": vi_step * 1e3}


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["offset", "gain"])
    parser.add_argument("--period-us", type=float, required=True, help="chop period")
    parser.add_argument("--end-us", type=float, action="append", required=True,
                        help="end of an averaging window (offset: once, gain: before and after the step)")
    parser.add_argument("--periods", type=int, default=10, help="whole periods a window holds (default %(default)s)")
    parser.add_argument("--file", type=Path, help="record (default $SIGNOFF_DIR/chopped.txt)")
    parser.add_argument("--gain-file", type=Path, help="closed-loop gain, offset only (default $SIGNOFF_DIR/gain.txt)")
    parser.add_argument("--balance-file", type=Path, help="v(o1) - v(g), offset only (default $SIGNOFF_DIR/balance.txt)")
    parser.add_argument("--start-us", type=float, help="first clock edge, for the ripple's settling (offset only)")
    parser.add_argument("--band-mvpp", type=float, default=1.0, help="settling band over the final ripple (default %(default)s)")
    options = parser.parse_args(arguments)

    wanted = {"offset": 1, "gain": 2}[options.mode]
    if len(options.end_us) != wanted:
        parser.error(f"{options.mode} takes --end-us {wanted} time{'s' if wanted > 1 else ''}")

    def default(path, name):
        if path is not None:
            return path
        if not os.environ.get("SIGNOFF_DIR"):
            raise RecordError(f"SIGNOFF_DIR is not set and no file is given for {name}")
        return Path(os.environ["SIGNOFF_DIR"]) / name

    try:
        time, vo, vi = read_record(default(options.file, "chopped.txt"))

        period = options.period_us / 1e6
        ends = [end / 1e6 for end in options.end_us]
        if options.mode == "offset":
            if options.start_us is None:
                raise RecordError("offset takes --start-us, the clock's first edge")
            gain = read_gain(default(options.gain_file, "gain.txt"))
            figures = offset_figures(time, vo, period, ends[0], options.periods, gain)
            balance_time, balance = read_record(default(options.balance_file, "balance.txt"), BALANCE_HEADER)
            start, end = window(balance_time, period, ends[0], options.periods)
            figures["o1_minus_g_mv"] = average(balance_time, balance, start, end) * 1e3
            figures["ripple_settle_us"] = settling_time(time, vo, period, options.start_us / 1e6, ends[0],
                                                        options.periods, options.band_mvpp / 1e3) * 1e6
        else:
            figures = gain_figures(time, vo, vi, period, ends, options.periods)
    except RecordError as error:
        print(f"chopped: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
