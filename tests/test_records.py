import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402
from records import RecordError  # noqa: E402

FCHOP = 250e3
PERIOD = 1 / FCHOP
STEP = 40e-9


def record_text(time, vo, vi):
    lines = ["time vo vi"] + [f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, vo, vi)]
    return "\n".join(lines) + "\n"


def triangle(time, period, peak_to_peak):
    phase = (time % period) / period
    return peak_to_peak * (0.5 - np.abs(2 * phase - 1))


# spectrum

def test_sine_amplitude_at_its_bin():
    count = 200
    time = 1e-3 + np.arange(count * round(PERIOD / STEP)) * STEP
    vo = 0.4e-3 + 0.01 * np.sin(2 * np.pi * FCHOP * time) + 0.002 * np.cos(2 * np.pi * 3 * FCHOP * time + 0.3)
    frequency, amplitude = records.spectrum(time, vo, PERIOD, 1e-3, count)
    rows = records.harmonic_amplitudes(frequency, amplitude, FCHOP, 3)

    assert [row["frequency"] for row in rows] == pytest.approx([250e3, 500e3, 750e3], rel=1e-9)
    assert rows[0]["rms"] == pytest.approx(0.01 / math.sqrt(2), rel=1e-6)
    assert rows[1]["rms"] < 1e-12
    assert rows[2]["rms"] == pytest.approx(0.002 / math.sqrt(2), rel=1e-6)
    assert records.dbv(rows[0]["rms"]) == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)), abs=1e-6)
    assert amplitude[0] == pytest.approx(0.4e-3, rel=1e-6)


def test_tone_between_harmonics_is_the_floor():
    count = 100
    time = np.arange(count * round(PERIOD / STEP)) * STEP
    spacing = FCHOP / count
    vo = 0.01 * np.sin(2 * np.pi * FCHOP * time) + 3e-6 * np.sin(2 * np.pi * 37 * spacing * time)
    frequency, amplitude = records.spectrum(time, vo, PERIOD, 0.0, count)
    floor = records.spectral_floor(frequency, amplitude, FCHOP)
    assert floor["largest"] == pytest.approx(3e-6 / math.sqrt(2), rel=1e-6)
    assert floor["largest_hz"] == pytest.approx(37 * spacing)
    assert floor["median"] < 1e-12


def test_period_not_whole_record_steps_fails():
    time = np.arange(10000) * 30e-9
    with pytest.raises(RecordError, match="not a whole number"):
        records.spectrum(time, np.zeros_like(time), PERIOD, 0.0, 10)


def test_record_shorter_than_the_periods_fails():
    time = np.arange(50 * round(PERIOD / STEP)) * STEP
    with pytest.raises(RecordError, match="does not hold"):
        records.spectrum(time, np.zeros_like(time), PERIOD, 0.0, 100)


def test_missing_sample_fails():
    time = np.delete(np.arange(20 * round(PERIOD / STEP) + 10) * STEP, 500)
    with pytest.raises(RecordError, match="uniform"):
        records.spectrum(time, np.zeros_like(time), PERIOD, 0.0, 20)


# offset and gain

def offset_record(offset, fchop, gain, settle, drift=0.0):
    """Output offset with a triangle ripple, then a 1 mV input step on the fchop bench's timeline."""
    period = 1 / fchop
    bench = records.fchop_bench(fchop, 1e-9)
    time = np.arange(round(bench["record_start"] / STEP), round(bench["tstop"] / STEP) + 1) * STEP
    vi = np.where(time >= bench["tstep"], records.VSTEP, 0.0)
    vo = offset + gain * vi + triangle(time, period, 20e-3) + drift * (time - settle)
    return time, vo, vi


@pytest.mark.parametrize("offset", [-0.3e-3, 0.3e-3])
def test_offset_known_with_its_sign(offset):
    time, vo, vi = offset_record(offset, 500e3, 99.0, records.FCHOP_SETTLE)
    figures = records.fchop_figures(time, vo, vi, 1 / 500e3, records.FCHOP_SETTLE, records.WINDOW)
    assert figures["closed_loop_gain"] == pytest.approx(99.0, rel=1e-6)
    assert figures["vos_uv"] == pytest.approx(offset / 99.0 * 1e6, rel=1e-4)
    assert figures["ripple_mvpp"] == pytest.approx(20.0, rel=1e-3)
    assert abs(figures["settling_uv"]) < 1e-6


def test_drift_across_the_window_is_seen():
    # 49.5 mV/s at the output: the halves of the 0.8 ms window differ by 19.8 uV, 0.2 uV at the input
    drift = 49.5e-3
    time, vo, vi = offset_record(0.0, 100e3, 99.0, records.FCHOP_SETTLE, drift=drift)
    figures = records.fchop_figures(time, vo, vi, 1 / 100e3, records.FCHOP_SETTLE, records.WINDOW)
    expected = drift * records.WINDOW / 2 / 99.0 * 1e6
    assert figures["settling_uv"] == pytest.approx(expected, rel=1e-3)
    assert expected > records.SETTLED_UV


def test_window_of_broken_periods_fails():
    time, vo, vi = offset_record(0.0, 250e3, 99.0, records.FCHOP_SETTLE)
    with pytest.raises(RecordError, match="whole number"):
        records.fchop_figures(time, vo, vi, 1 / 333e3, records.FCHOP_SETTLE, records.WINDOW)


# worst of a table

@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_in_both_orders(order):
    rows = [{"fchop": 25e3, "packets_uv": 2.0}, {"fchop": 1e6, "packets_uv": -7.5},
            {"fchop": 250e3, "packets_uv": 6.0}][::order]
    assert records.worst(rows, "packets_uv")["fchop"] == 1e6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_injection_in_both_orders(order):
    rows = [{"fchop": 25e3, "injection_uv": 0.5}, {"fchop": 1e6, "injection_uv": 22.0}][::order]
    assert records.worst(rows, "injection_uv")["injection_uv"] == 22.0


def test_worst_of_no_rows_fails():
    with pytest.raises(RecordError):
        records.worst([], "packets_uv")


def fchop_row(fchop, packets, zero, settling=0.0):
    return {"fchop": fchop, "packets_uv": packets, "zero_uv": zero, "injection_uv": packets - zero,
            "ripple_mvpp": 8.0, "packets_gain": 98.5, "packets_settling_uv": settling,
            "zero_settling_uv": 0.0, "packets_run_s": 1.0, "zero_run_s": 1.0}


def test_report_names_unsettled_run_and_half_step_move():
    rows = [fchop_row(25e3, 1.7, 1.2), fchop_row(1e6, 24.4, 1.6, settling=-0.3)]
    half = {"fchop": 1e6, "vos_uv": 24.0, "run_s": 2.0}
    lines, failures = records.fchop_report(rows, half, "params.txt", [])
    assert "worst offset = 24.4 uV at 1000 kHz" in lines
    assert len(failures) == 2
    assert "1000 kHz (packets)" in failures[0]
    assert "moves the offset by -0.4" in failures[1]


# inputs

def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.chopped.read_record(tmp_path / "none.txt")


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="line 4"):
        records.chopped.read_record(CASES / "records_garbled.txt")


def test_parameter_file_in_the_model_order():
    params, notes = records.read_params(CASES / "records_params.txt")
    assert list(params) == records.MODEL_PARAMETERS
    assert params["fchop"] == 250e3
    assert params["q_inp_ph2"] == -1e-15
    assert notes[-1].startswith("sha256 ")


def test_missing_parameter_fails():
    with pytest.raises(RecordError, match="does not give cn"):
        records.read_params(CASES / "records_params_missing_cn.txt")


@pytest.mark.parametrize("line, message", [
    ("+cn=1p", "not a number"),
    ("+cn=nan", "not finite"),
    ("cn=1e-12", "not one plusarg"),
    ("+cm=1e-12", "not a parameter"),
    ("+fchop=250e3", "second time"),
])
def test_garbled_parameter_line_fails(line, message):
    text = (CASES / "records_params_missing_cn.txt").read_text() + line + "\n"
    with pytest.raises(RecordError, match=message):
        records.parse_params(text)


def test_comment_lines_are_kept_as_notes():
    text = "# tt sample 1\n" + (CASES / "records_params.txt").read_text()
    assert records.parse_params(text)[1] == ["tt sample 1"]


def test_missing_parameter_file_exits_non_zero(tmp_path):
    code = records.main(["spectrum", "--simulator", "true", "--params", str(tmp_path / "none.txt"),
                         "--out", str(tmp_path / "out"), "--plot", str(tmp_path / "spectrum.png")])
    assert code == 1
    assert not (tmp_path / "spectrum.png").exists()


def test_failing_simulator_fails(tmp_path):
    params, _ = records.read_params(CASES / "records_params.txt")
    with pytest.raises(RecordError, match="failed"):
        records.simulate("false", params, records.fchop_bench(1e6, 1e-9), tmp_path / "record.txt")
    with pytest.raises(RecordError, match="wrote no record"):
        records.simulate("true", params, records.fchop_bench(1e6, 1e-9), tmp_path / "record.txt")


# model runs with icarus, a few seconds each

def compile_bench(folder, bench):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    program = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "chopamp.sv"), str(bench)],
                   check=True)
    return f"vvp -n {program}"


def test_short_model_run_gives_the_fixed_offset_back(tmp_path, monkeypatch):
    # without the chopped offset and the packets only vos_fixed is left, raised by the demodulator's
    # 12 ns of gaps and the 1.6 ns pair pole in every 1 us period by about 1.5 %
    monkeypatch.setattr(records, "FCHOP_SETTLE", 100e-6)
    monkeypatch.setattr(records, "WINDOW", 50e-6)
    monkeypatch.setattr(records, "STEP_SETTLE", 100e-6)
    simulator = compile_bench(tmp_path, ROOT / "model" / "records_tb.sv")
    params, _ = records.read_params(CASES / "records_params.txt")
    params.update(fchop=1e6, vos_chop=0.0, vos_fixed=-5e-6, p1_hz=100e6,
                  **{name: 0.0 for name in records.PACKETS})

    record = tmp_path / "record.txt"
    records.simulate(simulator, params, records.fchop_bench(1e6, params["dt"]), record)
    time, vo, vi = records.chopped.read_record(record)
    figures = records.fchop_figures(time, vo, vi, 1e-6, records.FCHOP_SETTLE, records.WINDOW)
    assert figures["vos_uv"] == pytest.approx(-5.1, abs=0.1)
    assert figures["closed_loop_gain"] == pytest.approx(98.5, abs=0.2)


def test_model_phases_hold_equal_steps(tmp_path):
    simulator = compile_bench(tmp_path, CASES / "records_phase_steps_tb.sv")
    result = subprocess.run([*simulator.split(), "+dt=1e-9", "+fchop=1e6", "+periods=200",
                             *(line for line in (CASES / "records_params.txt").read_text().split()
                               if not line.startswith(("+dt=", "+fchop=")))],
                            capture_output=True, text=True, check=True)
    counts = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert counts["steps_per_period"] == "1000"
    assert counts["unequal_periods"] == "0"


def spectrum_run(vos_uv, fundamental_rms, drift_uv=0.0):
    harmonics = [{"order": order, "frequency": order * FCHOP, "rms": fundamental_rms / order ** 2}
                 for order in range(1, 4)]
    return {"dt": 5e-10, "run_s": 1.0, "reduce_s": 1.0, "gain": 98.5, "dc_mv": vos_uv * 98.5e-3,
            "vos_uv": vos_uv, "drift_uv": drift_uv, "ripple_mvpp": 8.4, "harmonics": harmonics,
            "floor": {"median": 1e-20, "largest": 1e-18, "largest_hz": 1e3}}


@pytest.mark.parametrize("half_vos_uv, failed", [(6.6, False), (6.8, True), (6.2, True)])
def test_half_step_move_beyond_its_bound_fails(half_vos_uv, failed):
    runs = {"full": spectrum_run(6.5, 2.4e-3), "half": spectrum_run(half_vos_uv, 2.4e-3)}
    lines, failures = records.spectrum_report(runs, "params.txt", [])
    assert any(line.startswith("half step moves vos_uv from 6.5 to") for line in lines)
    assert bool(failures) == failed


def test_half_step_harmonic_move_is_judged_against_the_fundamental():
    half = spectrum_run(6.5, 2.4e-3)
    half["harmonics"][2]["rms"] += 0.02 * 2.4e-3
    lines, failures = records.spectrum_report({"full": spectrum_run(6.5, 2.4e-3), "half": half}, "params.txt", [])
    assert len(failures) == 1 and "harmonic_3_mv" in failures[0]


def test_drifting_spectrum_record_fails():
    runs = {"full": spectrum_run(6.5, 2.4e-3, drift_uv=-0.15), "half": spectrum_run(6.5, 2.4e-3)}
    _, failures = records.spectrum_report(runs, "params.txt", [])
    assert len(failures) == 1 and "drifts by -0.15 uV" in failures[0]


# the model's packets, ripple and loop, short icarus runs at 1 MHz

def short_run(tmp_path, monkeypatch, simulator, reduce=True, **changes):
    monkeypatch.setattr(records, "FCHOP_SETTLE", 100e-6)
    monkeypatch.setattr(records, "WINDOW", 50e-6)
    monkeypatch.setattr(records, "STEP_SETTLE", 100e-6)
    params, _ = records.read_params(CASES / "records_params.txt")
    params.update(fchop=1e6, duty=0.5, vos_chop=0.0, vos_fixed=0.0, p1_hz=100e6, cp=0.2e-12, cn=0.2e-12,
                  **{name: 0.0 for name in records.PACKETS})
    params.update(changes)
    record = tmp_path / f"record_{len(list(tmp_path.glob('record_*')))}.txt"
    records.simulate(simulator, params, records.fchop_bench(1e6, params["dt"]), record)
    time, vo, vi = records.chopped.read_record(record)
    if not reduce:
        return params, time, vo, None
    return params, time, vo, records.fchop_figures(time, vo, vi, 1e-6, records.FCHOP_SETTLE, records.WINDOW)


def injection_uv(params):
    """2 fchop (q_inp rs - q_fb (rf || rg)) with the mean packet of each input, less the o1 packets' current over gm1."""
    rn = params["rf"] * params["rg"] / (params["rf"] + params["rg"])
    q_inp = (params["q_inp_ph1"] + params["q_inp_ph2"]) / 2
    q_fb = (params["q_fb_ph1"] + params["q_fb_ph2"]) / 2
    q_o1 = params["q_o1_ph1"] + params["q_o1_ph2"]
    return (2 * params["fchop"] * (q_inp * params["rs"] - q_fb * rn) - params["fchop"] * q_o1 / params["gm1"]) * 1e6


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return compile_bench(folder, ROOT / "model" / "records_tb.sv")


@pytest.mark.parametrize("packets", [
    {"q_inp_ph1": 3e-15, "q_inp_ph2": 1e-15, "q_fb_ph1": -0.5e-15, "q_fb_ph2": -2.5e-15},
    {"q_inp_ph1": 1e-15, "q_inp_ph2": 3e-15, "q_fb_ph1": -2.5e-15, "q_fb_ph2": -0.5e-15},
    {"q_inp_ph1": -2e-15, "q_inp_ph2": -1e-15, "q_fb_ph1": 1e-15, "q_fb_ph2": 0.5e-15},
])
def test_input_packets_alone_give_their_injection_offset(tmp_path, monkeypatch, model_bench, packets):
    params, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, **packets)
    expected = injection_uv(params)
    assert abs(expected) > 4
    assert figures["vos_uv"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("packets", [(2e-15, 0.5e-15), (0.5e-15, 2e-15), (-1e-15, -1.5e-15)])
def test_demodulator_packets_alone_give_their_offset(tmp_path, monkeypatch, model_bench, packets):
    params, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, q_o1_ph1=packets[0], q_o1_ph2=packets[1])
    expected = injection_uv(params)
    assert abs(expected) > 4
    assert figures["vos_uv"] == pytest.approx(expected, rel=0.03)


def test_doubled_packet_moves_the_offset_beyond_the_bound(tmp_path, monkeypatch, model_bench):
    packets = {"q_inp_ph1": 3e-15, "q_inp_ph2": 1e-15, "q_fb_ph1": -0.5e-15, "q_fb_ph2": -2.5e-15,
               "q_o1_ph1": 1e-15, "q_o1_ph2": 0.5e-15}
    params, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, **packets)
    assert figures["vos_uv"] == pytest.approx(injection_uv(params), rel=0.03)
    for name in packets:
        doubled = dict(packets, **{name: 2 * packets[name]})
        _, _, _, changed = short_run(tmp_path, monkeypatch, model_bench, **doubled)
        assert changed["vos_uv"] != pytest.approx(injection_uv(params), rel=0.1), name


@pytest.mark.parametrize("vos_chop", [1e-3, -0.5e-3])
def test_ripple_rises_in_ph1_with_a_positive_chopped_offset(tmp_path, monkeypatch, model_bench, vos_chop):
    params, time, vo, _ = short_run(tmp_path, monkeypatch, model_bench, vos_chop=vos_chop, tgap=6e-9)
    # ph1 runs from the gap to half the period; its rise is gm1 vos_chop over cc for that time
    period = 1e-6
    start = 120e-6
    ph1_start, ph1_end = start + params["tgap"], start + period / 2
    rise = np.interp(ph1_end, time, vo) - np.interp(ph1_start, time, vo)
    expected = params["gm1"] * vos_chop * (ph1_end - ph1_start) / params["cc"]
    assert rise == pytest.approx(expected, rel=0.1)


def test_loop_removes_the_ripple_and_a_crossed_pair_runs_away(tmp_path, monkeypatch, model_bench):
    loop = {"vos_chop": 1e-3, "k_s": 0.9, "gm3": 1.4e-6, "cint": 3.5e-12, "gm4": 15e-6, "t_release": 6e-6}
    _, _, _, off = short_run(tmp_path, monkeypatch, model_bench, loop=0, **loop)
    _, _, _, on = short_run(tmp_path, monkeypatch, model_bench, loop=1, **loop)
    _, time, crossed, _ = short_run(tmp_path, monkeypatch, model_bench, reduce=False, loop=1,
                                    **dict(loop, gm4=-15e-6))
    assert off["ripple_mvpp"] == pytest.approx(170e-6 * 1e-3 * 0.5e-6 / 16e-12 * 1e3, rel=0.15)
    assert on["ripple_mvpp"] < off["ripple_mvpp"] / 20
    # the model is linear, so the crossed loop grows without bound
    assert np.max(np.abs(crossed[time > 100e-6])) > 1.0


def test_gm3_offset_leaves_a_ripple_only_with_the_loop(tmp_path, monkeypatch, model_bench):
    loop = {"k_s": 0.9, "gm3": 1.4e-6, "cint": 3.5e-12, "gm4": 15e-6, "cc": 16e-12, "t_release": 6e-6}
    ripple = {}
    for level, i3_chop in ((0, 20e-9), (1, 20e-9), (1, -20e-9), (1, 40e-9)):
        _, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, loop=level, i3_chop=i3_chop, **loop)
        ripple[level, i3_chop] = figures["ripple_mvpp"]
    # cp's triangle of i3_chop T/(2 cint) through gm4 and cc bends each half period by at least this much
    period = 1e-6
    depth = 15e-6 * 20e-9 * period ** 2 / (32 * 3.5e-12 * 16e-12)
    assert ripple[0, 20e-9] < 1e-3
    assert ripple[1, 20e-9] > depth * 1e3
    assert ripple[1, -20e-9] == pytest.approx(ripple[1, 20e-9], rel=0.02)
    assert ripple[1, 40e-9] == pytest.approx(2 * ripple[1, 20e-9], rel=0.02)


def test_fb_packet_as_the_gap_opens_reaches_out_only_through_c8(tmp_path, monkeypatch, model_bench):
    ripple = {}
    for c8, opening in ((0.0, -50e-15), (0.2e-12, -50e-15), (0.2e-12, 50e-15), (0.4e-12, -50e-15)):
        _, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, cn=2e-12, cn_gap=2e-12, c8=c8, gm8=0.0,
                                     q_fb_open_ph1=opening, q_fb_open_ph2=opening)
        ripple[c8, opening] = figures["ripple_mvpp"]
    # fb's excursion of q/cn_gap, divided by cl over c8, less what it loses in its first step
    reach = 0.2e-12 * 50e-15 / (2e-12 * 10e-12) * 1e3
    assert ripple[0.0, -50e-15] < 1e-3
    assert 0.5 * reach < ripple[0.2e-12, -50e-15] < 1.5 * reach
    assert ripple[0.2e-12, 50e-15] == pytest.approx(ripple[0.2e-12, -50e-15], rel=0.02)
    assert ripple[0.4e-12, -50e-15] == pytest.approx(2 * ripple[0.2e-12, -50e-15], rel=0.02)


def test_fb_excursion_in_the_gap_rests_on_cn_gap(tmp_path, monkeypatch, model_bench):
    ripple = {}
    # rf and rg ten times the usual, so that the excursion outlasts the model's step
    for cn_gap in (2e-12, 1e-12):
        _, _, _, figures = short_run(tmp_path, monkeypatch, model_bench, rf=990e3, rg=10e3, cn=2e-12,
                                     cn_gap=cn_gap, c8=0.2e-12, gm8=0.0, q_fb_open_ph1=-50e-15,
                                     q_fb_open_ph2=-50e-15)
        ripple[cn_gap] = figures["ripple_mvpp"]
    # half the capacitance doubles the excursion, which also decays twice as fast
    assert 1.7 < ripple[1e-12] / ripple[2e-12] < 2.0


def test_loop_level_other_than_0_or_1_stops_the_model(tmp_path, model_bench):
    params, _ = records.read_params(CASES / "records_params.txt")
    with pytest.raises(RecordError, match="failed"):
        records.simulate(model_bench, dict(params, loop=0.5), records.fchop_bench(1e6, 1e-9), tmp_path / "record.txt")


# ripple settling

def test_settling_figures_known_answer():
    # swings of 5, 4, 3, 2 mVpp in the first four periods, then 0.5 mVpp to the end
    period = PERIOD
    end = 40 * period
    time = np.arange(1, round(end / STEP) + 1) * STEP
    index = np.floor(time / period + 1e-9).astype(int)
    swing = np.where(index < 4, 5e-3 - 1e-3 * index, 0.5e-3)
    vo = swing * triangle(time, period, 1.0)
    figures = records.settling_figures(time, vo, period, end)
    assert figures["final_mvpp"] == pytest.approx(0.5, rel=1e-3)
    assert figures["first_mvpp"] == pytest.approx(5.0, rel=0.02)
    assert figures["settled_us"] == pytest.approx(4 * period * 1e6, rel=1e-9)


def test_settling_record_too_short_fails():
    time = np.arange(1, 5 * round(PERIOD / STEP)) * STEP
    with pytest.raises(RecordError):
        records.settling_figures(time, np.zeros_like(time), PERIOD, 40 * PERIOD)


def test_mirror_pole_changes_the_output_only_with_the_loop(tmp_path, monkeypatch, model_bench):
    loop = {"vos_chop": 1e-3, "k_s": 0.9, "gm3": 1.4e-6, "cint": 3.5e-12, "gm4": 15e-6, "t_release": 6e-6}
    outputs = {}
    for level, share in ((0, 1.0), (0, 0.45), (1, 1.0), (1, 0.45)):
        _, _, vo, _ = short_run(tmp_path, monkeypatch, model_bench, reduce=False, loop=level, gm3_share=share,
                                p3_hz=30e3, **loop)
        outputs[level, share] = vo
    assert np.array_equal(outputs[0, 0.45], outputs[0, 1.0])
    # the loop's first periods after the release answer with half of gm3
    assert np.max(np.abs(outputs[1, 0.45] - outputs[1, 1.0])) > 50e-6


@pytest.mark.parametrize("changes", [{"gm3_share": 1.5}, {"gm3_share": -0.1}, {"p3_hz": 0.0}])
def test_model_with_a_bad_mirror_stops(tmp_path, monkeypatch, model_bench, changes):
    with pytest.raises(RecordError, match="failed"):
        short_run(tmp_path, monkeypatch, model_bench, **changes)
