#!/usr/bin/env python3
"""Writes the synthetic run folder plots_run that tests/test_plots.py reads."""

import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

cases = ROOT / "tests" / "cases"
run = cases / "plots_run"
if run.exists():
    shutil.rmtree(run)

CELLS = """* The cells of bench {bench}
* chop_stage, extracted by Magic
.subckt chop_stage inp inn o1 ph1 ph1b ph2 ph2b vbn vdd vss
.ends
* stage2
.subckt stage2 o1 out cm vbn vdd vss
.ends
"""


def folder(bench, point, title):
    path = run / "spec" / bench / point
    path.mkdir(parents=True)
    (path / "run.sp").write_text(title + "\n.end\n")
    (path / "cells.spice").write_text(CELLS.format(bench=bench))
    return path


def write_columns(path, names, columns):
    lines = [" ".join(f"{n:<17}" for n in names).rstrip()]
    for row in zip(*columns):
        lines.append(" ".join(f"{v: .9e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


# loop: magnitude and phase straight in log frequency, so the answers are exact
f = 10 ** np.arange(1, 8.0001, 0.1)
def loop(fc, pm, slope):
    mag = fc / f
    ph = np.radians(pm - 180 + slope * np.log10(f / fc))
    return mag * np.exp(1j * ph)


lg, lgu = loop(20e3, 60.0, -30.0), loop(2e6, 45.0, -20.0)
p = folder("loop", "tt", "* run at tt, 1.8 V, 27 C")
write_columns(p / "loop.dat", ["frequency", "lg", "lg", "lgu", "lgu"], [f, lg.real, lg.imag, lgu.real, lgu.imag])
(p / "run.log").write_text("ugf = 2.000000e+04\npm_deg = 60\nugf_unity_mhz = 2\npm_unity_deg = 45\nugf_khz = 20\n")

# closed loop: flat 40 dB to the corner, then -20 dB a decade
fa = 10 ** np.arange(1, 7.0001, 0.05)
def closed(corner):
    mag_db = np.where(fa <= corner, 40.0, 40.0 - 20 * np.log10(fa / corner))
    return 10 ** (mag_db / 20) * np.exp(-1j * np.arctan(fa / corner))


for point, corner, title in (("tt", 1e4, "* run at tt, 1.8 V, 27 C"),
                             ("ss", 10 ** 3.8, "* run at ss, 1.6 V, -40 C, res high, cap high")):
    p = folder("ac", point, title)
    h = closed(corner)
    write_columns(p / "closed_loop.dat", ["frequency", "closed_loop", "closed_loop"], [fa, h.real, h.imag])
    (p / "run.log").write_text(f"g0_db = 40\nbw_khz = {corner * 10 ** 0.15 / 1e3:.6g}\n")

# start-up: the tail's last exit is a glitch after it has settled
t = np.arange(0, 60e-6 + 1e-12, 250e-9)
def settle(final, onset, tau):
    return np.where(t > onset, final * (1 - np.exp(-np.clip(t - onset, 0, None) / tau)), 0.0)


tail = settle(20e-6, 5e-6, 1e-6) + 0.5e-6 * np.clip(1 - np.abs(t - 15e-6) / 0.5e-6, 0, None)
sink = settle(40e-6, 6e-6, 1.5e-6)
p = folder("startup", "tt_vdd_1.6", "* run at tt, 1.6 V, 27 C")
write_columns(p / "startup.dat", startup.COLUMNS, [t, tail, sink, np.full_like(t, 20e-6), np.full_like(t, 40e-6)])
result = startup.figures(*startup.read_waveform(p / "startup.dat"))
(p / "post.log").write_text("".join(f"{k} = {v:.4f}\n" for k, v in result.items()))

# offset: five samples at the worst point
samples = np.array([-20.0, 10.0, 35.0, -5.0, 15.0])
mean, sigma = samples.mean(), samples.std(ddof=1)
for k, v in enumerate(samples, start=1):
    p = folder("offset", f"ss_temp_85_vdd_1.6_sample_{k}", "* run at ss, 1.6 V, 85 C, res high, cap high")
    (p / "post.log").write_text(f"vos_uv = {v:g}\nripple_mvpp = 8\n")
lo, hi = mean - 3 * sigma, mean + 3 * sigma
(run / "spec" / "values.csv").write_text(
    "row,where,value,unit,netlist\n"
    f'offset,"tt temp=-40 vdd=1.6, 3sigma of 5 samples",-60.5,uV,schematic\n'
    f'offset,"tt temp=-40 vdd=1.6, 3sigma of 5 samples",40.25,uV,schematic\n'
    f'offset,"ss temp=85 vdd=1.6, 3sigma of 5 samples",{float(lo)!r},uV,schematic\n'
    f'offset,"ss temp=85 vdd=1.6, 3sigma of 5 samples",{float(hi)!r},uV,schematic\n'
    "phase_margin,tt,60,deg,schematic\n"
    "unity_phase_margin,tt,45,deg,schematic\n"
    f"bandwidth,tt,{1e4 * 10 ** 0.15 / 1e3:.6g},kHz,schematic\n"
    f"bandwidth,ss,{10 ** 3.8 * 10 ** 0.15 / 1e3:.6g},kHz,schematic\n"
    f"startup,tt vdd=1.6,{result['t_us']:.4f},us,schematic\n")
