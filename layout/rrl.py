"""Draws rrl with gdstk into build/gds/rrl.gds, or the path given.

The block is a stack of device bands, each a tap row, one row of devices and a
channel of met2 tracks above it, one track a net. Every contact strip and gate
pad rises on met1 to its net's track, and strips on the band's own supply drop
to the tap row. Nets that reach several channels or a capacitor run on met3
risers. The MIM capacitors lie in one row under the bands. The device sizes
below must equal those of cells/rrl.spice.
"""

import sys
from collections import defaultdict
from pathlib import Path

import gdstk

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
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005
STRIP = 0.29
TRACK = 0.3
TRACK_PITCH = 0.8
SHIELD_PITCH = 0.6
TRUNKS = {"da": -6.0, "db": 6.0, "ga": -10.0}
PAD_OFFSET = 0.385
GAP = 0.6
FLAVOUR_GAP = 1.2
RISER_PITCH = 0.8
SHIELD_RISER_PITCH = 0.7

# the mirror's gate and source nets are kept apart by grounded tracks wherever two of
# them run side by side. the mirror drains and gm3's input take no shield, because every
# fF on them is charge that the switches move at each edge (da and db between g3 and cp,
# ga between x1 and x2), and costs loop gain whether it goes to ground or to another
# net. they run short instead, on their own risers beside the switches
LOOP_NETS = {"cp", "g3", "vm"}
DRAINS = {"da", "db"}
SHIELD = "shield"

cell = gdstk.Cell("rrl")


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


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def wire(x, bottom, top, width=STRIP):
    box(MET1, x - width / 2, bottom, x + width / 2, top)


def contacts(x, bottom, top):
    cuts(LICON, 0.17, 0.17, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)
    box(LI, x - 0.085, bottom - 0.02, x + 0.085, top + 0.02)
    cuts(MCON, 0.17, 0.19, x - 0.085, bottom + 0.06, x + 0.085, top - 0.06)


def gate_pad(x, length, y, edge):
    # short gates get a head wide enough for the licon's poly enclosure
    head = max(length, 0.33)
    box(POLY, x - length / 2, edge, x + length / 2, y)
    box(POLY, x - head / 2, y - 0.165, x + head / 2, y + 0.165)
    count = max(1, min(4, int((head - 0.27) / 0.34 + 1e-6) + 1))
    span = count * 0.34 - 0.17
    for i in range(count):
        left = x - span / 2 + i * 0.34
        box(LICON, left, y - 0.085, left + 0.17, y + 0.085)
    box(LI, x - span / 2 - 0.03, y - 0.165, x + span / 2 + 0.03, y + 0.165)
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def tap_row(kind, x0, x1, y):
    box(TAP, x0, y - 0.25, x1, y + 0.25)
    cuts(LICON, 0.17, 0.17, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(LI, x0 + 0.05, y - 0.165, x1 - 0.05, y + 0.165)
    cuts(MCON, 0.17, 0.19, x0 + 0.12, y - 0.085, x1 - 0.12, y + 0.085)
    box(MET1, x0, y - 0.25, x1, y + 0.25)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)


def island(strips, gates, w, l, lvt, contact=None):
    return {"strips": strips, "gates": gates, "w": w, "l": l, "lvt": lvt, "contact": contact}


class Band:
    """One tap row, one row of islands top-aligned above it, and a channel of tracks."""

    def __init__(self, kind, islands, first=(), then=(), last=()):
        self.kind = kind
        self.supply = "vss" if kind == "n" else "vdd"
        self.islands = islands
        self.first = list(first)
        self.then = list(then)
        self.last = list(last)
        self.tracks = {}
        self.shields = []
        self.stubs = []
        self.spans = {}
        x = 0.0
        for k, item in enumerate(islands):
            if k:
                x += GAP if item["lvt"] == islands[k - 1]["lvt"] else FLAVOUR_GAP
            item["pitch"] = snap(max(item["l"] + STRIP, 0.83))
            item["left"] = x
            x += len(item["gates"]) * item["pitch"] + STRIP
            item["right"] = x
        centres = [(item["left"] + item["right"]) / 2 for item in islands if set(item["strips"]) & DRAINS]
        self.anchor = sum(centres) / len(centres)

    def place_x(self, x0):
        for item in self.islands:
            item["left"] += x0
            item["right"] += x0
            pitch = item["pitch"]
            item["strip_x"] = [item["left"] + STRIP / 2 + k * pitch for k in range(len(item["strips"]))]
            item["gate_x"] = [x + pitch / 2 for x in item["strip_x"][:-1]]
            for x, net in zip(item["strip_x"], item["strips"]):
                if net is not None and net != self.supply:
                    self.stubs.append(("strip", x, item, net))
            for x, net in zip(item["gate_x"], item["gates"]):
                if net != self.supply:
                    self.stubs.append(("gate", x, item, net))
        self.left = min(item["left"] for item in self.islands)
        self.right = max(item["right"] for item in self.islands)

    def extent(self, net, risers):
        xs = [x for _, x, _, stub in self.stubs if stub == net] + [x for name, x in risers if name == net]
        xs += list(self.spans.get(net, ()))
        return min(xs) - 0.2, max(xs) + 0.2

    def place_y(self, tap_y, risers):
        self.tap_y = tap_y
        self.top = tap_y + 1.2 + max(item["w"] for item in self.islands)
        for item in self.islands:
            item["bottom"] = self.top - item["w"]
        present = [net for _, _, _, net in self.stubs]
        nets = self.first + [net for net in self.then if net in present]
        for net in present:
            if net not in nets:
                nets.append(net)

        # a grounded track above the phase lines keeps them off the bias and sample tracks
        order = list(self.first) + [SHIELD] * bool(self.first)
        exposed = False
        nets = [net for net in nets if net not in self.last] + [net for net in self.last if net in nets]
        for net in nets[len(self.first):]:
            if net in LOOP_NETS and exposed:
                order.append(SHIELD)
            order.append(net)
            exposed = net in LOOP_NETS or (exposed and net not in ("vss", "vdd"))

        # the logic and ramp tracks share a level with any track that they do not overlap,
        # above the phase lines and never beside a sample, bias or loop track
        levels = [[entry] for entry in order if entry not in PACKED]
        floor = levels.index([SHIELD]) + 1 if self.first else 0
        for net in [entry for entry in order if entry in PACKED]:
            low, high = self.extent(net, risers)

            def free(k):
                for j in range(max(k - 1, 0), min(k + 2, len(levels))):
                    for other in levels[j]:
                        if other == net:
                            continue
                        if other == SHIELD:
                            if j == k:
                                return False
                            continue
                        other_low, other_high = self.extent(other, risers)
                        near = other_low < high + 1.0 and low < other_high + 1.0
                        if near and (j == k or other in QUIET):
                            return False
                return True

            k = next((k for k in range(floor, len(levels)) if free(k)), None)
            if k is not None:
                levels[k].append(net)
                continue
            levels.append([net])
            if not free(len(levels) - 1):
                levels.insert(-1, [SHIELD])

        y = self.top + 1.0
        for k, level in enumerate(levels):
            if k:
                y += SHIELD_PITCH if SHIELD in level + levels[k - 1] else TRACK_PITCH
            for entry in level:
                if entry == SHIELD:
                    self.shields.append(y)
                else:
                    self.tracks[entry] = y
        self.channel_top = y

    def draw(self, risers, shield_xs):
        reach = defaultdict(list)
        for kind, x, item, net in self.stubs:
            y = self.tracks[net]
            if kind == "strip":
                wire(x, self.top - (item["contact"] or item["w"]), y + 0.16)
            else:
                wire(x, self.top + PAD_OFFSET - 0.17, y + 0.16, 0.26)
            via1(x, y)
            reach[net].append(x)
        for net, x in risers:
            if net in self.tracks:
                reach[net].append(x)
        for net, y in self.tracks.items():
            xs = reach[net] + list(self.spans.get(net, ()))
            box(MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)
        for y in self.shields:
            box(MET2, min(shield_xs) - 0.2, y - TRACK / 2, self.right + 0.2, y + TRACK / 2)
            for x in shield_xs:
                via2(x, y)

        for item in self.islands:
            left, right, bottom = item["left"], item["right"], item["bottom"]
            box(DIFF, left, bottom, right, self.top)
            for x, net in zip(item["strip_x"], item["strips"]):
                if net is None:
                    continue
                if net == self.supply or item["contact"] is None:
                    contacts(x, bottom, self.top)
                else:
                    contacts(x, self.top - item["contact"], self.top)
                if net == self.supply:
                    wire(x, self.tap_y, self.top)
            for x, net in zip(item["gate_x"], item["gates"]):
                l = item["l"]
                box(POLY, x - l / 2, bottom - 0.13, x + l / 2, self.top + 0.13)
                if net == self.supply:
                    y = bottom - PAD_OFFSET
                    gate_pad(x, l, y, bottom)
                    box(MET1, x - 0.13, self.tap_y, x + 0.13, y)
                    box(NPC, x - max(l, 0.33) / 2 - 0.02, y - 0.185, x + max(l, 0.33) / 2 + 0.02, y + 0.185)
                else:
                    gate_pad(x, l, self.top + PAD_OFFSET, self.top)
        box(NPC, self.left, self.top + PAD_OFFSET - 0.185, self.right, self.top + PAD_OFFSET + 0.185)

        # implants over the whole row, lvtn over each run of lvt islands
        low = min(item["bottom"] for item in self.islands)
        box(NSDM if self.kind == "n" else PSDM, self.left - 0.125, low - 0.125, self.right + 0.125, self.top + 0.125)
        run = []
        for item in self.islands + [None]:
            if item is not None and item["lvt"]:
                run.append(item)
                continue
            if run:
                low = min(i["bottom"] for i in run)
                box(LVTN, run[0]["left"] - 0.18, low - 0.18, run[-1]["right"] + 0.18, self.top + 0.18)
            run = []


def device(d, g, s, w, l, lvt, flip=False):
    return island([s, d] if flip else [d, s], [g], w, l, lvt)


# gm3 pair, tail and the pmos reference's bias units
# abba with a dummy at each end, so each half sees the same neighbours and gradient
pair = [
    island(["vss", "vss"], ["vss"], 1, 8, True),
    island(["da", "s3", "db", "s3", "da"], ["ga", "cn", "cn", "ga"], 1, 8, True),
    island(["vss", "vss"], ["vss"], 1, 8, True),
    island(["s3", "vss", "pb", "vss"], ["vbn", "vbn", "vbn"], 1.5, 8, False),
]

# switches, integrating capacitor and the n half of the detector
# the switch group is a mirror image about its middle with x1, da, ph1 in place of
# x2, db, ph2, so each phase line meets both samples and both mirror drains alike.
# xci1 and xci2 share one diffusion as abba fingers of w 10, all on cp and vss.
switches_n = [
    island(["vss"] * 5, ["cp"] * 4, 10, 9, True),
    device("cp", "rst", "cn", 2, 0.15, True),
    island(["cn", "x1", "ga"], ["ph2", "ph1"], 0.42, 0.15, True),
    island(["cp", "da", "g3"], ["ph2", "ph1"], 0.42, 0.15, True),
    island(["g3", "db", "cp"], ["ph2", "ph1"], 0.42, 0.15, True),
    island(["ga", "x2", "cn"], ["ph2", "ph1"], 0.42, 0.15, True),
    device("ga", "rst", "cn", 0.42, 0.15, True),
    island(["dead", None, "vss"], ["a1", "a2"], 0.42, 0.15, False),
    island(["rrlb", "vss", "e", "vss"], ["rrl", "dead", "rrlb"], 0.42, 0.15, False),
    island(["r1", "vss", "r2"], ["ph2", "ph1"], 0.42, 0.15, False),
    island(["a1", "vss", "a2"], ["r1", "r2"], 0.42, 1, False),
    device("rst", "e", "vss", 0.42, 1, False),
    device("rstb", "rst", "vss", 0.42, 0.15, False),
]

# the ramp sources sit right of the switches and the slow release devices left, so
# that r1 and r2, which move at every phase, stay clear of the sample and drain tracks
switches_p = [
    device("rst", "e", "vdd", 0.42, 1, False),
    device("rstb", "rst", "vdd", 0.84, 0.15, False),
    device("e", "pb", "vdd", 1, 20, True, flip=True),
    island(["vm", "vdd", "pb"], ["pb", "pb"], 2, 8, True),
    device("cp", "rstb", "cn", 2, 0.35, True),
    island(["cn", "x1", "ga"], ["ph2b", "ph1b"], 0.42, 0.35, True),
    island(["cp", "da", "g3"], ["ph2b", "ph1b"], 0.42, 0.35, True),
    island(["g3", "db", "cp"], ["ph2b", "ph1b"], 0.42, 0.35, True),
    island(["ga", "x2", "cn"], ["ph2b", "ph1b"], 0.42, 0.35, True),
    device("ga", "rstb", "cn", 0.42, 0.35, True),
    island(["rrlb", "vdd", "dead", "vdd"], ["rrl", "a1", "a2"], 0.42, 0.15, False),
    island(["r1", "vdd", "r2"], ["pb", "pb"], 1, 20, True),
    island(["a1", "vdd", "a2"], ["r1", "r2"], 0.42, 1, False),
]


# the signal strips are contacted only over the top 2 um of each finger, next to the
# channel. a strip contacted along the whole finger added about 0.09 fF per um to each
# gate beside it, and the few hundred nA that these strips carry need no more
MIRROR_CONTACT = 2.0


# gm3 mirror and follower, four rows of four fingers of w 16 on shared vm strips
# a, b and the follower f are cross-coupled over the rows (f a, b f, f b, a f), so
# all three share one centroid; a dummy closes each end of every row
def mirror_row(pairs):
    strips, gates = ["vm"], []
    for half in pairs:
        drain, gate = {"a": ("da", "g3"), "b": ("db", "g3"), "f": ("vss", "cp")}[half]
        strips += [drain, "vm"]
        gates += [gate, gate]
    dummy = island(["vdd", "vdd"], ["vdd"], 16, 16, True)
    return [dummy, island(strips, gates, 16, 16, True, MIRROR_CONTACT), dict(dummy)]


PHASES_N = ["ph2", "ph1"]
PHASES_P = ["ph2b", "ph1b"]
# x1 and x2 flank ga alike between the short da and db tracks, and g3 goes above them
# behind a shield. tracks that move at every phase or at the release go to the top
SWITCH_ORDER = ["pb", "vm", "cp", "cn", "da", "x1", "ga", "x2", "db", "g3"]
LATE = ["r1", "r2", "e", "rst", "rstb"]
PACKED = set(LATE) | {"a1", "a2", "dead", "rrl", "rrlb"}
QUIET = LOOP_NETS | DRAINS | {"ga", "x1", "x2", "cn", "pb"}
bands = [
    Band("n", pair),
    Band("n", switches_n, PHASES_N, SWITCH_ORDER, LATE),
    Band("p", switches_p, PHASES_P, SWITCH_ORDER, LATE),
    Band("p", mirror_row("fa"), last=["da"]),
    Band("p", mirror_row("bf"), last=["db"]),
    Band("p", mirror_row("fb"), last=["db"]),
    Band("p", mirror_row("af"), last=["da"]),
]

# every band is centred on its drain islands, so that da, db and ga drop straight
# down the block on risers beside that line
centre = max(band.anchor for band in bands)
for band in bands:
    band.place_x(centre - band.anchor)

# each phase track spans its whole switch group, so every strip of the group crosses it.
# x1 and x2 span the four sample and demodulator switches alike, so that both samples
# run alongside the phase lines over the same length
for band, phases in ((bands[1], PHASES_N), (bands[2], PHASES_P)):
    group = [item for item in band.islands if set(item["gates"]) & set(phases)]
    for net in phases:
        band.spans[net] = (group[0]["left"], group[-1]["right"])
    samples = [item for item in group if set(item["strips"]) & {"x1", "x2"}]
    for net in ("x1", "x2"):
        band.spans[net] = (samples[0]["left"], samples[-1]["right"])

# mim row under the bands
# xcs1 and xcs2 are halves of w 8.5 in the order x1 x2 x2 x1 about one centre, the
# inner halves on one bottom plate; the ramp capacitors share a bottom plate on vss
HALF = 8.5
cs_left = 0.5
cs_capm = [cs_left, cs_left + HALF + 3.0, cs_left + 2 * HALF + 4.0, cs_left + 3 * HALF + 7.0]
ramp_left = cs_capm[3] + HALF + 3.0
ramp_capm = [(ramp_left, 17), (ramp_left + 18, 18), (ramp_left + 37, 18)]

# risers
# bottom plates take their riser straight into the plate; top plates take a met4 tab up
# to a via3 on the riser's end, clear of the capacitors by 1.34 um (capm.11)
bottom_risers = [("x1", cs_capm[0] + HALF / 2), ("x2", cs_capm[1] + HALF / 2),
                 ("x2", cs_capm[2] + HALF / 2), ("x1", cs_capm[3] + 1.5),
                 ("vss", ramp_capm[1][0] - 0.5)]
top_risers = [("e", ramp_capm[0][0] + 16.5), ("r1", ramp_capm[1][0] + 9), ("r2", ramp_capm[2][0] + 9)]
left_column = ["g3", SHIELD, "cp", SHIELD, "vm", "cn", "pb"]
right_column = ["rst", "rstb", "a1", "a2", "dead", "rrl", "rrlb"]
edge_left = min(band.left for band in bands)
edge_right = max(band.right for band in bands)
column_x = [edge_left - 1.0]
for k in range(1, len(left_column)):
    shielded = SHIELD in (left_column[k], left_column[k - 1])
    column_x.append(column_x[-1] - (SHIELD_RISER_PITCH if shielded else RISER_PITCH))
risers = [(net, x) for net, x in zip(left_column, column_x) if net != SHIELD]
shield_xs = [x for net, x in zip(left_column, column_x) if net == SHIELD]
risers += [(net, edge_right + 1.0 + k * RISER_PITCH) for k, net in enumerate(right_column)]
risers += bottom_risers + top_risers + [(net, centre + offset) for net, offset in TRUNKS.items()]

# vertical plan, bottom up
y = 0.0
for band in bands:
    band.place_y(y, risers)
    y = band.channel_top + 1.0
top_tap = y
nwell_bottom = bands[2].tap_y - 1.0

mim_top = bands[0].tap_y - 2.5
capm_top = mim_top - 0.5
cs_bottom = capm_top - 17
ramp_bottom = capm_top - 18

for plate_left, plate_right in ((cs_capm[0], cs_capm[0] + HALF), (cs_capm[1], cs_capm[2] + HALF),
                                (cs_capm[3], cs_capm[3] + HALF)):
    box(MET3, plate_left - 0.5, cs_bottom - 0.5, plate_right + 0.5, mim_top)
for x in cs_capm:
    box(CAPM, x, cs_bottom, x + HALF, capm_top)
    cuts(VIA3, 0.2, 1.8, x + 0.3, cs_bottom + 0.3, x + HALF - 0.3, capm_top - 0.3)
box(MET4, cs_capm[0] + 0.1, cs_bottom + 0.1, cs_capm[3] + HALF - 0.1, capm_top - 0.1)

box(MET3, ramp_left - 0.5, ramp_bottom - 0.5, ramp_capm[-1][0] + ramp_capm[-1][1] + 0.5, mim_top)
for x, side in ramp_capm:
    box(CAPM, x, capm_top - side, x + side, capm_top)
    cuts(VIA3, 0.2, 1.8, x + 0.3, capm_top - side + 0.3, x + side - 0.3, capm_top - 0.3)
    box(MET4, x + 0.1, capm_top - side + 0.1, x + side - 0.1, capm_top - 0.1)

# out leaves the joined top plates below the middle of the group
out_x = (cs_capm[1] + cs_capm[2] + HALF) / 2
out_y = cs_bottom - 0.5 - 1.5
box(MET4, out_x - 0.3, out_y - 0.3, out_x + 0.3, cs_bottom + 0.2)
box(MET3, out_x - 0.3, out_y - 0.3, out_x + 0.3, out_y + 0.3)
via3(out_x, out_y)
via2(out_x, out_y)
box(MET2, out_x - 0.3, out_y - 0.3, out_x + 0.3, out_y + 0.3)
via1(out_x, out_y)
box(MET1, out_x - 0.3, out_y - 0.3, out_x + 0.3, out_y + 0.3)
label("out", out_x, out_y)

n_taps = [band.tap_y for band in bands if band.kind == "n"]
for net, x in risers:
    stops = [band.tracks[net] for band in bands if net in band.tracks]
    low = min(stops) - 0.2
    if net == "vss":
        stops += n_taps
        low = mim_top - 0.5
    elif (net, x) in bottom_risers:
        low = mim_top - 0.5
    elif (net, x) in top_risers:
        low = mim_top + 1.0
        via3(x, low + 0.25)
        box(MET4, x - 0.3, capm_top - 0.2, x + 0.3, low + 0.55)
    box(MET3, x - 0.2, low, x + 0.2, max(stops) + 0.2)
    for y in stops:
        via2(x, y)
    for y in (n_taps if net == "vss" else []):
        box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via1(x, y)

# shield risers, on vss beside the n bands and on vdd beside the p bands
p_taps = [band.tap_y for band in bands if band.kind == "p"] + [top_tap]
for x in shield_xs:
    box(MET3, x - 0.2, n_taps[0] - 0.25, x + 0.2, p_taps[0] - 0.75)
    box(MET3, x - 0.2, p_taps[0] - 0.35, x + 0.2, p_taps[-1] + 0.25)
    for y in n_taps + p_taps:
        via2(x, y)
        box(MET2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        via1(x, y)

for band in bands:
    band.draw(risers, shield_xs)

# taps, supply spines and well
spine = column_x[-1] - RISER_PITCH - 0.5
rail_left = spine - 0.25
rail_right = edge_right + 1.0 + len(right_column) * RISER_PITCH + 0.3
for band in bands:
    tap_row("p" if band.kind == "n" else "n", rail_left, rail_right, band.tap_y)
tap_row("n", rail_left, rail_right, top_tap)
box(MET1, spine - 0.25, bands[0].tap_y, spine + 0.25, bands[1].tap_y)
box(MET1, spine - 0.25, bands[2].tap_y, spine + 0.25, top_tap)
box(NWELL, rail_left - 0.2, nwell_bottom, rail_right + 0.2, top_tap + 0.45)

# labels: ports, and the inner nets that benches probe
label("vss", spine, bands[0].tap_y)
label("vdd", spine, top_tap)
named = ["ph1", "ph1b", "ph2", "ph2b", "rrl", "cp", "cn", "vbn",
         "ga", "rst", "g3", "vm", "da", "db", "x1", "x2", "pb", "e", "dead"]
for net in named:
    for band in bands:
        found = [(x, band.tracks[net]) for kind, x, item, stub in band.stubs if stub == net]
        if found:
            label(net, *found[0])
            break

library = gdstk.Library("rrl", unit=1e-6, precision=1e-9)
library.add(cell)
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rrl.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
