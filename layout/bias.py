"""Draws bias with gdstk into build/gds/bias.gds, or the path given.

The reference diode sits between two pairs of the wide units, with a dummy at
each end, so the diode and the units share one centroid and see the same
neighbours, and each unit is an island of its own because the diode's source
is vss where the units' sources are deg. The 24 kOhm resistor is one strip
along the bottom between two dummy strips. The
lvt mirror is four fingers in the order pdiode, pmirror, pmirror, pdiode.
The device sizes below must equal those of cells/bias.spice.
"""

import sys
from pathlib import Path

import gdstk

UNIT = (8.0, 4.0)
MIRROR = (2.0, 8.0)
PULL = (0.42, 16.0)
SENSE = (1.0, 2.0)
START = (0.42, 1.0)
RESISTOR = (1.0, 72.5)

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
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005
STRIP = 0.29
TRACK = 0.3
PAD_OFFSET = 0.385
HEAD = 2.08

cell = gdstk.Cell("bias")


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
    # npc encloses the contacts by 0.1 um (licon.15), past the poly where the pad is short
    reach = max(length, span + 0.2) / 2
    box(NPC, x - reach, y - 0.185, x + reach, y + 0.185)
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


def strip_across(x, y, width, length):
    box(POLY, x - HEAD, y - width / 2, x + length + HEAD, y + width / 2)
    box(POLYRES, x, y - width / 2, x + length, y + width / 2)
    heads = []
    for x0, x1 in ((x - HEAD, x), (x + length, x + length + HEAD)):
        box(LICON, x0 + 0.04, y - 0.095, x1 - 0.04, y + 0.095)
        box(LI, x0, y - width / 2, x1, y + width / 2)
        cuts(MCON, 0.17, 0.19, x0 + 0.1, y - 0.085, x1 - 0.1, y + 0.085)
        box(MET1, x0, y - width / 2, x1, y + width / 2)
        heads.append((x0 + x1) / 2)
    return heads


def resistor_marks(x0, y0, x1, y1):
    box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


labels = {}

# units: dummy, wide, wide, diode, wide, wide, dummy
unit_pitch = UNIT[1] + STRIP
island_pitch = unit_pitch + STRIP + 0.6
tap_bottom = 0.0
unit_pad = 1.2
unit_bottom = unit_pad + PAD_OFFSET
unit_top = unit_bottom + UNIT[0]
deg_y = unit_bottom + 2.0
vp_y = unit_bottom + 4.0
left = -3.5 * island_pitch + STRIP / 2 + 0.3
islands = [("vss", "vss"), ("deg", "vp"), ("deg", "vp"), ("vbn", "vss"), ("vp", "deg"), ("vp", "deg"), ("vss", "vss")]
unit_gates = []
deg_strips = []
vp_strips = []
for i, nets in enumerate(islands):
    strips, (xg,) = fingers(left + i * island_pitch, unit_pitch, 1, UNIT[1], UNIT[0], unit_bottom)
    dummy = i in (0, len(islands) - 1)
    gate_pad(xg, UNIT[1], unit_pad, unit_bottom, via=not dummy)
    if dummy:
        box(MET1, xg - 0.13, tap_bottom, xg + 0.13, unit_pad)
    else:
        unit_gates.append(xg)
    for xs, net in zip(strips, nets):
        if net == "vss":
            wire(xs, tap_bottom, unit_top)
        elif net == "vbn":
            wire(xs, unit_pad - 0.2, unit_top)
            via1(xs, unit_pad)
        else:
            wire(xs, unit_bottom, unit_top)
            via1(xs, deg_y if net == "deg" else vp_y)
            (deg_strips if net == "deg" else vp_strips).append(xs)
unit_left = left - STRIP / 2
unit_right = left + 6 * island_pitch + unit_pitch + STRIP / 2
implants("n", False, unit_left, unit_bottom, unit_right, unit_top)
labels["deg"] = (deg_strips[0], deg_y)
labels["vbn"] = (unit_gates[0], unit_pad)

# start-up switch and sense device, above the units
tap_middle = unit_top + 0.8
kick_y = tap_middle + 1.0
start_bottom = kick_y + PAD_OFFSET
start_mid = start_bottom + START[0] / 2
sense_bottom = tap_middle + 0.8
sense_pad = sense_bottom + SENSE[0] + PAD_OFFSET
strips, (xg,) = fingers(unit_left + 1.5, START[1] + 0.5, 1, START[1], START[0], start_bottom)
gate_pad(xg, START[1], kick_y, start_bottom)
wire(strips[0], start_bottom, start_bottom + START[0])
via1(strips[0], start_mid)
wire(strips[1], tap_middle, start_bottom + START[0])
start_drain = strips[0]
start_right = strips[1] + STRIP / 2
implants("n", False, strips[0] - STRIP / 2, start_bottom, start_right, start_bottom + START[0])
strips, (xg,) = fingers(start_right + 1.5, SENSE[1] + STRIP, 1, SENSE[1], SENSE[0], sense_bottom)
gate_pad(xg, SENSE[1], sense_pad, sense_bottom + SENSE[0])
wire(strips[0], tap_middle, sense_bottom + SENSE[0])
wire(strips[1], sense_bottom, sense_bottom + SENSE[0])
via1(strips[1], kick_y)
sense_gate = xg
sense_kick = strips[1]
implants("n", False, strips[0] - STRIP / 2, sense_bottom, strips[1] + STRIP / 2, sense_bottom + SENSE[0])
labels["kick"] = (sense_kick, kick_y)

# lvt mirror, pdiode, pmirror, pmirror, pdiode, with a dummy island at each end
well_edge = sense_pad + 1.4
tap_well = well_edge + 0.6
mirror_bottom = tap_well + 0.8
mirror_top = mirror_bottom + MIRROR[0]
mirror_mid = mirror_bottom + MIRROR[0] / 2
mirror_pad = mirror_top + PAD_OFFSET
mirror_pitch = MIRROR[1] + STRIP
mirror_first = -2 * mirror_pitch
strips, gates = fingers(mirror_first, mirror_pitch, 4, MIRROR[1], MIRROR[0], mirror_bottom)
for xs, net in zip(strips, ["vp", "vdd", "vbn", "vdd", "vp"]):
    if net == "vdd":
        wire(xs, tap_well, mirror_top)
    elif net == "vp":
        wire(xs, mirror_bottom, mirror_pad + 0.17)
        via1(xs, mirror_pad)
    else:
        wire(xs, mirror_bottom, mirror_top)
        via1(xs, mirror_mid)
        mirror_vbn = xs
for xg in gates:
    gate_pad(xg, MIRROR[1], mirror_pad, mirror_top)
mirror_vp = strips
labels["vp"] = (strips[0], mirror_mid)
island = strips[-1] + STRIP + 0.6
for sign in (1, -1):
    dummy_strips, (xg,) = fingers(sign * island, sign * mirror_pitch, 1, MIRROR[1], MIRROR[0], mirror_bottom)
    outer = dummy_strips[1]
    wire(dummy_strips[0], tap_well, mirror_top)
    wire(outer, tap_well, mirror_pad + 0.17)
    gate_pad(xg, MIRROR[1], mirror_pad, mirror_top, via=False)
    box(MET1, min(xg, outer), mirror_pad - 0.17, max(xg, outer), mirror_pad + 0.17)
mirror_edge = island + mirror_pitch + STRIP / 2
implants("p", True, -mirror_edge, mirror_bottom, mirror_edge, mirror_top)

# weak pull-up, regular vt, a row above the mirror
pull_bottom = mirror_pad + 1.2
pull_mid = pull_bottom + PULL[0] / 2
pull_pad = pull_bottom + PULL[0] + PAD_OFFSET
tap_top = pull_pad + 0.8
strips, (xg,) = fingers(-PULL[1] / 2 - STRIP / 2, PULL[1] + STRIP, 1, PULL[1], PULL[0], pull_bottom)
gate_pad(xg, PULL[1], pull_pad, pull_bottom + PULL[0])
wire(strips[0], pull_bottom, tap_top)
wire(strips[1], pull_bottom, pull_bottom + PULL[0])
via1(strips[1], pull_mid)
pull_kick = strips[1]
implants("p", False, strips[0] - STRIP / 2, pull_bottom, strips[1] + STRIP / 2, pull_bottom + PULL[0])

# risers: vbn and vp on the left, kick on the right
edge = max(-unit_left, unit_right, mirror_edge) + 0.6
x_vbn = -edge - 0.6
x_vp = -edge - 1.4
x_kick = edge + 0.6
track(x_vbn, unit_gates[-1], unit_pad)
track(x_vp, max(vp_strips), vp_y)
track(min(deg_strips), max(deg_strips), deg_y)
track(x_vp, start_drain, start_mid)
track(start_drain + 0.5, x_kick, kick_y)
track(x_vbn, sense_gate, sense_pad)
track(x_vbn, mirror_vbn, mirror_mid)
track(x_vp, mirror_vp[-1], mirror_pad)
track(pull_kick, x_kick, pull_mid)
track(x_vbn, xg, pull_pad)
riser(x_vbn, [unit_pad, sense_pad, mirror_mid, pull_pad])
riser(x_vp, [vp_y, start_mid, mirror_pad])
riser(x_kick, [kick_y, pull_mid])

# taps, rails and well
spine = edge + 1.6
rail = spine + 0.25
tap_row("p", -rail, rail, tap_middle)
tap_row("n", -rail, rail, tap_well)
tap_row("n", -rail, rail, tap_top)
box(NWELL, -rail - 0.2, well_edge, rail + 0.2, tap_top + 0.45)
for sign in (1, -1):
    box(MET1, sign * (spine - 0.25), tap_bottom, sign * (spine + 0.25), tap_middle)
    box(MET1, sign * (spine - 0.25), tap_well, sign * (spine + 0.25), tap_top)
labels["vdd"] = (0, tap_top)

# degeneration resistor, one strip along the bottom between two dummy strips
# the strip is not split, because each extra pair of heads adds about 1.3 % to its
# 24 kohm and took 5 % off the unit current
res_pitch = RESISTOR[0] + 0.6
res_y = tap_bottom - 1.5 - RESISTOR[0] / 2 - res_pitch
res_left = -rail + HEAD
for k in (-1, 0, 1):
    y = res_y + k * res_pitch
    x_vss, x_deg = strip_across(res_left, y, RESISTOR[0], RESISTOR[1])
    if k:
        box(MET1, res_left - HEAD, y - 0.3, res_left + RESISTOR[1] + HEAD, y + 0.3)
resistor_marks(res_left - HEAD, res_y - res_pitch - RESISTOR[0] / 2, res_left + RESISTOR[1] + HEAD,
               res_y + res_pitch + RESISTOR[0] / 2)
box(MET1, x_vss - 0.5, res_y - res_pitch, x_vss + 0.5, tap_bottom)
box(MET2, max(deg_strips) - 0.2, deg_y - 0.15, x_deg + 0.15, deg_y + 0.15)
box(MET2, x_deg - 0.15, res_y - 0.2, x_deg + 0.15, deg_y + 0.15)
via1(x_deg, res_y)

tap_row("p", -rail, rail, tap_bottom)
labels["vss"] = (0, tap_bottom)

for name, (x, y) in labels.items():
    label(name, x, y)

library = gdstk.Library("bias", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
