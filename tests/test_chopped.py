import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chopped  # noqa: E402

PERIOD = 4e-6
END = 120e-6
COUNT = 10
GAIN = 100.0


def triangle(time, low, high):
    # low at each period's start and end, high at its middle
    phase = (time % PERIOD) / PERIOD
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


def settling_record(offset, ripple, points_per_period=100):
    """Settled output offset plus a triangle ripple, after a large settling error.

    The error ends exactly where the window starts, so a window that is too long
    or shifted early picks it up.
    """
    time = np.linspace(0, END, int(END / PERIOD) * points_per_period + 1)
    vo = offset + triangle(time, -ripple / 2, ripple / 2)
    vo[time < END - COUNT * PERIOD - 1e-12] += 0.5
    return time, vo, np.zeros_like(time)


def record_text(time, vo, vi):
    lines = [" time            vo              vi             "]
    lines += [f" {t:.10e} {a: .10e} {b: .10e} " for t, a, b in zip(time, vo, vi)]
    return "\n".join(lines) + "\n"


def run_script(arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "chopped.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# offset

def test_offset_and_ripple_known_answer():
    time, vo, _ = settling_record(offset=1.5e-3, ripple=40e-3)
    figures = chopped.offset_figures(time, vo, PERIOD, END, COUNT, GAIN)
    assert figures["vos_uv"] == pytest.approx(15.0, abs=1e-6)
    assert figures["ripple_mvpp"] == pytest.approx(40.0, abs=1e-6)


def test_window_shifted_by_half_a_period_is_wrong():
    time, vo, _ = settling_record(offset=1.5e-3, ripple=40e-3)
    shifted = chopped.offset_figures(time, vo, PERIOD, END - PERIOD / 2, COUNT, GAIN)
    assert abs(shifted["vos_uv"] - 15.0) > 100
    assert abs(shifted["ripple_mvpp"] - 40.0) > 10


def test_wrong_period_count_is_wrong():
    time, vo, _ = settling_record(offset=1.5e-3, ripple=40e-3)
    assert abs(chopped.offset_figures(time, vo, PERIOD, END, COUNT + 1, GAIN)["vos_uv"] - 15.0) > 100


def test_average_is_time_weighted():
    # plateau of +1 V for 0.45 period sampled densely, -1 V for 0.45 period sampled sparsely,
    # joined by ramps of 0.05 period; the time average is zero, the sample mean near 0.6 V
    pattern_time, pattern_value = [], []
    for fraction in np.linspace(0, 0.45, 80, endpoint=False):
        pattern_time.append(fraction)
        pattern_value.append(1.0)
    for fraction in np.linspace(0.5, 0.95, 12, endpoint=False):
        pattern_time.append(fraction)
        pattern_value.append(-1.0)
    pattern_time += [0.45, 0.95]
    pattern_value += [1.0, -1.0]
    order = np.argsort(pattern_time)
    pattern_time = np.array(pattern_time)[order]
    pattern_value = np.array(pattern_value)[order]

    periods = int(END / PERIOD)
    time = np.concatenate([(index + pattern_time) * PERIOD for index in range(periods)] + [[END]])
    vo = np.concatenate([pattern_value] * periods + [[1.0]])
    start = END - COUNT * PERIOD
    inside = (time >= start) & (time <= END)
    assert np.mean(vo[inside]) > 0.5

    figures = chopped.offset_figures(time, vo, PERIOD, END, COUNT, GAIN)
    assert figures["vos_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ripple_mvpp"] == pytest.approx(2000.0)


def test_window_edges_are_interpolated():
    # a ramp sampled off the window's edges: its mean is exactly the value at the window's middle
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0.0, 130e-6], rng.uniform(0, 130e-6, 3000)]))
    vo = 2e3 * time
    start, end = chopped.window(time, PERIOD, END, COUNT)
    assert chopped.average(time, vo, start, end) == pytest.approx(2e3 * (start + end) / 2, rel=1e-12)


def test_repeated_time_point_is_accepted():
    time, vo, vi = settling_record(offset=1e-3, ripple=10e-3)
    time = np.insert(time, 2000, time[2000])
    vo = np.insert(vo, 2000, vo[2000])
    vi = np.insert(vi, 2000, vi[2000])
    text = record_text(time, vo, vi)
    parsed = chopped.parse_record(text)
    assert chopped.offset_figures(parsed[0], parsed[1], PERIOD, END, COUNT, GAIN)["vos_uv"] == pytest.approx(10.0, abs=1e-4)


# gain

def gain_record(gain, step_sign=1):
    """vi steps from +2 mV to -2 mV at 140 us; vo follows with an offset and ripple."""
    time = np.linspace(0, 2 * END, 2 * int(END / PERIOD) * 100 + 1)
    vi = np.where(time < END + 5 * PERIOD, 2e-3, -2e-3)
    vo = step_sign * gain * vi + 3e-3 + triangle(time, -20e-3, 20e-3)
    return time, vo, vi


def test_gain_known_answer():
    time, vo, vi = gain_record(gain=100)
    figures = chopped.gain_figures(time, vo, vi, PERIOD, [END, 2 * END], COUNT)
    assert figures["gain_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["vo_step_mv"] == pytest.approx(400.0, abs=1e-4)
    assert figures["vi_step_mv"] == pytest.approx(4.0, abs=1e-6)


def test_gain_windows_in_either_order():
    time, vo, vi = gain_record(gain=95)
    figures = chopped.gain_figures(time, vo, vi, PERIOD, [2 * END, END], COUNT)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(95), abs=1e-6)
    assert figures["vi_step_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_inverted_output_step_fails():
    time, vo, vi = gain_record(gain=100, step_sign=-1)
    with pytest.raises(chopped.RecordError, match="not positive"):
        chopped.gain_figures(time, vo, vi, PERIOD, [END, 2 * END], COUNT)


def test_missing_input_step_fails():
    time, vo, _ = gain_record(gain=100)
    with pytest.raises(chopped.RecordError):
        chopped.gain_figures(time, vo, np.zeros_like(time), PERIOD, [END, 2 * END], COUNT)


def test_overlapping_windows_fail():
    time, vo, vi = gain_record(gain=100)
    with pytest.raises(chopped.RecordError, match="overlap"):
        chopped.gain_figures(time, vo, vi, PERIOD, [END, END + 20e-6], COUNT)


# bad records

GOOD = record_text(*settling_record(offset=1e-3, ripple=10e-3))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD.replace("time", "t", 1), "header"),
    (GOOD.replace(" vi ", " vx ", 1), "header"),
    (GOOD.replace("e-05", "e-0x", 1), "not a number"),
    (GOOD.replace("e-05 ", "e-05 1.0 ", 1), "fields"),
    (GOOD.replace("e-05 ", "e-05\n", 1), "fields"),
    ("\n".join(GOOD.splitlines()[:5] + [" 1.6e-07 nan 0.0"] + GOOD.splitlines()[6:]), "finite"),
    (GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[1] + "\n", "fewer than two"),
])
def test_garbled_record_fails(text, message):
    with pytest.raises(chopped.RecordError, match=message):
        chopped.parse_record(text)


def test_time_going_back_fails():
    lines = GOOD.splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    with pytest.raises(chopped.RecordError, match="back"):
        chopped.parse_record("\n".join(lines))


@pytest.mark.parametrize("end, message", [
    (END + 1e-6, "spans"),
    (30e-6, "spans"),
])
def test_window_outside_record_fails(end, message):
    time, vo, _ = settling_record(offset=1e-3, ripple=10e-3)
    with pytest.raises(chopped.RecordError, match=message):
        chopped.offset_figures(time, vo, PERIOD, end, COUNT, GAIN)


def test_sparse_window_fails():
    time, vo, _ = settling_record(offset=1e-3, ripple=10e-3, points_per_period=19)
    with pytest.raises(chopped.RecordError, match="time points"):
        chopped.offset_figures(time, vo, PERIOD, END, COUNT, GAIN)


def test_one_sparse_period_fails():
    time, vo, _ = settling_record(offset=1e-3, ripple=10e-3)
    keep = ~((time > 100e-6) & (time < 104e-6) & (np.arange(len(time)) % 10 != 0))
    with pytest.raises(chopped.RecordError, match="period 6"):
        chopped.offset_figures(time[keep], vo[keep], PERIOD, END, COUNT, GAIN)


# command line

def balance_text(time, level):
    return "time balance\n" + "".join(f"{t:.10e} {level:.10e}\n" for t in time)


def test_script_offset(tmp_path):
    time, vo, vi = settling_record(offset=-2e-3, ripple=30e-3)
    (tmp_path / "chopped.txt").write_text(record_text(time, vo, vi))
    (tmp_path / "gain.txt").write_text("closed_loop_gain = 97.5\n")
    (tmp_path / "balance.txt").write_text(balance_text(time, -0.25e-3))
    done = run_script(["offset", "--period-us", "4", "--end-us", "120", "--periods", "10", "--start-us", "0"], tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["vos_uv"]) == pytest.approx(-2e-3 / 97.5 * 1e6, abs=1e-3)
    assert float(figures["ripple_mvpp"]) == pytest.approx(30.0, abs=1e-3)
    assert float(figures["closed_loop_gain"]) == pytest.approx(97.5)
    assert float(figures["o1_minus_g_mv"]) == pytest.approx(-0.25, abs=1e-6)
    # the settling error of 0.5 V ends where the final window starts, after 20 periods
    assert float(figures["ripple_settle_us"]) == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("balance, start", [(None, "0"), ("time vo\n0 1\n", "0"), ("good", None)])
def test_script_offset_needs_balance_and_start(tmp_path, balance, start):
    time, vo, vi = settling_record(offset=-2e-3, ripple=30e-3)
    (tmp_path / "chopped.txt").write_text(record_text(time, vo, vi))
    (tmp_path / "gain.txt").write_text("closed_loop_gain = 97.5\n")
    if balance is not None:
        (tmp_path / "balance.txt").write_text(balance_text(time, 0.0) if balance == "good" else balance)
    arguments = ["offset", "--period-us", "4", "--end-us", "120", "--periods", "10"]
    done = run_script(arguments + (["--start-us", start] if start else []), tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_offset_divides_by_the_measured_gain():
    time, vo, _ = settling_record(offset=1.5e-3, ripple=40e-3)
    assert chopped.offset_figures(time, vo, PERIOD, END, COUNT, 50.0)["vos_uv"] == pytest.approx(30.0, abs=1e-6)
    assert chopped.offset_figures(time, vo, PERIOD, END, COUNT, 200.0)["vos_uv"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("closed_loop_gain = 96.6\n", None),
    ("closed_loop_gain = 9.66e+01\n", None),
    ("", "one line"),
    ("closed_loop_gain = \n", "one line"),
    ("closed_loop_gain = 96.6\nclosed_loop_gain = 96.6\n", "one line"),
    ("gain = 96.6\n", "one line"),
    ("closed_loop_gain = ninety\n", "not a number"),
    ("closed_loop_gain = nan\n", "outside"),
    ("closed_loop_gain = 0\n", "outside"),
    ("closed_loop_gain = -96.6\n", "outside"),
    ("closed_loop_gain = 9.66e+04\n", "outside"),
])
def test_gain_file(text, message):
    if message is None:
        assert chopped.parse_gain(text) == pytest.approx(96.6)
    else:
        with pytest.raises(chopped.RecordError, match=message):
            chopped.parse_gain(text)


def test_script_gain(tmp_path):
    (tmp_path / "chopped.txt").write_text(record_text(*gain_record(gain=100)))
    done = run_script(["gain", "--period-us", "4", "--end-us", "120", "--end-us", "240", "--periods", "10"], tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"gain_db", "vo_step_mv", "vi_step_mv"}
    assert float(figures["gain_db"]) == pytest.approx(40.0, abs=1e-4)


@pytest.mark.parametrize("content, arguments", [
    (None, ["offset", "--period-us", "4", "--end-us", "120"]),
    ("time vo vi\n1e-6 0.1\n", ["offset", "--period-us", "4", "--end-us", "120"]),
    (GOOD, ["offset", "--period-us", "4", "--end-us", "200"]),
    (GOOD, ["gain", "--period-us", "4", "--end-us", "80", "--end-us", "120"]),
    (GOOD, ["gain", "--period-us", "4", "--end-us", "120"]),
])
def test_script_fails_without_figures(tmp_path, content, arguments):
    (tmp_path / "gain.txt").write_text("closed_loop_gain = 97.5\n")
    if content is not None:
        (tmp_path / "chopped.txt").write_text(content)
    done = run_script(arguments, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.strip()


@pytest.mark.parametrize("gain", [None, "closed_loop_gain = \n"])
def test_script_offset_fails_without_gain(tmp_path, gain):
    (tmp_path / "chopped.txt").write_text(record_text(*settling_record(offset=-2e-3, ripple=30e-3)))
    if gain is not None:
        (tmp_path / "gain.txt").write_text(gain)
    (tmp_path / "balance.txt").write_text("time balance\n0 0\n")
    done = run_script(["offset", "--period-us", "4", "--end-us", "120", "--periods", "10", "--start-us", "0"], tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "gain" in done.stderr


def test_script_needs_signoff_dir(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "chopped.py"), "offset", "--period-us", "4",
                           "--end-us", "120"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
