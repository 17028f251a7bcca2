#!/usr/bin/env python3
"""gm/ID tables of the SKY130 core devices, from ngspice DC sweeps.

Without arguments every table is built into build/gmid/, one CSV for each
device and corner. With --lookup, one operating point is interpolated from a
table, which is built first if it is missing:

    python3 tools/gmid.py --lookup nfet_01v8_lvt tt 1 --gm-id 20

PMOS rows hold magnitudes (source-referred VGS, VDS, VTH and VDSAT), so both
polarities read the same way.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gmid"

# lengths in um (pfet_01v8_lvt has no model below 0.35 um)
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8": {"polarity": "p", "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "nfet_01v8_lvt": {"polarity": "n", "lengths": [0.15, 0.5, 1, 2, 4, 8]},
    "pfet_01v8_lvt": {"polarity": "p", "lengths": [0.35, 0.5, 1, 2, 4, 8]},
}
CORNERS = {"tt": 27, "ss": -40, "ff": 85}

WIDTH = 4.0
VDS_VALUES = [0.3, 0.9]
VGS_MAX = 1.8
VGS_STEP = 0.01
JOBS = 2

QUANTITIES = ["gm", "gds", "cgg", "vth", "vdsat", "id"]
COLUMNS = ["device", "corner", "temp", "l_um", "vds", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat"]
UNITS = {"id_per_w": "A/um", "vgs": "V", "gm_gds": "", "vdsat": "V", "ft_hz": "Hz", "vth": "V"}

ERROR_LINE = re.compile(r"\berror\b|could not find|interrupted|aborted|timestep too small|no such vector", re.IGNORECASE)


class GmidError(Exception):
    pass


def device_name(name):
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise GmidError(f"unknown device {name} (known: {', '.join(DEVICES)})")
    return short


def corner_temp(corner):
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    return CORNERS[corner]


def model_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"


def vector(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def sweep_points(step):
    count = round(VGS_MAX / step)
    if count < 2 or abs(count * step - VGS_MAX) > 1e-9:
        raise GmidError(f"VGS step {step} V does not divide {VGS_MAX} V")
    return count + 1


# deck

def deck_text(device, corner, lengths, vds_values, step):
    sign = 1 if DEVICES[device]["polarity"] == "n" else -1
    temp = corner_temp(corner)
    junction = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)

    lines = [
        f"gm/ID sweep of sky130_fd_pr__{device} at {corner}",
        f".lib {model_library()} {corner}",
        f".temp {temp}",
        f"vd d 0 {sign * vds_values[0]}",
        "vg g 0 0",
    ]
    # source and bulk at ground, so a PMOS sees negative gate and drain voltages
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1 "
                     f"ad={junction:g} as={junction:g} pd={perimeter:g} ps={perimeter:g}")

    names = [vector(index, device, quantity) for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "save " + " ".join(names),
    ]
    for number, vds in enumerate(vds_values):
        lines += [
            f"alter vd dc={sign * vds}",
            f"dc vg 0 {sign * VGS_MAX} {sign * step}",
            f"wrdata sweep{number}.txt " + " ".join(names),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice

def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_ngspice(deck, folder, program="ngspice"):
    executable = shutil.which(program)
    if executable is None:
        raise GmidError(f"{program} not found on PATH")
    folder = Path(folder)
    (folder / "sweep.sp").write_text(deck)

    # the run's own start-up file sets the kit's compatibility mode and keeps a user's out
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([executable, "-b", "sweep.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)

    errors = ngspice_errors(log)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise GmidError(f"ngspice failed on {folder / 'sweep.sp'}: {reason}")
    return log


def parse_wrdata(text, names, points):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise GmidError("empty sweep output")
    header = [name.lower() for name in lines[0]]
    expected = ["v-sweep"] + [name.lower() for name in names]
    if header != expected:
        raise GmidError(f"sweep header holds {' '.join(lines[0][:3])} ..., not the vectors asked for")
    rows = lines[1:]
    if len(rows) != points:
        raise GmidError(f"sweep holds {len(rows)} points, not {points}")

    columns = {name: [] for name in expected}
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(expected):
            raise GmidError(f"sweep line {number} has {len(fields)} fields, not {len(expected)}")
        for name, field in zip(expected, fields):
            try:
                value = float(field)
            except ValueError:
                raise GmidError(f"sweep line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise GmidError(f"sweep line {number}: {field} is not finite")
            columns[name].append(value)
    return columns


# table

def table_rows(device, corner, lengths, vds, columns):
    rows = []
    temp = corner_temp(corner)
    for index, length in enumerate(lengths):
        for point, vgs in enumerate(columns["v-sweep"]):
            value = {quantity: columns[vector(index, device, quantity).lower()][point] for quantity in QUANTITIES}
            current = abs(value["id"])
            gm = value["gm"]
            if current <= 0 or value["gds"] <= 0 or value["cgg"] <= 0:
                raise GmidError(f"{device} {corner} L={length:g} VGS={abs(vgs):.3f}: "
                                f"id, gds or cgg is not positive")
            rows.append({
                "device": device, "corner": corner, "temp": temp, "l_um": length, "vds": vds,
                "vgs": round(abs(vgs), 6),
                "id_per_w": current / WIDTH,
                "gm_id": gm / current,
                "gm_gds": gm / value["gds"],
                "ft_hz": gm / (2 * math.pi * value["cgg"]),
                "vth": abs(value["vth"]),
                "vdsat": abs(value["vdsat"]),
            })
    return rows


def table_path(device, corner, output=OUTPUT):
    return Path(output) / f"{device}_{corner}.csv"


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w", newline="") as stream:
        stream.write(f"# generated by tools/gmid.py from ngspice DC sweeps, W = {WIDTH:g} um, VSB = 0\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})
    temporary.replace(path)


def build_table(device, corner, lengths=None, vds_values=VDS_VALUES, step=VGS_STEP, output=OUTPUT, program="ngspice"):
    device = device_name(device)
    corner_temp(corner)
    lengths = lengths or DEVICES[device]["lengths"]
    points = sweep_points(step)
    deck = deck_text(device, corner, lengths, vds_values, step)
    names = [vector(index, device, quantity) for index in range(len(lengths)) for quantity in QUANTITIES]

    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_{corner}_") as folder:
        run_ngspice(deck, folder, program)
        rows = []
        for number, vds in enumerate(vds_values):
            output_file = Path(folder, f"sweep{number}.txt")
            if not output_file.exists():
                raise GmidError(f"ngspice wrote no {output_file.name} for {device} {corner}")
            columns = parse_wrdata(output_file.read_text(), names, points)
            rows += table_rows(device, corner, lengths, vds, columns)

    path = table_path(device, corner, output)
    write_table(path, rows)
    return path


def build_all(devices, corners, lengths=None, step=VGS_STEP, output=OUTPUT, jobs=JOBS):
    work = [(device_name(device), corner) for device in devices for corner in corners]
    for _, corner in work:
        corner_temp(corner)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_table, device, corner, lengths, VDS_VALUES, step, output): (device, corner)
                   for device, corner in work}
        paths = []
        for future in concurrent.futures.as_completed(futures):
            paths.append(future.result())
            print(f"wrote {paths[-1].relative_to(ROOT) if paths[-1].is_relative_to(ROOT) else paths[-1]}")
    return paths


# lookup

def read_table(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise GmidError(f"cannot read {path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise GmidError(f"{path}: columns are not {','.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise GmidError(f"{path} line {number}: wrong number of fields")
        converted = {"device": row["device"], "corner": row["corner"]}
        for name in COLUMNS[2:]:
            try:
                converted[name] = float(row[name])
            except ValueError:
                raise GmidError(f"{path} line {number}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(converted[name]):
                raise GmidError(f"{path} line {number}: {name} is not finite")
        rows.append(converted)
    if not rows:
        raise GmidError(f"{path} holds no rows")
    return rows


def select_curve(rows, length, vds):
    lengths = sorted({row["l_um"] for row in rows})
    vds_values = sorted({row["vds"] for row in rows})
    if not any(math.isclose(length, value) for value in lengths):
        raise GmidError(f"no L = {length:g} um in the table (has {', '.join(f'{value:g}' for value in lengths)})")
    if not any(math.isclose(vds, value) for value in vds_values):
        raise GmidError(f"no VDS = {vds:g} V in the table (has {', '.join(f'{value:g}' for value in vds_values)})")
    curve = sorted((row for row in rows if math.isclose(row["l_um"], length) and math.isclose(row["vds"], vds)),
                   key=lambda row: row["vgs"])
    if len(curve) < 2 or any(later["vgs"] <= earlier["vgs"] for earlier, later in zip(curve, curve[1:])):
        raise GmidError(f"the curve at L = {length:g} um, VDS = {vds:g} V has repeated or too few VGS points")
    return curve


def at_gm_id(curve, target):
    """Interpolate a curve where gm/ID falls through target, above the gm/ID peak.

    Below the peak, leakage bends gm/ID down again at very low VGS, so only the
    falling branch is searched.
    """
    values = [row["gm_id"] for row in curve]
    peak = max(range(len(values)), key=values.__getitem__)
    if target > values[peak]:
        raise GmidError(f"gm/ID {target:g} is above the curve's peak of {values[peak]:.3g}")
    if target == values[peak]:
        return {name: curve[peak][name] for name in UNITS}

    for index in range(peak + 1, len(curve)):
        if values[index] <= target:
            before, after = curve[index - 1], curve[index]
            fraction = (values[index - 1] - target) / (values[index - 1] - values[index])
            point = {name: before[name] + fraction * (after[name] - before[name]) for name in UNITS}
            # current is exponential in VGS in weak inversion, so it is interpolated in log
            point["id_per_w"] = math.exp(math.log(before["id_per_w"])
                                         + fraction * (math.log(after["id_per_w"]) - math.log(before["id_per_w"])))
            return point
    raise GmidError(f"gm/ID {target:g} is below the curve's lowest value of {min(values[peak:]):.3g}")


def lookup(device, corner, length, gm_id, vds=VDS_VALUES[-1], output=OUTPUT):
    device = device_name(device)
    corner_temp(corner)
    path = table_path(device, corner, output)
    if not path.exists():
        build_table(device, corner, output=output)
    return at_gm_id(select_curve(read_table(path), length, vds), gm_id)


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "CORNER", "L_UM"),
                        help="interpolate one point of a table")
    parser.add_argument("--gm-id", type=float, help="gm/ID of the lookup, 1/V")
    parser.add_argument("--vds", type=float, default=VDS_VALUES[-1], help="VDS of the lookup (default %(default)s V)")
    parser.add_argument("--device", nargs="+", default=list(DEVICES), help="devices to build")
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), help="corners to build")
    parser.add_argument("--length", nargs="+", type=float, help="lengths to build in um (default: each device's own)")
    parser.add_argument("--step", type=float, default=VGS_STEP, help="VGS step (default %(default)s V)")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="table folder (default build/gmid)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=[1, 2], help="ngspice runs at a time")
    options = parser.parse_args(arguments)

    try:
        if options.lookup:
            if options.gm_id is None:
                parser.error("--lookup needs --gm-id")
            device, corner, length = options.lookup
            try:
                length = float(length)
            except ValueError:
                parser.error(f"length {length!r} is not a number")
            point = lookup(device, corner, length, options.gm_id, options.vds, options.out)
            for name, unit in UNITS.items():
                print(f"{name} = {point[name]:.4g} {unit}".rstrip())
        else:
            build_all(options.device, options.corner, options.length, options.step, options.out, options.jobs)
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
