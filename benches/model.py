#!/usr/bin/env python3
"""Ripple of the behavioural model against the transistors, for one corner and mismatch sample.

The model's parameters are measured on this sample's netlist in one ngspice run, and
$SIGNOFF_DIR/model_params.txt holds them as plusargs, one "+name=value" a line.

The ripple-reduction loop is enabled when SIGNOFF_LOOP, which signoff sets for a row
with at = {loop = 1}, is 1, and held in reset when it is 0. Without SIGNOFF_LOOP the
loop is held in reset (rrl low), as the model_ripple row expects. Any other value
stops the bench.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chopped  # noqa: E402

PERIOD = 4e-6
FCHOP = 1 / PERIOD
END = 120e-6
PERIODS = 10
RSOURCE = 1e3
CLOAD = 10e-12

# model step and record step. fb's spike at out is a few steps wide, so the ripple at rrl high
# moves by several percent between steps of 1 and 0.25 ns
MODEL_STEP = 0.5e-9
RECORD_STEP = 0.5e-9

# frequencies of the small-signal fits, points of the ac decade grid
F_GAIN = 10.0
F_LOW = 100.0
F_MIRROR = 1e4
F_MID = 1e6
F_HIGH = 10e6

# fit of fb's coupling to out: from before the gap to after the phase's edge
COUPLING_BEFORE = 3e-9
COUPLING_AFTER = 30e-9

# fb's decay in the gap for its capacitance there: from after its peak to before the edge
GAP_AFTER_PEAK = 0.5e-9
GAP_BEFORE_EDGE = 1e-9

# sampler run after the chopped transient, loop enabled: k_s over its phases from SAMPLER_FROM to
# SAMPLER_TO. gm3's mirror settles over tens of us, so gm3's offset is taken after the loop has
# settled, over the phases from OFFSET_FROM to SAMPLER_END
SAMPLER_FROM = 12e-6
SAMPLER_TO = 28e-6
OFFSET_FROM = 60e-6
SAMPLER_END = 88e-6

# lines of cp either side of an edge for its packet: before the other phase opens, and after the
# switches' spike on cp has passed
CP_BEFORE = (400e-9, 20e-9)
CP_AFTER = (150e-9, 600e-9)

# edge window: from before the other phase opens to after both inputs have settled
EDGE_BEFORE = 30e-9
EDGE_AFTER = 200e-9
FLANK = 200e-9

MODEL_ORDER = ["fchop", "duty", "tgap", "rs", "cp", "rf", "rg", "cn", "gm1", "a1", "p1_hz",
               "vos_chop", "vos_fixed", "c1", "cc", "rz", "gm6", "a2", "cl",
               "q_inp_ph1", "q_inp_ph2", "q_fb_ph1", "q_fb_ph2", "q_o1_ph1", "q_o1_ph2",
               "q_fb_open_ph1", "q_fb_open_ph2", "c8", "gm8", "cn_gap",
               "loop", "k_s", "gm3", "cint", "gm3_share", "p3_hz", "gm4", "t_release", "i3_chop", "i3_fixed",
               "q_cp_ph1", "q_cp_ph2", "dt"]

# nets of the deck; chop_stage is extracted, so only its labelled nets are probed
NODES = {
    "inp": "v(inp)",
    "fb": "v(xdut.fb)",
    "out": "v(out)",
    "ref": "v(ref)",
    "o1": "v(xdut.xamp.o1)",
    "cx": "v(xdut.xamp.xs2.cx)",
    "g1": "v(xdut.xamp.xcs.g1)",
    "g2": "v(xdut.xamp.xcs.g2)",
    "irg": "i(vrg)",
    "cp": "v(xdut.xamp.cp)",
    "ga": "v(xdut.xamp.xrrl.ga)",
}
EXCITATIONS = {"sig": "vsig", "o1": "itest_o1", "out": "itest_out", "fb": "itest_fb", "cx": "itest_cx",
               "cp": "itest_cp", "ga": "itest_ga"}
TRAN = {
    "inp": "v(inp)",
    "sig": "v(sig)",
    "fb": "v(xdut.fb)",
    "out": "v(out)",
    "ref": "v(ref)",
    "irg": "i(vrg)",
    "ph1": "v(xdut.xamp.ph1)",
    "ph2": "v(xdut.xamp.ph2)",
    "o1": "v(xdut.xamp.o1)",
    "cx": "v(xdut.xamp.xs2.cx)",
    "g1": "v(xdut.xamp.xcs.g1)",
    "g2": "v(xdut.xamp.xcs.g2)",
    "cp": "v(xdut.xamp.cp)",
}
SAMPLER = {
    "out": "v(out)",
    "ref": "v(ref)",
    "ga": "v(xdut.xamp.xrrl.ga)",
    "ph1": "v(xdut.xamp.ph1)",
    "ph2": "v(xdut.xamp.ph2)",
    "rst": "v(xdut.xamp.xrrl.rst)",
    "cp": "v(xdut.xamp.cp)",
}


class BenchError(Exception):
    pass


# deck

def deck_text(header, netlist, vdd, loop):
    excite_off = "\n".join(f"alter {source} acmag=0" for source in EXCITATIONS.values())
    lines = [
        "model bench: held-clock points, small signal and chopped transient of one sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'chopamp.spice'}",
        ".param vcm=0.9 duty=0.5",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "",
        "* bridge at balance as in the offset bench, rg's current through vrg",
        "vbr brref 0 {vcm}",
        "vsig sig brref dc 0 ac 1",
        f"rsig sig inp {RSOURCE:g}",
        "eref refbuf 0 brref 0 1",
        "vrg refbuf ref dc 0",
        "",
        "* 250 kHz clock, 5 ns edges, behind 1 kohm, held high through vhold for ph1",
        "vclk clksrc 0 pulse(0 {vdd} 1u 5n 5n {duty*4u - 5n} 4u)",
        "vhold clkheld clksrc dc 0",
        "rclk clkheld clk 1k",
        "",
        "* loop enable behind 1 kohm",
        f"vrrl rrlsrc 0 {{{loop:g}*vdd}}",
        "rrrl rrlsrc rrl 1k",
        "",
        "xdut inp ref out clk rrl vdd 0 chopamp",
        f"cl out 0 {CLOAD:g}",
        "",
        "* test currents, each on in its own ac run",
        "itest_o1 0 xdut.xamp.o1 dc 0 ac 0",
        "itest_out 0 out dc 0 ac 0",
        "itest_fb 0 xdut.fb dc 0 ac 0",
        "itest_cx 0 xdut.xamp.xs2.cx dc 0 ac 0",
        "itest_cp 0 xdut.xamp.cp dc 0 ac 0",
        "itest_ga 0 xdut.xamp.xrrl.ga dc 0 ac 0",
        "",
        ".option reltol=1e-4",
        "",
        "* no klu here, unlike the offset bench: it slowed this deck's chopped transient",
        "* from about 20 s to over 5 minutes",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for phase, hold in (("ph1", vdd), ("ph2", 0.0)):
        lines += [
            "",
            f"* {phase} held",
            f"alter vhold dc={hold:g}",
            "op",
            "let vo = v(out) - v(ref)",
            f"echo \"vo = $&vo\" > op_{phase}.txt",
        ]
        for name, source in EXCITATIONS.items():
            lines += [excite_off, f"alter {source} acmag=1", f"ac dec 1 {F_GAIN:g} {F_HIGH:g}",
                      f"wrdata ac_{phase}_{name}.txt {' '.join(NODES.values())}"]
    lines += [
        "",
        "* chopped transient of the offset bench",
        excite_off,
        "alter vsig acmag=1",
        "alter vhold dc=0",
        "tran 10n 120u 0 20n",
        "let vo = v(out) - v(ref)",
        "let vi = v(sig) - v(ref)",
        "wrdata chopped.txt vo vi",
        f"wrdata tran.txt {' '.join(TRAN.values())}",
        "",
        "* sampler and release of the loop, enabled whatever the chopped transient had",
        f"alter vrrl dc={vdd:g}",
        f"tran 10n {SAMPLER_END * 1e6:g}u 0 20n",
        f"wrdata sampler.txt {' '.join(SAMPLER.values())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# records

def read_table(path, names, complex_values):
    """Columns of a wrdata file: the scale, then each vector (real, imaginary when complex)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    width = 1 + len(names) * (2 if complex_values else 1)
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    if len(lines[0]) != width:
        raise BenchError(f"{path} has {len(lines[0])} columns in its header, not {width}")
    try:
        values = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a field that is not a number") from None
    if values.ndim != 2 or values.shape[1] != width:
        raise BenchError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds a value that is not finite")
    table = {"scale": values[:, 0]}
    for index, name in enumerate(names):
        if complex_values:
            table[name] = values[:, 1 + 2 * index] + 1j * values[:, 2 + 2 * index]
        else:
            table[name] = values[:, 1 + index]
    return table


def read_value(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    fields = text.split()
    if len(fields) != 3 or fields[0] != name or fields[1] != "=":
        raise BenchError(f"{path} does not hold one line '{name} = NUMBER'")
    try:
        value = float(fields[2])
    except ValueError:
        raise BenchError(f"{path}: {fields[2]!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} is not finite")
    return value


def at_frequency(table, frequency):
    index = int(np.argmin(np.abs(np.log(table["scale"] / frequency))))
    if abs(table["scale"][index] / frequency - 1) > 1e-6:
        raise BenchError(f"the ac record holds no point at {frequency:g} Hz")
    return {name: values[index] for name, values in table.items() if name != "scale"}


# figures from the held clock

def phase_split(vo_ph1, vo_ph2, gain_ph1, gain_ph2):
    """Chopped and fixed parts of the input offset from the two held-clock outputs."""
    for gain in (gain_ph1, gain_ph2):
        if not gain > 0:
            raise BenchError(f"closed-loop gain {gain:g} is not positive")
    first, second = vo_ph1 / gain_ph1, vo_ph2 / gain_ph2
    return (first - second) / 2, (first + second) / 2


def solve_pair(rows, rights):
    """Two complex unknowns from two excitations, as [x, y] with x a + y b = right."""
    matrix = np.array(rows, dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-30 * np.max(np.abs(matrix)) ** 2:
        raise BenchError("the two excitations do not separate the unknowns")
    return np.linalg.solve(matrix, np.array(rights, dtype=complex))


def small_signal(ac, phase_sign, rs, rf, rg):
    """Model parameters of one held phase from its ac runs (dicts of node phasors by excitation)."""
    def w(frequency):
        return 2 * math.pi * frequency

    figures = {}

    # cc and rz: test current into cx splits between cc to o1 and rz to out
    point = at_frequency(ac["cx"], F_MID)
    across_cc = 1j * w(F_MID) * (point["cx"] - point["o1"])
    across_rz = point["cx"] - point["out"]
    matrix = np.array([[across_cc.real, across_rz.real], [across_cc.imag, across_rz.imag]])
    cc, conductance = np.linalg.solve(matrix, [1.0, 0.0])
    figures["cc"], figures["rz"] = cc, 1 / conductance

    def stage_points(frequency):
        points = {name: at_frequency(ac[name], frequency) for name in ("sig", "o1", "out")}
        for point in points.values():
            # the model's gate difference, that of the gate on inp less that on fb
            point["vd"] = phase_sign * (point["g2"] - point["g1"])
            point["ic"] = (point["cx"] - point["out"]) / figures["rz"]
        return points

    # first stage: i_test - ic = gm vd + y1 v(o1), from the vsig and the o1 runs
    def first_stage(frequency):
        points = stage_points(frequency)
        rows = [[points[name]["vd"], points[name]["o1"]] for name in ("sig", "o1")]
        rights = [-points["sig"]["ic"], 1 - points["o1"]["ic"]]
        return solve_pair(rows, rights)

    gm_low, y1_low = first_stage(F_LOW)
    gm_mid, y1_mid = first_stage(F_MID)
    figures["gm1"] = gm_low.real
    figures["a1"] = gm_low.real / y1_low.real
    figures["c1"] = y1_mid.imag / w(F_MID)
    # one pole: gm(f) = gm1 / (1 + j f / p1)
    figures["p1_hz"] = F_MID * gm_mid.real / -gm_mid.imag if gm_mid.imag < 0 else math.inf

    # second stage: i_test + ic - i_rf = gm6 v(o1) + y_out v(out), from the vsig and the out runs
    def second_stage(frequency):
        points = stage_points(frequency)
        rows = [[points[name]["o1"], points[name]["out"]] for name in ("sig", "out")]
        rights = [points[name]["ic"] - (points[name]["out"] - points[name]["fb"]) / rf for name in ("sig", "out")]
        rights[1] += 1
        return solve_pair(rows, rights)

    gm6_low, yout_low = second_stage(F_LOW)
    _, yout_mid = second_stage(F_MID)
    figures["gm6"] = gm6_low.real
    figures["a2"] = gm6_low.real / yout_low.real
    figures["cl"] = yout_mid.imag / w(F_MID)

    # correction pair: io1 = -gm vd + g4 vcp, from the test current into cp
    point = at_frequency(ac["cp"], F_LOW)
    point["vd"] = phase_sign * (point["g2"] - point["g1"])
    point["ic"] = (point["cx"] - point["out"]) / figures["rz"]
    correction = (y1_low * point["o1"] + point["ic"] + gm_low * point["vd"]) / (point["cp"] - point["ref"])
    figures["gm4"] = phase_sign * correction.real

    g3_low, _ = integrator(ac, F_LOW)
    _, y_cp_mid = integrator(ac, F_MID)
    figures["gm3"] = phase_sign * g3_low.real
    figures["cint"] = y_cp_mid.imag / w(F_MID)

    # inp behind the source resistance, driven from vsig
    point = at_frequency(ac["sig"], F_HIGH)
    figures["cp"] = ((1 - point["inp"]) / (rs * point["inp"])).imag / w(F_HIGH)

    # fb behind rf and rg, driven by a test current
    point = at_frequency(ac["fb"], F_HIGH)
    admittance = (1 - (point["fb"] - point["out"]) / rf) / point["fb"] - 1 / rg
    figures["cn"] = admittance.imag / w(F_HIGH)
    return figures


def integrator(ac, frequency):
    """gm3 into cp and the node's own admittance, from i_test + g3 v(ga) = y_cp v(cp) of both test currents."""
    points = {name: at_frequency(ac[name], frequency) for name in ("ga", "cp")}
    rows = [[points[name]["ga"] - points[name]["ref"], -(points[name]["cp"] - points[name]["ref"])]
            for name in ("ga", "cp")]
    return solve_pair(rows, [0, -1])


def mirror_pole(low, pole, mid, f_low=F_LOW, f_pole=F_MIRROR, f_mid=F_MID):
    """Share of gm3 that reaches cp at once, and the pole of the rest, from gm3 at three frequencies.

    gm3(f) = g0 (share + (1 - share) / (1 + j f / p3)): the output side of gm3 reaches cp directly,
    and the diode side only through the mirror's gate. For a trial pole the two parts follow from
    the real parts at f_low and f_mid, and the pole from the phase of the slow part at f_pole.
    """
    if low == 0:
        raise BenchError("gm3 is zero at low frequency, so its mirror has no pole to measure")
    fast, slow = mid.real, low.real - mid.real
    for _ in range(50):
        share = fast / (fast + slow)
        if not 0 < share < 1:
            raise BenchError(f"gm3's share without the mirror's pole {share:g} is not between 0 and 1")
        lagged = (pole - fast) / slow
        if not lagged.imag < 0 < lagged.real:
            raise BenchError("gm3 shows no lag of its mirror between the low and the high frequency")
        p3 = f_pole * lagged.real / -lagged.imag
        lags = [(1 / (1 + 1j * frequency / p3)).real for frequency in (f_low, f_mid)]
        fast, slow = np.linalg.solve([[1, lags[0]], [1, lags[1]]], [low.real, mid.real])
    return fast / (fast + slow), p3


def feedback_network(ac_sig):
    """Closed-loop gain at F_GAIN and rf, rg from the current of rg."""
    point = at_frequency(ac_sig, F_GAIN)
    gain = abs(point["out"] - point["ref"])
    # i(vrg) runs from the buffer into ref, so rg carries it from ref to fb
    current = -point["irg"]
    rg = ((point["fb"] - point["ref"]) / current).real
    rf = ((point["out"] - point["fb"]) / current).real
    return gain, rf, rg


# figures from the transient

def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[indices]) / (values[indices + 1] - values[indices])
    return time[indices] + share * (time[indices + 1] - time[indices])


def clock_timing(time, ph1, ph2, level, start, end):
    """duty and tgap of the model from the phase lines' crossings of level within [start, end]."""
    def inside(moments):
        return moments[(moments >= start) & (moments <= end)]

    rise1, fall1 = crossings(time, ph1, level, True), crossings(time, ph1, level, False)
    rise2, fall2 = crossings(time, ph2, level, True), crossings(time, ph2, level, False)

    def widths(rises, falls):
        result = []
        for rise in inside(rises):
            later = falls[falls > rise]
            if len(later) and later[0] <= end:
                result.append(later[0] - rise)
        if not result:
            raise BenchError("no whole phase inside the window")
        return float(np.mean(result))

    high1, high2 = widths(rise1, fall1), widths(rise2, fall2)
    gap = (PERIOD - high1 - high2) / 2
    if gap <= 0:
        raise BenchError(f"the phases overlap: ph1 {high1 * 1e9:.4g} ns and ph2 {high2 * 1e9:.4g} ns in a period")
    return (high1 + gap) / PERIOD, gap, inside(rise1), inside(rise2)


def integral(time, values, start, end):
    times, points = chopped.clip(time, values, start, end)
    return float(np.sum(np.diff(times) * (points[1:] + points[:-1]) / 2))


def edge_charge(time, current, edges, before=EDGE_BEFORE, after=EDGE_AFTER, flank=FLANK, gap_starts=None):
    """Mean charge per edge: the integral of current over each edge window less its steady part.

    The steady part is the mean current of the flanks either side. With gap_starts, the
    moments at which the other phase opened, the steady current is taken to reverse with
    the phase: the earlier flank's current holds until the gap, the later flank's from the
    edge, and their mean in the gap.
    """
    if len(edges) == 0:
        raise BenchError("no edge to integrate over")
    if gap_starts is not None and len(gap_starts) != len(edges):
        raise BenchError("every edge needs the start of its gap")
    charges = []
    for index, edge in enumerate(edges):
        start, end = edge - before, edge + after
        if start - flank < time[0] or end + flank > time[-1]:
            raise BenchError(f"the edge at {edge * 1e6:.6g} us lies too near the end of the record")
        ahead = integral(time, current, start - flank, start) / flank
        behind = integral(time, current, end, end + flank) / flank
        if gap_starts is None:
            steady = (ahead + behind) / 2 * (end - start)
        else:
            gap = gap_starts[index]
            if not start < gap <= edge:
                raise BenchError(f"the gap before the edge at {edge * 1e6:.6g} us does not start inside its window")
            steady = ahead * (gap - start) + (ahead + behind) / 2 * (edge - gap) + behind * (end - edge)
        charges.append(integral(time, current, start, end) - steady)
    return float(np.mean(charges))


def gap_starts(edges, falls):
    """For each edge, the last fall of the other phase before it."""
    starts = []
    for edge in edges:
        earlier = falls[falls < edge]
        if not len(earlier):
            raise BenchError(f"no phase ends before the edge at {edge * 1e6:.6g} us")
        starts.append(earlier[-1])
    return np.array(starts)


def pole_filter(time, target, tau):
    """First-order lag of a piecewise-linear target, exact between the record's points."""
    result = np.empty_like(target)
    result[0] = target[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        slope = (target[index] - target[index - 1]) / step if step > 0 else 0.0
        decay = math.exp(-step / tau)
        result[index] = target[index] - slope * tau + (result[index - 1] - target[index - 1] + slope * tau) * decay
    return result


def o1_current(tran, params):
    """Current into o1 from the demodulator: c1 dv(o1)/dt + gm1/a1 v(o1) + the current of cc and rz."""
    o1 = tran["o1"] - tran["o1"].mean()
    into_cc = (tran["cx"] - tran["out"]) / params["rz"]
    return np.gradient(params["c1"] * o1, tran["scale"]) + params["gm1"] / params["a1"] * o1 + into_cc


def opening_charge(time, current, node, capacitance, edges, gaps, before=EDGE_BEFORE, flank=FLANK):
    """Mean charge into a node from the opening of the other phase to each edge.

    The charge is what flowed out through current, less the mean current of the flank before the
    window, and what still sits on the node's capacitance at the edge.
    """
    if len(edges) == 0:
        raise BenchError("no edge to integrate over")
    if len(gaps) != len(edges):
        raise BenchError("every edge needs the start of its gap")
    charges = []
    for gap, edge in zip(gaps, edges):
        start = gap - before
        if start - flank < time[0] or edge > time[-1]:
            raise BenchError(f"the edge at {edge * 1e6:.6g} us lies too near the end of the record")
        if not edge - before < gap <= edge:
            raise BenchError(f"the gap before the edge at {edge * 1e6:.6g} us does not start inside its window")
        steady = integral(time, current, start - flank, start) / flank
        held = capacitance * (np.interp(edge, time, node) - np.interp(start, time, node))
        charges.append(integral(time, current, start, edge) - steady * (edge - start) + held)
    return float(np.mean(charges))


def gap_capacitance(time, current, node, edges, gaps, before=EDGE_BEFORE, flank=FLANK,
                    after_peak=GAP_AFTER_PEAK, before_edge=GAP_BEFORE_EDGE):
    """Capacitance of a node while both phases are open, from its decay into current in each gap.

    From after the node's peak in the gap to before the edge, the node discharges into current
    alone, so current less the steady current of the flank before the gap is -C d(node)/dt.
    """
    if len(edges) == 0 or len(gaps) != len(edges):
        raise BenchError("every edge needs the start of its gap")
    slope = np.gradient(node, time)
    step = np.gradient(time)
    slopes, currents, weights = [], [], []
    for gap, edge in zip(gaps, edges):
        start = gap - before
        if start - flank < time[0] or edge > time[-1]:
            raise BenchError(f"the edge at {edge * 1e6:.6g} us lies too near the end of the record")
        steady = integral(time, current, start - flank, start) / flank
        level = integral(time, node, start - flank, start) / flank
        span = (time >= gap) & (time <= edge)
        if not span.any():
            raise BenchError(f"the gap before the edge at {edge * 1e6:.6g} us holds no point")
        peak = time[span][np.argmax(np.abs(node[span] - level))]
        inside = (time >= peak + after_peak) & (time <= edge - before_edge)
        if np.count_nonzero(inside) < 5:
            raise BenchError(f"the gap before the edge at {edge * 1e6:.6g} us holds too few points for its decay")
        slopes.append(slope[inside])
        currents.append(current[inside] - steady)
        weights.append(step[inside])
    slopes, currents, weights = np.concatenate(slopes), np.concatenate(currents), np.concatenate(weights)
    if not np.any(slopes):
        raise BenchError("the node does not move in the gaps, so its capacitance there is not defined")
    return float(-np.sum(weights * slopes * currents) / np.sum(weights * slopes ** 2))


def out_current(tran, params):
    """Current into out that the model's second stage, cc, rz and rf do not account for."""
    out = tran["out"] - tran["ref"]
    o1 = tran["o1"] - tran["o1"].mean()
    into_rz = (tran["cx"] - tran["out"]) / params["rz"]
    return (params["cl"] * np.gradient(out, tran["scale"]) + params["gm6"] * o1 + params["gm6"] / params["a2"] * out
            - into_rz + (tran["out"] - tran["fb"]) / params["rf"])


def fb_coupling(time, current, fb, edges, gaps, before=COUPLING_BEFORE, after=COUPLING_AFTER):
    """c8 and gm8 of current = c8 d(fb)/dt - gm8 (fb - fb before the gap), over every edge's window.

    Each window runs from before the other phase opens to after the edge, and each holds a
    constant of its own for the steady current. The points are weighted by their time step.
    """
    if len(edges) == 0 or len(gaps) != len(edges):
        raise BenchError("every edge needs the start of its gap")
    slope = np.gradient(fb, time)
    step = np.gradient(time)
    blocks, rights = [], []
    for index, (gap, edge) in enumerate(zip(gaps, edges)):
        inside = (time >= gap - before) & (time <= edge + after)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"the edge at {edge * 1e6:.6g} us holds too few points for fb's coupling")
        constants = np.zeros((np.count_nonzero(inside), len(edges)))
        constants[:, index] = 1
        excursion = fb[inside] - np.interp(gap - before, time, fb)
        weight = np.sqrt(step[inside])[:, None]
        blocks.append(np.column_stack([slope[inside], -excursion, constants]) * weight)
        rights.append(current[inside] * weight[:, 0])
    matrix, right = np.vstack(blocks), np.concatenate(rights)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("fb does not move at the edges, so its coupling to out is not defined")
    solution = np.linalg.lstsq(matrix, right, rcond=None)[0]
    return float(solution[0]), float(solution[1])


def o1_packet(time, current, edges, gaps, params, phase):
    """Charge into o1 at a phase's edges that the model's own pair current does not carry.

    The model's pair answers the input packets of the same edge with -gm1 (q_inp rs - q_fb (rf || rg))
    at o1, which is taken out. The rest is the demodulator's charge and the pair's answer to the
    charge that the input switches leave on the gates themselves.
    """
    rn = params["rf"] * params["rg"] / (params["rf"] + params["rg"])
    answer = -params["gm1"] * (params[f"q_inp_{phase}"] * params["rs"] - params[f"q_fb_{phase}"] * rn)
    return edge_charge(time, current, edges, gap_starts=gaps) - answer


def phase_middles(sampler, level, start, end, released):
    """Sign and points of the middle of every whole phase in [start, end] after released.

    The middle runs from the fourth of the phase to its last eighth, where the charge shared
    as the phase closes has settled.
    """
    time = sampler["scale"]
    middles = []
    for phase, sign in (("ph1", 1), ("ph2", -1)):
        rises = crossings(time, sampler[phase], level, True)
        falls = crossings(time, sampler[phase], level, False)
        for rise in rises[(rises >= start) & (rises >= released)]:
            later = falls[falls > rise]
            if not len(later) or later[0] > end:
                continue
            width = later[0] - rise
            inside = (time > rise + width / 4) & (time < later[0] - width / 8)
            if np.count_nonzero(inside) < 10:
                raise BenchError(f"the phase from {rise * 1e6:.6g} us holds too few points for the sampler")
            middles.append((sign, inside))
    if not middles:
        raise BenchError("no whole phase of the released loop inside the sampler window")
    return middles


def loop_release(sampler, level):
    """First fall of rst after the first ph1 edge, and its delay from that edge."""
    time = sampler["scale"]
    first_edge = crossings(time, sampler["ph1"], level, True)
    releases = crossings(time, sampler["rst"], level, False)
    if not len(first_edge):
        raise BenchError("the sampler run holds no ph1 edge")
    releases = releases[releases > first_edge[0]]
    if not len(releases):
        raise BenchError("the loop is not released in the sampler run")
    return releases[0], releases[0] - first_edge[0]


def sampler_figures(sampler, level, start, end):
    """Attenuation from out to ga while a sample drives gm3, and the loop's release after the first edge.

    The attenuation is the slope of ga against out over the middle of every whole phase in
    [start, end].
    """
    released, release = loop_release(sampler, level)
    out = sampler["out"] - sampler["ref"]
    ga = sampler["ga"] - sampler["ref"]
    slopes = []
    for _, inside in phase_middles(sampler, level, start, end, released):
        swing = out[inside] - out[inside].mean()
        if np.ptp(swing) <= 0:
            raise BenchError(f"out does not move in the phase from {sampler['scale'][inside][0] * 1e6:.6g} us")
        slopes.append(float(np.sum(swing * (ga[inside] - ga[inside].mean())) / np.sum(swing ** 2)))
    return float(np.mean(slopes)), release


def gm3_offset(sampler, gm3, cint, level, start, end, share=1.0, p3_hz=math.inf):
    """Current into cp that gm3's input does not account for, as the part that reverses with the phase and the rest.

    Over the middle of each phase, cint times the slope of cp less gm3's current from ga, with
    the phase's sign, is the current of gm3's own offset and of its mirror's. gm3's current is
    share gm3 times ga with the phase's sign, and the rest of gm3 times the same behind p3_hz.
    """
    if "cp" not in sampler:
        raise BenchError("the sampler run does not record cp")
    released, _ = loop_release(sampler, level)
    time = sampler["scale"]
    cp = sampler["cp"] - sampler["ref"]
    ga = sampler["ga"] - sampler["ref"]
    chop = np.where(sampler["ph1"] > level, 1.0, np.where(sampler["ph2"] > level, -1.0, 0.0))
    mirrored = np.zeros_like(ga)
    if share < 1:
        mirrored = pole_filter(time, chop * ga, 1 / (2 * math.pi * p3_hz))
    currents = {1: [], -1: []}
    for sign, inside in phase_middles(sampler, level, start, end, released):
        slope = np.polyfit(time[inside] - time[inside][0], cp[inside], 1)[0]
        answer = gm3 * (sign * share * float(np.mean(ga[inside])) + (1 - share) * float(np.mean(mirrored[inside])))
        currents[sign].append(cint * slope - answer)
    if not currents[1] or not currents[-1]:
        raise BenchError("the sampler window needs a whole ph1 and a whole ph2 for gm3's offset")
    in_ph1, in_ph2 = float(np.mean(currents[1])), float(np.mean(currents[-1]))
    return (in_ph1 - in_ph2) / 2, (in_ph1 + in_ph2) / 2


def cp_packet(sampler, level, start, end, cint, before=CP_BEFORE, after=CP_AFTER):
    """Charge into cp at the edges of each phase, in [start, end] after the loop's release.

    cp is fitted by a line before the other phase opens and by another after the edge, and
    cint times the step between the two lines at the edge is the charge. The slopes of gm3's
    current and the spike of the demodulator's switches stay out of it.
    """
    if "cp" not in sampler:
        raise BenchError("the sampler run does not record cp")
    released, _ = loop_release(sampler, level)
    time = sampler["scale"]
    cp = sampler["cp"] - sampler["ref"]
    charges = []
    for phase, other in (("ph1", "ph2"), ("ph2", "ph1")):
        rises = crossings(time, sampler[phase], level, True)
        falls = crossings(time, sampler[other], level, False)
        steps = []
        for edge in rises[(rises >= max(start, released)) & (rises + after[1] <= end)]:
            earlier = falls[falls < edge]
            if not len(earlier):
                continue
            gap = earlier[-1]
            ahead = (time >= gap - before[0]) & (time <= gap - before[1])
            behind = (time >= edge + after[0]) & (time <= edge + after[1])
            if np.count_nonzero(ahead) < 5 or np.count_nonzero(behind) < 5:
                raise BenchError(f"the edge at {edge * 1e6:.6g} us holds too few points for cp's packet")
            line_ahead = np.polyfit(time[ahead] - edge, cp[ahead], 1)
            line_behind = np.polyfit(time[behind] - edge, cp[behind], 1)
            steps.append(line_behind[1] - line_ahead[1])
        if not steps:
            raise BenchError(f"the sampler window holds no {phase} edge of the released loop for cp's packet")
        charges.append(cint * float(np.mean(steps)))
    return charges[0], charges[1]


def fundamental(time, vo, period, end, count, reference):
    """Chop-frequency component (V, complex) over count whole periods ending at end.

    Its phase is taken from reference, a moment at which ph1 rises, so that records whose
    clocks start at different moments compare.
    """
    start, end = chopped.window(time, period, end, count)
    times, points = chopped.clip(time, vo, start, end)
    products = points * np.exp(-2j * math.pi * (times - reference) / period)
    area = np.sum(np.diff(times) * (products[1:] + products[:-1]) / 2)
    return complex(2 * area / (end - start))


def phase_difference(model, transistors):
    """Phase of the model's component less the transistors', in degrees from -180 to 180."""
    if model == 0 or transistors == 0:
        raise BenchError("a chop-frequency component of zero has no phase")
    return math.degrees(np.angle(model / transistors))


def ripple_error(model, transistors, what="ripple", unit="mVpp"):
    if not transistors > 0:
        raise BenchError(f"the transistors' {what} {transistors:g} {unit} is not positive")
    return 100 * abs(model - transistors) / transistors


# runs

def run(command, log, directory):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error.strerror}") from None
    Path(directory, log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def check_ngspice_log(text):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "fatal" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")


def write_params(path, params):
    missing = [name for name in MODEL_ORDER if name not in params]
    if missing:
        raise BenchError(f"parameters missing: {' '.join(missing)}")
    for name in MODEL_ORDER:
        if not math.isfinite(params[name]):
            raise BenchError(f"parameter {name} is not finite")
    Path(path).write_text("".join(f"+{name}={params[name]:.9g}\n" for name in MODEL_ORDER))


def read_params(path):
    params = {}
    for line in Path(path).read_text().split():
        name, _, value = line.lstrip("+").partition("=")
        params[name] = float(value)
    return params


def run_model(directory, params_file, record):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog and vvp are needed for the model and are not on PATH")
    binary = Path(directory) / "chopamp_model.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "chopamp.sv"),
         str(ROOT / "model" / "chopamp_tb.sv")], "iverilog.log", directory)
    plusargs = Path(params_file).read_text().split()
    plusargs += ["+vin=0", f"+tstop={END:g}", f"+record_step={RECORD_STEP:g}", f"+record={record}"]
    text = run(["vvp", "-n", str(binary)] + plusargs, "vvp.log", directory)
    if "fatal" in text.lower() or "error" in text.lower():
        raise BenchError("the model stopped, see vvp.log")


def measure(directory, vdd, loop):
    op = {phase: read_value(Path(directory, f"op_{phase}.txt"), "vo") for phase in ("ph1", "ph2")}
    ac = {phase: {name: read_table(Path(directory, f"ac_{phase}_{name}.txt"), list(NODES), True)
                  for name in EXCITATIONS} for phase in ("ph1", "ph2")}

    gains, networks = {}, {}
    for phase in ("ph1", "ph2"):
        gains[phase], rf, rg = feedback_network(ac[phase]["sig"])
        networks[phase] = (rf, rg)
    rf = (networks["ph1"][0] + networks["ph2"][0]) / 2
    rg = (networks["ph1"][1] + networks["ph2"][1]) / 2
    if not (1e3 < rf < 1e6 and 1e1 < rg < 1e5):
        raise BenchError(f"rf {rf:g} and rg {rg:g} ohm are not a feedback network")
    vos_chop, vos_fixed = phase_split(op["ph1"], op["ph2"], gains["ph1"], gains["ph2"])

    # both phases carry the same stage, so the model takes their mean
    phases = [small_signal(ac["ph1"], 1, RSOURCE, rf, rg), small_signal(ac["ph2"], -1, RSOURCE, rf, rg)]
    for figures, phase in zip(phases, ("ph1", "ph2")):
        responses = [integrator(ac[phase], frequency)[0] for frequency in (F_LOW, F_MIRROR, F_MID)]
        figures["gm3_share"], figures["p3_hz"] = mirror_pole(*responses)
    params = {name: (phases[0][name] + phases[1][name]) / 2 for name in phases[0]}
    params.update(fchop=FCHOP, rs=RSOURCE, rf=rf, rg=rg, vos_chop=vos_chop, vos_fixed=vos_fixed, dt=MODEL_STEP,
                  loop=loop)

    tran = read_table(Path(directory, "tran.txt"), list(TRAN), False)
    time = tran["scale"]
    start = END - PERIODS * PERIOD
    duty, gap, rises1, rises2 = clock_timing(time, tran["ph1"], tran["ph2"], vdd / 2, start, END - EDGE_AFTER - FLANK)
    params.update(duty=duty, tgap=gap)
    into_source = (tran["inp"] - tran["sig"]) / RSOURCE
    into_network = (tran["fb"] - tran["out"]) / rf - tran["irg"]
    params["q_inp_ph1"] = edge_charge(time, into_source, rises1)
    params["q_inp_ph2"] = edge_charge(time, into_source, rises2)
    params["q_fb_ph1"] = edge_charge(time, into_network, rises1)
    params["q_fb_ph2"] = edge_charge(time, into_network, rises2)

    falls1 = crossings(time, tran["ph1"], vdd / 2, False)
    falls2 = crossings(time, tran["ph2"], vdd / 2, False)
    into_o1 = o1_current(tran, params)
    params["q_o1_ph1"] = o1_packet(time, into_o1, rises1, gap_starts(rises1, falls2), params, "ph1")
    params["q_o1_ph2"] = o1_packet(time, into_o1, rises2, gap_starts(rises2, falls1), params, "ph2")

    # fb's packet as the gap opens, and its coupling to out
    fb = tran["fb"] - tran["ref"]
    gaps1, gaps2 = gap_starts(rises1, falls2), gap_starts(rises2, falls1)
    params["q_fb_open_ph1"] = opening_charge(time, into_network, fb, params["cn"], rises1, gaps1)
    params["q_fb_open_ph2"] = opening_charge(time, into_network, fb, params["cn"], rises2, gaps2)
    params["cn_gap"] = gap_capacitance(time, into_network, fb, np.concatenate([rises1, rises2]),
                                       np.concatenate([gaps1, gaps2]))
    params["c8"], params["gm8"] = fb_coupling(time, out_current(tran, params), fb, np.concatenate([rises1, rises2]),
                                              np.concatenate([gaps1, gaps2]))

    sampler = read_table(Path(directory, "sampler.txt"), list(SAMPLER), False)
    params["k_s"], params["t_release"] = sampler_figures(sampler, vdd / 2, SAMPLER_FROM, SAMPLER_TO)
    params["i3_chop"], params["i3_fixed"] = gm3_offset(sampler, params["gm3"], params["cint"], vdd / 2,
                                                       OFFSET_FROM, SAMPLER_END, params["gm3_share"],
                                                       params["p3_hz"])
    params["q_cp_ph1"], params["q_cp_ph2"] = cp_packet(sampler, vdd / 2, OFFSET_FROM, SAMPLER_END, params["cint"])

    for name, low, high in (("gm1", 1e-6, 1e-2), ("gm6", 1e-6, 1e-1), ("a1", 1, 1e6), ("a2", 1, 1e6),
                            ("cc", 1e-13, 1e-9), ("rz", 1e2, 1e6), ("c1", 1e-15, 1e-9), ("cl", 1e-12, 1e-9),
                            ("cp", 1e-15, 1e-9), ("cn", 1e-15, 1e-9), ("cn_gap", 1e-15, 1e-9), ("p1_hz", 1e3, math.inf),
                            ("cint", 1e-13, 1e-10), ("gm3_share", 0.0, 1.0), ("p3_hz", 1e2, 1e8), ("k_s", 0.05, 1.0), ("t_release", 0.0, SAMPLER_END),
                            ("gm3", -1e-4, 1e-4), ("gm4", -1e-3, 1e-3),
                            ("i3_chop", -1e-6, 1e-6), ("i3_fixed", -1e-6, 1e-6)):
        if not low <= params[name] <= high:
            raise BenchError(f"{name} = {params[name]:g} lies outside {low:g} to {high:g}, so a measurement failed")
    return params, gains["ph2"], {"ph1": gains["ph1"], "ph2": gains["ph2"]}


def figure_lines(params, gain_ph1, gain_ph2, tran_figures, model_figures):
    lines = {
        "ripple_err_pct": ripple_error(model_figures["ripple_mvpp"], tran_figures["ripple_mvpp"]),
        "fundamental_err_pct": ripple_error(model_figures["fundamental_mv"], tran_figures["fundamental_mv"],
                                            "250 kHz component", "mV"),
        "fundamental_phase_deg": phase_difference(model_figures["fundamental"], tran_figures["fundamental"]),
        "model_ripple_mvpp": model_figures["ripple_mvpp"],
        "tran_ripple_mvpp": tran_figures["ripple_mvpp"],
        "model_fundamental_mv": model_figures["fundamental_mv"],
        "tran_fundamental_mv": tran_figures["fundamental_mv"],
        "model_vos_uv": model_figures["vos_uv"],
        "tran_vos_uv": tran_figures["vos_uv"],
        "closed_loop_gain_ph1": gain_ph1,
        "closed_loop_gain_ph2": gain_ph2,
        "gm1_us": params["gm1"] * 1e6,
        "a1": params["a1"],
        "p1_mhz": params["p1_hz"] / 1e6,
        "vos_chop_uv": params["vos_chop"] * 1e6,
        "vos_fixed_uv": params["vos_fixed"] * 1e6,
        "c1_pf": params["c1"] * 1e12,
        "cc_pf": params["cc"] * 1e12,
        "rz_kohm": params["rz"] / 1e3,
        "gm6_us": params["gm6"] * 1e6,
        "a2": params["a2"],
        "cl_pf": params["cl"] * 1e12,
        "cp_pf": params["cp"] * 1e12,
        "cn_pf": params["cn"] * 1e12,
        "rf_kohm": params["rf"] / 1e3,
        "rg_kohm": params["rg"] / 1e3,
        "duty_pct": params["duty"] * 100,
        "tgap_ns": params["tgap"] * 1e9,
        "q_inp_ph1_fc": params["q_inp_ph1"] * 1e15,
        "q_inp_ph2_fc": params["q_inp_ph2"] * 1e15,
        "q_fb_ph1_fc": params["q_fb_ph1"] * 1e15,
        "q_fb_ph2_fc": params["q_fb_ph2"] * 1e15,
        "q_o1_ph1_fc": params["q_o1_ph1"] * 1e15,
        "q_o1_ph2_fc": params["q_o1_ph2"] * 1e15,
        "q_fb_open_ph1_fc": params["q_fb_open_ph1"] * 1e15,
        "q_fb_open_ph2_fc": params["q_fb_open_ph2"] * 1e15,
        "c8_ff": params["c8"] * 1e15,
        "gm8_us": params["gm8"] * 1e6,
        "cn_gap_pf": params["cn_gap"] * 1e12,
        "loop": params["loop"],
        "k_s": params["k_s"],
        "gm3_us": params["gm3"] * 1e6,
        "cint_pf": params["cint"] * 1e12,
        "gm3_share": params["gm3_share"],
        "p3_khz": params["p3_hz"] / 1e3,
        "gm4_us": params["gm4"] * 1e6,
        "t_release_us": params["t_release"] * 1e6,
        "i3_chop_na": params["i3_chop"] * 1e9,
        "i3_fixed_na": params["i3_fixed"] * 1e9,
        "q_cp_ph1_fc": params["q_cp_ph1"] * 1e15,
        "q_cp_ph2_fc": params["q_cp_ph2"] * 1e15,
    }
    return [f"{name} = {value:.6g}" for name, value in lines.items()]


def loop_level(text):
    """Level of rrl from SIGNOFF_LOOP: 0 (held in reset) when it is not set, else 0 or 1."""
    if text is None or text.strip() == "":
        return 0
    try:
        level = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_LOOP = {text!r} is not 0 or 1") from None
    if level not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_LOOP = {text!r} is not 0 or 1")
    return int(level)


def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not shutil.which("ngspice"):
            raise BenchError("ngspice is not on PATH")

        # signoff gives a command's ngspice no .spiceinit, so the run gets the decks' own, with the
        # project on the source path for the include of cells/amp.spice inside cells/chopamp.spice
        (directory / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        loop = loop_level(os.environ.get("SIGNOFF_LOOP"))
        (directory / "model.sp").write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                      vdd, loop))
        check_ngspice_log(run(["ngspice", "-b", "model.sp"], "ngspice.log", directory))
        lines = compare(directory, vdd, loop)
    except (BenchError, chopped.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def compare(directory, vdd, loop):
    directory = Path(directory).resolve()
    params, gain, gains = measure(directory, vdd, loop)
    (directory / "gain.txt").write_text(f"closed_loop_gain = {gain:.9g}\n")
    write_params(directory / "model_params.txt", params)

    run_model(directory, directory / "model_params.txt", directory / "model_record.txt")

    tran = read_table(directory / "tran.txt", list(TRAN), False)
    references = {"tran": crossings(tran["scale"], tran["ph1"], vdd / 2, True)[-1],
                  "model": model_ph1_rise(params)}
    figures = record_figures(directory / "chopped.txt", directory / "model_record.txt", directory / "gain.txt",
                             references)
    return figure_lines(params, gains["ph1"], gains["ph2"], figures["tran"], figures["model"])


def model_ph1_rise(params):
    """First moment at which the model's ph1 is asserted; it rises a whole period later each time."""
    return round(params["tgap"] / params["dt"]) * params["dt"]


def record_figures(tran_record, model_record, gain_file, references):
    """Offset, ripple and chop-frequency component of both records over the offset bench's window.

    references holds a moment at which ph1 rises in each record, for the component's phase.
    """
    gain = chopped.read_gain(gain_file)
    figures = {}
    for name, record in (("tran", tran_record), ("model", model_record)):
        time, vo, _ = chopped.read_record(record)
        figures[name] = chopped.offset_figures(time, vo, PERIOD, END, PERIODS, gain)
        figures[name]["fundamental"] = fundamental(time, vo, PERIOD, END, PERIODS, references[name])
        figures[name]["fundamental_mv"] = abs(figures[name]["fundamental"]) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(main())
