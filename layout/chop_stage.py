"""Draws chop_stage with gdstk into build/gds/chop_stage.gds, or the path given.

From the bottom up: the input pair (ABBA on one side, BAAB on the other, with a
dummy at each end and one in the middle), the correction pair, the nine tail
units, the chopper band (input chopper and demodulator, the left half a mirror
of the right, so each phase strap couples to both sides of the pair alike), and
the loads in two rows with d1 and d2 fingers in a checkerboard. Each correction
finger sits above an outer finger of the pair and shares its drain and tail
strips, cp on the d1 side and cn on the d2 side. The tail row has four fingers
on each side of a ninth unit that lies across the axis, so the row stays a
mirror image. Implant and lvtn enclosures are drawn with each device row; four
tap rows run the full width, below the pair, between the tail and the band,
between the band and the loads, and above the loads. The ports and the nets
that benches probe (g, d1, d2, g1, g2, tail) are labelled on met1. The device
sizes below must equal those of cells/chop_stage.spice.
"""

import math
import sys
from pathlib import Path

import gdstk

# demodulator switch sizes (w, l in um), which must equal the schematic's
DEMOD_N = (8.0, 0.5)
DEMOD_P = (8.0, 0.5)

INPUT_N = (40.0, 1.0)
INPUT_P = (40.0, 1.0)
PAIR = (10.0, 4.0)
CORRECTION = (4.0, 4.0)
TAIL = (8.0, 4.0)
LOAD = (7.0, 8.0)

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005
ROW = 10.0
STRIP = 0.29
TRACK = 0.3
GAP = 0.6
PAD_OFFSET = 0.385
PAD_STEP = 0.8

cell = gdstk.Cell("chop_stage")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def cuts(layer, size, space, x0, y0, x1, y1):
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(x0, x1, y):
    x0, x1 = sorted((x0, x1))
    box(MET2, x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)


def riser(x, stops):
    box(MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)
    for y in stops:
        box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def contacts(x, bottom, top):
    cuts(LICON, 0.17, 0.17, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
    box(LI, x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)


def contacts_across(left, right, y):
    cuts(LICON, 0.17, 0.17, left + 0.06, y - 0.085, right - 0.06, y + 0.085)
    box(LI, left - 0.02, y - 0.085, right + 0.02, y + 0.085)
    cuts(MCON, 0.17, 0.19, left + 0.06, y - 0.085, right - 0.06, y + 0.085)
    box(MET1, left, y - STRIP / 2, right, y + STRIP / 2)


def wire(x, bottom, top):
    box(MET1, x - STRIP / 2, bottom, x + STRIP / 2, top)


def gate_pad(x, length, y, edge, via=True):
    box(POLY, x - length / 2, edge, x + length / 2, y + (0.165 if y > edge else -0.165))
    count = max(1, min(4, int((length - 0.27) / 0.34 + 1e-6) + 1))
    span = count * 0.34 - 0.17
    for i in range(count):
        left = x - span / 2 + i * 0.34
        box(LICON, left, y - 0.085, left + 0.17, y + 0.085)
    box(LI, x - span / 2 - 0.03, y - 0.165, x + span / 2 + 0.03, y + 0.165)
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    if via:
        via1(x, y)


def fingers(first, pitch, count, length, width, bottom):
    strips = [first + k * pitch for k in range(count + 1)]
    gates = [x + pitch / 2 for x in strips[:-1]]
    box(DIFF, min(strips) - STRIP / 2, bottom, max(strips) + STRIP / 2, bottom + width)
    for x in gates:
        box(POLY, x - length / 2, bottom - 0.13, x + length / 2, bottom + width + 0.13)
    for x in strips:
        contacts(x, bottom, bottom + width)
    return strips, gates


def implants(kind, lvt, x0, y0, x1, y1):
    box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        box(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def tap_row(kind, x0, x1, y):
    box(TAP, x0, y - 0.25, x1, y + 0.25)
    cuts(LICON, 0.17, 0.17, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(LI, x0 + 0.05, y - 0.165, x1 - 0.05, y + 0.165)
    cuts(MCON, 0.17, 0.19, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(MET1, x0, y - 0.25, x1, y + 0.25)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)


# vertical plan, bottom up
tap_bottom = 0.0
pair_pad_far = tap_bottom + 1.2
pair_pad_near = pair_pad_far + PAD_STEP
pair_bottom = pair_pad_near + PAD_OFFSET
pair_top = pair_bottom + PAIR[0]
correction_bottom = pair_top + GAP
correction_top = correction_bottom + CORRECTION[0]
tail_track = correction_top + PAD_OFFSET
tail_pad = tail_track + PAD_STEP
tail_bottom = tail_pad + PAD_OFFSET
tail_top = tail_bottom + TAIL[0]
tap_middle = tail_top + 0.8
band_bottom = tap_middle + 0.8
n_top = band_bottom + ROW
straps = [n_top + PAD_OFFSET + k * PAD_STEP for k in range(4)]
p_bottom = n_top + 3.2
band_top = p_bottom + ROW
well_edge = straps[1] + PAD_STEP / 2
tap_well = band_top + 0.8
load_bottom = tap_well + 0.8
load_pad = load_bottom + LOAD[0] + PAD_OFFSET
load_top = load_pad + PAD_OFFSET + LOAD[0]
tap_top = load_top + 0.8

labels = {}

# chopper band
# the left half is the mirror image of the right half, with g1, d1 in place
# of g2, d2, so each phase strap couples to both sides of a pair alike
strap_y = dict(zip(["ph1", "ph2", "ph2b", "ph1b"], straps))
band_y = {
    "inp": band_bottom + 0.6, "inn": band_bottom + 1.2, "g1": band_bottom + 1.8, "g2": band_bottom + 1.8,
    "o1": band_top - 0.6, "g": band_top - 1.2, "d1": band_top - 1.8, "d2": band_top - 1.8,
}
band_mirror = {"g2": "g1", "d2": "d1", "inp": "inn", "inn": "inp", "o1": "g", "g": "o1"}
switches = [
    ("inp", "g2", "ph1", "ph1b", INPUT_N, INPUT_P),
    ("inn", "g2", "ph2", "ph2b", INPUT_N, INPUT_P),
    ("o1", "d2", "ph1", "ph1b", DEMOD_N, DEMOD_P),
    ("g", "d2", "ph2", "ph2b", DEMOD_N, DEMOD_P),
]

spans = []
x = GAP / 2
for outer, inner, gate_n, gate_p, (wn, ln), (wp, lp) in switches:
    count = 2 * math.ceil(max(wn, wp) / (2 * ROW))
    # short gates still need room for a met1 gate pad between two strips
    pitch = snap(max(max(ln, lp) + STRIP, 0.83))
    first = x + STRIP / 2
    for sign in (1, -1):
        strips, gates = fingers(sign * first, sign * pitch, count, ln, wn / count, n_top - wn / count)
        fingers(sign * first, sign * pitch, count, lp, wp / count, p_bottom)
        for k, xs in enumerate(strips):
            net = outer if k % 2 == 0 else inner
            net = net if sign > 0 else band_mirror[net]
            wire(xs, band_bottom, band_top)
            via1(xs, band_y[net])
            labels.setdefault(net, (xs, band_bottom + 3.0))
        for xg in gates:
            gate_pad(xg, ln, strap_y[gate_n], n_top)
            gate_pad(xg, lp, strap_y[gate_p], p_bottom)
            labels.setdefault(gate_n, (xg, strap_y[gate_n]))
            labels.setdefault(gate_p, (xg, strap_y[gate_p]))
    spans.append((first - STRIP / 2, first + count * pitch + STRIP / 2))
    x = spans[-1][1] + GAP
band_edge = spans[-1][1]

for sign in (1, -1):
    track(sign * spans[0][0], sign * spans[1][1], band_y["g2"])
    track(sign * spans[2][0], sign * spans[3][1], band_y["d2"])
for net in ("inp", "inn", "o1", "g", "ph1", "ph2", "ph1b", "ph2b"):
    track(-band_edge, band_edge, band_y.get(net) or strap_y[net])
implants("n", True, -band_edge, band_bottom, band_edge, n_top)
implants("p", True, -band_edge, p_bottom, band_edge, band_top)
box(NPC, -band_edge, straps[0] - 0.185, band_edge, straps[-1] + 0.185)

x_g = (spans[0][1] + spans[1][0]) / 2
x_d = (spans[2][1] + spans[3][0]) / 2


# input pair, ABBA on the left and BAAB on the right, with dummies
# dummy pads carry no via, because the g1 strap passes over them
pair_pitch = PAIR[1] + STRIP
pair_first = pair_pitch / 2 + STRIP + GAP
pair_main = pair_first + 4 * pair_pitch + STRIP / 2
pair_edge = pair_main + GAP + STRIP + pair_pitch
pair_y = {"d1": pair_top - 1.2, "d2": pair_top - 0.6, "g1": pair_pad_near, "g2": pair_pad_far}
dummies = [(-pair_pitch / 2, pair_pitch)]
drains = {"d1": [], "d2": []}
for sign in (1, -1):
    swap = {} if sign > 0 else {"d1": "d2", "d2": "d1", "g1": "g2", "g2": "g1"}
    strips, gates = fingers(sign * pair_first, sign * pair_pitch, 4, PAIR[1], PAIR[0], pair_bottom)
    for xs, net in zip(strips, ["d2", "tail", "d1", "tail", "d2"]):
        if net == "tail":
            wire(xs, pair_bottom, tail_track + 0.16)
            via1(xs, tail_track)
        else:
            wire(xs, pair_bottom, correction_top if xs == strips[-1] else pair_top)
            via1(xs, pair_y[swap.get(net, net)])
            drains[swap.get(net, net)].append(xs)
    for xg, net in zip(gates, ["g2", "g1", "g1", "g2"]):
        gate_pad(xg, PAIR[1], pair_y[swap.get(net, net)], pair_bottom)
    dummies.append((sign * (pair_main + GAP + STRIP / 2), sign * pair_pitch))

    # correction finger above the outer pair finger, on its tail and drain strips
    pitch = strips[-1] - strips[-2]
    _, (xc,) = fingers(strips[-2], pitch, 1, CORRECTION[1], CORRECTION[0], correction_bottom)
    gate_pad(xc, CORRECTION[1], tail_track, correction_top, via=False)
    box(NPC, xc - CORRECTION[1] / 2, tail_track - 0.185, xc + CORRECTION[1] / 2, tail_track + 0.185)
    labels["cn" if sign > 0 else "cp"] = (xc, tail_track)
for first, pitch in dummies:
    strips, gates = fingers(first, pitch, 1, PAIR[1], PAIR[0], pair_bottom)
    for xs in strips:
        wire(xs, tap_bottom, pair_top)
    gate_pad(gates[0], PAIR[1], pair_pad_near, pair_bottom, via=False)
    box(MET1, gates[0] - 0.13, tap_bottom, gates[0] + 0.13, pair_pad_near)
implants("n", True, -pair_edge, pair_bottom, pair_edge, correction_top)
# each drain track ends at its last strip, so neither runs under the other side's correction gate
for net in ("d1", "d2"):
    track(min(drains[net]), max(drains[net]), pair_y[net])
for net in ("g1", "g2"):
    track(-pair_main, pair_main, pair_y[net])
box(NPC, -pair_edge, pair_pad_far - 0.185, pair_edge, pair_pad_near + 0.185)

# tail units, regular vt, kept clear of every lvtn edge
# each side's tail strips take the even places, so none comes down onto a correction gate pad
tail_pitch = TAIL[1] + STRIP
axis_pad = TAIL[0] / 2 + 0.3
tail_first = axis_pad + GAP
tail_middle = (tail_bottom + tail_top) / 2
tail_gates = []
for sign in (1, -1):
    strips, gates = fingers(sign * tail_first, sign * tail_pitch, 4, TAIL[1], TAIL[0], tail_bottom)
    for k, xs in enumerate(strips):
        if k % 2:
            wire(xs, tail_bottom, tap_middle)
        else:
            wire(xs, tail_track - 0.16, tail_top)
            via1(xs, tail_track)
    for xg in gates:
        gate_pad(xg, TAIL[1], tail_pad, tail_bottom)
    tail_gates += gates
tail_edge = tail_first + 4 * tail_pitch + STRIP / 2

# ninth unit turned across the axis, its gate contacted at both ends
axis_left, axis_right = -TAIL[0] / 2, TAIL[0] / 2
axis_bottom = tail_middle - TAIL[1] / 2 - STRIP
axis_top = tail_middle + TAIL[1] / 2 + STRIP
box(DIFF, axis_left, axis_bottom, axis_right, axis_top)
box(POLY, -axis_pad - 0.165, tail_middle - TAIL[1] / 2, axis_pad + 0.165, tail_middle + TAIL[1] / 2)
contacts_across(axis_left, axis_right, axis_bottom + STRIP / 2)
contacts_across(axis_left, axis_right, axis_top - STRIP / 2)
wire(0, tail_track - 0.16, axis_bottom + STRIP)
via1(0, tail_track)
wire(0, axis_top - STRIP, tap_middle)
for x in (-axis_pad, axis_pad):
    cuts(LICON, 0.17, 0.17, x - 0.085, tail_middle - 0.425, x + 0.085, tail_middle + 0.425)
    box(LI, x - 0.085, tail_middle - 0.505, x + 0.085, tail_middle + 0.505)
    box(MCON, x - 0.085, tail_middle - 0.085, x + 0.085, tail_middle + 0.085)
    box(MET1, x - 0.13, tail_pad - 0.17, x + 0.13, tail_middle + 0.17)
    via1(x, tail_pad)
    box(NPC, x - 0.185, tail_middle - 0.525, x + 0.185, tail_middle + 0.525)

implants("n", False, -tail_edge, tail_bottom, tail_edge, tail_top)
track(min(tail_gates), max(tail_gates), tail_pad)
track(-tail_edge, tail_edge, tail_track)
box(NPC, -tail_edge, tail_pad - 0.185, tail_edge, tail_pad + 0.185)
labels["tail"] = (tail_first, tail_bottom + 2.0)
labels["vbn"] = (min(tail_gates), tail_pad)

# loads, two rows on shared gate lines with d1 and d2 fingers in a checkerboard
# the lower row reaches its tracks by met3 so no asymmetric met2 sits within
# the extraction halo of the switch gates
load_pitch = LOAD[1] + STRIP
load_y = {"d1": load_top - 0.6, "d2": load_top - 1.2}
load_rows = [(load_bottom, ["d1", "vdd", "d2"]), (load_pad + PAD_OFFSET, ["d2", "vdd", "d1"])]
for sign in (1, -1):
    for bottom, nets in load_rows:
        strips, gates = fingers(sign * (GAP + STRIP) / 2, sign * load_pitch, 2, LOAD[1], LOAD[0], bottom)
        for xs, net in zip(strips, nets):
            net = net if sign > 0 else {"d1": "d2", "d2": "d1"}.get(net, net)
            if net == "vdd" and bottom == load_bottom:
                wire(xs, tap_well, bottom + LOAD[0])
            elif net == "vdd":
                wire(xs, bottom, tap_top)
            elif bottom == load_bottom:
                wire(xs, bottom, bottom + LOAD[0])
                via1(xs, bottom + LOAD[0] / 2)
                box(MET2, xs - 0.15, bottom + LOAD[0] / 2 - 0.2, xs + 0.15, bottom + LOAD[0] / 2 + 0.2)
                riser(xs, [bottom + LOAD[0] / 2, load_y[net]])
            else:
                wire(xs, bottom, bottom + LOAD[0])
                via1(xs, load_y[net])
    for xg in gates:
        box(POLY, xg - LOAD[1] / 2, load_bottom + LOAD[0], xg + LOAD[1] / 2, load_pad + PAD_OFFSET)
        gate_pad(xg, LOAD[1], load_pad, load_pad + PAD_OFFSET)
load_edge = (GAP + STRIP) / 2 + 2 * load_pitch + STRIP / 2
implants("p", True, -load_edge, load_bottom, load_edge, load_top)
for y in (load_y["d1"], load_y["d2"], load_pad):
    track(-load_edge, load_edge, y)
box(NPC, -load_edge, load_pad - 0.185, load_edge, load_pad + 0.185)

# risers between the band, the pair and the loads
riser(x_g, [band_y["g2"], pair_y["g2"]])
riser(-x_g, [band_y["g1"], pair_y["g1"]])
riser(x_d, [load_y["d2"], band_y["d2"], pair_y["d2"]])
riser(-x_d, [load_y["d1"], band_y["d1"], pair_y["d1"]])
riser(x_g, [band_y["g"], load_pad])
riser(-x_g, [band_y["g"], load_pad])

# taps, rails and well
edge = max(pair_edge, load_edge, band_edge)
spine = edge + 0.9
rail = spine + 0.25
tap_row("p", -rail, rail, tap_bottom)
tap_row("p", -rail, rail, tap_middle)
tap_row("n", -rail, rail, tap_well)
tap_row("n", -rail, rail, tap_top)
for sign in (1, -1):
    box(MET1, sign * (spine - 0.25), tap_bottom, sign * (spine + 0.25), tap_middle)
    box(MET1, sign * (spine - 0.25), tap_well, sign * (spine + 0.25), tap_top)
box(NWELL, -rail - 0.2, well_edge, rail + 0.2, tap_top + 0.45)

labels["vss"] = (0, tap_bottom)
labels["vdd"] = (0, tap_top)
for name, (x, y) in labels.items():
    label(name, x, y)

library = gdstk.Library("chop_stage", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/chop_stage.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
