# ----------------------------------------------------------------------------
# sabinamp_diffamp.py    layout of A3 with its resistor quad
# ----------------------------------------------------------------------------

import os
import sys
from collections import defaultdict

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

GDS = "build/gds/sabinamp_diffamp.gds"

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# As in spice/sabinamp_opamp.spice and spice/sabinamp_quad.spice. A device
# drawn as several instances (pair, top, rz) gives the size of one of them,
# and LVS merges them back.

SIZE = {
    # part      PCell     w         l         ng or segments
    "bias":    ("pmos",  "2u",     "10u",    1),
    "tail":    ("pmos",  "8u",     "10u",    4),
    "load":    ("pmos",  "16u",    "10u",    8),
    "pair":    ("pmos",  "15u",    "3u",     2),     # half of XMinp or XMinn
    "top":     ("nmos",  "20u",    "2u",     2),     # half of XMdiot or XMoutt
    "stack":   ("nmos",  "6u",     "10u",    1),
    "cs":      ("nmos",  "1.7u",   "8u",     1),
    "rz":      ("rppd",  "0.5u",   "45u",    8),     # segments in series
    "cc":      ("cmim",  "51.6u",  "51.6u",  1),
    "unit":    ("rhigh", "1.3u",   "112u",   1),
}

# ----------------------------------------------------------------------------
# Pitches, in um
# ----------------------------------------------------------------------------

TRACK      = 0.8     # Metal2 tracks
FIRST      = 0.9     # first track from the active edge
GAP        = 0.8     # devices in a row
BAND       = 1.2     # rows
WELL_GAP   = 1.8     # NWells on different nets (NW.b1)
UNIT_PITCH = 1.66    # pSD of neighbouring units abuts (pSD.b, EXTB.b, Sal.b)
RZ_PITCH   = 0.86

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "metal5": (67, 0), "topmetal1": (126, 0),
    "metal1.text": (8, 25), "metal3.text": (30, 25),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sabinamp_diffamp")
layer = {name: layout.layer(*number) for name, number in LAYER.items()}
pcells = {}


def pcell(name, **params):
    # one at a time, each size once
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def part(key, fingers=None):
    """A part of the size table, or a dummy of `fingers` of its fingers."""
    name, w, l, ng = SIZE[key]
    if name in ("nmos", "pmos"):
        if fingers:
            w, ng = f"{float(w[:-1]) / ng * fingers:g}u", fingers
        return pcell(name, w=w, l=l, ng=str(ng))
    if name == "cmim":
        return pcell(name, w=w, l=l)
    return pcell(name, w=w, l=l, b="0")


def shapes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()),
                  key=lambda b: (b.left, b.bottom))


def box(name, x0, y0, x1, y1, trans=db.DCplxTrans()):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer[name]).insert(trans * shape)


def square(name, x, y, half, trans=db.DCplxTrans()):
    box(name, x - half, y - half, x + half, y + half, trans)


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def label(net, name, point):
    top.shapes(layer[name]).insert(db.DText(net, db.DTrans(point.x, point.y)))


# ----------------------------------------------------------------------------
# Rows, tracks and trunks
# ----------------------------------------------------------------------------
# A row's active areas sit on local y = 0. Source and drain strips drop to
# Metal2 tracks below, gates rise to Metal2 tracks above, and the tie strip
# under the tracks is a Metal1 track. A flipped row mirrors all of this.
# Trunks on Metal3 join a net's tracks across rows.

TRUNK = {}
trunk_ys = defaultdict(list)


class Row:

    def __init__(self, x, below=(), above=(), tie=None):
        self.x = x
        self.tracks = {net: -FIRST - TRACK * i for i, net in enumerate(below)}
        self.levels = len(below)
        self.above = list(above)
        self.tie = tie                  # (PCell, net)
        self.devices = []
        self.cursor = 0.0
        self.pins = defaultdict(list)

    def add(self, key, nets, gate, fingers=None, gap=GAP):
        """Strips take the nets in turn; gate "tie" ties a dummy's gate to its first strip."""
        cell = part(key, fingers)
        self.devices.append((self.cursor, cell, nets.split(), gate))
        self.cursor += cell.dbbox().width() + gap

    def height(self):
        return max((shapes(cell, "activ")[0].height() for _, cell, _, _ in self.devices), default=0)

    def tie_y(self):
        return -FIRST - TRACK * (self.levels - 1) - 1.0

    def extent(self):
        return self.tie_y() - 0.8, self.height() + 1.0 + TRACK * len(self.above)

    def place(self, y, flip=False, draw_tie=True):
        self.t = db.DCplxTrans(1, 0, flip, self.x, y)
        for i, net in enumerate(self.above):
            self.tracks[net + ".g"] = self.height() + 1.3 + TRACK * i
        if self.tie:
            self.tracks[self.tie[1]] = ("metal1", self.tie_y())
        for x, cell, nets, gate in self.devices:
            place(cell, self.t * db.DCplxTrans(x, 0))
            strips = [s.moved(x, 0) for s in shapes(cell, "metal1") if s.bottom < 0.01]
            for k, strip in enumerate(strips):
                self.stub(strip.center().x, strip.bottom, nets[k % len(nets)], strip.width())
            gates = [g.moved(x, 0) for g in shapes(cell, "gatpoly")]
            self.gate(strips, gates, shapes(cell, "activ")[0].height(), gate)
        if self.tie and draw_tie:
            self.draw_tie(self.cursor)

    def draw_tie(self, length):
        self.tie_length = max(length - GAP, 2.0)
        strip = pcell(self.tie[0], w=f"{self.tie_length:.2f}u", l="1u")
        place(strip, self.t * db.DCplxTrans(0, self.tie_y() - 0.5))

    def stub(self, x, y, net, width=0.3):
        """Metal1 from (x, y) to the net's track, with a via onto Metal2."""
        track = self.tracks[net]
        if isinstance(track, tuple):
            box("metal1", x - width / 2, y, x + width / 2, track[1], self.t)
            return
        box("metal1", x - width / 2, y, x + width / 2, track, self.t)
        self.via1(x, track)
        self.pins[net].append(x)

    def gate(self, strips, gates, height, net):
        """Poly bar over the fingers, one contact, and a stub to the track."""
        y = height + 0.45
        box("gatpoly", gates[0].left, height + 0.1, gates[-1].right, height + 0.72, self.t)
        finger = gates[len(gates) // 2]
        x0 = finger.left + 0.12
        if net == "tie":
            finger, x0 = gates[0], strips[0].left
            box("metal1", strips[0].left, strips[0].top, strips[0].right, y, self.t)
        box("metal1", x0, y - 0.2, finger.right - 0.12, y + 0.2, self.t)
        square("cont", finger.center().x, y, 0.08, self.t)
        if net != "tie":
            self.stub(finger.center().x, y, net + ".g", 0.2)

    def via1(self, x, y):
        square("metal1", x, y, 0.155, self.t)
        square("via1", x, y, 0.095, self.t)

    def via2(self, x, y, net):
        square("via2", x, y, 0.095, self.t)
        trunk_ys[net].append(self.global_y(y))

    def finish(self):
        """Each track from its pins to its trunk."""
        for key, track in self.tracks.items():
            net = key.split(".")[0]
            trunk = TRUNK[net] - self.x if net in TRUNK else None
            if isinstance(track, tuple):
                if trunk is not None:
                    y = track[1]
                    end = min(max(trunk, 0.3), self.tie_length - 0.3)
                    box("metal1", trunk, y - 0.155, end, y + 0.155, self.t)
                    self.via1(trunk, y)
                    square("metal2", trunk, y, 0.2, self.t)
                    self.via2(trunk, y, net)
                continue
            xs = self.pins[key] + ([trunk] if trunk is not None else [])
            box("metal2", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15, self.t)
            if trunk is not None:
                self.via2(trunk, track, net)

    def global_y(self, y):
        return (self.t * db.DPoint(0, y)).y


# ----------------------------------------------------------------------------
# Quad
# ----------------------------------------------------------------------------
# Units left to right in ORDER, with a dummy at each end. Each leg runs from
# its outer end (a port) at the left to its middle end at the right, joining
# its units alternately at their far and near ends. Joins nest, so each leg
# keeps one track level at each end. The quad is drawn near ends down and
# flipped, so that its ports and middle ends face the top of the block.

ORDER = "ABCDDCBA" * 4
LEG = {
    # leg   outer    middle   near level  far level
    "A":   ("inp",  "pmid",  0,          3),
    "B":   ("ref",  "pmid",  1,          2),
    "C":   ("inn",  "nmid",  2,          1),
    "D":   ("fb",   "nmid",  3,          0),
}
MIDDLE_LEVEL = {"pmid": 0, "nmid": 1}
PORT_LEVEL = 4
TIE_LEVEL = 6

unit = part("unit")
near_pad, far_pad = shapes(unit, "metal1")
units = ["dummy"] + list(ORDER) + ["dummy"]
quad = Row(0.0)


def near_track(level):
    return near_pad.bottom - 0.8 - TRACK * level


def far_track(level):
    return far_pad.top + 0.8 + TRACK * level


def unit_ends():
    """The nets at the near and far end of every unit."""
    near, far = {}, {}
    for leg, (outer, middle, _, _) in LEG.items():
        members = [i for i, name in enumerate(units) if name == leg]
        chain = [outer] + [f"{leg.lower()}{k}" for k in range(1, len(members))] + [middle]
        for k, i in enumerate(members):
            ends = (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k])
            near[i], far[i] = ends
    return near, far


def draw_quad():
    near, far = unit_ends()
    for i, name in enumerate(units):
        x = i * UNIT_PITCH
        xc = x + near_pad.center().x
        place(unit, quad.t * db.DCplxTrans(x, 0))
        if name == "dummy":
            # Both ends on vss: strapped over the body and down to the tie
            box("metal1", xc - 0.15, near_pad.bottom, xc + 0.15, far_pad.top, quad.t)
            quad.stub(xc, near_pad.bottom, "vss")
            continue
        leg = LEG[name]
        for net, y, level in ((near[i], near_pad.bottom, leg[2]), (far[i], far_pad.top, leg[3])):
            if net in MIDDLE_LEVEL:
                level = MIDDLE_LEVEL[net]
            if net == leg[0]:
                port = near_track(PORT_LEVEL)
                box("metal1", xc - 0.15, y, xc + 0.15, port, quad.t)
                square("metal1", xc, port, 0.155, quad.t)
                label(net, "metal1.text", quad.t * db.DPoint(xc, port))
                continue
            quad.tracks[net] = near_track(level) if y < 0 else far_track(level)
            quad.stub(xc, y, net)
    length = (len(units) - 1) * UNIT_PITCH + unit.dbbox().width()
    quad.tie_length = length
    place(pcell("ptap1", w=f"{length:.2f}u", l="1u"),
          quad.t * db.DCplxTrans(0, near_track(TIE_LEVEL) - 0.5))


quad.tracks["vss"] = ("metal1", near_track(TIE_LEVEL))
quad.place(far_track(len(LEG) - 1) + 0.6, flip=True)
draw_quad()
quad_right = (len(units) - 1) * UNIT_PITCH + unit.dbbox().right

# ----------------------------------------------------------------------------
# Op-amp rows
# ----------------------------------------------------------------------------
# The pair's halves (ABBA) and the mirror's tops (ABBA) share a centroid,
# and the mirror's stacks are interdigitated (d o o d d o). Every group has
# a dummy at each end, whose terminals all sit on the tie.

channel = quad_right + 1.0
column = channel + 10 * TRACK + 1.0

pair = Row(column, below=["first", "mirror"], above=["pmid", "nmid"], tie=("ntap1", "tail"))
pair.add("pair", "tail", "tie", fingers=1)
pair.add("pair", "tail first", "pmid")
pair.add("pair", "tail mirror", "nmid")
pair.add("pair", "tail mirror", "nmid")
pair.add("pair", "tail first", "pmid")
pair.add("pair", "tail", "tie", fingers=1)

load = Row(column, below=["out"], above=["ibias"], tie=("ntap1", "vdd"))
load.add("load", "vdd out", "ibias")

bias = Row(column, below=["ibias", "tail"], above=["ibias"], tie=("ntap1", "vdd"))
bias.add("bias", "vdd ibias", "ibias")
bias.add("tail", "vdd tail", "ibias")

tops = Row(column, below=["mirror", "first", "dio1", "out1", "out"], above=["mirror", "first"],
           tie=("ptap1", "vss"))
tops.add("top", "vss", "tie", fingers=1)
tops.add("top", "dio1 mirror", "mirror")
tops.add("top", "out1 first", "mirror")
tops.add("top", "out1 first", "mirror")
tops.add("top", "dio1 mirror", "mirror")
tops.add("top", "vss", "tie", fingers=1, gap=3.0)
tops.add("cs", "out vss", "first")

stacks = Row(column, below=["dio1", "out1", "dio2", "out2", "dio3", "out3"], above=["mirror"],
             tie=("ptap1", "vss"))
stacks.add("stack", "vss", "tie")
stacks.add("stack", "dio1 dio2", "mirror")
stacks.add("stack", "out1 out2", "mirror")
stacks.add("stack", "out2 out3", "mirror")
stacks.add("stack", "dio2 dio3", "mirror")
stacks.add("stack", "dio3 vss", "mirror")
stacks.add("stack", "out3 vss", "mirror")
stacks.add("stack", "vss", "tie")

# Trunks, left to right in the channel between the quad and the op-amp
for i, net in enumerate(["pmid", "nmid", "vss", "tail", "ibias", "mirror", "first",
                         "dio1", "out1", "out"]):
    TRUNK[net] = channel + 0.5 + TRACK * i

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# From the top: the pair beside the quad's middle ends, the PMOS sources on
# one NWell with a shared tie, the NMOS mirror rows with a shared tie, and
# the MIM with Rz at the bottom. The pair starts below the quad's tracks,
# which cross the channel.


def stack(row, y_top, draw_tie=True):
    low, high = row.extent()
    row.place(y_top - high, draw_tie=draw_tie)
    return y_top - high + low


def stack_flipped(row, upper):
    """Below upper, mirrored onto its tie strip."""
    row.place(upper.global_y(upper.tie_y()) + row.tie_y(), flip=True, draw_tie=False)
    upper.draw_tie(max(upper.cursor, row.cursor))
    row.tie_length = upper.tie_length
    return row.global_y(row.extent()[1])


y = stack(pair, quad.global_y(near_track(MIDDLE_LEVEL["pmid"])) - 0.8) - WELL_GAP
y = stack(load, y, draw_tie=False)
y = stack_flipped(bias, load) - BAND
y = stack(tops, y, draw_tie=False)
y = stack_flipped(stacks, tops) - BAND

box("nwell", column - 0.6, pair.global_y(pair.tie_y() - 0.75),
    column + pair.cursor - GAP + 0.6, pair.global_y(pair.height() + 0.5))
box("nwell", column - 0.6, bias.global_y(bias.height() + 0.5),
    column + max(load.cursor, bias.cursor) - GAP + 0.6, load.global_y(load.height() + 0.5))

# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------
# Rz's segments (an even number) join at alternate ends, so that first and
# zc both leave at the bottom. The MIM's top plate (TopMetal1) is zc, its
# bottom plate (Metal5) is out.

cc = part("cc")
mim = shapes(cc, "metal5")[0]
plate = shapes(cc, "topmetal1")[0]
cc_y = y - mim.top
place(cc, db.DCplxTrans(column, cc_y))

rz = part("rz")
rz_bottom, rz_top = shapes(rz, "metal1")
rz_x = column + mim.right + 4.0
rz_y = y - 0.6 - rz_top.top
segments = SIZE["rz"][3]
assert segments % 2 == 0
for k in range(segments):
    x = rz_x + RZ_PITCH * k
    place(rz, db.DCplxTrans(x, rz_y))
    pad = rz_bottom if k % 2 else rz_top
    if k + 1 < segments:
        box("metal1", x + pad.left, rz_y + pad.bottom, x + RZ_PITCH + pad.right, rz_y + pad.top)

# zc: Metal1 from the first segment to a stack up to TopMetal1, over to the plate
zc = rz_bottom.moved(rz_x, rz_y)
zc_x = column + mim.right + 2.0
zc_y = min(max(zc.center().y, cc_y + plate.bottom + 1.0), cc_y + plate.top - 1.0)
place(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
            vt1_columns=1, vt1_rows=1), db.DCplxTrans(zc_x, zc_y))
box("metal1", zc_x - 0.15, zc.center().y, zc_x + 0.15, zc_y)
box("metal1", zc_x - 0.15, zc.bottom, zc.right, zc.top)
box("topmetal1", column + plate.right - 2.0, zc_y - 0.82, zc_x + 0.82, zc_y + 0.82)

# first: from the last segment to a track below the MIM
first = rz_bottom.moved(rz_x + RZ_PITCH * (segments - 1), rz_y)
compensation = Row(0.0)
compensation.tracks["first"] = min(cc_y + mim.bottom, first.bottom) - 0.8
compensation.place(0.0)
compensation.stub(first.center().x, first.bottom, "first", first.width())

# out: a Metal5 tab from the bottom plate to a stack under the trunk
out_y = cc_y + mim.top + 0.5
place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2),
      db.DCplxTrans(TRUNK["out"], out_y))
box("metal5", TRUNK["out"] - 0.5, cc_y + mim.top - 1.0, column + 10.0, out_y + 0.4)
trunk_ys["out"].append(out_y)

# ----------------------------------------------------------------------------
# Wires and ports
# ----------------------------------------------------------------------------
# inp, ref, inn and fb are labelled on the quad's outer ends.

for row in (quad, pair, load, bias, tops, stacks, compensation):
    row.finish()
for net, x in TRUNK.items():
    box("metal3", x - 0.15, min(trunk_ys[net]) - 0.2, x + 0.15, max(trunk_ys[net]) + 0.2)

label("vdd", "metal1.text", load.t * db.DPoint(1.0, load.tie_y()))
label("vss", "metal1.text", tops.t * db.DPoint(1.0, tops.tie_y()))
label("ibias", "metal3.text", db.DPoint(TRUNK["ibias"], min(trunk_ys["ibias"])))
label("out", "metal3.text", db.DPoint(TRUNK["out"], out_y + 1.0))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"{GDS}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
