import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import chopped  # noqa: E402
import model  # noqa: E402

PERIOD = 4e-6

# a held-phase small-signal circuit of the model's own form, near the measured tt sample
CIRCUIT = {"rs": 1e3, "cp": 1.3e-12, "rf": 99e3, "rg": 1.01e3, "cn": 2.2e-12, "gm1": 164e-6, "a1": 189.0,
           "p1_hz": 6.7e6, "c1": 5.1e-12, "cc": 16.5e-12, "rz": 9e3, "gm6": 231e-6, "a2": 519.0, "cl": 10.3e-12}
FREQUENCIES = [1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7]


# synthetic records

def held_phase_ac(circuit, phase_sign):
    """Node phasors of the circuit for each excitation of the bench, as the bench's ac tables."""
    c = circuit
    tables = {name: {key: [] for key in ["scale"] + list(model.NODES)} for name in model.EXCITATIONS}
    for frequency in FREQUENCIES:
        s = 2j * math.pi * frequency
        gm = c["gm1"] / (1 + s / (2 * math.pi * c["p1_hz"]))
        y1 = c["gm1"] / c["a1"] + s * c["c1"]
        yout = c["gm6"] / c["a2"] + s * c["cl"]
        # unknowns inp, fb, o1, cx, out
        matrix = np.array([
            [1 / c["rs"] + s * c["cp"], 0, 0, 0, 0],
            [0, 1 / c["rg"] + 1 / c["rf"] + s * c["cn"], 0, 0, -1 / c["rf"]],
            [-gm, gm, -(y1 + s * c["cc"]), s * c["cc"], 0],
            [0, 0, -s * c["cc"], s * c["cc"] + 1 / c["rz"], -1 / c["rz"]],
            [0, 1 / c["rf"], -c["gm6"], 1 / c["rz"], -(yout + 1 / c["rz"] + 1 / c["rf"])],
        ])
        drives = {
            "sig": [1 / c["rs"], 0, 0, 0, 0],
            "o1": [0, 0, -1, 0, 0],
            "out": [0, 0, 0, 0, -1],
            "fb": [0, 1, 0, 0, 0],
            "cx": [0, 0, 0, 1, 0],
        }
        for name, drive in drives.items():
            inp, fb, o1, cx, out = np.linalg.solve(matrix, np.array(drive, dtype=complex))
            # ph1 puts inp on g2, ph2 on g1
            g2, g1 = (inp, fb) if phase_sign > 0 else (fb, inp)
            values = {"scale": frequency, "inp": inp, "fb": fb, "out": out, "ref": 0j, "o1": o1, "cx": cx,
                      "g1": g1, "g2": g2, "irg": -fb / c["rg"]}
            for key, value in values.items():
                tables[name][key].append(value)
    return {name: {key: np.array(values) for key, values in table.items()} for name, table in tables.items()}


def pulse_record(edges, area, steady_slope=0.0, steady=2e-9, width=20e-9, end=120e-6, step=1e-9):
    """A steady current (A) with a triangular pulse of the given area (C) starting at each edge."""
    time = np.arange(0, end + step / 2, step)
    current = steady + steady_slope * time
    for edge in edges:
        phase = (time - edge) / width
        inside = (phase >= 0) & (phase <= 1)
        current[inside] += 2 * area / width * (1 - np.abs(2 * phase[inside] - 1))
    return time, current


def phase_lines(duty, gap, periods=30, level=1.8, edge=1e-9, step=0.25e-9, offset=1e-6):
    """Non-overlapping phases: ph1 from gap to duty T of each period, ph2 from duty T + gap to T."""
    time = np.arange(0, periods * PERIOD, step)

    def line(rise, fall):
        # each line's own period starts halfway through its low part, so no edge sits on the wrap
        start = (rise + fall - PERIOD) / 2
        phase = (time - offset - start) % PERIOD + start
        up = np.clip((phase - rise) / edge + 0.5, 0, 1)
        down = np.clip((phase - fall) / edge + 0.5, 0, 1)
        return level * (up - down)

    return time, line(gap, duty * PERIOD), line(duty * PERIOD + gap, PERIOD)


def write_record(path, time, vo):
    lines = ["time vo vi"] + [f"{t:.12e} {v:.9e} 0" for t, v in zip(time, vo)]
    path.write_text("\n".join(lines) + "\n")


def triangle_record(path, ripple, offset=0.0, points=200):
    time = np.linspace(0, 120e-6, 30 * points + 1)
    phase = (time % PERIOD) / PERIOD
    write_record(path, time, offset + ripple * (1 - np.abs(2 * phase - 1)) - ripple / 2)


# held clock

def test_phase_split_known_answer():
    chop, fixed = model.phase_split(0.0450, -0.0420, 100.0, 98.0)
    assert chop == pytest.approx((0.0450 / 100 + 0.0420 / 98) / 2, rel=1e-12)
    assert fixed == pytest.approx((0.0450 / 100 - 0.0420 / 98) / 2, rel=1e-12)
    assert chop * 1e6 == pytest.approx(439.29, abs=0.01)
    assert fixed * 1e6 == pytest.approx(10.71, abs=0.01)


def test_phase_split_swapped_phases_flip_only_the_chopped_part():
    chop, fixed = model.phase_split(0.0450, -0.0420, 100.0, 100.0)
    swapped_chop, swapped_fixed = model.phase_split(-0.0420, 0.0450, 100.0, 100.0)
    assert swapped_chop == pytest.approx(-chop)
    assert swapped_fixed == pytest.approx(fixed)
    assert chop > 0


def test_phase_split_rejects_a_gain_that_is_not_positive():
    with pytest.raises(model.BenchError):
        model.phase_split(0.01, 0.02, 100.0, 0.0)


# small signal

@pytest.mark.parametrize("phase_sign", [1, -1])
def test_small_signal_recovers_the_circuit(phase_sign):
    figures = model.small_signal(held_phase_ac(CIRCUIT, phase_sign), phase_sign, CIRCUIT["rs"],
                                 CIRCUIT["rf"], CIRCUIT["rg"])
    for name, value in figures.items():
        assert value == pytest.approx(CIRCUIT[name], rel=1e-3), name


def test_small_signal_with_the_wrong_phase_gives_a_negative_gm1():
    figures = model.small_signal(held_phase_ac(CIRCUIT, 1), -1, CIRCUIT["rs"], CIRCUIT["rf"], CIRCUIT["rg"])
    assert figures["gm1"] == pytest.approx(-CIRCUIT["gm1"], rel=1e-3)


def test_feedback_network_from_the_current_of_rg():
    gain, rf, rg = model.feedback_network(held_phase_ac(CIRCUIT, 1)["sig"])
    assert rf == pytest.approx(CIRCUIT["rf"], rel=1e-9)
    assert rg == pytest.approx(CIRCUIT["rg"], rel=1e-9)
    ideal = (CIRCUIT["rf"] + CIRCUIT["rg"]) / CIRCUIT["rg"]
    assert 0.95 * ideal < gain < ideal


def test_frequency_missing_from_the_ac_record_fails():
    table = held_phase_ac(CIRCUIT, 1)["sig"]
    with pytest.raises(model.BenchError):
        model.at_frequency(table, 2e6)


# transient

def test_edge_charge_known_area():
    edges = 81e-6 + PERIOD * np.arange(10)
    time, current = pulse_record(edges, 5e-15)
    assert model.edge_charge(time, current, edges) == pytest.approx(5e-15, rel=1e-3)


def test_edge_charge_removes_a_sloped_steady_part_and_keeps_the_sign():
    edges = 83e-6 + PERIOD * np.arange(10)
    time, current = pulse_record(edges, -3e-15, steady_slope=2e-4)
    assert model.edge_charge(time, current, edges) == pytest.approx(-3e-15, rel=1e-3)


def test_edge_charge_is_per_edge_not_per_record():
    edges = 81e-6 + PERIOD * np.arange(10)
    time, current = pulse_record(edges, 5e-15)
    assert model.edge_charge(time, current, edges[:5]) == pytest.approx(5e-15, rel=1e-3)


def test_edge_charge_fails_without_edges_or_near_the_end():
    time, current = pulse_record([81e-6], 5e-15)
    with pytest.raises(model.BenchError):
        model.edge_charge(time, current, np.array([]))
    with pytest.raises(model.BenchError):
        model.edge_charge(time, current, np.array([119.9e-6]))


def test_clock_timing_known_duty_and_gap():
    time, ph1, ph2 = phase_lines(0.49, 6e-9)
    duty, gap, rises1, rises2 = model.clock_timing(time, ph1, ph2, 0.9, 80e-6, 119.6e-6)
    assert duty == pytest.approx(0.49, abs=1e-5)
    assert gap == pytest.approx(6e-9, rel=1e-3)
    assert len(rises1) == 10 and len(rises2) == 10
    assert np.all((rises2 - rises1) == pytest.approx(0.49 * PERIOD, rel=1e-6))


def test_clock_timing_swapped_phases():
    time, ph1, ph2 = phase_lines(0.49, 6e-9)
    duty, gap, _, _ = model.clock_timing(time, ph2, ph1, 0.9, 80e-6, 119.6e-6)
    assert duty == pytest.approx(0.51, abs=1e-5)
    assert gap == pytest.approx(6e-9, rel=1e-3)


def test_clock_timing_fails_on_overlapping_phases():
    time, long_ph1, _ = phase_lines(0.6, 6e-9)
    _, _, long_ph2 = phase_lines(0.4, 6e-9)
    with pytest.raises(model.BenchError):
        model.clock_timing(time, long_ph1, long_ph2, 0.9, 80e-6, 119.6e-6)


# figures

def test_ripple_error_both_orders():
    assert model.ripple_error(12.0, 10.0) == pytest.approx(20.0)
    assert model.ripple_error(8.0, 10.0) == pytest.approx(20.0)
    assert model.ripple_error(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    assert model.ripple_error(10.0, 8.0) == pytest.approx(25.0)


def test_ripple_error_fails_without_a_transistor_ripple():
    with pytest.raises(model.BenchError):
        model.ripple_error(10.0, 0.0)
    with pytest.raises(model.BenchError):
        model.ripple_error(10.0, -1.0)


def test_record_figures_of_both_records(tmp_path):
    write_record_gain = tmp_path / "gain.txt"
    write_record_gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3, offset=1.2e-3)
    triangle_record(tmp_path / "model.txt", 8e-3, offset=0.6e-3)
    figures = model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", write_record_gain)
    assert figures["tran"]["ripple_mvpp"] == pytest.approx(9.0, rel=1e-6)
    assert figures["model"]["ripple_mvpp"] == pytest.approx(8.0, rel=1e-6)
    assert figures["tran"]["vos_uv"] == pytest.approx(12.0, rel=1e-6)
    assert figures["model"]["vos_uv"] == pytest.approx(6.0, rel=1e-6)


def test_garbled_or_missing_model_record_fails(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3)
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", CASES / "model_record_garbled.txt", gain)
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", tmp_path / "absent.txt", gain)


def test_short_model_record_fails(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3)
    time = np.linspace(0, 100e-6, 5001)
    write_record(tmp_path / "model.txt", time, np.zeros_like(time))
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", gain)


# ngspice output

def test_ac_table_reads_complex_columns():
    table = model.read_table(CASES / "model_ac_good.txt", list(model.NODES), True)
    assert list(table["scale"]) == [10.0, 100.0]
    assert table["o1"][1] == pytest.approx(1e-3 - 2e-5j)


@pytest.mark.parametrize("case", ["model_ac_garbled.txt", "model_ac_short.txt", "model_ac_nan.txt", "absent.txt"])
def test_bad_ac_table_fails(case):
    with pytest.raises(model.BenchError):
        model.read_table(CASES / case, list(model.NODES), True)


def test_garbled_or_missing_operating_point_fails():
    with pytest.raises(model.BenchError):
        model.read_value(CASES / "model_op_garbled.txt", "vo")
    with pytest.raises(model.BenchError):
        model.read_value(CASES / "absent.txt", "vo")


def test_ngspice_log_with_an_error_fails():
    with pytest.raises(model.BenchError):
        model.check_ngspice_log((CASES / "model_ngspice_error.log").read_text())
    model.check_ngspice_log((CASES / "model_ngspice_clean.log").read_text())


# parameters file

def test_params_file_in_the_model_order(tmp_path):
    params = {name: float(index + 1) for index, name in enumerate(model.MODEL_ORDER)}
    model.write_params(tmp_path / "params.txt", params)
    lines = (tmp_path / "params.txt").read_text().split()
    assert [line.split("=")[0] for line in lines] == ["+" + name for name in model.MODEL_ORDER]
    assert model.read_params(tmp_path / "params.txt") == params


def test_params_file_fails_on_a_missing_or_infinite_parameter(tmp_path):
    params = {name: 1.0 for name in model.MODEL_ORDER}
    del params["q_fb_ph2"]
    with pytest.raises(model.BenchError):
        model.write_params(tmp_path / "params.txt", params)
    params["q_fb_ph2"] = math.inf
    with pytest.raises(model.BenchError):
        model.write_params(tmp_path / "params.txt", params)
