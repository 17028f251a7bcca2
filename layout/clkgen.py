"""Draws clkgen with gdstk into build/gds/clkgen.gds, or the path given.

The ph2 path is the mirror image of the ph1 path about the vertical axis, with
the input buffer on the axis, so the two gaps and the phase skews see the same
devices, wires and loads. Each path has its nor next to the buffer, then the
edge inverter, splitter and line drivers. Its gap resistor runs outwards under
the rows and its MIM sits past the rows' end. Every net runs on a met2 track
in the band between the NMOS and PMOS rows, and the two paths' nets share
their levels except for ph1, ph2, clkb and clkd, which cross the axis. The
device sizes below must equal those of cells/clkgen.spice.
"""

import sys
from pathlib import Path

import gdstk

# gap delay of each path (w, l in um)
RESISTOR = (0.35, 60.0)
CAPACITOR = (7.0, 7.0)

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
PITCH = 0.83
TRACK = 0.3
ISLAND_GAP = 1.2

# vertical plan
N_BOTTOM = 0.8
N_TOP = 2.55
LEVEL_0 = 3.0
LEVEL_STEP = 0.6
P_TOP = 11.1
VDD_Y = P_TOP + 0.8
RESISTOR_Y = -1.2

cell = gdstk.Cell("clkgen")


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


def wire(x, bottom, top):
    box(MET1, x - STRIP / 2, bottom, x + STRIP / 2, top)


def contacts(x, bottom, top):
    cuts(LICON, 0.17, 0.17, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
    box(LI, x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)


def gate_pad(x, y, via=True):
    box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    if via:
        via1(x, y)


def tap_row(kind, x0, x1, y):
    box(TAP, x0, y - 0.25, x1, y + 0.25)
    cuts(LICON, 0.17, 0.17, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(LI, x0 + 0.05, y - 0.165, x1 - 0.05, y + 0.165)
    cuts(MCON, 0.17, 0.19, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(MET1, x0, y - 0.25, x1, y + 0.25)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)


# met2 track of each net, as a level above LEVEL_0
# clkb crosses the axis to the second buffer stage, so clkd takes the next level
levels = {
    "clkb": 0, "edge1": 0, "edge2": 0, "pre1": 0, "pre2": 0,
    "clkd": 1, "split1": 1, "split2": 1, "pass1": 1, "pass2": 1,
    "latch1": 2, "latch2": 2, "ramp1": 2, "ramp2": 2,
    "ph1": 3, "ph2": 4,
    "vdd": 5, "vss": 6,
}
stops = {}


def level_y(net):
    return LEVEL_0 + LEVEL_STEP * levels[net]


def stop(net, x, side):
    # the pass gates' ties to vdd and vss are local to each side
    key = (net, side) if net in ("vdd", "vss") else net
    stops.setdefault(key, []).append(x)


def island(inner, columns, n_size, p_size, side=1, lvt=False, pads=None):
    """Draws an NMOS and a PMOS diffusion on shared columns, from inner outwards.

    A column is ("s", n net, p net) for a source or drain strip or ("g", n net,
    p net) for a gate, and n_size and p_size are (w, l). Strips of one net in
    both rows run through, other strips go to their rail or to their track.
    """
    (wn, ln), (wp, lp) = n_size, p_size
    xs = [side * (inner + STRIP / 2 + k * PITCH / 2) for k in range(len(columns))]
    n_bottom, n_top = N_BOTTOM, N_BOTTOM + wn
    p_bottom, p_top = P_TOP - wp, P_TOP
    near, far = xs[0] - side * STRIP / 2, xs[-1] + side * STRIP / 2
    box(DIFF, near, n_bottom, far, n_top)
    box(DIFF, near, p_bottom, far, p_top)
    box(NSDM, near - side * 0.125, n_bottom - 0.125, far + side * 0.125, n_top + 0.125)
    box(PSDM, near - side * 0.125, p_bottom - 0.125, far + side * 0.125, p_top + 0.125)
    if lvt:
        box(LVTN, near - side * 0.18, n_bottom - 0.18, far + side * 0.18, p_top + 0.18)

    for x, (kind, n_net, p_net) in zip(xs, columns):
        if kind == "s":
            contacts(x, n_bottom, n_top)
            contacts(x, p_bottom, p_top)
            if n_net == p_net:
                wire(x, n_bottom, p_top)
                if n_net in levels:
                    via1(x, level_y(n_net))
                    stop(n_net, x, side)
                continue
            if n_net == "vss":
                wire(x, 0, n_top)
            else:
                wire(x, n_bottom, max(n_top, level_y(n_net) + 0.2))
                via1(x, level_y(n_net))
                stop(n_net, x, side)
            if p_net == "vdd":
                wire(x, p_bottom, VDD_Y)
            elif p_net in levels:
                wire(x, min(p_bottom, level_y(p_net) - 0.2), p_top)
                via1(x, level_y(p_net))
                stop(p_net, x, side)
            else:
                wire(x, p_bottom, p_top)
            continue

        y_n = pads.get(n_net, 0) if n_net not in levels else level_y(n_net)
        y_p = pads.get(p_net, 0) if p_net not in levels else level_y(p_net)
        box(POLY, x - ln / 2, n_bottom - 0.13, x + ln / 2, y_n)
        box(POLY, x - lp / 2, y_p, x + lp / 2, p_top + 0.13)
        for net, y in {n_net: y_n, p_net: y_p}.items():
            gate_pad(x, y, via=net in levels)
            if net in levels:
                stop(net, x, side)
    return xs, far


def track(x0, x1, y):
    x0, x1 = sorted((x0, x1))
    box(MET2, x0 - 0.2, y - TRACK / 2, x1 + 0.2, y + TRACK / 2)


def resistor(inner, length, width, y, side):
    """Draws a res_high_po along x, its body from inner outwards, and returns the head centres."""
    a, b = side * inner, side * (inner + length)
    box(POLY, a - side * 2.08, y - width / 2, b + side * 2.08, y + width / 2)
    box(POLYRES, a, y - width / 2, b, y + width / 2)
    for start in (a - side * 2.0, b):
        box(LICON, start, y - 0.095, start + side * 2.0, y + 0.095)
    for near, far in ((a - side * 2.08, a + side * 0.08), (b - side * 0.08, b + side * 2.08)):
        box(LI, near, y - width / 2, far, y + width / 2)
        low, high = sorted((near, far))
        cuts(MCON, 0.17, 0.19, low + 0.06, y - 0.085, high - 0.06, y + 0.085)
        box(MET1, near + side * 0.03, y - max(width / 2, 0.145), far - side * 0.03, y + max(width / 2, 0.145))
    box(PSDM, a - side * 2.19, y - width / 2 - 0.11, b + side * 2.19, y + width / 2 + 0.11)
    box(NPC, a - side * 2.175, y - width / 2 - 0.095, b + side * 2.175, y + width / 2 + 0.095)
    rpm = max(width / 2 + 0.2, 0.635)
    box(RPM, a - side * 2.28, y - rpm, b + side * 2.28, y + rpm)
    return a - side * 1.04, b + side * 1.04


def mim(inner, bottom, width, length, side, top_y):
    """Draws a MIM with its bottom plate taken down to the vss rail and its top to a met2 track at top_y."""
    x0, x1 = side * inner, side * (inner + width)
    box(CAPM, x0, bottom, x1, bottom + length)
    box(MET3, x0 - side * 0.2, bottom - 0.2, x1 + side * 0.2, bottom + length + 0.2)
    low, high = sorted((x0, x1))
    cuts(VIA3, 0.2, 0.2, low + 0.4, bottom + 0.4, high - 0.4, bottom + length - 0.4)
    box(MET4, x0 + side * 0.195, bottom + 0.195, x1 - side * 0.195, bottom + length - 0.195)

    # bottom plate down the outer side to the vss rail, crossing the tracks on met3
    box(MET3, x1 - side * 1.0, -0.3, x1 + side * 0.2, bottom)
    xv = x1 - side * 0.4
    box(VIA2, xv - 0.1, -0.1, xv + 0.1, 0.1)
    box(MET2, xv - 0.2, -0.2, xv + 0.2, 0.2)
    via1(xv, 0)

    # top plate out past the inner side to a met3 island over the track, which must keep
    # 1.34 um from the capm and 1.2 um from the bottom plate
    box(MET4, x0 + side * 1.0, top_y - 0.35, x0 - side * 2.5, bottom + 1.0)
    box(MET3, x0 - side * 1.6, top_y - 0.35, x0 - side * 2.5, top_y + 0.35)
    xc = x0 - side * 1.85
    box(VIA3, xc - 0.1, top_y - 0.1, xc + 0.1, top_y + 0.1)
    xt = x0 - side * 2.25
    box(VIA2, xt - 0.1, top_y - 0.1, xt + 0.1, top_y + 0.1)
    return xt


# input buffer on the axis, clk to clkb on the right and clkb to clkd on the left
buffer_columns = [("s", "clkd", "clkd"), ("g", "clkb", "clkb"), ("s", "vss", "vdd"),
                  ("g", "clk", "clk"), ("s", "clkb", "clkb")]
clk_pad = LEVEL_0 + LEVEL_STEP * 3
buffer_xs, buffer_edge = island(-(PITCH + STRIP / 2), buffer_columns, (0.42, 0.15), (1.0, 0.15),
                                pads={"clk": clk_pad})
labels = {"clk": (buffer_xs[3], clk_pad)}

# one phase path on each side, the left a mirror image of the right
PATHS = {
    1: {"n": "1", "clock": "clkb", "phase": "ph1", "cross": "ph2"},
    -1: {"n": "2", "clock": "clkd", "phase": "ph2", "cross": "ph1"},
}
rail_end = 0
band_edge = buffer_edge
for side, path in PATHS.items():
    n = path["n"]
    latch, ramp, edge, split = "latch" + n, "ramp" + n, "edge" + n, "split" + n
    pre, passed, phase, phase_b = "pre" + n, "pass" + n, path["phase"], path["phase"] + "b"
    rails = ("s", "vss", "vdd")
    x = buffer_edge + ISLAND_GAP

    # nor, with the fed-back phase next to the output in the pmos stack
    nor_xs, x = island(x, [rails, ("g", path["clock"], path["clock"]), ("s", latch, "stack" + n),
                           ("g", path["cross"], path["cross"]), ("s", "vss", latch)],
                       (0.42, 0.15), (2.0, 0.15), side)
    labels[latch] = (nor_xs[2], N_BOTTOM + 0.21)
    _, x = island(abs(x) + ISLAND_GAP, [rails, ("g", ramp, ramp), ("s", edge, edge)],
                  (0.42, 0.15), (1.0, 0.35), side, lvt=True)
    _, x = island(abs(x) + ISLAND_GAP, [rails, ("g", edge, edge), ("s", split, split)],
                  (1.5, 0.15), (4.0, 0.15), side)
    _, x = island(abs(x) + ISLAND_GAP, [rails, ("g", split, split), ("s", pre, pre)],
                  (1.0, 0.15), (2.5, 0.15), side)

    # always-on transmission gate, its gates tied to the rails through the side's own tracks
    tie_vdd = side * (abs(x) + ISLAND_GAP / 2)
    _, x = island(abs(x) + ISLAND_GAP, [("s", split, split), ("g", "vdd", "vss"), ("s", passed, passed)],
                        (1.0, 0.15), (2.5, 0.15), side)
    tie_vss = side * (abs(x) + ISLAND_GAP / 2)
    wire(tie_vdd, level_y("vdd") - 0.2, VDD_Y)
    via1(tie_vdd, level_y("vdd"))
    stop("vdd", tie_vdd, side)
    wire(tie_vss, 0, level_y("vss") + 0.2)
    via1(tie_vss, level_y("vss"))
    stop("vss", tie_vss, side)

    drive_xs, x = island(abs(x) + ISLAND_GAP, [rails, ("g", pre, pre), ("s", phase, phase)],
                         (1.75, 0.15), (4.0, 0.15), side)
    driveb_xs, x = island(abs(x) + ISLAND_GAP, [rails, ("g", passed, passed), ("s", phase_b, phase_b)],
                          (1.5, 0.15), (4.0, 0.15), side)
    labels[phase] = (drive_xs[2], N_BOTTOM + 0.5)
    labels[phase_b] = (driveb_xs[2], N_BOTTOM + 0.5)
    band_edge = abs(x)

    # gap resistor under the rows, from below the nor outwards, and the MIM past the rows
    near_head, far_head = resistor(abs(nor_xs[3]) + 1.04, RESISTOR[1], RESISTOR[0], RESISTOR_Y, side)
    for head, net in ((near_head, latch), (far_head, ramp)):
        box(MET2, head - 0.15, RESISTOR_Y - 0.2, head + 0.15, level_y(net))
        via1(head, RESISTOR_Y)
        stop(net, head, side)
    labels[ramp] = (far_head, RESISTOR_Y)
    stop(ramp, mim(band_edge + 4.0, level_y(ramp) + 1.2, CAPACITOR[0], CAPACITOR[1], side, level_y(ramp)), side)
    rail_end = abs(far_head) + 1.5

for key, xs in stops.items():
    net = key[0] if isinstance(key, tuple) else key
    if len(xs) > 1:
        track(min(xs), max(xs), level_y(net))

# rails and well, the vss rail running on under the resistors as their substrate tap
edge = band_edge + 0.5
tap_row("p", -rail_end, rail_end, 0)
tap_row("n", -edge, edge, VDD_Y)
box(NWELL, -edge - 0.2, N_TOP + 0.4, edge + 0.2, VDD_Y + 0.45)
box(NPC, -band_edge, LEVEL_0 - 0.235, band_edge, LEVEL_0 + 6 * LEVEL_STEP + 0.235)
labels["vss"] = (0, 0)
labels["vdd"] = (0, VDD_Y)
for name, (x, y) in labels.items():
    label(name, x, y)

library = gdstk.Library("clkgen", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/clkgen.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
