"""Draws stage2 with gdstk into build/gds/stage2.gds, or the path given.

The sink (m7) and its cascode (m8) are two rows on one finger pitch, so each
sc strip runs straight from a sink drain to a cascode source. M6 is two rows of
eight load fingers on shared gate pads, as the loads of chop_stage are drawn.
Every row ends in a dummy, so each finger sees the same neighbours. The sink
gate filter, its bypass and the bypass capacitor sit in a column on the left,
next to the sink gates that they feed, and the Miller array lies above M6 with
Rz beside it on the right, so o1 and out never pass the vbn and vbs wiring.
The device sizes below must equal those of cells/stage2.spice.
"""

import sys
from pathlib import Path

import gdstk

LOAD = (7.0, 8.0)
CASCODE = (10.0, 4.0)
SINK = (8.0, 4.0)
FILTER_CAP = (20.0, 20.0)
RELEASE = (1.0, 20.0)
BYPASS = (2.0, 0.5)
MILLER = 32.0
BYPASS_CAP = 16.0
FILTER_RES = (0.35, 1000.0)
NULLING_RES = (0.35, 8.0)

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005
STRIP = 0.29
TRACK = 0.3
PAD_OFFSET = 0.385
HEAD = 2.08

cell = gdstk.Cell("stage2")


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


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def track(x0, x1, y):
    x0, x1 = sorted((x0, x1))
    box(MET2, x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)


def riser(x, stops):
    box(MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)
    for y in stops:
        via2(x, y)


def stack(x, y, top=MET4):
    # met1 up to met3 or met4 at one point
    box(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via1(x, y)
    box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(x, y)
    box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    if top == MET4:
        box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(MET4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def contacts(x, bottom, top):
    cuts(LICON, 0.17, 0.17, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
    box(LI, x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)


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
    box(NPC, x - length / 2, y - 0.185, x + length / 2, y + 0.185)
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


def resistor(x, bottom, width, length):
    # res_high_po strip with a contacted head of 2.08 um at each end of its polyres body
    # rpm, psdm and npc are drawn once for each group of strips
    box(POLY, x - width / 2, bottom - HEAD, x + width / 2, bottom + length + HEAD)
    box(POLYRES, x - width / 2, bottom, x + width / 2, bottom + length)
    heads = []
    for y0, y1 in ((bottom - HEAD, bottom), (bottom + length, bottom + length + HEAD)):
        box(LICON, x - 0.095, y0 + 0.04, x + 0.095, y1 - 0.04)
        box(LI, x - width / 2, y0, x + width / 2, y1)
        cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        box(MET1, x - max(width, 0.35) / 2, y0, x + max(width, 0.35) / 2, y1)
        heads.append((y0 + y1) / 2)
    return heads


def resistor_marks(x0, y0, x1, y1):
    box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def mim(x, y, size):
    # capm on its met3 plate, top plate reached by a sparse via3 grid
    box(CAPM, x, y, x + size, y + size)
    cuts(VIA3, 0.2, 1.8, x + 0.5, y + 0.5, x + size - 0.5, y + size - 0.5)
    box(MET4, x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)


labels = {}

# sink and cascode, one pitch, drawn about x = 0
# the cascode row ends in drains on out, so its dummies are islands of their own
row_pitch = SINK[1] + STRIP
row_first = -9 * row_pitch
tap_bottom = 0.0
sink_pad = 1.2
sink_bottom = sink_pad + PAD_OFFSET
sink_top = sink_bottom + SINK[0]
cascode_bottom = sink_top + 1.0
cascode_top = cascode_bottom + CASCODE[0]
cascode_pad = cascode_top + PAD_OFFSET
tap_cascode = cascode_pad + 0.8

strips, gates = fingers(row_first - row_pitch, row_pitch, 20, SINK[1], SINK[0], sink_bottom)
sink_gates = gates[1:-1]
for k, xs in enumerate(strips):
    if k % 2 or k in (0, 20):
        wire(xs, tap_bottom, sink_top)
    else:
        wire(xs, sink_bottom, cascode_top)
for xg in sink_gates:
    gate_pad(xg, SINK[1], sink_pad, sink_bottom)
for xg in (gates[0], gates[-1]):
    gate_pad(xg, SINK[1], sink_pad, sink_bottom, via=False)
    box(MET1, xg - 0.13, tap_bottom, xg + 0.13, sink_pad)
implants("n", False, strips[0] - STRIP / 2, sink_bottom, strips[-1] + STRIP / 2, sink_top)
sc_track = sink_top + 0.5
for xs in strips[2:-1:2]:
    via1(xs, sc_track)
track(strips[2], strips[-3], sc_track)
labels["sc"] = (strips[2], sc_track)
labels["vbs"] = (sink_gates[0], sink_pad)
sink_edge = strips[-1] + STRIP / 2

strips, gates = fingers(row_first, row_pitch, 18, CASCODE[1], CASCODE[0], cascode_bottom)
cascode_out = cascode_bottom + CASCODE[0] / 2
for k, xs in enumerate(strips):
    if k % 2 == 0:
        wire(xs, cascode_bottom, cascode_top)
        via1(xs, cascode_out)
for xg in gates:
    gate_pad(xg, CASCODE[1], cascode_pad, cascode_top)
track(strips[0], strips[-1], cascode_out)
track(gates[0], gates[-1], cascode_pad)
labels["cm"] = (gates[0], cascode_pad)
cascode_strips = strips
island = strips[-1] + STRIP + 0.3
for sign in (1, -1):
    dummy_strips, (xg,) = fingers(sign * island, sign * row_pitch, 1, CASCODE[1], CASCODE[0], cascode_bottom)
    for xs in dummy_strips:
        wire(xs, cascode_bottom, tap_cascode)
    gate_pad(xg, CASCODE[1], cascode_pad, cascode_top, via=False)
    box(MET1, xg - 0.13, cascode_pad, xg + 0.13, tap_cascode)
cascode_edge = island + row_pitch + STRIP / 2
implants("n", True, -cascode_edge, cascode_bottom, cascode_edge, cascode_top)

# m6, two rows of eight fingers on shared gate pads, a dummy at each end
load_pitch = LOAD[1] + STRIP
well_edge = tap_cascode + 1.0
tap_well = well_edge + 0.6
load_bottom = tap_well + 0.8
load_pad = load_bottom + LOAD[0] + PAD_OFFSET
load_upper = load_pad + PAD_OFFSET
load_top = load_upper + LOAD[0]
tap_top = load_top + 0.8
load_first = -5 * load_pitch
load_out = {load_bottom: load_bottom + LOAD[0] / 2, load_upper: load_upper + LOAD[0] / 2}
for bottom in (load_bottom, load_upper):
    strips, gates = fingers(load_first, load_pitch, 10, LOAD[1], LOAD[0], bottom)
    for k, xs in enumerate(strips):
        if k in (0, 10):
            continue
        if k % 2 == 0:
            wire(xs, bottom, bottom + LOAD[0])
            via1(xs, load_out[bottom])
        elif bottom == load_bottom:
            wire(xs, tap_well, bottom + LOAD[0])
        else:
            wire(xs, bottom, tap_top)
    track(strips[2], strips[8], load_out[bottom])
for xs in (strips[0], strips[-1]):
    wire(xs, tap_well, tap_top)
for k, xg in enumerate(gates):
    box(POLY, xg - LOAD[1] / 2, load_bottom + LOAD[0], xg + LOAD[1] / 2, load_upper)
    dummy = k in (0, len(gates) - 1)
    gate_pad(xg, LOAD[1], load_pad, load_upper, via=not dummy)
    if dummy:
        outer = strips[0] if k == 0 else strips[-1]
        box(MET1, min(xg, outer), load_pad - 0.17, max(xg, outer), load_pad + 0.17)
load_strips = strips
load_gates = gates[1:-1]
track(load_gates[0], load_gates[-1], load_pad)
load_edge = strips[-1] + STRIP / 2
implants("p", True, -load_edge, load_bottom, load_edge, load_top)
labels["o1"] = (load_gates[0], load_pad)
labels["out"] = (strips[2], load_out[load_bottom])

# out risers from the cascode drains to both m6 rows
for xs in (cascode_strips[5], cascode_strips[-6]):
    riser(xs, [cascode_out, load_out[load_bottom], load_out[load_upper]])

# taps, rails and well of the core
edge = max(sink_edge, cascode_edge, load_edge)
spine = edge + 0.9
rail = spine + 0.25
tap_row("p", -rail, rail, tap_cascode)
tap_row("n", -rail, rail, tap_well)
tap_row("n", -rail, rail, tap_top)
box(NWELL, -rail - 0.2, well_edge, rail + 0.2, tap_top + 0.45)
for sign in (1, -1):
    box(MET1, sign * (spine - 0.25), tap_bottom, sign * (spine + 0.25), tap_cascode)
    box(MET1, sign * (spine - 0.25), tap_well, sign * (spine + 0.25), tap_top)
labels["vdd"] = (0, tap_top)

# left column: filter capacitors, release pair and bypass switch, filter, bypass capacitor
column = -rail - 3.0 - 42.0
cap_pitch = FILTER_CAP[1] + STRIP
strips, gates = fingers(column + 0.5, cap_pitch, 2, FILTER_CAP[1], FILTER_CAP[0], sink_bottom)
for xs in strips:
    wire(xs, tap_bottom, sink_bottom + FILTER_CAP[0])
for xg in gates:
    gate_pad(xg, FILTER_CAP[1], sink_pad, sink_bottom)
column_right = strips[-1] + STRIP / 2
implants("n", True, strips[0] - STRIP / 2, sink_bottom, column_right, sink_bottom + FILTER_CAP[0])
track(gates[0], sink_gates[-1], sink_pad)
tap_filter = sink_bottom + FILTER_CAP[0] + 0.8

release_bottom = tap_filter + 0.8
release_pad = release_bottom + RELEASE[0] + PAD_OFFSET
strips, gates = fingers(column + 0.5, RELEASE[1] + STRIP, 2, RELEASE[1], RELEASE[0], release_bottom)
wire(strips[0], release_bottom, release_bottom + RELEASE[0])
via1(strips[0], release_bottom + RELEASE[0] / 2)
box(MET2, column + 0.1, release_bottom + 0.35, strips[0] + 0.2, release_bottom + 0.65)
wire(strips[1], release_bottom, release_bottom + RELEASE[0])
wire(strips[2], tap_filter, release_bottom + RELEASE[0])
release_gates = gates
for xg in gates:
    gate_pad(xg, RELEASE[1], release_pad, release_bottom + RELEASE[0])
implants("n", False, strips[0] - STRIP / 2, release_bottom, strips[-1] + STRIP / 2, release_bottom + RELEASE[0])
tap_bypass = release_pad + 0.8

bypass_bottom = tap_bypass + 0.8
bypass_pad = bypass_bottom + BYPASS[0] + PAD_OFFSET
bypass_mid = bypass_bottom + BYPASS[0] / 2
strips, (xg,) = fingers(column + 12.0, 0.83, 1, BYPASS[1], BYPASS[0], bypass_bottom)
bypass_strips = strips
for xs in strips:
    wire(xs, bypass_bottom, bypass_bottom + BYPASS[0])
    via1(xs, bypass_mid)
gate_pad(xg, BYPASS[1], bypass_pad, bypass_bottom + BYPASS[0])
implants("n", True, strips[0] - STRIP / 2, bypass_bottom, strips[-1] + STRIP / 2, bypass_bottom + BYPASS[0])
bypass_gate = xg

# filter, forty series strips of 25 um between a dummy at each end
# the 36 heads more than the schematic's four devices add about 3 % to its 1 Mohm
strip_pitch = 1.0
filter_count = 40
filter_length = FILTER_RES[1] / filter_count
filter_bottom = bypass_pad + 1.2 + HEAD
xs_filter = [column + 1.0 + k * strip_pitch for k in range(filter_count + 2)]
for k, xs in enumerate(xs_filter):
    low, high = resistor(xs, filter_bottom, FILTER_RES[0], filter_length)
    if k in (0, filter_count + 1):
        box(MET1, xs - 0.175, tap_bypass, xs + 0.175, filter_bottom + filter_length + HEAD)
    elif k < filter_count:
        y = high if k % 2 else low
        box(MET1, xs, y - 0.5, xs + strip_pitch, y + 0.5)
filter_top = filter_bottom + filter_length + HEAD
resistor_marks(xs_filter[0] - 0.175, filter_bottom - HEAD, xs_filter[-1] + 0.175, filter_top)
filter_low = filter_bottom - HEAD / 2

# vbn: filter input, bypass drain, release gates
x_vbn = xs_filter[1]
box(MET2, x_vbn - 0.2, filter_low - 0.2, x_vbn + 0.2, filter_low + 0.2)
via1(x_vbn, filter_low)
track(x_vbn, bypass_strips[0], bypass_mid)
track(x_vbn, release_gates[-1], release_pad)
riser(x_vbn, [filter_low, bypass_mid, release_pad])
labels["vbn"] = (x_vbn, filter_low)

# vbs: filter output, bypass source, filter capacitor and sink gates
x_vbs = xs_filter[filter_count]
box(MET2, x_vbs - 0.2, filter_low - 0.2, x_vbs + 0.2, filter_low + 0.2)
via1(x_vbs, filter_low)
track(bypass_strips[1], x_vbs, bypass_mid)
riser(x_vbs, [filter_low, bypass_mid, sink_pad])

# byp: bypass gate, release drain, bypass capacitor bottom plate
x_byp = column + 0.3
box(MET2, x_byp - 0.2, bypass_pad - 0.15, bypass_gate + 0.2, bypass_pad + 0.15)
cap_bottom = filter_top + 3.0
riser(x_byp, [release_bottom + 0.5, bypass_pad])
box(MET3, x_byp - 0.2, bypass_pad, x_byp + 0.2, cap_bottom)
box(MET3, x_byp - 0.2, cap_bottom - 0.5, column + 2.0 + BYPASS_CAP + 0.5, cap_bottom + BYPASS_CAP + 1.0)
mim(column + 2.0, cap_bottom + 0.5, BYPASS_CAP)

# column taps and its vss spine
tap_row("p", column - 0.8, column_right + 1.5, tap_filter)
tap_row("p", column - 0.8, column_right + 1.5, tap_bypass)
box(MET1, column - 0.8, tap_bottom, column - 0.3, tap_bypass)
tap_row("p", column - 0.8, rail, tap_bottom)
labels["vss"] = (0, tap_bottom)

# miller array above m6, its plates on o1 (met3) and cx (met4)
array_x = -rail + 2.0
array_y = tap_top + 3.5
array_step = MILLER + 2.0
box(MET3, array_x - 0.5, array_y - 0.5, array_x + 4 * array_step - 2.0 + 0.5, array_y + 2 * array_step - 2.0 + 0.5)
box(MET4, array_x + 0.3, array_y + 0.3, array_x + 4 * array_step - 2.3, array_y + 2 * array_step - 2.3)
for i in range(4):
    for j in range(2):
        mim(array_x + i * array_step, array_y + j * array_step, MILLER)
x_o1 = (load_gates[3] + load_gates[4]) / 2
box(MET3, x_o1 - 0.2, load_pad - 0.2, x_o1 + 0.2, array_y)
via2(x_o1, load_pad)

# rz beside the array, from the lower m6 out track to cx
x_rz = rail + 4.0
rz_bottom = load_out[load_bottom] + 1.0
low, high = resistor(x_rz, rz_bottom, NULLING_RES[0], NULLING_RES[1])
resistor_marks(x_rz - 0.6, rz_bottom - HEAD, x_rz + 0.6, rz_bottom + NULLING_RES[1] + HEAD)
track(load_strips[8], x_rz, load_out[load_bottom])
via1(x_rz, load_out[load_bottom])
stack(x_rz, high)
box(MET4, x_rz - 0.3, high - 0.3, x_rz + 0.3, array_y + 1.0)
labels["cx"] = (x_rz, high - 0.6)

# vdd to the bypass capacitor's top plate, over the filter
x_vdd = -spine
y_vdd = tap_top - 0.5
stack(x_vdd, y_vdd)
box(MET4, column + 10.0, y_vdd - 0.3, x_vdd + 0.3, y_vdd + 0.3)
box(MET4, column + 9.7, y_vdd - 0.3, column + 10.3, cap_bottom + 1.0)

for name, (x, y) in labels.items():
    label(name, x, y)

library = gdstk.Library("stage2", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/stage2.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
