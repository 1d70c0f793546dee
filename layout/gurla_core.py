#!/usr/bin/env python3
import sys
from pathlib import Path

from kitdraw import TEXT_DATATYPE, db, load_pcells, snap
from kitdraw import Drawing as KitDrawing

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# cut size, space, enclosure by the metal below and above
CUTS = {
    "via1": (0.19, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42),
    "topvia2": (0.9, 1.06, 0.5, 0.5),
}
CUT_BETWEEN = dict(zip(METALS[:-1], CUTS))

# unit finger of M1, M2, M3 and Mref
FINGER_W = 2.08
FINGER_PITCH = 0.51

# finger of the replicas under Mref; xmrep and xmrep3 in cells/gurla_bias.sp must carry the same w
REPLICA_W = 1.56

PAD = 80.0

# pad frame, lower left corner at the origin
FRAME_W, FRAME_H = 670.0, 552.0

# side of the rf ground and damper units; xdec and xdamp in cells/gurla_core.sp must carry the same w and l
UNIT_SIDE = 66.0
UNIT_PITCH = 70.0

# each damper unit's rppd, about 50 ohm, so the ten give 5 ohm
# xrdamp1 to xrdamp10 in cells/gurla_core.sp must carry the same w and l
DAMPER_W = 4.0

# side of cex, set by the trim on the extracted core; xcex in cells/gurla_cascode.sp must carry the same w and l
CEX_SIDE = 7.3

# side of ct, drawn with room for 14 to 26 um
# xct in cells/gurla_load.sp must carry the same w and l
CT_SIDE = 25.0

# rdq, drawn with room for lengths of 2 to 8 um at 2 um wide
# xrdq in cells/gurla_load.sp must carry the same w and l
RDQ_WIDTH = 2.0
RDQ_LENGTH = 4.0

# side of each output coupling unit, drawn with room for 50 to 66 um
# xcout1 and xcout2 in cells/gurla_load.sp must carry the same w and l
COUT_SIDE = 58.0


class Drawing(KitDrawing):
    def __init__(self):
        super().__init__("gurla_core", LAYERS)
        self.pcells = {}
        self.src_pads = 0

    def pcell(self, name, params, x, y, rotation=0, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"PCell {name} {params} could not be made")
            self.pcells[key] = cell
        cell = self.pcells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))

    def cuts(self, via, x1, y1, x2, y2):
        self.cut_array(via, CUTS[via], x1, y1, x2, y2)

    def stack(self, x1, y1, x2, y2, bottom, top):
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.cuts(CUT_BETWEEN[metal], x1, y1, x2, y2)

    def finish(self, path):
        self.layout.cleanup()
        self.top.flatten(True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        # pcell texts would become stray net names in extraction
        for layer in self.layout.layer_indexes():
            info = self.layout.get_info(layer)
            if info.datatype == TEXT_DATATYPE and info.layer in {spec[0] for spec in LAYERS.values()}:
                continue
            texts = [shape for shape in self.top.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                self.top.shapes(layer).erase(shape)
        self.write(path)


# mos rows

# local frame of a row: Activ from y 0 to the finger width, gate bar and its Metal3 line
# between -0.85 and -0.25, sources down to a bus below -1.2, drains up to a bus from 0.62
# above the Activ; a mirrored row is flipped about its own y 0
class Row:
    GATE_LINE = (-0.85, -0.25)
    SOURCE_TOP = -1.2

    def __init__(self, drawing, x, y, mirror=False, width=FINGER_W, kind="nmos"):
        self.drawing = drawing
        self.x = x
        self.y = y
        self.mirror = mirror
        self.width = width
        self.kind = kind
        self.drain_bottom = width + 0.62

    def ty(self, local):
        return self.y - local if self.mirror else self.y + local

    def span(self, y1, y2):
        return sorted((self.ty(y1), self.ty(y2)))

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, x1, self.ty(y1), x2, self.ty(y2))

    def device(self, x, ng):
        params = {"w": f"{self.width * ng:.2f}u", "l": "0.13u", "ng": ng}
        self.drawing.pcell(self.kind, params, x, self.y, mirror=self.mirror)
        return [x + 0.15 + FINGER_PITCH * k for k in range(ng + 1)]

    def via_column(self, center, part=None):
        slots = int((self.width - 0.1 - 0.19 - 0.05) // 0.41) + 1
        if part is None:
            bottoms = [0.1 + 0.41 * i for i in range(slots)]
        elif part == "s":
            bottoms = [0.1 + 0.41 * i for i in range(max(1, slots // 2))]
        else:
            bottoms = [self.width - 0.29 - 0.41 * i for i in range(max(1, slots // 2))]
        low, high = min(bottoms) - 0.1, max(bottoms) + 0.29
        self.box("metal1", center - 0.13, 0 if part != "d" else low, center + 0.13,
                 self.width if part != "s" else high)
        for y in bottoms:
            self.box("via1", center - 0.095, y, center + 0.095, y + 0.19)
        return low, high

    def stripe(self, center, role):
        # sources are tapped on the lower half of the finger and drains on the upper half,
        # so their Metal2 never runs side by side
        low, high = self.via_column(center, role)
        if role == "s":
            self.box("metal2", center - 0.13, self.SOURCE_TOP, center + 0.13, high)
        else:
            self.box("metal2", center - 0.13, low, center + 0.13, self.drain_bottom)

    def gate_bar(self, x, ng, vias=True, left=None):
        first = x + 0.405
        last = x + 0.405 + FINGER_PITCH * (ng - 1)
        self.box("gatpoly", first - 0.15, -0.74, last + 0.15, -0.14)
        for j in range(ng):
            c = first + FINGER_PITCH * j
            self.box("cont", c - 0.08, -0.52, c + 0.08, -0.36)
        self.box("metal1", first - 0.13 if left is None else left, -0.57, last + 0.13, -0.31)
        if vias:
            for k in range(1, ng + 1, 2):
                self.gate_via(x + 0.15 + FINGER_PITCH * k)

    def gate_via(self, c, to_metal3=True):
        self.box("via1", c - 0.095, -0.535, c + 0.095, -0.345)
        self.box("metal2", c - 0.145, -0.85, c + 0.145, -0.25)
        if to_metal3:
            self.box("via2", c - 0.095, -0.535, c + 0.095, -0.345)

    def standard(self, units, gap=1.0):
        x = self.x
        stripes = []
        for ng in units:
            centers = self.device(x, ng)
            for k, c in enumerate(centers):
                self.stripe(c, "s" if k % 2 == 0 else "d")
            self.gate_bar(x, ng)
            stripes += centers
            x += FINGER_PITCH * ng + 0.3 + gap
        self.first, self.last = stripes[0] - 0.13, stripes[-1] + 0.13

    def gate_line(self, x1, x2):
        self.box("metal3", x1, self.GATE_LINE[0], x2, self.GATE_LINE[1])
        return self.span(*self.GATE_LINE)

    def source_bus(self, x1, x2, height):
        self.box("metal2", x1, self.SOURCE_TOP - height, x2, self.SOURCE_TOP)
        return self.span(self.SOURCE_TOP - height, self.SOURCE_TOP)

    def drain_bus(self, x1, x2, height):
        self.box("metal2", x1, self.drain_bottom, x2, self.drain_bottom + height)
        return self.span(self.drain_bottom, self.drain_bottom + height)


def ptap(drawing, x, y, width, height=1.0):
    drawing.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x, y)


def mim(drawing, x, y, side):
    drawing.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


def bondpad(drawing, net, cx, cy):
    drawing.pcell("bondpad", {"shape": "square", "stack": "nil", "diameter": f"{PAD:g}u"}, cx, cy)
    drawing.label("topmetal2", net, cx, cy)
    if net == "src":
        drawing.src_pads += 1


def rppd(drawing, x, y, width, length, rotation=0):
    drawing.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0}, x, y, rotation=rotation)


# placement, chip frame in um with the pad ring's lower left corner at the origin

BLOCK_X, BLOCK_Y = 170.24, 102.0
BUS = 3.0


def transistor_block(d):
    bx, by = BLOCK_X, BLOCK_Y
    nets = {}

    # input row: dummies, M1 halves either side of Mref
    r1 = Row(d, bx + 19.25, by)
    x0 = r1.x
    xa = x0 + 2.32
    mx = xa + FINGER_PITCH * 48 + 0.3 + 3.0
    xb = mx + 0.81 + 3.0
    for x in (x0, xb + FINGER_PITCH * 48 + 0.3 + 1.0):
        r1.device(x, 2)
        r1.gate_bar(x, 2, vias=False)
        d.box("metal1", x + 0.02, by - 0.57, x + 1.30, by + 4.0)
    segments = []
    for x in (xa, xb):
        centers = r1.device(x, 48)
        for k, c in enumerate(centers):
            r1.stripe(c, "s" if k % 2 == 0 else "d")
        r1.gate_bar(x, 48)
        segments.append((centers[0] - 0.13, centers[-1] + 0.13))
        r1.source_bus(centers[0] - 0.13, centers[-1] + 0.13, BUS)
    r1.gate_line(bx - 13.0, x0 + 61.01)

    # gate strap, wide Metal3 to the hub and Metal4 over the row to keep the gate resistance low
    # the Metal4 stays over the source half of the fingers, where coupling only adds to cex
    d.box("metal3", bx - 13.0, by - 4.0, x0, by + 2.2)
    d.box("metal4", x0 - 2.0, by - 0.9, x0 + 61.01, by + 0.6)
    d.cuts("via3", x0 - 2.0, by - 0.9, x0, by + 0.6)
    d.cuts("via3", x0, by - 0.85, x0 + 61.01, by - 0.25)

    # reference: source up to the tie row, drain and gate down to the replica
    reference = r1.device(mx, 1)
    d.box("metal1", reference[0] - 0.13, by, reference[0] + 0.13, by + 4.0)
    r1.via_column(reference[1])
    d.box("metal2", reference[1] - 0.13, by - 10.3, reference[1] + 0.13, by + FINGER_W)
    r1.gate_bar(mx, 1, vias=False, left=mx - 1.75)
    r1.gate_via(mx - 1.5, to_metal3=False)
    d.box("metal2", mx - 1.63, by - 6.0, mx - 1.37, by - 0.85)

    # replicas of M2 and M3 under the reference, sources on nref and drains on iref
    replica = Row(d, mx + 0.51, by - 8.5, width=REPLICA_W)
    rc = replica.device(replica.x, 2)
    steering = replica.device(replica.x + FINGER_PITCH * 2 + 1.3, 6)
    for c in rc + steering:
        replica.via_column(c)
    drains = [rc[1]] + steering[1::2]
    for c in drains:
        d.box("metal2", c - 0.13, by - 8.5, c + 0.13, by - 5.4)
    for c in [rc[2]] + steering[0::2]:
        d.box("metal2", c - 0.13, by - 10.3, c + 0.13, by - 8.5 + REPLICA_W)
    d.box("metal2", rc[0] - 0.13, by - 10.3, steering[-1] + 0.13, by - 9.7)
    replica.gate_bar(replica.x, 2)
    d.box("metal3", mx - 0.5, by - 9.35, mx + 2.0, by - 8.75)
    d.box("via3", mx - 0.45, by - 9.145, mx - 0.26, by - 8.955)
    d.box("metal4", mx - 0.5, by - 11.2, mx - 0.1, by - 8.75)
    d.box("metal4", bx - 6.5, by - 11.2, mx - 0.1, by - 10.6)

    # steering replica's gate east on Metal4 to the gstep strap
    replica.gate_bar(steering[0] - 0.15, 6)
    d.box("metal3", steering[1] - 0.3, by - 9.35, steering[-1] + 1.2, by - 8.75)
    d.box("via3", steering[-1] + 0.705, by - 9.145, steering[-1] + 0.895, by - 8.955)
    d.box("metal4", steering[-1] + 0.5, by - 9.35, bx + 120.5, by - 8.75)
    d.box("metal4", bx + 119.5, by - 9.35, bx + 120.5, by + 6.0)

    # iref bar: reference gate, replica drains, rb
    d.box("metal3", mx - 2.3, by - 6.0, drains[-1] + 0.3, by - 5.4)
    for c in [mx - 1.5] + drains:
        d.box("via2", c - 0.095, by - 5.795, c + 0.095, by - 5.605)

    # rb from iref to the input gate, laid east to west under the row
    rppd(d, mx - 2.8, by - 13.5, 0.5, 39.0, rotation=1)
    d.box("metal1", mx - 2.67, by - 13.48, mx - 1.4, by - 13.02)
    d.stack(mx - 2.3, by - 13.75, mx - 1.4, by - 12.75, "metal1", "metal3")
    d.box("metal3", mx - 2.3, by - 13.75, mx - 1.7, by - 5.4)
    d.box("metal1", mx - 43.2, by - 13.48, mx - 41.93, by - 13.02)
    d.stack(mx - 43.2, by - 13.75, mx - 42.3, by - 12.75, "metal1", "metal3")
    d.box("metal3", mx - 43.2, by - 13.75, mx - 42.6, by - 0.25)
    d.stack(mx - 4.5, by - 8.6, mx - 1.7, by - 6.4, "metal3", "topmetal1")
    nets["iref"] = (mx - 4.5, by - 8.5)

    # source strap to the src pads
    for x1, x2 in segments:
        d.stack(x1 + 0.1, by - 4.15, x2 - 0.1, by - 1.25, "metal2", "topmetal2")

    # cascode and steering rows, X shared between them
    r2 = Row(d, bx, by + 6.9)
    r3 = Row(d, bx, by + 15.3, mirror=True)
    r4 = Row(d, bx, by + 20.7)
    r5 = Row(d, bx, by + 31.6)
    for row in (r2, r3, r4, r5):
        row.standard([96, 96])
    first, last = r2.first, r2.last
    x_buses = [r2.source_bus(first, last, BUS), r4.source_bus(first, last, BUS), r5.source_bus(first, last, BUS)]
    r3.source_bus(first, last, BUS)
    vdd_buses = [r2.drain_bus(first, bx + 112.0, BUS), r4.drain_bus(first, bx + 112.0, BUS)]
    r3.drain_bus(first, bx + 112.0, BUS)
    out_bus = r5.drain_bus(first, last, BUS)
    for y1, y2 in x_buses:
        d.stack(first + 0.05, y1 + 0.05, last - 0.05, y2 - 0.05, "metal2", "metal4")
    for x in (first, first + 24.0, first + 48.0, first + 72.0, last - 3.0):
        d.box("metal4", x, x_buses[0][0], x + 3.0, x_buses[-1][1])

    # steering gates to the east, cascode gate to the west
    for row in (r2, r3, r4):
        row.gate_line(bx, bx + 103.5)
    d.box("metal3", bx + 102.0, by + 6.05, bx + 103.5, by + 20.45)
    d.box("metal3", bx + 103.5, by + 6.05, bx + 118.0, by + 6.65)
    d.stack(bx + 116.0, by + 5.5, bx + 121.0, by + 9.0, "metal3", "topmetal1")
    r5.gate_line(bx - 6.5, last)
    d.box("metal4", bx - 6.5, by - 11.2, bx - 5.5, by + 31.35)
    d.box("via3", bx - 6.095, by + 30.955, bx - 5.905, by + 31.145)
    d.stack(bx - 8.0, by + 29.5, bx - 3.0, by + 33.5, "metal4", "topmetal1")

    # substrate ties under the shared buses, tied east to vss
    for y in (by + 3.7, by + 10.6, by + 17.5, by + 24.4):
        ptap(d, bx, y, 99.5)
        d.box("metal1", bx + 0.05, y, bx + 105.5, y + 1.0)
    d.box("metal1", bx + 104.5, by + 3.7, bx + 105.5, by + 31.8)
    d.box("metal1", bx + 105.5, by + 3.85, bx + 118.0, by + 4.55)
    d.stack(bx + 113.0, by + 1.0, bx + 118.0, by + 4.7, "metal1", "metal5")

    # supply and drain straps
    for y1, y2 in vdd_buses:
        d.stack(bx + 106.0, y1, bx + 112.0, y2, "metal2", "topmetal2")
    d.box("topmetal2", bx + 106.0, vdd_buses[0][0], bx + 112.0, by + 46.0)
    d.stack(first + 0.5, out_bus[0] + 0.1, last - 0.5, out_bus[1] - 0.1, "metal2", "topmetal1")

    nets.update(bx=bx, by=by, out=(first + 0.5, last - 0.5, out_bus[0] + 0.1), vcas=(bx - 8.0, by + 29.5),
                gate=(bx - 13.0, by - 2.5), gstep=(bx + 121.0, by + 5.5), vss=(bx + 118.0, by + 1.0))
    return nets


def inverter(d, x, yn, n_width, p_width, ng):
    n = Row(d, x, yn, width=n_width)
    p = Row(d, x, yn + n_width + p_width + 2.24, mirror=True, width=p_width, kind="pmos")
    n.standard([ng])
    p.standard([ng])
    n.drain_bus(n.first, n.last, 1.0)
    vdd = p.source_bus(p.first, p.last, 1.0)
    d.pcell("ntap1", {"w": f"{FINGER_PITCH * ng + 0.3:.3f}u", "l": "1.000u"}, x, vdd[0])
    d.box("metal1", x + 0.1, vdd[0] + 0.15, x + FINGER_PITCH * ng + 0.2, vdd[1] - 0.15)
    d.cuts("via1", x + 0.1, vdd[0] + 0.1, x + FINGER_PITCH * ng + 0.2, vdd[1] - 0.1)
    d.box("nwell", x - 0.31, p.y - p_width - 0.31, x + FINGER_PITCH * ng + 0.61, vdd[1] + 0.31)
    return n, p, vdd


def mode_driver(d, nets):
    bx, by = nets["bx"], nets["by"]
    dx, yn = bx + 108.0, by + 33.0

    # two inverters, the second four times the first
    n1, p1, vdd1 = inverter(d, dx + 1.0, yn, 1.0, 2.0, 2)
    n2, p2, vdd2 = inverter(d, dx + 6.0, yn, 2.0, 4.0, 4)

    # input and the inner node
    n1.gate_line(dx - 0.5, dx + 2.5)
    p1.gate_line(dx - 0.5, dx + 2.5)
    d.box("metal3", dx - 0.5, yn - 0.85, dx + 0.1, p1.y + 0.85)
    d.label("metal3", "mode", dx - 0.2, yn + 2.0)
    d.box("metal2", n1.first, yn + 1.62, dx + 4.0, yn + 2.62)
    d.box("via2", dx + 3.505, yn + 2.025, dx + 3.695, yn + 2.215)
    n2.gate_line(dx + 3.3, n2.last)
    p2.gate_line(dx + 3.3, p2.last)
    d.box("metal3", dx + 3.3, yn - 0.85, dx + 3.9, p2.y + 0.85)

    # output down to the steering gate strap
    d.box("metal2", n2.first, yn + 2.62, dx + 10.0, yn + 3.62)
    d.box("via2", dx + 9.605, yn + 3.025, dx + 9.795, yn + 3.215)
    d.box("metal3", dx + 9.4, nets["gstep"][1], dx + 10.0, yn + 3.62)

    # ground bus with its tie, supply to the strap above
    d.box("metal2", bx + 104.5, yn - 2.2, dx + 9.0, yn - 1.2)
    ptap(d, dx - 2.5, yn - 2.2, 11.0)
    d.box("metal1", bx + 104.5, yn - 2.2, dx + 8.45, yn - 1.2)
    d.cuts("via1", dx - 2.4, yn - 2.1, dx + 8.4, yn - 1.3)
    d.cuts("via1", bx + 104.5, yn - 2.2, bx + 105.5, yn - 1.2)
    d.box("metal2", n1.first, vdd1[0], n1.last, vdd2[1])
    d.box("metal2", n1.first, vdd2[0], n2.last, vdd2[1])
    d.stack(dx + 1.0, vdd2[1], dx + 9.0, yn + 13.0, "metal2", "topmetal2")


# rf ground and damper on a grid of units east and north of the transistor block

COLUMNS = [312.0 + UNIT_PITCH * k for k in range(4)]
DEC_ROWS = [98.0 + UNIT_PITCH * k for k in range(4)]
REFERENCE_SLOT = (COLUMNS[3], DEC_ROWS[0])

# each row's bottom edge and its units, the first row's west end above the steering capacitors
DAMPER_ROWS = ((396.0, [172.0 + UNIT_PITCH * k for k in range(6)]),
               (476.0, [132.0 + UNIT_PITCH * k for k in range(4)]))

# vdd strap over each column of the rf ground, kept under 30 um wide, because wider TopMetal2 needs slits (Slt.c)
STRAP = (19.0, 47.0)

NORTH_PADS = (470.0, 560.0)

STEP_UNITS = ((170.0, 262.0), (232.0, 262.0), (170.0, 324.0), (232.0, 324.0))


def reference_capacitor(d, nets):
    # reference decoupling in the grid's south east slot
    x, y = REFERENCE_SLOT
    mim(d, x, y, 58.0)

    # iref east under the grid's south edge
    ix, iy = nets["iref"]
    d.box("topmetal1", ix, iy, x + 18.0, iy + 2.0)
    d.box("topmetal1", x + 8.0, iy, x + 18.0, y + 0.5)
    d.label("topmetal1", "iref", ix + 1.0, iy + 1.0)


def rf_ground(d, nets):
    # fifteen units, each top plate tied to its column's strap through the whole strap width
    slots = [(x, y) for y in DEC_ROWS for x in COLUMNS if (x, y) != REFERENCE_SLOT]
    for x, y in slots:
        mim(d, x, y, UNIT_SIDE)
        d.cuts("topvia2", x + STRAP[0], y + 0.24, x + STRAP[1], y + UNIT_SIDE - 0.24)

    # straps from the south band up to the damper's band
    top = DAMPER_ROWS[0][0] - 8.7
    for x in COLUMNS:
        bottom = DEC_ROWS[1] if x == REFERENCE_SLOT[0] else DEC_ROWS[0]
        d.box("topmetal2", x + STRAP[0], bottom, x + STRAP[1], top)

    # bottom plates joined across the gaps into one vss sheet
    for x, y in slots + [REFERENCE_SLOT]:
        side = 58.0 if (x, y) == REFERENCE_SLOT else UNIT_SIDE
        if x != COLUMNS[-1]:
            d.box("metal5", x + side, y + 10.0, x + UNIT_PITCH, y + 56.0)
        if y != DEC_ROWS[-1]:
            d.box("metal5", x + 10.0, y + side, x + 48.0, y + UNIT_PITCH)

    # vss of the transistor block's ties
    vx, vy = nets["vss"]
    d.box("metal5", vx - 5.0, vy, COLUMNS[0] + 1.0, vy + 3.7)


def step_capacitors(d, nets):
    # steering gate rf ground above the supply band, two rows of two, the lower row tapped down to the band
    for x, y in STEP_UNITS:
        mim(d, x, y, 58.0)
    for x in (212.0, 268.0):
        d.box("metal5", x, 245.0, x + 16.0, 262.0)
        d.stack(x, 245.0, x + 16.0, 253.0, "metal5", "topmetal2")
    for x in (205.0, 267.0):
        d.box("metal5", x, 319.0, x + 20.0, 325.0)
    for y in (284.0, 346.0):
        d.box("topmetal1", 227.5, y, 234.5, y + 10.0)
    for x in (190.0, 252.0):
        d.box("topmetal1", x, 319.0, x + 10.0, 325.0)

    # gstep north between the output coupling and the rf ground
    gx, gy = nets["gstep"]
    d.box("topmetal1", gx - 0.5, gy, 310.0, gy + 3.5)
    d.box("topmetal1", 306.0, gy, 310.0, 290.0)
    d.box("topmetal1", 289.5, 280.0, 310.0, 290.0)


def supply_damper(d):
    # each unit's rppd below it, vdd end on its row's band and the other end up into the top plate
    for bottom, xs in DAMPER_ROWS:
        for x in xs:
            mim(d, x, bottom, UNIT_SIDE)
            rx = x + 8.0
            rppd(d, rx, bottom - 8.0, DAMPER_W, 0.5)
            d.box("metal1", rx, bottom - 11.5, rx + DAMPER_W, bottom - 8.13)
            d.stack(rx, bottom - 11.5, rx + DAMPER_W, bottom - 8.7, "metal1", "topmetal2")
            d.box("metal1", rx, bottom - 7.37, rx + DAMPER_W, bottom - 4.0)
            d.stack(rx, bottom - 6.8, rx + DAMPER_W, bottom - 4.0, "metal1", "topmetal1")
            d.box("topmetal1", rx, bottom - 6.8, rx + DAMPER_W, bottom + 2.0)
        d.box("topmetal2", xs[0], bottom - 20.0, xs[-1] + UNIT_SIDE, bottom - 8.7)
        for x in xs[:-1]:
            d.box("metal5", x + UNIT_SIDE, bottom + 10.0, x + UNIT_PITCH, bottom + 56.0)

    # vss: first row onto the rf ground's sheet, second row onto the first
    (first, over_grid), (second, over_first) = DAMPER_ROWS
    for x in over_grid:
        if x in COLUMNS:
            d.box("metal5", x + 24.0, DEC_ROWS[-1] + UNIT_SIDE, x + 60.0, first)
    for x in over_first:
        d.box("metal5", x + 40.0, first + UNIT_SIDE, x + 60.0, second)

    # second row's band fed from the western strap
    d.box("topmetal2", COLUMNS[0] + STRAP[0], first - 8.7, COLUMNS[0] + STRAP[1], second - 20.0)

    # vss leads to the north pads
    pad_edge = FRAME_H - PAD
    for cx in NORTH_PADS:
        d.box("metal5", cx - 12.0, first + UNIT_SIDE - 6.0, cx + 12.0, pad_edge - 1.0)
        d.stack(cx - 12.0, first + UNIT_SIDE + 2.0, cx + 12.0, pad_edge - 1.0, "metal5", "topmetal2")
        d.box("topmetal2", cx - 12.0, first + UNIT_SIDE + 2.0, cx + 12.0, pad_edge + 1.0)


def load_and_bias_capacitors(d, nets):
    bx = nets["bx"]

    # output coupling, two units standing on the out strap at a pitch that takes sides up to 66 um
    pitch = 68.0
    for x in (bx, bx + pitch):
        mim(d, x, 152.0, COUT_SIDE)
    x1, x2, y = nets["out"]
    d.box("topmetal1", x1, y, x2, 154.0)
    d.label("topmetal1", "out", x1 + 40.0, y + 5.0)
    d.box("metal5", bx + 48.0, 175.0, bx + pitch + 0.5, 180.0)
    d.label("metal5", "rfout", bx + pitch - 1.0, 177.5)

    # ct across the coil, standing above cout with its top plate tapped down into cout's
    # and its bottom plate led west to the vdd end of rcas
    mim(d, 176.0, 222.0, CT_SIDE)
    d.box("topmetal1", 180.0, 199.0, 190.0, 224.0)
    d.box("metal5", 164.5, 224.0, 177.0, 252.0)

    # rdq, out below and vdd above
    rx, ry = 205.0, 224.0
    rppd(d, rx, ry, RDQ_WIDTH, RDQ_LENGTH)
    d.box("metal1", rx, ry - 4.0, rx + RDQ_WIDTH, ry - 0.13)
    d.stack(rx, ry - 4.0, rx + RDQ_WIDTH, ry - 0.7, "metal1", "topmetal1")
    d.box("topmetal1", rx, 199.0, rx + RDQ_WIDTH, ry - 0.7)
    head = ry + RDQ_LENGTH
    d.box("metal1", rx, head + 0.13, rx + RDQ_WIDTH, head + 4.0)
    d.stack(rx, head + 0.7, rx + RDQ_WIDTH, head + 4.0, "metal1", "metal5")
    d.box("metal5", rx, head + 0.7, rx + RDQ_WIDTH, 252.0)
    d.stack(rx - 0.5, 244.5, rx + RDQ_WIDTH + 0.5, 252.0, "metal5", "topmetal2")

    # cascode gate filter
    mim(d, 105.0, 180.0, 58.0)
    vx, vy = nets["vcas"]
    d.box("topmetal1", vx, vy, 166.5, 199.3)
    d.box("topmetal1", vx, vy, vx + 3.26, 190.0)
    rppd(d, 166.0, 200.0, 0.5, 19.4)
    d.box("metal1", 164.5, 196.0, 166.5, 199.87)
    d.stack(164.5, 196.0, 166.5, 199.3, "metal1", "topmetal1")
    d.box("metal1", 164.5, 219.53, 166.5, 223.0)
    d.stack(164.5, 220.1, 166.5, 223.0, "metal1", "metal5")
    d.box("metal5", 164.5, 220.1, 166.5, 252.0)
    d.stack(164.0, 244.5, 174.0, 252.0, "metal5", "topmetal2")
    d.box("metal5", 110.0, 238.0, 120.0, 252.0)
    d.stack(110.0, 244.0, 120.0, 252.0, "metal5", "topmetal2")

    # input device gate: dc block and the hub
    mim(d, 95.6, 96.0, 52.0)
    gx, gy = nets["gate"]
    d.stack(gx, gy, gx + 5.0, gy + 5.0, "metal3", "topmetal1")
    d.box("metal5", 147.5, gy, gx + 0.5, gy + 5.0)
    d.box("topmetal1", 152.0, 89.0, gx + 1.5, gy + 1.0)

    # gate-source trim, hung from its upper right corner in the free corner west of the src pad
    # so that any side from 6 to 16 um keeps clear of the dc block and the pad
    right, top = 130.0, 93.0
    mim(d, right - CEX_SIDE, top - CEX_SIDE, CEX_SIDE)
    d.box("topmetal1", right - 4.0, top - 4.0, 152.0, top)
    d.box("metal5", right - 6.0, 62.0, right, top - 3.0)
    d.stack(right - 12.0, 62.0, right, 72.0, "metal5", "topmetal2")
    d.box("topmetal2", right, 62.0, 175.0 - PAD / 2, 72.0)


def pads_and_ladder(d):
    for net, cy in (("ina", 500.0), ("inm", 410.0), ("c2return", 320.0), ("inm", 230.0), ("ing", 140.0)):
        bondpad(d, net, PAD / 2, cy)
    south = (("src", 175.0), ("src", 265.0), ("vss", 355.0), ("vss", 445.0), ("vss", FRAME_W - PAD / 2))
    for net, cx in south:
        bondpad(d, net, cx, PAD / 2)
    for cy in (140.0, 230.0):
        bondpad(d, "vdd", FRAME_W - PAD / 2, cy)
    for cx in NORTH_PADS:
        bondpad(d, "vss", cx, FRAME_H - PAD / 2)

    # ing into the dc block's top plate
    d.box("topmetal2", 80.0, 120.0, 94.0, 135.0)
    d.stack(81.0, 120.0, 94.0, 135.0, "topmetal1", "topmetal2")
    d.box("topmetal1", 81.0, 120.0, 96.5, 135.0)

    # inm trunk joining both inm pads, c2 top and c1 bottom
    d.box("topmetal2", 92.0, 205.0, 102.0, 440.0)
    d.box("topmetal2", 80.0, 215.0, 92.0, 245.0)
    d.box("topmetal2", 80.0, 395.0, 92.0, 425.0)
    # c2 hangs from its top edge, where the inm lead lands on its top plate, and c1 stands on its
    # bottom-plate lead, so either side can be trimmed without moving the routing
    c1_side = 19.5
    c2_side = 29.5
    mim(d, 112.0, 334.6 - c2_side, c2_side)
    d.stack(92.0, 337.0, 102.0, 347.0, "topmetal1", "topmetal2")
    d.box("topmetal1", 100.0, 333.0, 130.0, 347.0)
    mim(d, 110.0, 462.0, c1_side)
    d.box("topmetal2", 92.0, 430.0, 122.0, 440.0)
    d.box("metal5", 112.0, 431.0, 122.0, 462.0)
    d.stack(112.0, 431.0, 122.0, 439.0, "metal5", "topmetal2")

    # c2's own return
    d.stack(80.5, 305.0, 87.0, 335.0, "topmetal1", "topmetal2")
    d.box("topmetal2", 80.0, 305.0, 87.0, 335.0)
    d.box("topmetal1", 80.5, 305.0, 108.0, 330.0)
    d.box("metal5", 104.0, 305.0, 112.5, 330.0)
    d.stack(104.0, 305.0, 108.0, 330.0, "metal5", "topmetal1")

    # ina into c1's top plate
    d.stack(80.5, 465.0, 92.0, 478.0, "topmetal1", "topmetal2")
    d.box("topmetal2", 80.0, 465.0, 92.0, 478.0)
    d.box("topmetal1", 80.5, 465.0, 111.0, 478.0)

    # src strap
    d.box("topmetal2", 168.0, PAD, 305.0, BLOCK_Y - 1.25)

    # south vss pads joined along the pad row and tapped up into the rf ground's sheet
    ground = [cx for net, cx in south if net == "vss"]
    for cx in ground:
        d.stack(cx - 35.0, 81.0, cx + 35.0, 91.0, "metal5", "topmetal2")
    d.box("topmetal2", ground[0] - 35.0, PAD, ground[-1] + 35.0, 91.0)
    d.box("metal5", ground[0] - 35.0, 81.0, ground[-1] + 35.0, 91.0)
    for x in COLUMNS:
        d.box("metal5", x + 10.0, 90.0, x + 48.0, DEC_ROWS[0] + 0.5)

    # vdd bands from the east pads, the southern one over the drains of m2 and m3
    d.box("topmetal2", BLOCK_X + 106.0, BLOCK_Y + 9.6, FRAME_W - PAD + 1.0, BLOCK_Y + 26.4)
    d.box("topmetal2", 105.0, 244.0, FRAME_W - PAD + 1.0, 254.0)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: gurla_core.py OUTPUT.gds")

    load_pcells()

    drawing = Drawing()
    nets = transistor_block(drawing)
    mode_driver(drawing, nets)
    reference_capacitor(drawing, nets)
    rf_ground(drawing, nets)
    step_capacitors(drawing, nets)
    supply_damper(drawing)
    load_and_bias_capacitors(drawing, nets)
    pads_and_ladder(drawing)

    # each src pad carries one down-bond of the degeneration
    if drawing.src_pads < 2:
        raise SystemExit(f"only {drawing.src_pads} src pad drawn, the degeneration needs two")

    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.finish(output)


if __name__ == "__main__":
    main()
