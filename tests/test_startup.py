import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup.py"

spec = importlib.util.spec_from_file_location("startup", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

STEP = 10e-9
RUN = 60e-6
DESIGN = 10e-6
TAU = 1e-6
ONSET = 5e-6


def settling_wave(time, final=DESIGN):
    rise = np.clip(time - ONSET, 0, None)
    return np.where(time > ONSET, final * (1 - np.exp(-rise / TAU)), 0.0)


def glitch(time, centre, height, half_width=0.5e-6):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def record(current, design=DESIGN):
    time = np.arange(0, RUN + STEP / 2, STEP)
    return time, current(time), np.full_like(time, design)


def write_wrdata(path, time, current, design):
    rows = [" time              i(vtail)          i(vdesign)"]
    rows += [f" {t:.10e}  {i:.10e}  {d:.10e}" for t, i, d in zip(time, current, design)]
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)


# known answers

def test_exponential_exit():
    time, current, design = record(settling_wave)
    t_us, ifinal_ua, iratio = startup.settling(time, current, design)
    expected = (ONSET + TAU * math.log(100)) * 1e6
    assert t_us == pytest.approx(expected, abs=0.005)
    assert ifinal_ua == pytest.approx(10.0, rel=1e-4)
    assert iratio == pytest.approx(1.0, rel=1e-4)


def test_late_glitch_above_sets_exit():
    time, current, design = record(lambda t: settling_wave(t) + glitch(t, 20e-6, 0.05 * DESIGN))
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx(20.4, abs=0.005)


def test_later_of_two_glitches_wins_below_last():
    time, current, design = record(
        lambda t: settling_wave(t) + glitch(t, 20e-6, 0.05 * DESIGN) + glitch(t, 30e-6, -0.05 * DESIGN))
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx(30.4, abs=0.005)


def test_later_of_two_glitches_wins_above_last():
    time, current, design = record(
        lambda t: settling_wave(t) + glitch(t, 20e-6, -0.05 * DESIGN) + glitch(t, 30e-6, 0.05 * DESIGN))
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx(30.4, abs=0.005)


def test_glitch_inside_band_is_ignored():
    time, current, design = record(lambda t: settling_wave(t) + glitch(t, 30e-6, 0.005 * DESIGN))
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx((ONSET + TAU * math.log(100)) * 1e6, abs=0.005)


def test_ramp_start_offset():
    time, current, design = record(settling_wave)
    t_us, _, _ = startup.settling(time, current, design, ramp_start=2e-6)
    assert t_us == pytest.approx((ONSET - 2e-6 + TAU * math.log(100)) * 1e6, abs=0.005)


def test_unsettled_end_gives_run_length():
    time, current, design = record(lambda t: settling_wave(t) + glitch(t, RUN, 0.05 * DESIGN))
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx(RUN * 1e6)


# a bias that never starts

def test_dead_bias_gives_run_length():
    time, current, design = record(lambda t: np.full_like(t, 2e-12))
    t_us, ifinal_ua, iratio = startup.settling(time, current, design)
    assert t_us == pytest.approx(RUN * 1e6)
    assert ifinal_ua < 1e-3
    assert iratio < 0.01


@pytest.mark.parametrize("scale", [0.3, 2.0])
def test_final_far_from_design_gives_run_length(scale):
    time, current, design = record(lambda t: settling_wave(t, scale * DESIGN))
    t_us, _, iratio = startup.settling(time, current, design)
    assert t_us == pytest.approx(RUN * 1e6)
    assert iratio == pytest.approx(scale, rel=1e-3)


def test_dead_design_copy_gives_run_length():
    leakage = 2e-12
    time, current, design = record(lambda t: np.full_like(t, leakage), design=leakage)
    t_us, _, _ = startup.settling(time, current, design)
    assert t_us == pytest.approx(RUN * 1e6)


# script and input files

def test_script_prints_figures(tmp_path):
    time, current, design = record(settling_wave)
    write_wrdata(tmp_path / startup.WAVEFORM, time, current, design)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["t_us"]) == pytest.approx((ONSET + TAU * math.log(100)) * 1e6, abs=0.005)
    assert float(figures["ifinal_ua"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["iratio"]) == pytest.approx(1.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_missing_folder_variable_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", [
    "",
    " time  i(vtail)  i(vdesign)\n",
    " time  i(vtail)  i(vdesign)\n 0 1e-6 1e-5\n 1e-9 abc 1e-5\n",
    " time  i(vtail)  i(vdesign)\n 0 1e-6 1e-5\n 1e-9 1e-6\n",
    " time  i(vtail)  i(vdesign)\n 0 1e-6 1e-5\n 1e-9 nan 1e-5\n",
    " time  i(vtail)  i(vdesign)\n 1e-9 1e-6 1e-5\n 0 1e-6 1e-5\n",
    " v(vdd)  i(vtail)\n 0 1e-6\n 1e-9 1e-6\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / startup.WAVEFORM
    path.write_text(text)
    with pytest.raises(ValueError):
        startup.read_waveform(path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_short_record_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError):
        startup.settling(time, np.full_like(time, DESIGN), np.full_like(time, DESIGN))
