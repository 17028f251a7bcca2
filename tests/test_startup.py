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
TAIL = 20e-6
SINK = 40e-6
TAU = 1e-6
ONSET = 5e-6

# the tail and the sink settle at different, known times
TAIL_ONSET, TAIL_TAU = 5e-6, 1e-6
SINK_ONSET, SINK_TAU = 6e-6, 1.5e-6
TAIL_US = (TAIL_ONSET + TAIL_TAU * math.log(100)) * 1e6
SINK_US = (SINK_ONSET + SINK_TAU * math.log(100)) * 1e6


def settling_wave(time, final, onset=ONSET, tau=TAU):
    rise = np.clip(time - onset, 0, None)
    return np.where(time > onset, final * (1 - np.exp(-rise / tau)), 0.0)


def tail_wave(time):
    return settling_wave(time, TAIL, TAIL_ONSET, TAIL_TAU)


def sink_wave(time):
    return settling_wave(time, SINK, SINK_ONSET, SINK_TAU)


def glitch(time, centre, height, half_width=0.5e-6):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def timebase():
    return np.arange(0, RUN + STEP / 2, STEP)


def record(tail=tail_wave, sink=sink_wave, tail_design=TAIL, sink_design=SINK):
    time = timebase()
    currents = {
        "i(vtail)": tail(time),
        "i(vsink)": sink(time),
        "i(vtaild)": np.full_like(time, tail_design),
        "i(vsinkd)": np.full_like(time, sink_design),
    }
    return time, currents


def write_wrdata(path, time, currents, names=None):
    names = names or startup.COLUMNS[1:]
    rows = [" time              " + "  ".join(f"{name:16s}" for name in names)]
    for k, t in enumerate(time):
        rows.append(" " + "  ".join(f"{value:.10e}" for value in [t] + [currents[n][k] for n in names]))
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env,
                          capture_output=True, text=True)


def parse(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# one current, known answers

def test_exponential_exit():
    time = timebase()
    current = settling_wave(time, TAIL)
    t_us, ifinal_ua, iratio = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx((ONSET + TAU * math.log(100)) * 1e6, abs=0.005)
    assert ifinal_ua == pytest.approx(20.0, rel=1e-4)
    assert iratio == pytest.approx(1.0, rel=1e-4)


def test_late_glitch_above_sets_exit():
    time = timebase()
    current = settling_wave(time, TAIL) + glitch(time, 20e-6, 0.05 * TAIL)
    t_us, _, _ = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx(20.4, abs=0.005)


def test_later_of_two_glitches_wins_below_last():
    time = timebase()
    current = (settling_wave(time, TAIL) + glitch(time, 20e-6, 0.05 * TAIL)
               + glitch(time, 30e-6, -0.05 * TAIL))
    t_us, _, _ = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx(30.4, abs=0.005)


def test_later_of_two_glitches_wins_above_last():
    time = timebase()
    current = (settling_wave(time, TAIL) + glitch(time, 20e-6, -0.05 * TAIL)
               + glitch(time, 30e-6, 0.05 * TAIL))
    t_us, _, _ = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx(30.4, abs=0.005)


def test_glitch_inside_band_is_ignored():
    time = timebase()
    current = settling_wave(time, TAIL) + glitch(time, 30e-6, 0.005 * TAIL)
    t_us, _, _ = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx((ONSET + TAU * math.log(100)) * 1e6, abs=0.005)


def test_unsettled_end_gives_run_length():
    time = timebase()
    current = settling_wave(time, TAIL) + glitch(time, RUN, 0.05 * TAIL)
    t_us, _, _ = startup.settling(time, current, np.full_like(time, TAIL))
    assert t_us == pytest.approx(RUN * 1e6)


# tail and sink together

def test_both_currents_known_answers():
    result = startup.figures(*record())
    assert result["t_tail_us"] == pytest.approx(TAIL_US, abs=0.005)
    assert result["t_sink_us"] == pytest.approx(SINK_US, abs=0.005)
    assert result["t_us"] == pytest.approx(SINK_US, abs=0.005)
    assert result["itail_ua"] == pytest.approx(20.0, rel=1e-4)
    assert result["isink_ua"] == pytest.approx(40.0, rel=1e-4)
    assert result["tail_ratio"] == pytest.approx(1.0, rel=1e-4)
    assert result["sink_ratio"] == pytest.approx(1.0, rel=1e-4)


def test_later_tail_sets_figure():
    slow_tail = lambda t: settling_wave(t, TAIL, 10e-6, 1e-6)
    result = startup.figures(*record(tail=slow_tail))
    expected = (10e-6 + 1e-6 * math.log(100)) * 1e6
    assert result["t_tail_us"] == pytest.approx(expected, abs=0.005)
    assert result["t_sink_us"] == pytest.approx(SINK_US, abs=0.005)
    assert result["t_us"] == pytest.approx(expected, abs=0.005)


def test_later_sink_sets_figure():
    slow_sink = lambda t: settling_wave(t, SINK, 6e-6, 3e-6)
    result = startup.figures(*record(sink=slow_sink))
    expected = (6e-6 + 3e-6 * math.log(100)) * 1e6
    assert result["t_tail_us"] == pytest.approx(TAIL_US, abs=0.005)
    assert result["t_sink_us"] == pytest.approx(expected, abs=0.005)
    assert result["t_us"] == pytest.approx(expected, abs=0.005)


def test_sink_glitch_does_not_move_tail():
    glitched_sink = lambda t: sink_wave(t) + glitch(t, 25e-6, -0.05 * SINK)
    result = startup.figures(*record(sink=glitched_sink))
    assert result["t_tail_us"] == pytest.approx(TAIL_US, abs=0.005)
    assert result["t_sink_us"] == pytest.approx(25.4, abs=0.005)
    assert result["t_us"] == pytest.approx(25.4, abs=0.005)


def test_ramp_start_offset():
    result = startup.figures(*record(), ramp_start=2e-6)
    assert result["t_tail_us"] == pytest.approx(TAIL_US - 2.0, abs=0.005)
    assert result["t_sink_us"] == pytest.approx(SINK_US - 2.0, abs=0.005)
    assert result["t_us"] == pytest.approx(SINK_US - 2.0, abs=0.005)


# currents far from the design current

def test_dead_bias_gives_run_length():
    leakage = lambda t: np.full_like(t, 2e-12)
    result = startup.figures(*record(tail=leakage, sink=leakage))
    assert result["t_us"] == pytest.approx(RUN * 1e6)
    assert result["t_tail_us"] == pytest.approx(RUN * 1e6)
    assert result["t_sink_us"] == pytest.approx(RUN * 1e6)
    assert result["tail_ratio"] < 0.01
    assert result["sink_ratio"] < 0.01


@pytest.mark.parametrize("scale", [0.3, 2.0])
def test_tail_far_from_design_gives_run_length(scale):
    result = startup.figures(*record(tail=lambda t: settling_wave(t, scale * TAIL)))
    assert result["t_us"] == pytest.approx(RUN * 1e6)
    assert result["t_tail_us"] == pytest.approx(RUN * 1e6)
    assert result["t_sink_us"] == pytest.approx(SINK_US, abs=0.005)
    assert result["tail_ratio"] == pytest.approx(scale, rel=1e-3)


@pytest.mark.parametrize("scale", [0.3, 2.0])
def test_sink_far_from_design_gives_run_length(scale):
    result = startup.figures(*record(sink=lambda t: settling_wave(t, scale * SINK)))
    assert result["t_us"] == pytest.approx(RUN * 1e6)
    assert result["t_sink_us"] == pytest.approx(RUN * 1e6)
    assert result["t_tail_us"] == pytest.approx(TAIL_US, abs=0.005)
    assert result["sink_ratio"] == pytest.approx(scale, rel=1e-3)


def test_sink_compared_with_its_own_design_current():
    # 0.8 of the tail's design current, but 0.4 of the sink's own
    result = startup.figures(*record(sink=lambda t: settling_wave(t, 0.8 * TAIL)))
    assert result["sink_ratio"] == pytest.approx(0.4, rel=1e-3)
    assert result["t_us"] == pytest.approx(RUN * 1e6)


def test_dead_design_copy_gives_run_length():
    leakage = 2e-12
    result = startup.figures(*record(tail_design=leakage, sink_design=leakage))
    assert result["t_tail_us"] == pytest.approx(RUN * 1e6)
    assert result["t_sink_us"] == pytest.approx(RUN * 1e6)


# script and input files

def test_script_prints_figures(tmp_path):
    time, currents = record()
    write_wrdata(tmp_path / startup.WAVEFORM, time, currents)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["t_us"] == pytest.approx(SINK_US, abs=0.005)
    assert figures["t_tail_us"] == pytest.approx(TAIL_US, abs=0.005)
    assert figures["t_sink_us"] == pytest.approx(SINK_US, abs=0.005)
    assert figures["itail_ua"] == pytest.approx(20.0, rel=1e-3)
    assert figures["isink_ua"] == pytest.approx(40.0, rel=1e-3)
    assert figures["tail_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["sink_ratio"] == pytest.approx(1.0, rel=1e-3)


def test_script_takes_later_tail(tmp_path):
    time, currents = record(tail=lambda t: settling_wave(t, TAIL, 9e-6, 1e-6))
    write_wrdata(tmp_path / startup.WAVEFORM, time, currents)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["t_us"] == pytest.approx((9e-6 + 1e-6 * math.log(100)) * 1e6, abs=0.005)


def test_swapped_columns_fail(tmp_path):
    time, currents = record()
    names = ["i(vsink)", "i(vtail)", "i(vtaild)", "i(vsinkd)"]
    write_wrdata(tmp_path / startup.WAVEFORM, time, currents, names)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


def test_missing_folder_variable_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_us" not in result.stdout


HEADER = " time  i(vtail)  i(vsink)  i(vtaild)  i(vsinkd)\n"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER + " 0 1e-6 2e-6 2e-5 4e-5\n 1e-9 abc 2e-6 2e-5 4e-5\n",
    HEADER + " 0 1e-6 2e-6 2e-5 4e-5\n 1e-9 1e-6 2e-6 2e-5\n",
    HEADER + " 0 1e-6 2e-6 2e-5 4e-5\n 1e-9 nan 2e-6 2e-5 4e-5\n",
    HEADER + " 1e-9 1e-6 2e-6 2e-5 4e-5\n 0 1e-6 2e-6 2e-5 4e-5\n",
    " time  i(vtail)  i(vdesign)\n 0 1e-6 1e-5\n 1e-9 1e-6 1e-5\n",
    " v(vdd)  i(vtail)  i(vsink)  i(vtaild)  i(vsinkd)\n 0 1e-6 2e-6 2e-5 4e-5\n 1e-9 1e-6 2e-6 2e-5 4e-5\n",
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
    flat = np.full_like(time, TAIL)
    with pytest.raises(ValueError):
        startup.settling(time, flat, flat)
