"""Draws fbnet with gdstk into build/gds/fbnet.gds, or the path given.

One row of res_high_po units: a dummy, the first rf string, the six rg units,
the second rf string and a dummy. Rg sits at the centre and each rf string on
one side of it, so a gradient along the row moves rf's parallel pair and rg
alike and the ratio keeps only a second-order error. The strings fold from
unit to unit through met1 links between the heads. The unit's sizes come from
tools/fbnet_gen.py, which writes the schematic.
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from fbnet_gen import FEEDBACK_UNITS, LENGTH, REFERENCE_UNITS, WIDTH  # noqa: E402

TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005
HEAD = 2.08
SLOT = 2.0
SPACE = 0.48
PITCH = WIDTH + SPACE

cell = gdstk.Cell("fbnet")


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


# head spans (bottom, top) along y, each with its met1 pad
heads = {"bottom": (-HEAD, 0.08), "top": (LENGTH - 0.08, LENGTH + HEAD)}
pads = {end: (low + 0.03, high - 0.03) for end, (low, high) in heads.items()}


def unit(x):
    half = WIDTH / 2
    box(POLY, x - half, -HEAD, x + half, LENGTH + HEAD)
    box(POLYRES, x - half, 0, x + half, LENGTH)
    # resistor contacts are 0.19 x 2.0 slots, one per 0.36 um of width
    slots = [x - half + 0.175, x + half - 0.175]
    for y in (-SLOT, LENGTH):
        for xs in slots:
            box(LICON, xs - 0.095, y, xs + 0.095, y + SLOT)
    for end, (low, high) in heads.items():
        box(LI, x - half, low, x + half, high)
        cuts(MCON, 0.17, 0.19, x - half + 0.03, low + 0.06, x + half - 0.03, high - 0.06)
        box(MET1, x - half, pads[end][0], x + half, pads[end][1])


def link(x0, x1, end, low=None, high=None):
    bottom, top = pads[end]
    x0, x1 = sorted((x0, x1))
    box(MET1, x0 - WIDTH / 2, bottom if low is None else low, x1 + WIDTH / 2, top if high is None else high)


# row plan, left to right
places = ["dummy"]
places += [("rf1", k) for k in range(1, FEEDBACK_UNITS + 1)]
places += [("rg", k) for k in range(1, REFERENCE_UNITS + 1)]
places += [("rf2", k) for k in range(FEEDBACK_UNITS, 0, -1)]
places += ["dummy"]
x_of = {}
for index, place in enumerate(places):
    x = index * PITCH
    unit(x)
    x_of[place] = x

tap_y = -HEAD - 1.2
rail_y = LENGTH + HEAD + 0.75
left = x_of[("rf1", 1)]
right = x_of[("rf2", 1)]

# each string folds, linking unit k to k + 1 at the bottom for odd k and at the top for even k
for string in ("rf1", "rf2"):
    for k in range(1, FEEDBACK_UNITS):
        end = "bottom" if k % 2 else "top"
        link(x_of[(string, k)], x_of[(string, k + 1)], end)

# with an odd count each string ends on a bottom head
# fb joins the inner string ends and the bottoms of rg, ref the tops of rg
fb_left = x_of[("rf1", FEEDBACK_UNITS)]
fb_right = x_of[("rf2", FEEDBACK_UNITS)]
link(fb_left, fb_right, "bottom")
link(x_of[("rg", 1)], x_of[("rg", REFERENCE_UNITS)], "top")

# out rail above the row, reached from the outer unit of each string
box(MET1, left - WIDTH / 2, rail_y - 0.25, right + WIDTH / 2, rail_y + 0.25)
for x in (left, right):
    link(x, x, "top", high=rail_y)

# substrate tap along the row, with each dummy tied to it over its whole length
x_first, x_last = 0, (len(places) - 1) * PITCH
edge_left, edge_right = x_first - WIDTH / 2 - 0.5, x_last + WIDTH / 2 + 0.5
box(TAP, edge_left, tap_y - 0.25, edge_right, tap_y + 0.25)
cuts(LICON, 0.17, 0.17, edge_left + 0.12, tap_y - 0.085, edge_right - 0.12, tap_y + 0.085)
box(LI, edge_left + 0.05, tap_y - 0.165, edge_right - 0.05, tap_y + 0.165)
cuts(MCON, 0.17, 0.19, edge_left + 0.12, tap_y - 0.085, edge_right - 0.12, tap_y + 0.085)
box(MET1, edge_left, tap_y - 0.25, edge_right, tap_y + 0.25)
box(PSDM, edge_left - 0.125, tap_y - 0.375, edge_right + 0.125, tap_y + 0.375)
for x in (x_first, x_last):
    link(x, x, "bottom", low=tap_y, high=pads["top"][1])

# resistor markers over the whole row
box(PSDM, x_first - WIDTH / 2 - 0.11, -HEAD - 0.11, x_last + WIDTH / 2 + 0.11, LENGTH + HEAD + 0.11)
box(NPC, x_first - WIDTH / 2 - 0.095, -HEAD - 0.095, x_last + WIDTH / 2 + 0.095, LENGTH + HEAD + 0.095)
box(RPM, x_first - WIDTH / 2 - 0.2, -HEAD - 0.2, x_last + WIDTH / 2 + 0.2, LENGTH + HEAD + 0.2)

label("out", (left + right) / 2, rail_y)
label("fb", (fb_left + fb_right) / 2, sum(pads["bottom"]) / 2)
label("ref", (x_of[("rg", 1)] + x_of[("rg", REFERENCE_UNITS)]) / 2, sum(pads["top"]) / 2)
label("vss", (x_first + x_last) / 2, tap_y)

library = gdstk.Library("fbnet", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fbnet.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
