#!/usr/bin/env python3
"""Output swing at 1 % compression of the incremental closed-loop gain.

benches/swing.sp leaves $SIGNOFF_DIR/swing.txt: a header line
"v-sweep vin vout" and one line of three numbers (V, V, V) for each point of a dc sweep of the input in
increasing order, the input counted from the reference. The incremental gain
is taken at the sweep point nearest zero input, and the swing ends where the gain, walking
out from there, first falls below 99 % of it.

    swing_high_v, swing_low_v   output voltage at each end
    range_high_mv, range_low_mv input at each end, from the reference
    gain_mid                    the incremental gain at zero input

The script exits non-zero, with a message and no figure, when the record is
unreadable or a compression point lies outside the sweep.
"""

import os
import sys
from pathlib import Path

import numpy as np

COMPRESSION = 0.99
HEADER = ["v-sweep", "vin", "vout"]
MIN_POINTS = 50


class RecordError(Exception):
    pass


def read_record(path):
    lines = Path(path).read_text().split("\n")
    if not lines or lines[0].split() != HEADER:
        raise RecordError(f"{path}: header is not '{' '.join(HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not numbers: {line!r}")
        if len(values) != 3 or not all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: expected three finite numbers: {line!r}")
        rows.append(values[1:])
    if len(rows) < MIN_POINTS:
        raise RecordError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: input does not rise from point to point")
    return data[:, 0], data[:, 1]


def crossing(vin, vout, gain, limit, indices):
    # linear interpolation between the last point above the limit and the first below
    previous = None
    for index in indices:
        if gain[index] < limit:
            if previous is None:
                raise RecordError("the gain at the reference is already compressed")
            share = (gain[previous] - limit) / (gain[previous] - gain[index])
            return (vin[previous] + share * (vin[index] - vin[previous]),
                    vout[previous] + share * (vout[index] - vout[previous]))
        previous = index
    raise RecordError("the gain does not fall by 1 % inside the sweep")


def swing(vin, vout):
    # gain at the midpoints between sweep points
    middle_in = (vin[1:] + vin[:-1]) / 2
    middle_out = (vout[1:] + vout[:-1]) / 2
    gain = np.diff(vout) / np.diff(vin)
    centre = int(np.argmin(np.abs(middle_in)))
    limit = COMPRESSION * gain[centre]
    high_in, high_out = crossing(middle_in, middle_out, gain, limit, range(centre, len(gain)))
    low_in, low_out = crossing(middle_in, middle_out, gain, limit, range(centre, -1, -1))
    return {
        "swing_high_v": high_out,
        "swing_low_v": low_out,
        "range_high_mv": 1e3 * high_in,
        "range_low_mv": 1e3 * low_in,
        "gain_mid": gain[centre],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = swing(*read_record(folder / "swing.txt"))
    except (OSError, RecordError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
