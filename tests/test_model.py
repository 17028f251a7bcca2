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
           "p1_hz": 6.7e6, "c1": 5.1e-12, "cc": 16.5e-12, "rz": 9e3, "gm6": 231e-6, "a2": 519.0, "cl": 10.3e-12,
           "gm3": 1.4e-6, "cint": 3.5e-12, "gm4": 15e-6}
# the loop's nodes as the held clock leaves them: cp and ga clamped to cn by the reset switches
CLAMPS = {"r_cp": 2e3, "r_ga": 8e3, "c_ga": 60e-15, "c_sample": 0.6e-12}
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
        y_cp = 1 / CLAMPS["r_cp"] + s * c["cint"]
        y_ga = 1 / CLAMPS["r_ga"] + s * CLAMPS["c_ga"]
        cs = s * CLAMPS["c_sample"]
        g3, g4 = phase_sign * c["gm3"], phase_sign * c["gm4"]
        # unknowns inp, fb, o1, cx, out, cp, ga
        matrix = np.array([
            [1 / c["rs"] + s * c["cp"], 0, 0, 0, 0, 0, 0],
            [0, 1 / c["rg"] + 1 / c["rf"] + s * c["cn"], 0, 0, -1 / c["rf"], 0, 0],
            [-gm, gm, -(y1 + s * c["cc"]), s * c["cc"], 0, g4, 0],
            [0, 0, -s * c["cc"], s * c["cc"] + 1 / c["rz"], -1 / c["rz"], 0, 0],
            [0, 1 / c["rf"], -c["gm6"], 1 / c["rz"], -(yout + 1 / c["rz"] + 1 / c["rf"] + cs), 0, cs],
            [0, 0, 0, 0, 0, -y_cp, g3],
            [0, 0, 0, 0, cs, 0, -(y_ga + cs)],
        ])
        drives = {
            "sig": [1 / c["rs"], 0, 0, 0, 0, 0, 0],
            "o1": [0, 0, -1, 0, 0, 0, 0],
            "out": [0, 0, 0, 0, -1, 0, 0],
            "fb": [0, 1, 0, 0, 0, 0, 0],
            "cx": [0, 0, 0, 1, 0, 0, 0],
            "cp": [0, 0, 0, 0, 0, -1, 0],
            "ga": [0, 0, 0, 0, 0, 0, -1],
        }
        for name, drive in drives.items():
            inp, fb, o1, cx, out, cp, ga = np.linalg.solve(matrix, np.array(drive, dtype=complex))
            # ph1 puts inp on g2, ph2 on g1
            g2, g1 = (inp, fb) if phase_sign > 0 else (fb, inp)
            values = {"scale": frequency, "inp": inp, "fb": fb, "out": out, "ref": 0j, "o1": o1, "cx": cx,
                      "g1": g1, "g2": g2, "irg": -fb / c["rg"], "cp": cp, "ga": ga}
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
    figures = model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", write_record_gain,
                                   {"tran": 0.0, "model": 0.0})
    assert figures["tran"]["ripple_mvpp"] == pytest.approx(9.0, rel=1e-6)
    assert figures["model"]["ripple_mvpp"] == pytest.approx(8.0, rel=1e-6)
    assert figures["tran"]["vos_uv"] == pytest.approx(12.0, rel=1e-6)
    assert figures["model"]["vos_uv"] == pytest.approx(6.0, rel=1e-6)


REFERENCES = {"tran": 0.0, "model": 0.0}


def test_chop_component_of_a_triangle_and_of_its_inverse(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3, offset=1.2e-3)
    triangle_record(tmp_path / "model.txt", -9e-3, offset=1.2e-3)
    figures = model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", gain, REFERENCES)
    # a triangle's fundamental is 4/pi^2 of its peak-to-peak
    assert figures["tran"]["fundamental_mv"] == pytest.approx(4 / math.pi ** 2 * 9.0, rel=1e-4)
    assert figures["model"]["fundamental_mv"] == pytest.approx(figures["tran"]["fundamental_mv"], rel=1e-9)
    # the inverted ripple keeps its peak-to-peak and amplitude, and only its phase tells it apart
    assert model.ripple_error(figures["model"]["ripple_mvpp"], figures["tran"]["ripple_mvpp"]) < 1e-6
    assert abs(model.phase_difference(figures["model"]["fundamental"], figures["tran"]["fundamental"])) \
        == pytest.approx(180, abs=0.01)


def test_chop_component_phase_follows_the_reference(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3)
    triangle_record(tmp_path / "model.txt", 4.5e-3)
    # a record whose clock starts a quarter period later has its ph1 edges there
    figures = model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", gain,
                                   {"tran": 0.0, "model": PERIOD / 4})
    assert model.phase_difference(figures["model"]["fundamental"], figures["tran"]["fundamental"]) \
        == pytest.approx(90, abs=0.01)
    assert model.ripple_error(figures["model"]["fundamental_mv"], figures["tran"]["fundamental_mv"]) \
        == pytest.approx(50, rel=1e-6)
    assert model.ripple_error(figures["tran"]["fundamental_mv"], figures["model"]["fundamental_mv"]) \
        == pytest.approx(100, rel=1e-6)
    with pytest.raises(model.BenchError):
        model.phase_difference(0j, figures["tran"]["fundamental"])


def test_garbled_or_missing_model_record_fails(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3)
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", CASES / "model_record_garbled.txt", gain, REFERENCES)
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", tmp_path / "absent.txt", gain, REFERENCES)


def test_short_model_record_fails(tmp_path):
    gain = tmp_path / "gain.txt"
    gain.write_text("closed_loop_gain = 100\n")
    triangle_record(tmp_path / "tran.txt", 9e-3)
    time = np.linspace(0, 100e-6, 5001)
    write_record(tmp_path / "model.txt", time, np.zeros_like(time))
    with pytest.raises(chopped.RecordError):
        model.record_figures(tmp_path / "tran.txt", tmp_path / "model.txt", gain, REFERENCES)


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


# demodulator packet

def chopped_steady(time, edges, falls, level):
    """A current of +level from each ph1 edge and -level from each ph2 edge, zero in the gaps."""
    current = np.zeros_like(time)
    moments = sorted([(edge, 1) for edge in edges[0]] + [(edge, -1) for edge in edges[1]]
                     + [(fall, 0) for fall in falls])
    for moment, sign in moments:
        current[time >= moment] = sign * level
    return current


def chopped_clock(period=PERIOD, gap=6e-9, first=1e-6, periods=30):
    rises1 = first + period * np.arange(periods)
    rises2 = rises1 + period / 2
    falls = np.sort(np.concatenate((rises1 - gap, rises2 - gap)))
    return rises1, rises2, falls[falls > 0]


def test_edge_charge_across_a_reversing_steady_current():
    rises1, rises2, falls = chopped_clock()
    time = np.arange(0, 120e-6, 0.5e-9)
    current = chopped_steady(time, (rises1, rises2), falls, 74e-9)
    for edge, area in [(edge, 2.4e-15) for edge in rises1] + [(edge, -0.8e-15) for edge in rises2]:
        phase = (time - edge) / 20e-9
        inside = (phase >= 0) & (phase <= 1)
        current[inside] += 2 * area / 20e-9 * (1 - np.abs(2 * phase[inside] - 1))
    edges1, edges2 = rises1[(rises1 > 80e-6) & (rises1 < 119e-6)], rises2[(rises2 > 80e-6) & (rises2 < 119e-6)]
    gaps1, gaps2 = model.gap_starts(edges1, falls), model.gap_starts(edges2, falls)
    assert model.edge_charge(time, current, edges1, gap_starts=gaps1) == pytest.approx(2.4e-15, rel=2e-3)
    assert model.edge_charge(time, current, edges2, gap_starts=gaps2) == pytest.approx(-0.8e-15, rel=5e-3)
    # the flanks' mean alone takes 170 ns of the reversed current for charge
    assert abs(model.edge_charge(time, current, edges1) - 2.4e-15) > 5e-15


def test_gap_start_is_the_last_fall_before_each_edge():
    assert list(model.gap_starts(np.array([10.0, 20.0]), np.array([1.0, 9.5, 12.0, 19.0]))) == [9.5, 19.0]
    with pytest.raises(model.BenchError):
        model.gap_starts(np.array([0.5]), np.array([1.0]))


def test_edge_charge_fails_on_a_gap_outside_its_window():
    rises1, rises2, falls = chopped_clock()
    time = np.arange(0, 120e-6, 0.5e-9)
    current = np.zeros_like(time)
    edges = rises1[(rises1 > 80e-6) & (rises1 < 119e-6)]
    with pytest.raises(model.BenchError):
        model.edge_charge(time, current, edges, gap_starts=edges - 100e-9)
    with pytest.raises(model.BenchError):
        model.edge_charge(time, current, edges, gap_starts=edges[:-1])


def test_pole_filter_of_a_step_and_a_ramp():
    time = np.concatenate((np.linspace(0, 1e-6, 7), np.linspace(1.1e-6, 3e-6, 300)))
    tau = 24e-9
    step = model.pole_filter(time, np.where(time >= 1.1e-6, 1.0, 0.0), tau)
    later = time >= 1.1e-6
    # a step between two points is taken as a ramp across that interval, then decays exactly
    expected = 1 - np.exp(-(time[later] - 1.1e-6) / tau) * tau / 0.1e-6 * (1 - np.exp(-0.1e-6 / tau))
    assert step[later] == pytest.approx(expected, abs=1e-9)
    ramp = model.pole_filter(time, 2e6 * time, tau)
    assert ramp[-1] == pytest.approx(2e6 * (time[-1] - tau), rel=1e-6)


DEMODULATOR = {"c1": 5e-12, "gm1": 164e-6, "a1": 1e12, "rz": 9e3, "rs": 1e3, "rf": 99e3, "rg": 1e3,
               "q_inp_ph1": 5.5e-15, "q_inp_ph2": 6.7e-15, "q_fb_ph1": -6.9e-15, "q_fb_ph2": -5.2e-15}


def pair_answer(params, phase):
    rn = params["rf"] * params["rg"] / (params["rf"] + params["rg"])
    return -params["gm1"] * (params[f"q_inp_{phase}"] * params["rs"] - params[f"q_fb_{phase}"] * rn)


def o1_record(params, packets):
    """o1 of a chopped steady current with each edge's packet and the pair's answer to the input packets."""
    rises1, rises2, falls = chopped_clock()
    time = np.arange(0, 120e-6, 0.5e-9)
    current = chopped_steady(time, (rises1, rises2), falls, 74e-9)
    for edges, phase, packet in ((rises1, "ph1", packets[0]), (rises2, "ph2", packets[1])):
        area = packet + pair_answer(params, phase)
        for edge in edges:
            shape = (time - edge) / 20e-9
            inside = (shape >= 0) & (shape <= 1)
            current[inside] += 2 * area / 20e-9 * (1 - np.abs(2 * shape[inside] - 1))
    # a1 so large that o1's own conductance drops out, and no current in cc
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    tran = {"scale": time, "o1": charge / params["c1"], "out": np.zeros_like(time), "cx": np.zeros_like(time)}
    return tran, rises1, rises2, falls


def window_edges(edges):
    return edges[(edges > 80e-6) & (edges < 119e-6)]


@pytest.mark.parametrize("packets", [(-4.1e-15, 0.9e-15), (0.9e-15, -4.1e-15)])
def test_o1_packet_of_each_phase(packets):
    tran, rises1, rises2, falls = o1_record(DEMODULATOR, packets)
    current = model.o1_current(tran, DEMODULATOR)
    edges1, edges2 = window_edges(rises1), window_edges(rises2)
    first = model.o1_packet(tran["scale"], current, edges1, model.gap_starts(edges1, falls), DEMODULATOR, "ph1")
    second = model.o1_packet(tran["scale"], current, edges2, model.gap_starts(edges2, falls), DEMODULATOR, "ph2")
    # the steady current steps between two points, and the derivative rounds each step by about 0.02 fC
    assert first == pytest.approx(packets[0], abs=0.06e-15)
    assert second == pytest.approx(packets[1], abs=0.06e-15)


def test_o1_packet_leaves_the_pair_answer_to_the_model():
    # the answer to 12.3 V ps of input packets at 164 uS is -2.0 fC, which the model makes itself
    assert pair_answer(DEMODULATOR, "ph1") == pytest.approx(-2.0e-15, rel=0.02)
    tran, rises1, _, falls = o1_record(DEMODULATOR, (1e-15, 1e-15))
    edges = window_edges(rises1)
    gaps = model.gap_starts(edges, falls)
    current = model.o1_current(tran, DEMODULATOR)
    assert model.edge_charge(tran["scale"], current, edges, gap_starts=gaps) == pytest.approx(-1.0e-15, abs=0.05e-15)
    swapped = dict(DEMODULATOR, q_inp_ph1=-DEMODULATOR["q_inp_ph1"], q_fb_ph1=-DEMODULATOR["q_fb_ph1"])
    assert model.o1_packet(tran["scale"], current, edges, gaps, swapped, "ph1") == pytest.approx(-5.0e-15, rel=0.03)


def test_o1_current_counts_cc_and_the_conductance():
    time = np.linspace(0, 1e-6, 1001)
    params = {"c1": 5e-12, "gm1": 164e-6, "a1": 164.0, "rz": 10e3}
    tran = {"scale": time, "o1": 1e-3 * time / 1e-6, "cx": np.full_like(time, 2e-3), "out": np.zeros_like(time)}
    current = model.o1_current(tran, params)
    # 5 nA into c1, 1 uS of conductance on o1 about its mean, 200 nA through rz
    expected = 5e-9 + 1e-6 * (tran["o1"] - tran["o1"].mean()) + 2e-7
    assert current == pytest.approx(expected, rel=1e-9, abs=1e-15)


# fb as the gap opens, and its coupling to out

def fb_record(open_charges, close_charges, tau=2.3e-9, capacitance=2.3e-12, steady=3e-9, step=0.1e-9):
    """fb behind tau/capacitance with a charge as each gap opens and another at each edge, and a steady current."""
    rises1, rises2, falls = chopped_clock()
    time = np.arange(80e-6 - 2e-6, 120e-6, step)
    node = np.zeros_like(time)
    for edges, opening, closing in ((rises1, open_charges[0], close_charges[0]),
                                    (rises2, open_charges[1], close_charges[1])):
        for gap, edge in zip(model.gap_starts(edges[edges > 79e-6], falls), edges[edges > 79e-6]):
            for moment, charge in ((gap, opening), (edge, closing)):
                after = time >= moment
                node[after] += charge / capacitance * np.exp(-(time[after] - moment) / tau)
    current = node * capacitance / tau + steady
    return time, current, node, rises1, rises2, falls


@pytest.mark.parametrize("open_charges", [(-55e-15, -50e-15), (-50e-15, -55e-15), (40e-15, 30e-15)])
def test_opening_charge_of_each_phase(open_charges):
    time, current, node, rises1, rises2, falls = fb_record(open_charges, (50e-15, 52e-15))
    for edges, charge in ((window_edges(rises1), open_charges[0]), (window_edges(rises2), open_charges[1])):
        measured = model.opening_charge(time, current, node, 2.3e-12, edges, model.gap_starts(edges, falls))
        assert measured == pytest.approx(charge, rel=2e-3)


def test_opening_charge_fails_without_edges_or_with_a_gap_outside_its_window():
    time, current, node, rises1, _, falls = fb_record((-55e-15, -50e-15), (50e-15, 52e-15))
    edges = window_edges(rises1)
    with pytest.raises(model.BenchError):
        model.opening_charge(time, current, node, 2.3e-12, edges[:0], edges[:0])
    with pytest.raises(model.BenchError):
        model.opening_charge(time, current, node, 2.3e-12, edges, edges - 100e-9)
    with pytest.raises(model.BenchError):
        model.opening_charge(time, current, node, 2.3e-12, edges, model.gap_starts(edges, falls)[:-1])


@pytest.mark.parametrize("c8, gm8", [(200e-15, 56e-6), (-150e-15, 20e-6)])
def test_fb_coupling_known_answer(c8, gm8):
    time, _, node, rises1, rises2, falls = fb_record((-55e-15, -50e-15), (50e-15, 52e-15))
    edges = np.concatenate([window_edges(rises1), window_edges(rises2)])
    gaps = model.gap_starts(edges, falls)
    # a steady current of its own in each window
    steady = 1e-8 * np.sin(time / 3e-6)
    current = c8 * np.gradient(node, time) - gm8 * node + steady
    measured = model.fb_coupling(time, current, node, edges, gaps)
    assert measured[0] == pytest.approx(c8, rel=0.02)
    assert measured[1] == pytest.approx(gm8, rel=0.02)


def test_fb_coupling_fails_on_a_still_fb_or_missing_gaps():
    time, _, node, rises1, _, falls = fb_record((-55e-15, -50e-15), (50e-15, 52e-15))
    edges = window_edges(rises1)
    gaps = model.gap_starts(edges, falls)
    with pytest.raises(model.BenchError, match="does not move"):
        model.fb_coupling(time, np.zeros_like(time), np.zeros_like(time), edges, gaps)
    with pytest.raises(model.BenchError):
        model.fb_coupling(time, np.zeros_like(time), node, edges, gaps[:-1])


@pytest.mark.parametrize("capacitance", [1.4e-12, 2.3e-12])
def test_gap_capacitance_from_the_decay_in_each_gap(capacitance):
    time, current, node, rises1, rises2, falls = fb_record((-55e-15, -50e-15), (50e-15, 52e-15),
                                                           tau=capacitance * 1e3, capacitance=capacitance)
    edges = np.concatenate([window_edges(rises1), window_edges(rises2)])
    measured = model.gap_capacitance(time, current, node, edges, model.gap_starts(edges, falls))
    assert measured == pytest.approx(capacitance, rel=0.02)


def test_gap_capacitance_fails_on_a_still_node_or_missing_gaps():
    time, current, node, rises1, _, falls = fb_record((-55e-15, -50e-15), (50e-15, 52e-15))
    edges = window_edges(rises1)
    gaps = model.gap_starts(edges, falls)
    with pytest.raises(model.BenchError, match="does not move"):
        model.gap_capacitance(time, current, np.zeros_like(time), edges, gaps)
    with pytest.raises(model.BenchError):
        model.gap_capacitance(time, current, node, edges, gaps[:-1])


def test_out_current_counts_the_second_stage_rz_and_rf():
    time = np.linspace(0, 1e-6, 1001)
    params = {"cl": 10e-12, "gm6": 250e-6, "a2": 500.0, "rz": 10e3, "rf": 100e3}
    zeros = np.zeros_like(time)
    tran = {"scale": time, "out": 1e-3 * time / 1e-6, "ref": zeros, "o1": zeros, "fb": zeros,
            "cx": np.full_like(time, 2e-3)}
    current = model.out_current(tran, params)
    # 10 nA into cl, 0.5 uS on out, 200 nA in from rz, and out's own share into rf
    expected = 10e-9 + 0.5e-6 * tran["out"] - (2e-3 - tran["out"]) / 10e3 + tran["out"] / 100e3
    assert current == pytest.approx(expected, rel=1e-9, abs=1e-15)


# sampler and loop level

def sampler_record(attenuation, release, first=1e-6, gap=6e-9, step=1e-9, end=28e-6):
    """ga following out with the given attenuation from each phase's start, rst falling at first + release."""
    time = np.arange(0, end, step)
    ph1 = np.zeros_like(time)
    ph2 = np.zeros_like(time)
    ga = np.zeros_like(time)
    phase = ((time - first) % PERIOD) / PERIOD
    out = 4e-3 * (1 - np.abs(2 * phase - 1)) + 0.9
    for start in first + PERIOD / 2 * np.arange(int((end - first) / (PERIOD / 2)) + 1):
        inside = (time >= start) & (time < start + PERIOD / 2 - gap)
        line = ph1 if round((start - first) / (PERIOD / 2)) % 2 == 0 else ph2
        line[inside] = 1.8
        if inside.any():
            # a charge-sharing step at the start, then the slope of out
            ga[inside] = 0.9 + 0.3e-3 + attenuation * (out[inside] - out[inside][0])
    ga[time < first] = 0.9
    rst = np.where(time < first + release, 1.8, 0.0)
    return {"scale": time, "out": out, "ref": np.full_like(time, 0.9), "ga": ga, "ph1": ph1, "ph2": ph2, "rst": rst}


@pytest.mark.parametrize("attenuation", [0.85, 0.45])
def test_sampler_attenuation_and_release(attenuation):
    record = sampler_record(attenuation, 6.2e-6)
    k_s, release = model.sampler_figures(record, 0.9, 12e-6, 28e-6)
    assert k_s == pytest.approx(attenuation, rel=1e-6)
    assert release == pytest.approx(6.2e-6, abs=2e-9)


def test_sampler_without_a_release_fails():
    record = sampler_record(0.85, 40e-6)
    with pytest.raises(model.BenchError):
        model.sampler_figures(record, 0.9, 12e-6, 28e-6)


def test_sampler_released_after_its_window_fails():
    record = sampler_record(0.85, 26e-6)
    with pytest.raises(model.BenchError):
        model.sampler_figures(record, 0.9, 12e-6, 28e-6)


def with_cp(record, gm3, cint, in_ph1, in_ph2):
    """cp integrating gm3's demodulated current from ga and the offset current of each phase."""
    sign = np.where(record["ph1"] > 0.9, 1.0, np.where(record["ph2"] > 0.9, -1.0, 0.0))
    offset = np.where(sign > 0, in_ph1, np.where(sign < 0, in_ph2, 0.0))
    current = sign * gm3 * (record["ga"] - record["ref"]) + offset
    step = np.diff(record["scale"], prepend=0.0)
    return dict(record, cp=record["ref"] + np.cumsum(current * step) / cint)


@pytest.mark.parametrize("in_ph1, in_ph2", [(5e-9, -4e-9), (-4e-9, 5e-9), (1e-9, 1e-9)])
def test_gm3_offset_of_each_phase(in_ph1, in_ph2):
    record = with_cp(sampler_record(0.85, 6.2e-6), 1.2e-6, 2.8e-12, in_ph1, in_ph2)
    chopped_part, fixed_part = model.gm3_offset(record, 1.2e-6, 2.8e-12, 0.9, 12e-6, 28e-6)
    assert chopped_part == pytest.approx((in_ph1 - in_ph2) / 2, abs=2e-12)
    assert fixed_part == pytest.approx((in_ph1 + in_ph2) / 2, abs=2e-12)


def test_gm3_offset_without_cp_or_a_whole_phase_fails():
    record = sampler_record(0.85, 6.2e-6)
    with pytest.raises(model.BenchError, match="cp"):
        model.gm3_offset(record, 1.2e-6, 2.8e-12, 0.9, 12e-6, 28e-6)
    record = with_cp(record, 1.2e-6, 2.8e-12, 5e-9, -5e-9)
    with pytest.raises(model.BenchError):
        model.gm3_offset(record, 1.2e-6, 2.8e-12, 0.9, 12e-6, 13e-6)


def with_cp_packets(record, cint, packets, spike=-1e-3, width=10e-9):
    """cp stepped by each packet over cint as its phase is asserted, with a spike of the switches on top."""
    time = record["scale"]
    released = record["scale"][np.nonzero(record["rst"] < 0.9)[0][0]]
    cp = record["cp"].copy()
    for phase, packet in zip(("ph1", "ph2"), packets):
        for edge in model.crossings(time, record[phase], 0.9, True):
            if edge < released:
                continue
            cp[time >= edge] += packet / cint
            cp[(time >= edge) & (time < edge + width)] += spike
    return dict(record, cp=cp)


@pytest.mark.parametrize("packets", [(-0.15e-15, -0.32e-15), (0.4e-15, -0.1e-15)])
def test_cp_packet_of_each_phase(packets):
    # cp ramps at a steady slope in each phase, without gm3, so that its lines are straight
    record = with_cp(sampler_record(0.85, 6.2e-6), 0.0, 6.6e-12, 1e-9, -0.5e-9)
    record = with_cp_packets(record, 6.6e-12, packets)
    measured = model.cp_packet(record, 0.9, 12e-6, 28e-6, 6.6e-12)
    # both lines run through the gap, where no current flows, which costs about 1 nA times 6 ns
    assert measured[0] == pytest.approx(packets[0], abs=1e-17)
    assert measured[1] == pytest.approx(packets[1], abs=1e-17)


def test_cp_packet_without_cp_or_an_edge_fails():
    record = sampler_record(0.85, 6.2e-6)
    with pytest.raises(model.BenchError, match="cp"):
        model.cp_packet(record, 0.9, 12e-6, 28e-6, 6.6e-12)
    record = with_cp(record, 2.2e-6, 6.6e-12, 1e-9, -0.5e-9)
    with pytest.raises(model.BenchError, match="no"):
        model.cp_packet(record, 0.9, 12e-6, 13e-6, 6.6e-12)


def with_mirror(record, gm3, cint, share, p3_hz, in_ph1, in_ph2):
    """cp as in with_cp, with the part of gm3 beyond share behind the mirror's pole."""
    sign = np.where(record["ph1"] > 0.9, 1.0, np.where(record["ph2"] > 0.9, -1.0, 0.0))
    ga = record["ga"] - record["ref"]
    mirrored = model.pole_filter(record["scale"], sign * ga, 1 / (2 * math.pi * p3_hz))
    offset = np.where(sign > 0, in_ph1, np.where(sign < 0, in_ph2, 0.0))
    current = gm3 * (sign * share * ga + (1 - share) * mirrored) + offset
    step = np.diff(record["scale"], prepend=0.0)
    return dict(record, cp=record["ref"] + np.cumsum(current * step) / cint)


@pytest.mark.parametrize("in_ph1, in_ph2", [(5e-9, -4e-9), (1e-9, 1e-9)])
def test_gm3_offset_behind_the_mirror_pole(in_ph1, in_ph2):
    record = with_mirror(sampler_record(0.85, 6.2e-6), 1.4e-6, 6.3e-12, 0.45, 30e3, in_ph1, in_ph2)
    chopped_part, fixed_part = model.gm3_offset(record, 1.4e-6, 6.3e-12, 0.9, 12e-6, 28e-6, 0.45, 30e3)
    # the lagged current curves over a phase's middle, so cp's fitted slope is not quite its mean
    assert chopped_part == pytest.approx((in_ph1 - in_ph2) / 2, abs=1e-11)
    assert fixed_part == pytest.approx((in_ph1 + in_ph2) / 2, abs=1e-11)
    # without the pole the lagging half reads as an offset
    _, unlagged = model.gm3_offset(record, 1.4e-6, 6.3e-12, 0.9, 12e-6, 28e-6)
    assert abs(unlagged - (in_ph1 + in_ph2) / 2) > 1e-10


def gm3_with_mirror(frequency, gm3, share, p3_hz):
    return gm3 * (share + (1 - share) / (1 + 1j * frequency / p3_hz))


@pytest.mark.parametrize("sign, share, p3_hz", [(1, 0.45, 30e3), (-1, 0.45, 30e3), (1, 0.7, 5e3)])
def test_mirror_pole_of_gm3(sign, share, p3_hz):
    responses = [gm3_with_mirror(frequency, sign * 1.4e-6, share, p3_hz) for frequency in (100.0, 1e4, 1e6)]
    measured_share, measured_pole = model.mirror_pole(*responses)
    assert measured_share == pytest.approx(share, rel=1e-9)
    assert measured_pole == pytest.approx(p3_hz, rel=1e-9)


@pytest.mark.parametrize("responses", [
    (1.4e-6, 1.4e-6, 1.4e-6),
    (0.0, 1.3e-6, 0.6e-6),
    (1.4e-6, 1.3e-6 + 0.2e-6j, 0.6e-6),
    (1.4e-6, 1.3e-6, 1.6e-6),
])
def test_mirror_pole_without_a_lag_fails(responses):
    with pytest.raises(model.BenchError):
        model.mirror_pole(*responses)


@pytest.mark.parametrize("text, level", [(None, 0), ("", 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_loop_level(text, level):
    assert model.loop_level(text) == level


@pytest.mark.parametrize("text", ["0.5", "2", "-1", "high", "nan"])
def test_loop_level_other_than_0_or_1_fails(text):
    with pytest.raises(model.BenchError):
        model.loop_level(text)
