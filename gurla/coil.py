import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

# the solver's dense algebra keeps to two cores, as the machine is shared
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "2")

import numpy as np  # noqa: E402
from numpy.polynomial.legendre import leggauss  # noqa: E402
from scipy.interpolate import PchipInterpolator  # noqa: E402
from scipy.linalg import solve  # noqa: E402
from scipy.optimize import brentq, least_squares, lsq_linear  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# gds layers of the kit
TOPMETAL2 = (134, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
IND = (27, 0)
IND_TEXT = (27, 25)
TEXT = (63, 0)

DEVICE_TEXT = re.compile(r"width=([\d.]+)\s+space=([\d.]+)\s+diameter=([\d.]+)\s+turns=(\d+)")


@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float
    bottom: float
    sheet: float
    tc1: float


# stack of the kit's process specification (sections 2.13 and 2.16), heights above the silicon
TM2 = Metal("topmetal2", 3.0e-6, 10.8e-6, 0.011, 3.8e-3)
TM1 = Metal("topmetal1", 2.0e-6, 6.0e-6, 0.018, 3.7e-3)
METALS = {TOPMETAL2: TM2, TOPMETAL1: TM1}

# one TopVia2 cut, from the kit's extraction tables. The kit gives it no spread, so it follows
# TopMetal1's corner and TC1, which keeps the ladder's corner law exact for it
VIA_CUT_RESISTANCE = 1.1

OXIDE_ER = 4.1
SILICON_ER = 11.9
SUBSTRATE_RESISTIVITY = 0.5
# a patterned shield on Metal1, whose top is 1.06 um above the silicon
SHIELD_TOP = 1.06e-6

NOMINAL_TEMP = 27.0


@dataclass(frozen=True)
class Corner:
    name: str
    tm1_rs: float
    tm2_rs: float
    temp: float

    def resistivity(self, metal):
        sheet = self.tm2_rs if metal is TM2 else self.tm1_rs
        return sheet * metal.thickness * (1 + metal.tc1 * (self.temp - NOMINAL_TEMP))

    def factor(self, metal):
        sheet = self.tm2_rs if metal is TM2 else self.tm1_rs
        return sheet / metal.sheet * (1 + metal.tc1 * (self.temp - NOMINAL_TEMP))


# the locked corners of signoff/gurla.limits.toml
CORNERS = {
    "tt": Corner("tt", 0.018, 0.011, 27.0),
    "slow_cold": Corner("slow_cold", 0.021, 0.0145, -40.0),
    "slow_hot": Corner("slow_hot", 0.021, 0.0145, 85.0),
    "fast_cold": Corner("fast_cold", 0.015, 0.0075, -40.0),
}
TYPICAL = CORNERS["tt"]


@dataclass(frozen=True)
class Mesh:
    across: int
    through: int


# the coarse mesh is within 1 % of the fine one in L and Q (Load coil sweep, Mesh)
FINE = Mesh(12, 4)
COARSE = Mesh(8, 3)

BAND = (2.1e9, 2.4e9, 2.7e9)
FIT_FREQUENCIES = np.geomspace(0.1e9, 10e9, 15)
# the corner law evaluates the typical ladder at f/k, so the fit reaches a little past the band
FIT_EDGE = (0.04e9, 16e9)
LADDER_POLES = 4
LADDER_TOLERANCE = 0.005
TABLE_TOLERANCE = 1e-3


class CoilError(Exception):
    pass


# geometry

@dataclass
class Segment:
    start: np.ndarray
    end: np.ndarray
    start_cut: np.ndarray
    end_cut: np.ndarray
    width: float
    metal: Metal

    @property
    def length(self):
        return float(np.linalg.norm(self.end - self.start))

    @property
    def direction(self):
        return (self.end - self.start) / self.length


@dataclass
class Strip:
    metal: Metal
    centre: np.ndarray
    cuts: np.ndarray
    polygon: object
    ends: list = field(default_factory=lambda: [None, None])
    trim: list = field(default_factory=list)

    def __post_init__(self):
        self.arc = np.concatenate([[0.0], np.cumsum(np.linalg.norm(np.diff(self.centre, axis=0), axis=1))])
        self.trim = [0.0, float(self.arc[-1])]

    def project(self, point):
        best = None
        for index in range(len(self.centre) - 1):
            a, b = self.centre[index], self.centre[index + 1]
            span = b - a
            t = float(np.clip(np.dot(point - a, span) / np.dot(span, span), 0, 1))
            distance = float(np.linalg.norm(a + t * span - point))
            if best is None or distance < best[0]:
                best = (distance, self.arc[index] + t * math.sqrt(np.dot(span, span)))
        return best

    def at(self, arc):
        index = int(np.clip(np.searchsorted(self.arc, arc) - 1, 0, len(self.centre) - 2))
        a, b = self.centre[index], self.centre[index + 1]
        t = (arc - self.arc[index]) / (self.arc[index + 1] - self.arc[index])
        return a + t * (b - a), (b - a) / np.linalg.norm(b - a)

    def piece(self, reverse):
        start, stop = self.trim
        points, cuts = [], []
        point, direction = self.at(start)
        points.append(point)
        cuts.append(self.cuts[0] if start <= 1e-12 else np.array([-direction[1], direction[0]]))
        for index in range(1, len(self.centre) - 1):
            if start + 1e-12 < self.arc[index] < stop - 1e-12:
                points.append(self.centre[index])
                cuts.append(self.cuts[index])
        point, direction = self.at(stop)
        points.append(point)
        cuts.append(self.cuts[-1] if stop >= self.arc[-1] - 1e-12 else np.array([-direction[1], direction[0]]))
        if reverse:
            points, cuts = points[::-1], cuts[::-1]
        return points, cuts


@dataclass
class Coil:
    name: str
    source: str
    w: float
    s: float
    d: float
    turns: int
    segments: list
    via_resistance: float
    regions: dict

    @property
    def sizes(self):
        return {"w": self.w, "s": self.s, "d": self.d, "nr_r": self.turns}

    def size_text(self):
        return f"w={self.w * 1e6:g}u s={self.s * 1e6:g}u d={self.d * 1e6:g}u nr_r={self.turns}"

    def device_line(self):
        return f"xl la lb vss inductor2 {self.size_text()}"


# a coil from a centreline path, with mitred corners and square ends, for known answers
def path_coil(points, width, metal=None, name="path"):
    metal = metal or TM2
    points = [np.asarray(point, float) for point in points]
    directions = [_unit(b - a) for a, b in zip(points[:-1], points[1:])]
    cuts = [np.array([-directions[0][1], directions[0][0]])]
    for before, after in zip(directions[:-1], directions[1:]):
        normal = np.array([-before[1], before[0]]) + np.array([-after[1], after[0]])
        cuts.append(_unit(normal))
    cuts.append(np.array([-directions[-1][1], directions[-1][0]]))
    segments = [Segment(points[index], points[index + 1], cuts[index], cuts[index + 1], width, metal)
                for index in range(len(points) - 1)]
    return Coil(name, "path", width, 0.0, 0.0, 0, segments, 0.0, {})


def _unit(vector):
    return vector / np.linalg.norm(vector)


def _cross(a, b):
    return a[0] * b[1] - a[1] * b[0]


def strip_from_polygon(points, width, metal, polygon):
    # a strip of constant width is two edge chains of equal count joined by two end caps, so each
    # vertex of one chain faces one of the other and their midpoints trace the centreline
    count = len(points)
    if count < 4 or count % 2:
        raise CoilError(f"{metal.name} shape with {count} corners at {points[0] * 1e6} um is no strip")
    half = count // 2
    tolerance = 0.02 * width + 0.02e-6
    found = []
    for first in range(half):
        one = np.array([points[(first + 1 + j) % count] for j in range(half)])
        other = np.array([points[(first - j) % count] for j in range(half)])
        if abs(np.linalg.norm(one[0] - other[0]) - width) > tolerance:
            continue
        if abs(np.linalg.norm(one[-1] - other[-1]) - width) > tolerance:
            continue
        good = True
        for j in range(half - 1):
            edge_one, edge_other = one[j + 1] - one[j], other[j + 1] - other[j]
            if np.linalg.norm(edge_one) == 0 or np.linalg.norm(edge_other) == 0:
                good = False
                break
            direction = _unit(edge_one)
            if abs(_cross(direction, _unit(edge_other))) > 2e-3 or np.dot(direction, _unit(edge_other)) < 0:
                good = False
                break
            if abs(abs(_cross(direction, other[j] - one[j])) - width) > tolerance:
                good = False
                break
        if good:
            centre = (one + other) / 2
            cuts = np.array([_unit(b - a) for a, b in zip(one, other)])
            found.append(Strip(metal, centre, cuts, polygon))
    if not found:
        raise CoilError(f"{metal.name} shape at {points[0] * 1e6} um is not a strip {width * 1e6:g} um wide")
    return max(found, key=lambda strip: strip.arc[-1])


def _load_layout(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CoilError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CoilError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CoilError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CoilError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def read_gds(path):
    layout, top = _load_layout(path)
    return coil_from_layout(layout, top, str(path))


def _texts(layout, top, spec):
    import klayout.db as db

    index = layout.find_layer(*spec)
    if index is None:
        return []
    found = []
    shapes = db.RecursiveShapeIterator(layout, top, index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, np.array([text.x, text.y]) * layout.dbu * 1e-6))
        shapes.next()
    return found


def coil_from_layout(layout, top, source):
    import klayout.db as db

    dbu = layout.dbu * 1e-6

    def units(length):
        return int(round(length / dbu))

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    marker = region(IND).merged()
    if marker.is_empty():
        raise CoilError(f"{source}: no IND marker, so no coil")
    if marker.count() != 1:
        raise CoilError(f"{source}: {marker.count()} IND markers, one coil expected")

    # sizes of the device text, as the kit's pcell writes them on the marker's left edge
    sizes = None
    near = marker.bbox().enlarged(units(10e-6), units(10e-6))
    for string, point in _texts(layout, top, TEXT):
        match = DEVICE_TEXT.search(string)
        if match and near.contains(db.Point(units(point[0]), units(point[1]))):
            sizes = match
    if sizes is None:
        raise CoilError(f"{source}: no inductor device text (width= space= diameter= turns=) at the IND marker")
    width, space, diameter = (float(value) * 1e-6 for value in sizes.groups()[:3])
    turns = int(sizes.group(4))

    # the pcell widens a diameter below its least one and still writes the one asked for, so the
    # text is checked against the marker, which spans d + 2 turns (w + s + 10 nm) - 2 s + 60 um
    span = marker.bbox().width() * dbu
    drawn = span - 60e-6 + 2 * space - 2 * turns * (width + space + 0.01e-6)
    if abs(drawn - diameter) > 0.05e-6:
        raise CoilError(f"{source}: the device text gives d {diameter * 1e6:g} um but the coil is drawn with "
                        f"d {drawn * 1e6:.2f} um (the PCell's least d for these sizes is "
                        f"{minimum_diameter(width, space, turns) * 1e6:.2f} um)")

    # metal clipped to the marker, so leads drawn outside it are no part of the coil
    metal = {spec: (region(spec) & marker).merged() for spec in METALS}
    vias = region(TOPVIA2) & marker
    if metal[TOPMETAL2].is_empty():
        raise CoilError(f"{source}: no TopMetal2 in the IND marker")

    strips = []
    for spec, metal_kind in METALS.items():
        for polygon in metal[spec].each():
            if polygon.holes():
                raise CoilError(f"{source}: {metal_kind.name} shape with a hole in the coil")
            points = np.array([[point.x, point.y] for point in polygon.each_point_hull()], float) * dbu
            strips.append(strip_from_polygon(points, width, metal_kind, polygon))

    # via arrays join a TopMetal1 strip to a TopMetal2 strip at the array's centre
    junctions = []
    clusters = vias.sized(units(0.7e-6)).merged()
    for cluster in clusters.each():
        cuts = vias.interacting(db.Region(cluster))
        centre_dbu = cuts.bbox().center()
        centre = np.array([centre_dbu.x, centre_dbu.y]) * dbu
        joined = []
        for metal_kind in (TM1, TM2):
            owners = [strip for strip in strips if strip.metal is metal_kind and strip.polygon.inside(centre_dbu)]
            if len(owners) != 1:
                raise CoilError(f"{source}: TopVia2 array at {centre * 1e6} um lands on {len(owners)} "
                                f"{metal_kind.name} strips")
            joined.append(owners[0])
        junction = len(junctions)
        junctions.append(cuts.count())
        for strip in joined:
            distance, arc = strip.project(centre)
            end = 0 if arc < strip.arc[-1] - arc else 1
            if min(arc, strip.arc[-1] - arc) > 2 * width:
                raise CoilError(f"{source}: TopVia2 array at {centre * 1e6} um is not at the end of a "
                                f"{strip.metal.name} strip")
            if strip.ends[end] is not None:
                raise CoilError(f"{source}: two TopVia2 arrays at one end of a {strip.metal.name} strip")
            strip.ends[end] = ("via", junction)
            strip.trim[end] = arc

    # pins at the marker's edge, where the kit writes LA and LB
    labels = {string: point for string, point in _texts(layout, top, IND_TEXT) if string in ("LA", "LB")}
    for name in ("LA", "LB"):
        if name not in labels:
            raise CoilError(f"{source}: no {name} label on the IND text layer")
        candidates = []
        for strip in strips:
            for end in (0, 1):
                if strip.ends[end] is None:
                    point = strip.centre[0] if end == 0 else strip.centre[-1]
                    candidates.append((float(np.linalg.norm(point - labels[name])), strip, end))
        if not candidates or min(candidates, key=lambda item: item[0])[0] > width:
            raise CoilError(f"{source}: no strip end at the {name} label")
        _, strip, end = min(candidates, key=lambda item: item[0])
        strip.ends[end] = ("pin", name)

    for strip in strips:
        for end in (0, 1):
            if strip.ends[end] is None:
                point = strip.centre[0] if end == 0 else strip.centre[-1]
                raise CoilError(f"{source}: {strip.metal.name} strip ends open at {point * 1e6} um")

    # walk from LA to LB through the strips and the via arrays
    current = next((strip, end) for strip in strips for end in (0, 1) if strip.ends[end] == ("pin", "LA"))
    segments, used, via_sum = [], set(), 0.0
    while True:
        strip, entry = current
        if id(strip) in used:
            raise CoilError(f"{source}: the path from LA returns to a {strip.metal.name} strip")
        used.add(id(strip))
        points, cuts = strip.piece(reverse=entry == 1)
        for index in range(len(points) - 1):
            if np.linalg.norm(points[index + 1] - points[index]) > 1e-9:
                segments.append(Segment(points[index], points[index + 1], cuts[index], cuts[index + 1],
                                        width, strip.metal))
        exit_kind = strip.ends[1 - entry]
        if exit_kind == ("pin", "LB"):
            break
        if exit_kind[0] != "via":
            raise CoilError(f"{source}: the path from LA ends at {exit_kind[1]}")
        via_sum += 1.0 / junctions[exit_kind[1]]
        nxt = [(other, end) for other in strips for end in (0, 1)
               if other is not strip and other.ends[end] == exit_kind]
        if len(nxt) != 1:
            raise CoilError(f"{source}: a TopVia2 array joins {len(nxt) + 1} strip ends")
        current = nxt[0]
    if len(used) != len(strips):
        raise CoilError(f"{source}: {len(strips) - len(used)} metal strips in the IND marker are off the path "
                        "from LA to LB")

    regions = {"tm2": metal[TOPMETAL2], "tm1": metal[TOPMETAL1], "vias": vias, "marker": marker, "dbu": dbu}
    name = top.name
    return Coil(name, source, width, space, diameter, turns, segments, VIA_CUT_RESISTANCE * via_sum, regions)


# partial inductances

def _asinh_ratio(numerator, denominator_squared):
    with np.errstate(divide="ignore", invalid="ignore"):
        safe = np.where(denominator_squared > 0, denominator_squared, 1)
        return np.where(denominator_squared > 0, np.arcsinh(numerator / np.sqrt(safe)), 0)


def _arctan_ratio(numerator, denominator):
    with np.errstate(divide="ignore", invalid="ignore"):
        safe = np.where(denominator != 0, denominator, 1)
        return np.where(denominator != 0, np.arctan(numerator / safe), 0)


def _box_primitive(x, y, z):
    # C. Hoer and C. Love, "Exact inductance equations for rectangular conductors with applications
    # to more complicated geometries", J. Res. NBS 69C, 1965: the function whose second differences
    # in x, y and z give the six-fold integral of 1/r over two parallel boxes
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    return ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * x * _asinh_ratio(x, y2 + z2)
            + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * y * _asinh_ratio(y, x2 + z2)
            + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * z * _asinh_ratio(z, x2 + y2)
            + (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * z2 * x2) * r / 60
            - x * y * z2 * z / 6 * _arctan_ratio(x * y, z * r)
            - x * y2 * y * z / 6 * _arctan_ratio(x * z, y * r)
            - x2 * x * y * z / 6 * _arctan_ratio(y * z, x * r))


# partial self inductance of a rectangular bar with uniform current: A. E. Ruehli, "Inductance
# calculations in a complex integrated circuit environment", IBM J. Res. Dev., 1972, the closed
# form for a rectangular bar, here evaluated through the Hoer and Love primitive
def bar_self_inductance(length, width, thickness):
    length, width, thickness = (np.asarray(value, np.longdouble) * 1e6 for value in (length, width, thickness))
    zero = np.zeros(np.broadcast(length, width, thickness).shape, np.longdouble)
    # the primitive is even in each argument, so each dimension's second difference over one bar is
    # 2 f(a) - 2 f(0); the terms cancel to about (width / length) ** 3, hence extended precision
    total = zero.copy()
    for x, sx in ((length + zero, 2), (zero, -2)):
        for y, sy in ((width + zero, 2), (zero, -2)):
            for z, sz in ((thickness + zero, 2), (zero, -2)):
                total = total + sx * sy * sz * _box_primitive(x, y, z)
    value = MU0 / (4 * math.pi) * total / (width * thickness) ** 2 * 1e-6
    return np.asarray(value, float)


# partial mutual inductance of parallel boxes along x, each row (x0, x1, y0, y1, z0, z1): the same
# closed form between two boxes, exact for neighbours where lines are not
def bar_mutual_inductance(first, second):
    first, second = (np.atleast_2d(np.asarray(box, np.longdouble)) * 1e6 for box in (first, second))

    def differences(a0, a1, b0, b1):
        return ((a1 - b0, 1), (a1 - b1, -1), (a0 - b0, -1), (a0 - b1, 1))

    total = np.zeros(len(first), np.longdouble)
    for x, sx in differences(first[:, 0], first[:, 1], second[:, 0], second[:, 1]):
        for y, sy in differences(first[:, 2], first[:, 3], second[:, 2], second[:, 3]):
            for z, sz in differences(first[:, 4], first[:, 5], second[:, 4], second[:, 5]):
                total = total + sx * sy * sz * _box_primitive(x, y, z)
    areas = ((first[:, 3] - first[:, 2]) * (first[:, 5] - first[:, 4])
             * (second[:, 3] - second[:, 2]) * (second[:, 5] - second[:, 4]))
    return np.asarray(MU0 / (4 * math.pi) * total / areas * 1e-6, float)


def _grover_primitive(x, distance):
    return x * np.arcsinh(x / distance) - np.sqrt(x * x + distance * distance)


# mutual inductance of parallel filaments: F. W. Grover, "Inductance Calculations", the formula for
# two parallel filaments of unequal lengths with an offset, the second difference of
# x asinh(x/d) - sqrt(x^2 + d^2) over the four distances between their ends
def parallel_filaments(start1, end1, start2, end2):
    start1, end1, start2, end2 = (np.atleast_2d(np.asarray(value, float)) for value in (start1, end1, start2, end2))
    axis = end1 - start1
    length1 = np.linalg.norm(axis, axis=1)
    axis = axis / length1[:, None]
    along_start = np.einsum("ij,ij->i", start2 - start1, axis)
    along_end = np.einsum("ij,ij->i", end2 - start1, axis)
    sign = np.sign(along_end - along_start)
    low, high = np.minimum(along_start, along_end), np.maximum(along_start, along_end)
    offset = start2 - start1 - along_start[:, None] * axis
    distance = np.linalg.norm(offset, axis=1)
    total = (_grover_primitive(length1 - low, distance) - _grover_primitive(length1 - high, distance)
             - _grover_primitive(-low, distance) + _grover_primitive(-high, distance))
    return sign * MU0 / (4 * math.pi) * total


def _graded_rule(points):
    # gauss-legendre panels on [0, 1], each a quarter of the next from the end at 0, for the
    # logarithmic integrand of filaments that meet at a corner
    nodes, weights = leggauss(points)
    edges = np.concatenate([[0.0], 0.25 ** np.arange(7, -1, -1)])
    all_nodes, all_weights = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        all_nodes.append(low + (high - low) * (nodes + 1) / 2)
        all_weights.append((high - low) / 2 * weights)
    return np.concatenate(all_nodes), np.concatenate(all_weights)


# mutual inductance of filaments at an angle, by F. E. Neumann's integral mu0/4pi cos(e) ds dt / r:
# the inner integral in closed form, the outer one a gauss-legendre sum along the first filament,
# on graded panels toward its start where graded is set
def inclined_filaments(start1, end1, start2, end2, graded=None, points=8):
    start1, end1, start2, end2 = (np.atleast_2d(np.asarray(value, float)) for value in (start1, end1, start2, end2))
    count = len(start1)
    graded = np.zeros(count, bool) if graded is None else np.asarray(graded, bool)
    result = np.zeros(count)
    axis1, axis2 = end1 - start1, end2 - start2
    length1, length2 = np.linalg.norm(axis1, axis=1), np.linalg.norm(axis2, axis=1)
    axis1, axis2 = axis1 / length1[:, None], axis2 / length2[:, None]
    cosine = np.einsum("ij,ij->i", axis1, axis2)
    plain = leggauss(points)
    rules = {False: ((plain[0] + 1) / 2, plain[1] / 2), True: _graded_rule(4)}
    for kind, (nodes, weights) in rules.items():
        chosen = np.flatnonzero(graded == kind)
        for block in np.array_split(chosen, max(1, len(chosen) // 20000)):
            if len(block) == 0:
                continue
            step = nodes[None, :, None] * length1[block, None, None]
            position = start1[block, None, :] + step * axis1[block, None, :]
            relative = position - start2[block, None, :]
            along = np.einsum("ijk,ik->ij", relative, axis2[block])
            across = np.maximum(np.einsum("ijk,ijk->ij", relative, relative) - along * along, 1e-30)
            root = np.sqrt(across)
            inner = np.arcsinh((length2[block, None] - along) / root) + np.arcsinh(along / root)
            result[block] = length1[block] * (inner @ weights)
    return MU0 / (4 * math.pi) * cosine * result


# filaments

@dataclass
class Filaments:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    segment: np.ndarray
    metal: list

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)


def _graded_edges(count):
    return -np.cos(np.pi * np.arange(count + 1) / count) / 2


def _cut_offset(direction, normal, cut, offset):
    # distance along the centreline from the centreline's end to where the line at this lateral
    # offset meets the end face
    denominator = _cross(direction, cut)
    return -offset * _cross(normal, cut) / denominator


def filaments(segments, mesh):
    starts, ends, widths, thicknesses, owners, metals = [], [], [], [], [], []
    across = _graded_edges(mesh.across)
    through = _graded_edges(mesh.through)
    for index, segment in enumerate(segments):
        direction = segment.direction
        normal = np.array([-direction[1], direction[0]])
        for low, high in zip(across[:-1], across[1:]):
            offset = (low + high) / 2 * segment.width
            shift_start = _cut_offset(direction, normal, segment.start_cut, offset)
            shift_end = _cut_offset(direction, normal, segment.end_cut, offset)
            start2 = segment.start + offset * normal + shift_start * direction
            end2 = segment.end + offset * normal + shift_end * direction
            for bottom, top in zip(through[:-1], through[1:]):
                height = segment.metal.bottom + ((bottom + top) / 2 + 0.5) * segment.metal.thickness
                starts.append([*start2, height])
                ends.append([*end2, height])
                widths.append((high - low) * segment.width)
                thicknesses.append((top - bottom) * segment.metal.thickness)
                owners.append(index)
                metals.append(segment.metal)
    return Filaments(np.array(starts), np.array(ends), np.array(widths), np.array(thicknesses),
                     np.array(owners), metals)


def inductance_matrix(threads):
    count = len(threads.start)
    length = threads.length
    direction = (threads.end - threads.start) / length[:, None]
    matrix = np.zeros((count, count))
    matrix[np.diag_indices(count)] = bar_self_inductance(length, threads.width, threads.thickness)

    first, second = np.triu_indices(count, 1)
    cosine = np.einsum("ij,ij->i", direction[first], direction[second])
    parallel = np.abs(cosine) > 1 - 1e-9
    inclined = (~parallel) & (np.abs(cosine) > 1e-9)

    # parallel filaments: boxes where they are near, so their sections count, and lines elsewhere
    pick = np.flatnonzero(parallel)
    for block in np.array_split(pick, max(1, len(pick) // 200000)):
        a, b = first[block], second[block]
        relative = threads.start[b] - threads.start[a]
        along = np.einsum("ij,ij->i", relative, direction[a])
        offset = relative - along[:, None] * direction[a]
        distance = np.linalg.norm(offset, axis=1)
        size = np.maximum(np.maximum(threads.width[a], threads.thickness[a]),
                          np.maximum(threads.width[b], threads.thickness[b]))
        near = distance < 3 * size
        values = np.zeros(len(block))
        far = ~near
        values[far] = parallel_filaments(threads.start[a[far]], threads.end[a[far]],
                                         threads.start[b[far]], threads.end[b[far]])
        if np.any(near):
            an, bn = a[near], b[near]
            u = direction[an]
            lateral = np.stack([-u[:, 1], u[:, 0], np.zeros(len(an))], axis=1)
            lateral /= np.linalg.norm(lateral, axis=1)[:, None]
            sign = np.sign(np.einsum("ij,ij->i", direction[bn], u))
            b_start = np.einsum("ij,ij->i", threads.start[bn] - threads.start[an], u)
            b_end = np.einsum("ij,ij->i", threads.end[bn] - threads.start[an], u)
            shift = np.einsum("ij,ij->i", threads.start[bn] - threads.start[an], lateral)
            rise = threads.start[bn, 2] - threads.start[an, 2]
            zero = np.zeros(len(an))
            box_a = np.stack([zero, length[an], -threads.width[an] / 2, threads.width[an] / 2,
                              -threads.thickness[an] / 2, threads.thickness[an] / 2], axis=1)
            box_b = np.stack([np.minimum(b_start, b_end), np.maximum(b_start, b_end),
                              shift - threads.width[bn] / 2, shift + threads.width[bn] / 2,
                              rise - threads.thickness[bn] / 2, rise + threads.thickness[bn] / 2], axis=1)
            values[near] = sign * bar_mutual_inductance(box_a, box_b)
        matrix[a, b] = values

    # inclined filaments that come close at an end are integrated on panels graded toward that end
    pick = np.flatnonzero(inclined)
    a, b = first[pick], second[pick]
    to_start = np.minimum(np.linalg.norm(threads.start[a] - threads.start[b], axis=1),
                          np.linalg.norm(threads.start[a] - threads.end[b], axis=1))
    to_end = np.minimum(np.linalg.norm(threads.end[a] - threads.start[b], axis=1),
                        np.linalg.norm(threads.end[a] - threads.end[b], axis=1))
    graded = np.minimum(to_start, to_end) < 0.5 * length[a]
    flip = graded & (to_end < to_start)
    start1 = np.where(flip[:, None], threads.end[a], threads.start[a])
    end1 = np.where(flip[:, None], threads.start[a], threads.end[a])
    values = inclined_filaments(start1, end1, threads.start[b], threads.end[b], graded)
    # reversing the first filament changed the sign of its direction
    matrix[a, b] = np.where(flip, -values, values)

    matrix = matrix + np.triu(matrix, 1).T
    return matrix


# series impedance

@dataclass
class Solution:
    frequencies: np.ndarray
    impedance: np.ndarray
    resistance_by_metal: dict
    via_resistance: float


class Solver:
    def __init__(self, coil, mesh=FINE):
        self.coil = coil
        self.mesh = mesh
        self.threads = filaments(coil.segments, mesh)
        self.inductance = inductance_matrix(self.threads)
        count = len(coil.segments)
        self.incidence = np.zeros((len(self.threads.start), count))
        self.incidence[np.arange(len(self.threads.start)), self.threads.segment] = 1
        self.is_tm2 = np.array([metal is TM2 for metal in self.threads.metal])

    def resistances(self, corner):
        rho = np.where(self.is_tm2, corner.resistivity(TM2), corner.resistivity(TM1))
        return rho * self.threads.length / (self.threads.width * self.threads.thickness)

    def dc_weights(self, corner=TYPICAL):
        conductance = 1 / self.resistances(corner)
        share = conductance / np.bincount(self.threads.segment, conductance)[self.threads.segment]
        return self.incidence * share[:, None]

    def segment_inductance(self):
        weights = self.dc_weights()
        return weights.T @ self.inductance @ weights

    def dc_resistance(self, corner=TYPICAL):
        conductance = np.bincount(self.threads.segment, 1 / self.resistances(corner))
        return float(np.sum(1 / conductance)) + self.coil.via_resistance * corner.factor(TM1)

    def solve(self, frequencies, corner=TYPICAL):
        frequencies = np.atleast_1d(np.asarray(frequencies, float))
        resistance = self.resistances(corner)
        impedances, by_tm2, by_tm1 = [], [], []
        for frequency in frequencies:
            matrix = self.inductance * (2j * math.pi * frequency)
            matrix[np.diag_indices_from(matrix)] += resistance
            admittance = solve(matrix, self.incidence, assume_a="sym", check_finite=False)
            voltages = np.linalg.solve(self.incidence.T @ admittance, np.ones(self.incidence.shape[1]))
            currents = admittance @ voltages
            loss = resistance * np.abs(currents) ** 2
            impedances.append(voltages.sum())
            by_tm2.append(loss[self.is_tm2].sum())
            by_tm1.append(loss[~self.is_tm2].sum())
        via = self.coil.via_resistance * corner.factor(TM1)
        return Solution(frequencies, np.array(impedances) + via,
                        {"tm2": np.array(by_tm2), "tm1": np.array(by_tm1) + via}, via)


def series_impedance(coil, frequencies, corner=TYPICAL, mesh=FINE):
    return Solver(coil, mesh).solve(frequencies, corner).impedance


# capacitances

def _sakurai_fringe(thickness, height):
    # T. Sakurai and K. Tamaru, "Simple formulas for two- and three-dimensional capacitances",
    # IEEE Trans. Electron Devices, 1983: line to ground is eps (1.15 w/h + 2.80 (t/h)^0.222),
    # the second term being both edges' fringe
    return 1.40 * (thickness / height) ** 0.222


def _sakurai_coupling(width, thickness, height, gap):
    # the same paper, coupling of two neighbouring lines over ground
    return ((0.03 * width / height + 0.83 * thickness / height - 0.07 * (thickness / height) ** 0.222)
            * (gap / height) ** -1.34)


@dataclass
class Capacitances:
    oxide: float
    oxide_tm2: float
    oxide_tm1: float
    substrate_resistance: float
    substrate_capacitance: float
    underpass: float
    turns: float
    shield: bool

    @property
    def across(self):
        return self.underpass + self.turns


def voltage_profile(coil, segment_inductance):
    drops = segment_inductance.sum(axis=1)
    fractions = np.concatenate([[0.0], np.cumsum(drops)]) / drops.sum()
    return 1 - fractions


def _voltage_at(coil, profile, metal, point):
    best = None
    for index, segment in enumerate(coil.segments):
        if segment.metal is not metal:
            continue
        span = segment.end - segment.start
        t = float(np.clip(np.dot(point - segment.start, span) / np.dot(span, span), 0, 1))
        distance = float(np.linalg.norm(segment.start + t * span - point))
        if best is None or distance < best[0]:
            best = (distance, profile[index] + t * (profile[index + 1] - profile[index]))
    if best is None or best[0] > coil.w:
        raise CoilError(f"{coil.source}: no {metal.name} segment at {point * 1e6} um")
    return best[1]


def capacitances(coil, segment_inductance=None, shield=False):
    import klayout.db as db

    if segment_inductance is None:
        segment_inductance = Solver(coil, COARSE).segment_inductance()
    regions = coil.regions
    dbu = regions["dbu"]
    eps = EPS0 * OXIDE_ER
    close = int(round(coil.s / dbu))
    footprint = regions["tm2"].sized(close).sized(-close).merged()
    tm1 = regions["tm1"]
    covered = tm1 & footprint
    area2 = (footprint.area() - covered.area()) * dbu ** 2
    perimeter2 = footprint.perimeter() * dbu
    area1 = tm1.area() * dbu ** 2
    exposed = tm1 - footprint
    perimeter1 = (exposed.edges() - footprint.edges()).length() * dbu

    lift = SHIELD_TOP if shield else 0.0
    height2, height1 = TM2.bottom - lift, TM1.bottom - lift
    oxide_tm2 = eps * (1.15 * area2 / height2 + _sakurai_fringe(TM2.thickness, height2) * perimeter2)
    oxide_tm1 = eps * (1.15 * area1 / height1 + _sakurai_fringe(TM1.thickness, height1) * perimeter1)

    # spreading resistance of a disk of the coil's outline on a half-space (r = rho / 4a); in one
    # medium conduction and displacement follow the same field, so C = eps rho / R
    outline = (footprint + tm1).merged().hulls().area() * dbu ** 2
    radius = math.sqrt(outline / math.pi)
    substrate_resistance = SUBSTRATE_RESISTIVITY / (4 * radius)
    substrate_capacitance = EPS0 * SILICON_ER * SUBSTRATE_RESISTIVITY / substrate_resistance

    # energy of la-lb capacitances at the inductive voltage profile, la at 1 and lb at 0
    profile = voltage_profile(coil, segment_inductance)
    underpass = 0.0
    landings = regions["vias"].sized(int(round(0.7e-6 / dbu)))
    overlaps = (regions["tm1"] & regions["tm2"]).merged()
    for polygon in overlaps.each():
        piece = db.Region(polygon)
        if not piece.interacting(landings).is_empty():
            continue
        centre = np.array([polygon.bbox().center().x, polygon.bbox().center().y]) * dbu
        step = _voltage_at(coil, profile, TM1, centre) - _voltage_at(coil, profile, TM2, centre)
        gap = TM2.bottom - (TM1.bottom + TM1.thickness)
        underpass += eps * polygon.area() * dbu ** 2 / gap * step ** 2

    turns = 0.0
    for first in range(len(coil.segments)):
        for second in range(first + 1, len(coil.segments)):
            a, b = coil.segments[first], coil.segments[second]
            if a.metal is not b.metal or abs(np.dot(a.direction, b.direction)) < 1 - 1e-6:
                continue
            relative = b.start - a.start
            along = np.dot(relative, a.direction)
            distance = float(np.linalg.norm(relative - along * a.direction))
            gap = distance - (a.width + b.width) / 2
            if not 0 < gap <= 2 * coil.s:
                continue
            b_low, b_high = sorted((along, np.dot(b.end - a.start, a.direction)))
            low, high = max(0.0, b_low), min(a.length, b_high)
            if high <= low:
                continue
            middle = a.start + (low + high) / 2 * a.direction
            fraction_a = (low + high) / 2 / a.length
            fraction_b = np.clip(np.dot(middle - b.start, b.direction) / b.length, 0, 1)
            step = ((profile[first] + fraction_a * (profile[first + 1] - profile[first]))
                    - (profile[second] + fraction_b * (profile[second + 1] - profile[second])))
            height = a.metal.bottom - lift
            coupling = _sakurai_coupling(coil.w, a.metal.thickness, height, gap)
            turns += eps * coupling * (high - low) * step ** 2

    return Capacitances(oxide_tm2 + oxide_tm1, oxide_tm2, oxide_tm1, substrate_resistance,
                        substrate_capacitance, underpass, turns, shield)


# one port with lb and vss grounded

def end_admittance(caps, frequency):
    omega = 2 * math.pi * np.asarray(frequency, float)
    oxide = 1j * omega * caps.oxide / 2
    if caps.shield:
        return oxide
    silicon = 1 / (2 * caps.substrate_resistance) + 1j * omega * caps.substrate_capacitance / 2
    return 1 / (1 / oxide + 1 / silicon)


def input_impedance(series, caps, frequency):
    omega = 2 * math.pi * np.asarray(frequency, float)
    return 1 / (1 / series + 1j * omega * caps.across + end_admittance(caps, frequency))


@dataclass
class OnePort:
    frequencies: tuple
    inductance: np.ndarray
    quality: np.ndarray
    resonance: float


def one_port_from(series_at, caps, frequencies=BAND):
    band = np.asarray(frequencies, float)
    z = input_impedance(series_at(band), caps, band)
    grid = np.geomspace(3e9, 60e9, 400)
    reactance = input_impedance(series_at(grid), caps, grid).imag
    crossing = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    resonance = math.inf
    if len(crossing):
        index = crossing[0]
        resonance = float(brentq(lambda f: input_impedance(series_at(np.array([f])), caps, np.array([f]))[0].imag,
                                 grid[index], grid[index + 1]))
    return OnePort(tuple(frequencies), z.imag / (2 * math.pi * band), z.imag / z.real, resonance)


def interpolated_series(frequencies, impedance):
    # r and l vary slowly with log f, which a monotone cubic follows between the solved points
    logf = np.log(frequencies)
    resistance = PchipInterpolator(logf, impedance.real, extrapolate=True)
    inductance = PchipInterpolator(logf, impedance.imag / (2 * math.pi * frequencies), extrapolate=True)

    def series_at(frequency):
        frequency = np.asarray(frequency, float)
        return resistance(np.log(frequency)) + 2j * math.pi * frequency * inductance(np.log(frequency))
    return series_at


SERIES_GRID = np.array([0.5e9, 1e9, 2.1e9, 2.4e9, 2.7e9, 4e9, 6e9, 9e9, 13e9, 19e9, 28e9, 40e9, 60e9])


def one_port(coil, corner=TYPICAL, shield=False, mesh=FINE, solver=None):
    solver = solver or Solver(coil, mesh)
    caps = capacitances(coil, solver.segment_inductance(), shield)
    solution = solver.solve(SERIES_GRID, corner)
    return one_port_from(interpolated_series(SERIES_GRID, solution.impedance), caps), caps


# ladder of the series branch

@dataclass
class Ladder:
    inductance: float
    dc: dict
    sections: dict
    poles: np.ndarray
    across: float

    def impedance(self, frequencies, corner=TYPICAL):
        s = 2j * math.pi * np.asarray(frequencies, float)
        total = s * self.inductance
        for metal, key in ((TM2, "tm2"), (TM1, "tm1")):
            k = corner.factor(metal)
            total = total + k * self.dc[key]
            for resistance, pole in zip(self.sections[key], self.poles):
                r = k * resistance
                l = resistance / pole
                total = total + r * s * l / (r + s * l)
        return total


def _ladder_columns(frequencies, poles):
    s = 2j * math.pi * frequencies
    return [s / (s + pole) for pole in poles]


def fit_ladder(solution, across):
    frequencies = solution.frequencies
    z = solution.impedance
    omega = 2 * math.pi * frequencies
    resistance = z.real
    weight_band = np.where((frequencies >= 0.1e9) & (frequencies <= 10e9), 1.0, 0.3)

    def linear(log_poles):
        poles = np.exp(log_poles)
        columns = _ladder_columns(frequencies, poles)
        count = len(poles)
        # unknowns: series l, dc of tm2 and tm1, sections of tm2, sections of tm1
        rows_real2 = np.zeros((len(frequencies), 3 + 2 * count))
        rows_real1 = np.zeros_like(rows_real2)
        rows_imag = np.zeros_like(rows_real2)
        rows_real2[:, 1] = 1
        rows_real1[:, 2] = 1
        rows_imag[:, 0] = omega
        for index, column in enumerate(columns):
            rows_real2[:, 3 + index] = column.real
            rows_real1[:, 3 + count + index] = column.real
            rows_imag[:, 3 + index] = column.imag
            rows_imag[:, 3 + count + index] = column.imag
        scale_r = (weight_band / resistance)[:, None]
        scale_x = (weight_band / z.imag)[:, None]
        matrix = np.vstack([rows_real2 * scale_r, rows_real1 * scale_r, rows_imag * scale_x])
        target = np.concatenate([solution.resistance_by_metal["tm2"] * scale_r[:, 0],
                                 solution.resistance_by_metal["tm1"] * scale_r[:, 0],
                                 z.imag * scale_x[:, 0]])
        lower = np.full(matrix.shape[1], 1e-6)
        lower[0] = 0
        fit = lsq_linear(matrix, target, bounds=(lower, np.inf), method="bvls")
        return fit.x, matrix @ fit.x - target

    start = np.log(2 * math.pi * np.geomspace(0.5e9, 30e9, LADDER_POLES))
    best = least_squares(lambda log_poles: linear(log_poles)[1], start, method="lm")
    values, residual = linear(best.x)
    count = LADDER_POLES
    order = np.argsort(best.x)
    poles = np.exp(best.x)[order]
    sections2 = values[3:3 + count][order]
    sections1 = values[3 + count:][order]
    return Ladder(float(values[0]), {"tm2": float(values[1]), "tm1": float(values[2])},
                  {"tm2": sections2, "tm1": sections1}, poles, across)


def ladder_frequencies():
    return np.unique(np.concatenate([[FIT_EDGE[0]], FIT_FREQUENCIES, BAND, [FIT_EDGE[1]]]))


# netlists

def inductor2_netlist(entries, sources):
    lines = [f"* written by gurla.coil from {' '.join(sources)}",
             "* series branch of the project's drawn inductor2 coils, chosen by the instance's sizes",
             ".subckt inductor2 la lb sub w=0 s=0 d=0 nr_r=0"]
    hits = []
    for number, (coil, _) in enumerate(entries, 1):
        row = coil.sizes
        test = " && ".join(f"abs({key}/{row[key]:.6e}-1) < {TABLE_TOLERANCE:g}" for key in ("w", "s", "d"))
        lines.append(f"* {coil.name}: w {coil.w * 1e6:g} um, s {coil.s * 1e6:g} um, d {coil.d * 1e6:g} um, "
                     f"{coil.turns} turns")
        lines.append(f".param hit{number} = {{{test} && abs(nr_r-{coil.turns}) < 0.5 ? 1 : 0}}")
        hits.append(f"hit{number}")
    lines.append(f".param hit = {{{' + '.join(hits)}}}")
    lines.append("* a size set not in the table leaves hit at 0, so every value below is 0/0 and ngspice stops")

    def choose(name, values):
        terms = " + ".join(f"hit{number}*{value:.9e}" for number, value in enumerate(values, 1))
        lines.append(f".param {name} = {{({terms})/hit}}")

    ladders = [ladder for _, ladder in entries]
    choose("lseries", [ladder.inductance for ladder in ladders])
    choose("cacross", [ladder.across for ladder in ladders])
    for key in ("tm2", "tm1"):
        choose(f"r{key}", [ladder.dc[key] for ladder in ladders])
        for index in range(LADDER_POLES):
            choose(f"r{key}_{index + 1}", [ladder.sections[key][index] for ladder in ladders])
            choose(f"l{key}_{index + 1}", [ladder.sections[key][index] / ladder.poles[index] for ladder in ladders])

    scale = {"tm2": f"tm2_rs/{TM2.sheet:g}", "tm1": f"tm1_rs/{TM1.sheet:g}"}
    tc1 = {"tm2": TM2.tc1, "tm1": TM1.tc1}
    lines.append("lseries la n0 {lseries}")
    node = 0
    for key in ("tm2", "tm1"):
        lines.append(f"r{key} n{node} n{node + 1} {{r{key}*{scale[key]}}} tc1={tc1[key]:g}")
        node += 1
    for key in ("tm2", "tm1"):
        for index in range(LADDER_POLES):
            last = key == "tm1" and index == LADDER_POLES - 1
            after = "lb" if last else f"n{node + 1}"
            lines.append(f"r{key}_{index + 1} n{node} {after} {{r{key}_{index + 1}*{scale[key]}}} tc1={tc1[key]:g}")
            lines.append(f"l{key}_{index + 1} n{node} {after} {{l{key}_{index + 1}}}")
            node += 1
    lines.append("cacross la lb {cacross}")
    lines.append(".ends inductor2")
    return "\n".join(lines) + "\n"


def cell_netlist(coil, caps):
    half_oxide = caps.oxide / 2
    lines = [f"* written by gurla.coil from {coil.source}",
             f".subckt {coil.name} la lb vss",
             coil.device_line(),
             f"coxa la {'vss' if caps.shield else 'suba'} {half_oxide:.6e}",
             f"coxb lb {'vss' if caps.shield else 'subb'} {half_oxide:.6e}"]
    if not caps.shield:
        lines += [f"rsuba suba vss {2 * caps.substrate_resistance:.6e}",
                  f"csuba suba vss {caps.substrate_capacitance / 2:.6e}",
                  f"rsubb subb vss {2 * caps.substrate_resistance:.6e}",
                  f"csubb subb vss {caps.substrate_capacitance / 2:.6e}"]
    lines.append(f".ends {coil.name}")
    return "\n".join(lines) + "\n"


def build(paths, out, mesh=FINE, shield=False, log=print):
    out = Path(out)
    entries, cells = [], []
    for path in paths:
        coil = read_gds(path)
        solver = Solver(coil, mesh)
        caps = capacitances(coil, solver.segment_inductance(), shield)
        solution = solver.solve(ladder_frequencies(), TYPICAL)
        ladder = fit_ladder(solution, caps.across)
        # the ladder must follow the solved impedance, or the model would not be this coil's
        fitted = ladder.impedance(solution.frequencies)
        miss = max(np.max(np.abs(fitted.real / solution.impedance.real - 1)),
                   np.max(np.abs(fitted.imag / solution.impedance.imag - 1)))
        if miss > LADDER_TOLERANCE:
            raise CoilError(f"{path}: the ladder misses the solved impedance by {100 * miss:.2f} %")
        entries.append((coil, ladder))
        cells.append((coil, caps))
        log(f"{coil.name}: w {coil.w * 1e6:g} um, s {coil.s * 1e6:g} um, d {coil.d * 1e6:g} um, {coil.turns} turns, "
            f"{len(coil.segments)} segments, {len(solver.threads.start)} filaments")
        log(f"  dc {solver.dc_resistance():.3f} ohm, oxide {caps.oxide * 1e15:.1f} fF, substrate "
            f"{caps.substrate_resistance:.0f} ohm || {caps.substrate_capacitance * 1e15:.1f} fF, across "
            f"{caps.across * 1e15:.2f} fF")
    names = [coil.name for coil, _ in entries]
    if len(set(names)) != len(names):
        raise CoilError(f"two coils named alike: {names}")
    for index, (one, _) in enumerate(entries):
        for other, _ in entries[index + 1:]:
            if one.turns == other.turns and all(abs(one.sizes[key] / other.sizes[key] - 1) < TABLE_TOLERANCE
                                                for key in ("w", "s", "d")):
                raise CoilError(f"{one.name} and {other.name} have one size set, which the model cannot tell apart")
    out.mkdir(parents=True, exist_ok=True)
    (out / "inductor2.sp").write_text(inductor2_netlist(entries, [str(path) for path in paths]))
    for coil, caps in cells:
        (out / f"{coil.name}.spice").write_text(cell_netlist(coil, caps))
    return entries, cells


# the written model read back

SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
WRITTEN_BY = "* written by gurla.coil from "
TABLE_ROW = re.compile(r"\* (\S+): w ([\d.e+-]+) um, s ([\d.e+-]+) um, d ([\d.e+-]+) um, (\d+) turns")
TABLE_HIT = re.compile(r"\.param hit(\d+) = \{abs\(w/([\d.e+-]+)-1\) < [\d.e+-]+ && abs\(s/([\d.e+-]+)-1\) < "
                       r"[\d.e+-]+ && abs\(d/([\d.e+-]+)-1\) < [\d.e+-]+ && abs\(nr_r-(\d+)\) < 0\.5 \? 1 : 0\}")
TABLE_VALUE = re.compile(r"\.param (\w+) = \{\((hit\d+\*[-+\d.e]+(?: \+ hit\d+\*[-+\d.e]+)*)\)/hit\}")
# written values carry ten digits, and the poles are taken back from them
READ_TOLERANCE = 1e-7


@dataclass
class WrittenCoil:
    # one coil as build() writes it: its sizes, the series ladder at the typical corner with the
    # capacitance across, and the oxide and substrate network of each end
    coil: Coil
    ladder: Ladder
    oxide: float
    substrate_resistance: float
    substrate_capacitance: float
    shield: bool

    @property
    def across(self):
        return self.ladder.across

    def series(self, frequencies, corner=TYPICAL):
        return self.ladder.impedance(frequencies, corner)


def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise CoilError(f"{text!r} is not a number")
    return float(match[1]) * SPICE_SUFFIXES.get((match[2] or "").lower(), 1.0)


def _read_lines(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise CoilError(f"{path}: no such file (make layout writes build/coil)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CoilError(f"{path}: cannot read ({error})") from None


def _same_lines(path, found, expected, compare=None):
    # found and expected line by line, whitespace aside; compare may accept a pair that differs
    found = [" ".join(line.split()) for line in found]
    for line, wanted in zip(found, expected):
        if line != wanted and not (compare and compare(line, wanted)):
            raise CoilError(f"{path}: {line!r} where gurla.coil writes {wanted!r}")
    if len(found) != len(expected):
        raise CoilError(f"{path}: {len(found)} lines where gurla.coil writes {len(expected)}")


def read_inductor2(path):
    # every coil of a written inductor2 model, as (coil, ladder) in the table's order
    lines = _read_lines(path)
    if not lines or not lines[0].startswith(WRITTEN_BY):
        raise CoilError(f"{path}: not an inductor2 model written by gurla.coil")
    sources = lines[0][len(WRITTEN_BY):].split()
    names = [match[1] for match in map(TABLE_ROW.fullmatch, lines) if match]
    hits = [match for match in map(TABLE_HIT.fullmatch, lines) if match]
    if not hits or len(names) != len(hits) or [int(hit[1]) for hit in hits] != list(range(1, len(hits) + 1)):
        raise CoilError(f"{path}: no table of coil sizes that gurla.coil writes")

    values = {}
    for line in lines:
        match = TABLE_VALUE.fullmatch(line)
        if not match:
            continue
        terms = [term.split("*") for term in match[2].split(" + ")]
        if [term[0] for term in terms] != [f"hit{number}" for number in range(1, len(hits) + 1)]:
            raise CoilError(f"{path}: {match[1]} is not given for each of the {len(hits)} coils")
        values[match[1]] = [float(value) for _, value in terms]

    entries = []
    for number, (name, hit) in enumerate(zip(names, hits)):
        def value(key):
            if key not in values:
                raise CoilError(f"{path}: no parameter {key}")
            return values[key][number]

        sections = {key: np.array([value(f"r{key}_{index + 1}") for index in range(LADDER_POLES)])
                    for key in ("tm2", "tm1")}
        inductances = np.array([value(f"ltm2_{index + 1}") for index in range(LADDER_POLES)])
        if not np.all(inductances > 0):
            raise CoilError(f"{path}: {name} has a ladder section without inductance")
        ladder = Ladder(value("lseries"), {key: value(f"r{key}") for key in ("tm2", "tm1")}, sections,
                        sections["tm2"] / inductances, value("cacross"))
        drawn = Coil(name, sources[0] if sources else "", float(hit[2]), float(hit[3]), float(hit[4]),
                     int(hit[5]), [], 0.0, {})
        entries.append((drawn, ladder))

    def close(line, wanted):
        first, second = TABLE_VALUE.fullmatch(line), TABLE_VALUE.fullmatch(wanted)
        if not (first and second and first[1] == second[1]):
            return False
        numbers = [[float(term.split("*")[1]) for term in match[2].split(" + ")] for match in (first, second)]
        return len(numbers[0]) == len(numbers[1]) and np.allclose(*numbers, rtol=READ_TOLERANCE, atol=0)

    _same_lines(path, lines[1:], inductor2_netlist(entries, sources).splitlines()[1:], close)
    return entries


def read_cell(path, name):
    # the coil's cell as cell_netlist() writes it, alone or among other cells of a netlist
    lines = _read_lines(path)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise CoilError(f"{path}: {len(starts)} subcircuits {name}, one expected")
    ends = [index for index, line in enumerate(lines) if index > starts[0] and line.lower().startswith(".ends")]
    if not ends:
        raise CoilError(f"{path}: {name} is not closed by .ends")
    body = [line.split() for line in lines[starts[0] + 1:ends[0]] if line.strip() and not line.startswith("*")]
    elements = {words[0].lower(): words for words in body}
    for element in ("xl", "coxa"):
        if element not in elements:
            raise CoilError(f"{path}: {name} has no {element}")

    device = elements["xl"]
    sizes = dict(word.split("=", 1) for word in device[5:] if "=" in word)
    if device[4:5] != ["inductor2"] or set(sizes) != {"w", "s", "d", "nr_r"}:
        raise CoilError(f"{path}: {' '.join(device)!r} is not an inductor2 of gurla.coil")
    try:
        turns = int(sizes["nr_r"])
    except ValueError:
        raise CoilError(f"{path}: nr_r={sizes['nr_r']} is not a number of turns") from None
    drawn = Coil(name, str(path), *(spice_value(sizes[key]) for key in ("w", "s", "d")), turns, [], 0.0, {})

    def value(element, position=3):
        if element not in elements or len(elements[element]) <= position:
            raise CoilError(f"{path}: {name} has no {element}")
        return spice_value(elements[element][position])

    # a shielded coil's oxide ends on vss, and its substrate values stay unused at zero
    shield = elements["coxa"][2:3] == ["vss"]
    resistance = capacitance = 0.0
    if not shield:
        resistance, capacitance = value("rsuba") / 2, 2 * value("csuba")
    written = WrittenCoil(drawn, None, 2 * value("coxa"), resistance, capacitance, shield)
    _same_lines(path, lines[starts[0]:ends[0] + 1], cell_netlist(drawn, written).splitlines()[1:])
    return written


def read_written(model_path, cell_path, name):
    # the coil that a netlist instantiates, with the series branch that the inductor2 model gives its sizes
    written = read_cell(cell_path, name)
    drawn = written.coil
    found = [ladder for entry, ladder in read_inductor2(model_path)
             if entry.turns == drawn.turns
             and all(abs(entry.sizes[key] / drawn.sizes[key] - 1) < TABLE_TOLERANCE for key in ("w", "s", "d"))]
    if len(found) != 1:
        raise CoilError(f"{model_path}: {len(found)} entries for {name} ({drawn.size_text()}), one expected")
    written.ladder = found[0]
    return written


# kit pcells for the sweep

_PCELLS_LOADED = False


def load_pcells():
    global _PCELLS_LOADED
    if _PCELLS_LOADED:
        return
    os.environ["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
    for folder in (KLAYOUT_TECH / "python/pycell4klayout-api/source/python", KLAYOUT_TECH / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    # the kit's pcell library writes and deletes fixed file names in the temp folder while it
    # loads, so it loads in a folder of its own
    saved = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="gurla_coil_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = saved
    _PCELLS_LOADED = True


def pcell_coil(w, s, d, turns, name="sweep"):
    import klayout.db as db

    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    params = {"w": f"{w * 1e6:.3f}u", "s": f"{s * 1e6:.3f}u", "d": f"{d * 1e6:.3f}u", "nr_r": int(turns)}
    cell = layout.create_cell("inductor2", "SG13_dev", params)
    if cell is None:
        raise CoilError(f"PCell inductor2 {params} could not be made")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)
    return coil_from_layout(layout, top, f"inductor2 PCell {params}")


def minimum_diameter(w, s, turns):
    # the kit's inductor_minD, which the pcell enforces
    grid = 0.01

    def fix(value):
        return round(value / grid) * grid
    w, s = w * 1e6, s * 1e6
    root2 = math.sqrt(2)
    if turns == 1:
        value = fix((s + w + w) * (1 + root2) / 2 + grid * 2) * 2
    elif turns == 2:
        value = fix((fix(w / root2 + s / 2) + fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root2) + 0.01)
    else:
        value = fix(((fix(w / root2 + s / 2) + fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root2))
    return value * 1e-6


# S. S. Mohan et al., "Simple accurate expressions for planar spiral inductances", IEEE J.
# Solid-State Circuits, 1999: the current-sheet expression
def mohan_inductance(turns, outer, inner, shape="octagon"):
    c1, c2, c3, c4 = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.0, 0.19)}[shape]
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


# sweep

SWEEP_WIDTHS = (12e-6, 13e-6, 14e-6, 15e-6, 16e-6, 18e-6, 20e-6, 22e-6, 25e-6)
SWEEP_TURNS = (2, 3)
SWEEP_SPACE = 2.1e-6
TARGET_L = 2.5e-9
TARGET_Q = 11.5
TARGET_FREQUENCY = 2.4e9
LEAST_RESONANCE = 8e9
DIAMETER_STEP = 0.1e-6

# the pcell draws GatPoly:nofill over its whole IND marker, and the kit's rule GFil.i allows
# that layer at most 400 um on a side
MOST_MARKER = 400e-6


def effective_inductance(coil, mesh=COARSE, shield=False):
    solver = Solver(coil, mesh)
    caps = capacitances(coil, solver.segment_inductance(), shield)
    series = solver.solve([TARGET_FREQUENCY]).impedance
    z = input_impedance(series, caps, TARGET_FREQUENCY)[0]
    return z.imag / (2 * math.pi * TARGET_FREQUENCY)


def diameter_for(w, turns, s=SWEEP_SPACE, mesh=COARSE, shield=False, target=TARGET_L):
    least = minimum_diameter(w, s, turns)

    def guess():
        def error(inner):
            outer = inner + 2 * (turns * w + (turns - 1) * s)
            return mohan_inductance(turns, outer, inner) - target
        return brentq(error, 1e-6, 2e-3)

    cache = {}

    def miss(d):
        d = max(least, round(d / DIAMETER_STEP) * DIAMETER_STEP)
        if d not in cache:
            cache[d] = effective_inductance(pcell_coil(w, s, d, turns), mesh, shield) - target
        return d, cache[d]

    d0, e0 = miss(max(guess(), least))
    if d0 == least and e0 > 0:
        return None
    d1, e1 = miss(d0 * (1 - 0.1 * np.sign(e0)))
    for _ in range(10):
        if abs(e1) < 2e-12 or d1 == d0:
            break
        slope = (e1 - e0) / (d1 - d0)
        d0, e0 = d1, e1
        d1, e1 = miss(d1 - e1 / slope)
    # a miss of more than half a diameter step means the target lies below the least diameter
    if abs(e1) > 5e-12:
        return None
    return d1


@dataclass
class SweepRow:
    w: float
    turns: int
    d: float
    area: float
    marker: float
    results: dict
    shield_d: float = None
    shield: object = None
    s: float = SWEEP_SPACE
    dc: dict = None
    series_q: float = None


def evaluate(coil, mesh=COARSE, shields=(False,)):
    solver = Solver(coil, mesh)
    segment_inductance = solver.segment_inductance()
    caps = {shield: capacitances(coil, segment_inductance, shield) for shield in shields}
    results = {}
    for corner in (TYPICAL, CORNERS["slow_hot"]):
        series_at = interpolated_series(SERIES_GRID, solver.solve(SERIES_GRID, corner).impedance)
        for shield in shields:
            results[(corner.name, shield)] = (one_port_from(series_at, caps[shield]), caps[shield])
    return results, solver


def marker_side(coil):
    box = coil.regions["marker"].bbox()
    return max(box.width(), box.height()) * coil.regions["dbu"]


def coil_outline(coil):
    regions = coil.regions
    box = (regions["tm2"] + regions["tm1"]).bbox()
    return box.width() * regions["dbu"], box.height() * regions["dbu"]


def sweep(widths=SWEEP_WIDTHS, turns_list=SWEEP_TURNS, mesh=COARSE, log=print):
    rows, skipped = [], []
    for turns in turns_list:
        for w in widths:
            d = diameter_for(w, turns, mesh=mesh)
            if d is None:
                log(f"w {w * 1e6:g} um, {turns} turns: above {TARGET_L * 1e9:g} nH at the least diameter")
                skipped.append((w, turns))
                continue
            coil = pcell_coil(w, SWEEP_SPACE, d, turns)
            results, _ = evaluate(coil, mesh)
            width, height = coil_outline(coil)
            row = SweepRow(w, turns, d, width * height, marker_side(coil), results)

            # a shield moves the capacitance, so the diameter is found again with it
            row.shield_d = diameter_for(w, turns, mesh=mesh, shield=True)
            if row.shield_d is not None:
                row.shield, _ = evaluate(pcell_coil(w, SWEEP_SPACE, row.shield_d, turns), mesh, shields=(True,))
            rows.append(row)
            port = results[("tt", False)][0]
            log(f"w {w * 1e6:g} um, {turns} turns, d {d * 1e6:.1f} um: L {port.inductance[1] * 1e9:.3f} nH, "
                f"Q {port.quality[1]:.2f}, srf {port.resonance / 1e9:.1f} GHz"
                + (f"; shielded d {row.shield_d * 1e6:.1f} um Q {row.shield[('tt', True)][0].quality[1]:.2f} srf "
                   f"{row.shield[('tt', True)][0].resonance / 1e9:.1f} GHz" if row.shield else ""))
    return rows, skipped


def _commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, timeout=20)
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def mesh_check(coil, shield=False):
    coarse, _ = evaluate(coil, COARSE, shields=(shield,))
    fine, _ = evaluate(coil, FINE, shields=(shield,))
    rows = []
    for corner in ("tt", "slow_hot"):
        a, b = coarse[(corner, shield)][0], fine[(corner, shield)][0]
        rows.append((corner, a.inductance[1], b.inductance[1], a.quality[1], b.quality[1]))
    return rows


def drawable(row, floor=LEAST_RESONANCE):
    return row.marker <= MOST_MARKER and row.results[("tt", False)][0].resonance >= floor


def choose(rows, floor=LEAST_RESONANCE, kind="coil"):
    fit = [row for row in rows if drawable(row, floor)]
    if not fit:
        raise CoilError(f"no {kind} of the sweep fits a {MOST_MARKER * 1e6:g} um marker and resonates above "
                        f"{floor / 1e9:g} GHz")
    return max(fit, key=lambda row: row.results[("tt", False)][0].quality[1])


# a shield is drawn only where the bare coil misses the goal and the shielded one reaches it, because
# it hangs the whole oxide capacitance on la, which is out's node, and eats into ct's range
def shield_pays(row):
    if row.shield is None:
        return False
    bare, shielded = row.results[("tt", False)][0], row.shield[("tt", True)][0]
    return bare.quality[1] < TARGET_Q <= shielded.quality[1] and shielded.resonance >= LEAST_RESONANCE


def _table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


# parts shared by both sweep documents

def _corner_table(tt, hot):
    body = []
    for name, port in (("tt", tt), ("slow_hot", hot)):
        body.append([name] + [f"{value * 1e9:.3f}" for value in port.inductance]
                    + [f"{value:.2f}" for value in port.quality] + [f"{port.resonance / 1e9:.1f}"])
    return _table(["corner", "L 2.1 GHz (nH)", "L 2.4 GHz (nH)", "L 2.7 GHz (nH)", "Q 2.1 GHz", "Q 2.4 GHz",
                   "Q 2.7 GHz", "SRF (GHz)"], body)


def _capacitance_table(caps):
    body = [["oxide to the silicon", f"{caps.oxide * 1e15:.1f} fF"],
            ["substrate resistance", f"{caps.substrate_resistance:.0f} ohm"],
            ["substrate capacitance", f"{caps.substrate_capacitance * 1e15:.1f} fF"],
            ["across turns", f"{caps.turns * 1e15:.2f} fF"],
            ["across the underpass", f"{caps.underpass * 1e15:.2f} fF"]]
    return _table(["element", "value"], body)


def _mesh_section(check, command):
    lines = [
        "",
        "Mesh",
        "----",
        "",
        f"The sweep splits each segment into {COARSE.across} filaments across its width and {COARSE.through} "
        f"through its thickness, the build into {FINE.across} and {FINE.through}. On the chosen coil the two "
        "agree as follows.",
        "",
    ]
    body = [[corner, f"{a * 1e9:.4f}", f"{b * 1e9:.4f}", f"{100 * (a / b - 1):+.2f}", f"{qa:.3f}", f"{qb:.3f}",
             f"{100 * (qa / qb - 1):+.2f}"] for corner, a, b, qa, qb in check]
    lines += _table(["corner", "L coarse (nH)", "L fine (nH)", "dL (%)", "Q coarse", "Q fine", "dQ (%)"], body)
    return lines + ["", f"Made by ``{command}`` at commit {_commit()}.", ""]


def sweep_document(rows, skipped, chosen, check, command):
    tt, tt_caps = chosen.results[("tt", False)]
    hot = chosen.results[("slow_hot", False)][0]
    keep = shield_pays(chosen)
    shielded = chosen.shield[("tt", True)][0] if chosen.shield else None
    lines = [
        "Load coil sweep",
        "===============",
        "",
        f"The load coil Ld is one kit inductor2 at the least space of {SWEEP_SPACE * 1e6:g} um. For each width "
        f"and turn count the inner diameter d is found at which the coil shows {TARGET_L * 1e9:g} nH at "
        f"{TARGET_FREQUENCY / 1e9:g} GHz from LA with LB and VSS grounded, its own capacitance included. "
        "The figures come from gurla/coil.py on the kit's PCell: partial inductances and filaments for the "
        "metal, the oxide to the silicon and the substrate below the coil.",
        "",
        "Chosen coil",
        "-----------",
        "",
        f"The chosen coil has w {chosen.w * 1e6:g} um, s {SWEEP_SPACE * 1e6:g} um, d {chosen.d * 1e6:.1f} um "
        f"and {chosen.turns} turns, in a marker {chosen.marker * 1e6:.1f} um wide. It has the highest Q at tt "
        f"of the coils whose IND marker fits the kit's {MOST_MARKER * 1e6:g} um limit on GatPoly:nofill (GFil.i, "
        f"the PCell draws that layer over the whole marker) and that resonate above "
        f"{LEAST_RESONANCE / 1e9:g} GHz, against a goal of Q {TARGET_Q:g}. Wider coils need a larger inner "
        f"diameter for the same inductance and no longer fit the marker; at slow_hot the metal's resistance "
        f"is 1.61 times typical and Q falls accordingly.",
        "",
    ]
    lines += _corner_table(tt, hot)
    lines += [
        "",
        "Its capacitances are listed below. The oxide capacitance and the substrate go into the cell's "
        "extracted netlist, half at each end. The capacitance across the turns and the underpass sits in the "
        "inductor2 model between LA and LB.",
        "",
    ]
    lines += _capacitance_table(tt_caps)
    lines += ["", "No coil of three turns reaches 2.5 nH: at the PCell's least diameter every width of the "
              "sweep gives more.", ""] if skipped and all(turns == 3 for _, turns in skipped) else [""]
    lines += [
        "Ground shield",
        "-------------",
        "",
        f"A patterned shield on Metal1 is modelled as removing the substrate's loss while it brings the oxide "
        f"capacitance to ground {(TM2.bottom - SHIELD_TOP) * 1e6:.2f} um below TopMetal2 instead of "
        f"{TM2.bottom * 1e6:.1f} um, with d found again for {TARGET_L * 1e9:g} nH.",
    ]
    if shielded is not None:
        lines.append(
            f"On the chosen width the shielded coil gives Q {shielded.quality[1]:.2f} at tt and resonates at "
            f"{shielded.resonance / 1e9:.1f} GHz, against Q {tt.quality[1]:.2f} and {tt.resonance / 1e9:.1f} GHz "
            f"bare. The shield is {'drawn, because the bare coil misses' if keep else 'not drawn, because the bare coil already reaches'} "
            f"the goal of Q {TARGET_Q:g}.")
    else:
        lines.append("On the chosen width no shielded coil reaches the inductance, so the shield is not drawn.")
    passing = [row for row in rows if row.shield and row.shield[("tt", True)][0].resonance >= LEAST_RESONANCE]
    if passing:
        qualities = [row.shield[("tt", True)][0].quality[1] for row in passing]
        resonances = [row.shield[("tt", True)][0].resonance / 1e9 for row in passing]
        lines.append(
            f"Shielded coils {min(row.w for row in passing) * 1e6:g} to {max(row.w for row in passing) * 1e6:g} um "
            f"wide resonate above {LEAST_RESONANCE / 1e9:g} GHz with Q {min(qualities):.2f} to {max(qualities):.2f} "
            f"at tt, but only at {min(resonances):.1f} to {max(resonances):.1f} GHz. The shield puts the whole oxide "
            "capacitance (about 0.3 pF) on LA and LB instead of behind the substrate's resistance, so on OUT it "
            "takes half of Ct's range and brings the self-resonance toward the 8 GHz floor, while that "
            "capacitance is only an estimate.")
    lines += [
        "",
        "Table",
        "-----",
        "",
        "L and Q are at 2.4 GHz. The area is the bounding box of the coil's metal.",
        "",
    ]
    header = ["w (um)", "turns", "d (um)", "marker (um)", "L tt (nH)", "Q tt", "Q slow_hot", "SRF (GHz)", "area (mm2)",
              "d shield (um)", "Q shield tt", "Q shield slow_hot", "SRF shield (GHz)"]
    body = []
    for row in rows:
        tt_row, hot_row = row.results[("tt", False)][0], row.results[("slow_hot", False)][0]
        cells = [f"{row.w * 1e6:g}", row.turns, f"{row.d * 1e6:.1f}", f"{row.marker * 1e6:.1f}",
                 f"{tt_row.inductance[1] * 1e9:.3f}",
                 f"{tt_row.quality[1]:.2f}", f"{hot_row.quality[1]:.2f}", f"{tt_row.resonance / 1e9:.1f}",
                 f"{row.area * 1e6:.4f}"]
        if row.shield:
            shield_tt, shield_hot = row.shield[("tt", True)][0], row.shield[("slow_hot", True)][0]
            cells += [f"{row.shield_d * 1e6:.1f}", f"{shield_tt.quality[1]:.2f}", f"{shield_hot.quality[1]:.2f}",
                      f"{shield_tt.resonance / 1e9:.1f}"]
        else:
            cells += ["none"] * 4
        body.append(cells)
    lines += _table(header, body)
    lines += _mesh_section(check, command)
    return "\n".join(lines)


# gate coil sweep

GATE_WIDTHS = (8e-6, 10e-6, 12e-6)
GATE_SPACES = (2.1e-6, 3e-6, 4e-6, 5e-6)
GATE_TURNS = (3, 4, 5)
GATE_L = 6.7e-9
GATE_LEAST_Q = 10.0
GATE_AIM_Q = 11.0
GATE_LEAST_RESONANCE = 7e9

# coupling is a far-field figure, so a light mesh serves
COUPLING_MESH = Mesh(4, 2)
COUPLING_LIMIT = 0.01
COUPLING_SPACINGS = (10e-6, 20e-6, 40e-6, 60e-6, 80e-6, 100e-6, 150e-6, 200e-6, 300e-6)


def gate_row(point):
    w, s, turns = point
    d = diameter_for(w, turns, s=s, target=GATE_L)
    if d is None:
        return None
    coil = pcell_coil(w, s, d, turns)
    results, solver = evaluate(coil)
    width, height = coil_outline(coil)
    row = SweepRow(w, turns, d, width * height, marker_side(coil), results, s=s)
    row.dc = {corner: solver.dc_resistance(CORNERS[corner]) for corner in ("tt", "slow_hot")}
    series = solver.solve([TARGET_FREQUENCY]).impedance[0]
    row.series_q = series.imag / series.real
    row.shield_d = diameter_for(w, turns, s=s, shield=True, target=GATE_L)
    if row.shield_d is not None:
        row.shield, _ = evaluate(pcell_coil(w, s, row.shield_d, turns), shields=(True,))
    return row


def _gate_map(function, points, workers):
    import multiprocessing

    # each worker solves on one thread, so two workers keep to two cores
    saved = {name: os.environ.get(name) for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")}
    os.environ.update({name: "1" for name in saved})
    try:
        with multiprocessing.get_context("spawn").Pool(workers) as pool:
            return pool.map(function, points, chunksize=1)
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def sweep_gate(workers=2, log=print):
    points = [(w, s, turns) for turns in GATE_TURNS for w in GATE_WIDTHS for s in GATE_SPACES]
    found = _gate_map(gate_row, points, workers)
    rows, skipped = [], []
    for (w, s, turns), row in zip(points, found):
        if row is None:
            log(f"w {w * 1e6:g} um, s {s * 1e6:g} um, {turns} turns: above {GATE_L * 1e9:g} nH at the least diameter")
            skipped.append((w, s, turns))
            continue
        port = row.results[("tt", False)][0]
        log(f"w {w * 1e6:g} um, s {s * 1e6:g} um, {turns} turns, d {row.d * 1e6:.1f} um: "
            f"L {port.inductance[1] * 1e9:.3f} nH, Q {port.quality[1]:.2f}, srf {port.resonance / 1e9:.1f} GHz")
        rows.append(row)
    return rows, skipped


def gate_drawable(row):
    return drawable(row, GATE_LEAST_RESONANCE)


def choose_gate(rows):
    return choose(rows, GATE_LEAST_RESONANCE, "gate coil")


# shielded gate coils of narrow turns, and bare ones at the lower inductance

GATE_SHIELD_WIDTHS = (4e-6, 5e-6, 6e-6, 7e-6, 8e-6)
GATE_SHIELD_SPACES = (2.1e-6, 3e-6, 4e-6, 6e-6, 8e-6)
GATE_SHIELD_TURNS = (4, 5, 6, 7)
GATE_LOW_L = 6.0e-9


def least_marker(w, s, turns):
    return minimum_diameter(w, s, turns) + 2 * turns * (w + s + 0.01e-6) - 2 * s + 60e-6


def gate_point(point):
    w, s, turns, target, shield = point
    # the secant on d can run away where the shielded coil resonates near the band, and such a coil is
    # of no use, so it counts as not found
    try:
        d = diameter_for(w, turns, s=s, shield=shield, target=target)
    except CoilError:
        return "unsolved"
    if d is None:
        return "inductance"
    coil = pcell_coil(w, s, d, turns)
    results, solver = evaluate(coil, shields=(shield,))
    width, height = coil_outline(coil)
    row = SweepRow(w, turns, d, width * height, marker_side(coil), results, s=s)
    row.dc = {corner: solver.dc_resistance(CORNERS[corner]) for corner in ("tt", "slow_hot")}
    series = solver.solve([TARGET_FREQUENCY]).impedance[0]
    row.series_q = series.imag / series.real
    return row


def point_port(row, corner="tt"):
    return next(port for (name, _), (port, _) in row.results.items() if name == corner)


def point_caps(row):
    return next(caps for (name, _), (_, caps) in row.results.items() if name == "tt")


def sweep_gate_points(points, workers=2, log=print):
    # skipped holds (w, s, turns, reason), the reason one of marker, inductance and unsolved
    skipped = [(*point[:3], "marker") for point in points if least_marker(*point[:3]) > MOST_MARKER]
    points = [point for point in points if least_marker(*point[:3]) <= MOST_MARKER]
    found = _gate_map(gate_point, points, workers)
    reasons = {"marker": f"marker above {MOST_MARKER * 1e6:g} um at the least diameter",
               "unsolved": "no diameter found"}
    rows = []
    for (w, s, turns, target, shield), row in zip(points, found):
        if isinstance(row, str):
            skipped.append((w, s, turns, row))
            continue
        port = point_port(row)
        log(f"{'shielded' if shield else 'bare'} w {w * 1e6:g} um, s {s * 1e6:g} um, {turns} turns, "
            f"d {row.d * 1e6:.1f} um: L {port.inductance[1] * 1e9:.3f} nH, Q {port.quality[1]:.2f}, "
            f"srf {port.resonance / 1e9:.1f} GHz")
        rows.append(row)
    reasons["inductance"] = f"above {points[0][3] * 1e9:g} nH at the least diameter" if points else ""
    for w, s, turns, reason in skipped:
        log(f"w {w * 1e6:g} um, s {s * 1e6:g} um, {turns} turns: {reasons[reason]}")
    return rows, skipped


def sweep_gate_shielded(workers=2, log=print):
    points = [(w, s, turns, GATE_L, True) for turns in GATE_SHIELD_TURNS for w in GATE_SHIELD_WIDTHS
              for s in GATE_SHIELD_SPACES]
    return sweep_gate_points(points, workers, log)


def sweep_gate_low(workers=2, log=print):
    points = [(w, s, turns, GATE_LOW_L, False) for turns in GATE_TURNS for w in GATE_WIDTHS for s in GATE_SPACES]
    return sweep_gate_points(points, workers, log)


def point_fits(row):
    return row.marker <= MOST_MARKER and point_port(row).resonance >= GATE_LEAST_RESONANCE


def pareto_front(rows):
    # coils whose marker fits and that no other fitting coil betters in both Q at tt and self-resonance
    fit = [row for row in rows if row.marker <= MOST_MARKER]
    figures = [(point_port(row).quality[1], point_port(row).resonance) for row in fit]
    front = [row for row, (q, f) in zip(fit, figures)
             if not any(q2 >= q and f2 >= f and (q2, f2) != (q, f) for q2, f2 in figures)]
    return sorted(front, key=lambda row: point_port(row).resonance)


def best_shielded(rows):
    # the highest Q at the resonance floor, and the highest resonance at the Q floor, among fitting coils
    fit = [row for row in rows if row.marker <= MOST_MARKER]
    floor = [row for row in fit if point_port(row).resonance >= GATE_LEAST_RESONANCE]
    good = [row for row in fit if point_port(row).quality[1] >= GATE_LEAST_Q]
    by_q = max(floor, key=lambda row: point_port(row).quality[1]) if floor else None
    by_resonance = max(good, key=lambda row: point_port(row).resonance) if good else None
    return by_q, by_resonance


# coupling of two coils side by side

def placed(coil, shift, mirror=False):
    flip = np.array([-1.0, 1.0]) if mirror else np.ones(2)
    segments = [Segment(segment.start * flip + shift, segment.end * flip + shift, segment.start_cut * flip,
                        segment.end_cut * flip, segment.width, segment.metal) for segment in coil.segments]
    return Coil(coil.name, coil.source, coil.w, coil.s, coil.d, coil.turns, segments, coil.via_resistance, {})


def metal_span(coil):
    edges = [point[0] + sign * segment.width / 2 for segment in coil.segments
             for point in (segment.start, segment.end) for sign in (-1, 1)]
    return min(edges), max(edges)


def coupling(first, second, spacing, mesh=COUPLING_MESH):
    # the second coil mirrored beside the first, as a symmetric pair is drawn, with its metal spacing
    # from the first's; both leads leave on the same side
    right = metal_span(first)[1]
    left = -metal_span(second)[1]
    other = placed(second, np.array([right + spacing - left, 0.0]), mirror=True)
    pair = Coil("pair", "pair", first.w, first.s, first.d, first.turns, first.segments + other.segments, 0.0, {})
    matrix = Solver(pair, mesh).segment_inductance()
    count = len(first.segments)
    self_first, self_second = matrix[:count, :count].sum(), matrix[count:, count:].sum()
    mutual = matrix[:count, count:].sum()
    if not (self_first > 0 and self_second > 0 and np.isfinite(mutual)):
        raise CoilError(f"coupling of {first.name} and {second.name} at {spacing * 1e6:g} um did not solve")
    return mutual / math.sqrt(self_first * self_second)


def coupling_spacing(first, second, spacings=COUPLING_SPACINGS, limit=COUPLING_LIMIT, mesh=COUPLING_MESH):
    values = [coupling(first, second, spacing, mesh) for spacing in spacings]
    magnitudes = np.abs(values)
    below = np.flatnonzero(magnitudes <= limit)
    if len(below) == 0:
        raise CoilError(f"{first.name} and {second.name} couple above k {limit:g} at every spacing up to "
                        f"{spacings[-1] * 1e6:g} um")
    index = below[0]
    if index == 0:
        return values, spacings[0]
    found = brentq(lambda spacing: math.log(abs(coupling(first, second, spacing, mesh)) / limit),
                   spacings[index - 1], spacings[index], xtol=0.1e-6)
    return values, found


def marker_margin(coil):
    low, high = metal_span(coil)
    box = coil.regions["marker"].bbox()
    return (box.width() * coil.regions["dbu"] - (high - low)) / 2


@dataclass
class CouplingPair:
    name: str
    values: list
    spacing: float
    marker_spacing: float


def coupling_pairs(gate, load):
    pairs = []
    for name, other in (("gate to gate", gate), ("gate to load", load)):
        values, spacing = coupling_spacing(gate, other)
        pairs.append(CouplingPair(name, values, spacing, spacing - marker_margin(gate) - marker_margin(other)))
    return pairs


@dataclass
class ShieldSearch:
    rows: list
    skipped: list
    front: list
    checks: list
    low: list


def shield_search(workers=2, log=print):
    rows, skipped = sweep_gate_shielded(workers, log)
    checks = []
    picked = [row for row in best_shielded(rows) if row is not None]
    for row in [row for index, row in enumerate(picked) if row not in picked[:index]]:
        fine, _ = evaluate(pcell_coil(row.w, row.s, row.d, row.turns), FINE, shields=(True,))
        checks.append((row, fine))
    low, _ = sweep_gate_low(workers, log)
    return ShieldSearch(rows, skipped, pareto_front(rows), checks, low)


def _shield_section(search):
    by_q, by_resonance = best_shielded(search.rows)
    fit = [row for row in search.rows if row.marker <= MOST_MARKER]
    lines = [
        "",
        "Narrow shielded turns",
        "---------------------",
        "",
        "The shield's capacitance grows with the metal's area, so narrower turns at wider spaces were searched "
        "for a shielded coil that keeps the resonance floor, at the cost of the metal's loss. Every coil has "
        f"d found with the shield for {GATE_L * 1e9:g} nH. The widths are "
        + ", ".join(f"{w * 1e6:g}" for w in GATE_SHIELD_WIDTHS) + " um, the spaces "
        + ", ".join(f"{s * 1e6:g}" for s in GATE_SHIELD_SPACES) + " um and the turns "
        + ", ".join(str(turns) for turns in GATE_SHIELD_TURNS) + ".",
    ]
    if by_q is not None and point_port(by_q).quality[1] >= GATE_LEAST_Q:
        lines[-1] += (f" Some coils keep both floors, Q {GATE_LEAST_Q:g} at tt and "
                      f"{GATE_LEAST_RESONANCE / 1e9:g} GHz.")
    else:
        lines[-1] += (f" No coil whose marker fits keeps both Q {GATE_LEAST_Q:g} at tt and "
                      f"{GATE_LEAST_RESONANCE / 1e9:g} GHz.")
    if by_q is not None:
        port = point_port(by_q)
        lines[-1] += (f" The highest Q at or above {GATE_LEAST_RESONANCE / 1e9:g} GHz is {port.quality[1]:.2f} "
                      f"(w {by_q.w * 1e6:g} um, s {by_q.s * 1e6:g} um, {by_q.turns} turns, "
                      f"{port.resonance / 1e9:.1f} GHz).")
    else:
        lines[-1] += f" No shielded coil that fits the marker resonates above {GATE_LEAST_RESONANCE / 1e9:g} GHz."
    if by_resonance is not None:
        port = point_port(by_resonance)
        lines[-1] += (f" The highest resonance at Q {GATE_LEAST_Q:g} or more is {port.resonance / 1e9:.1f} GHz "
                      f"(w {by_resonance.w * 1e6:g} um, s {by_resonance.s * 1e6:g} um, {by_resonance.turns} turns, "
                      f"Q {port.quality[1]:.2f}).")
    if fit:
        capacitance = [point_caps(row).oxide for row in fit]
        lines[-1] += (f" Over the {len(fit)} coils that fit the marker the oxide capacitance lies between "
                      f"{min(capacitance) * 1e15:.0f} and {max(capacitance) * 1e15:.0f} fF.")
    if len(search.front) > 1:
        low, high = point_port(search.front[0]), point_port(search.front[-1])
        lines[-1] += (f" Along the front Q at tt falls from {low.quality[1]:.2f} to {high.quality[1]:.2f} as the "
                      f"self-resonance rises from {low.resonance / 1e9:.1f} to {high.resonance / 1e9:.1f} GHz.")
    lines += ["", "The Pareto front of Q at tt against the self-resonance holds the fitting coils that no other "
              "fitting coil betters in both.", ""]
    header = ["w (um)", "s (um)", "turns", "d (um)", "marker (um)", "L tt (nH)", "Q tt", "Q slow_hot",
              "SRF (GHz)", "oxide (fF)", "series Q"]
    body = [_point_cells(row) + [f"{row.series_q:.1f}"] for row in search.front]
    lines += _table(header, body)
    if search.checks:
        lines += ["", "The coils named above give the following figures on the fine mesh.", ""]
        body = []
        for row, fine in search.checks:
            for corner in ("tt", "slow_hot"):
                coarse_port, fine_port = point_port(row, corner), fine[(corner, True)][0]
                body.append([f"{row.w * 1e6:g}", f"{row.s * 1e6:g}", row.turns, corner,
                             f"{fine_port.inductance[1] * 1e9:.3f}", f"{coarse_port.quality[1]:.2f}",
                             f"{fine_port.quality[1]:.2f}", f"{fine_port.resonance / 1e9:.1f}"])
        lines += _table(["w (um)", "s (um)", "turns", "corner", "L fine (nH)", "Q coarse", "Q fine",
                         "SRF fine (GHz)"], body)
    return lines


def _point_cells(row):
    tt, hot = point_port(row), point_port(row, "slow_hot")
    return [f"{row.w * 1e6:g}", f"{row.s * 1e6:g}", row.turns, f"{row.d * 1e6:.1f}", f"{row.marker * 1e6:.1f}",
            f"{tt.inductance[1] * 1e9:.3f}", f"{tt.quality[1]:.2f}", f"{hot.quality[1]:.2f}",
            f"{tt.resonance / 1e9:.1f}", f"{point_caps(row).oxide * 1e15:.0f}"]

def _low_section(rows, search):
    lines = [
        "",
        "Lower inductance",
        "----------------",
        "",
        f"The gate coil may settle nearer {GATE_LOW_L * 1e9:g} nH, so the bare coils of the sweep were sized again "
        f"for {GATE_LOW_L * 1e9:g} nH. At each inductance the coil of the highest Q at tt that fits the marker and "
        f"resonates above {GATE_LEAST_RESONANCE / 1e9:g} GHz is listed below.",
        "",
    ]
    body = []
    for target, group in ((GATE_LOW_L, search.low), (GATE_L, rows)):
        fit = [row for row in group if point_fits(row)]
        if not fit:
            body.append([f"{target * 1e9:g}"] + ["none"] * 8)
            continue
        best = max(fit, key=lambda row: point_port(row).quality[1])
        tt, hot = point_port(best), point_port(best, "slow_hot")
        body.append([f"{target * 1e9:g}", f"{best.w * 1e6:g}", f"{best.s * 1e6:g}", best.turns,
                     f"{best.d * 1e6:.1f}", f"{best.marker * 1e6:.1f}", f"{tt.quality[1]:.2f}",
                     f"{hot.quality[1]:.2f}", f"{tt.resonance / 1e9:.1f}"])
    lines += _table(["target (nH)", "w (um)", "s (um)", "turns", "d (um)", "marker (um)", "Q tt", "Q slow_hot",
                     "SRF (GHz)"], body)
    if search.low:
        qualities = [point_port(row).quality[1] for row in search.low if point_fits(row)]
        if qualities:
            lines += ["", f"At {GATE_LOW_L * 1e9:g} nH every bare coil that fits and resonates above "
                      f"{GATE_LEAST_RESONANCE / 1e9:g} GHz has Q {min(qualities):.2f} to {max(qualities):.2f} at tt."]
    return lines


def _shield_table(search):
    lines = [
        "",
        "The shielded search is listed below, at 2.4 GHz and with d found with the shield.",
        "",
    ]
    header = ["w (um)", "s (um)", "turns", "d (um)", "marker (um)", "L tt (nH)", "Q tt", "Q slow_hot", "SRF (GHz)",
              "oxide (fF)", "DC tt (ohm)"]
    body = [_point_cells(row) + [f"{row.dc['tt']:.2f}"] for row in search.rows]
    lines += _table(header, body)
    sentences = {
        "marker": f"These shielded coils need a marker above {MOST_MARKER * 1e6:g} um already at the PCell's "
                  "least diameter, so they were not solved: ",
        "inductance": f"These shielded coils exceed {GATE_L * 1e9:g} nH already at the PCell's least diameter: ",
        "unsolved": f"For these shielded coils no diameter of {GATE_L * 1e9:g} nH was found: ",
    }
    for reason, sentence in sentences.items():
        group = [(w, s, turns) for w, s, turns, kind in search.skipped if kind == reason]
        if group:
            lines += ["", sentence + ", ".join(f"w {w * 1e6:g} um and s {s * 1e6:g} um of {turns} turns"
                                               for w, s, turns in group) + "."]
    return lines


def gate_sweep_document(rows, skipped, chosen, check, pairs, command, search=None):
    tt, tt_caps = chosen.results[("tt", False)]
    hot = chosen.results[("slow_hot", False)][0]
    shielded = chosen.shield[("tt", True)][0] if chosen.shield else None
    outer = chosen.d + 2 * chosen.turns * chosen.w + 2 * (chosen.turns - 1) * chosen.s
    fitting = [row.results[("tt", False)][0].quality[1] for row in rows if gate_drawable(row)]
    lines = [
        "Gate coil sweep",
        "===============",
        "",
        f"The gate coil Lg of the differential version (gurla_dg, one a half) is one kit inductor2. For each "
        f"width, space and turn count the inner diameter d is found at which the coil shows {GATE_L * 1e9:g} nH at "
        f"{TARGET_FREQUENCY / 1e9:g} GHz from LA with LB and VSS grounded, its own capacitance included, as in "
        "the load coil sweep (doc/coil_sweep.rst) and with the same code in gurla/coil.py. The PCell's nr_r is "
        "its number of turns, each an octagon of centreline around the inner diameter.",
        "",
        "Chosen coil",
        "-----------",
        "",
        f"The chosen coil has w {chosen.w * 1e6:g} um, s {chosen.s * 1e6:g} um, d {chosen.d * 1e6:.1f} um and "
        f"{chosen.turns} turns, {outer * 1e6:.1f} um across the metal, in a marker {chosen.marker * 1e6:.1f} um "
        f"wide, and its metal's bounding box covers {chosen.area * 1e6:.4f} mm2. It has the highest Q at tt of the "
        f"coils whose IND marker fits the kit's {MOST_MARKER * 1e6:g} um limit (GFil.i) and that resonate above "
        f"{GATE_LEAST_RESONANCE / 1e9:g} GHz. Its DC resistance is {chosen.dc['tt']:.2f} ohm at tt and "
        f"{chosen.dc['slow_hot']:.2f} ohm at slow_hot.",
        "",
    ]
    lines += _corner_table(tt, hot)
    verdict = "reaches" if tt.quality[1] >= GATE_LEAST_Q else "misses"
    lines += [
        "",
        f"Q {tt.quality[1]:.2f} at tt {verdict} the project's row q_dg (at least {GATE_LEAST_Q:g}) and stays below "
        f"the aim of {GATE_AIM_Q:g}. The series branch alone has Q {chosen.series_q:.1f} at 2.4 GHz. The rest is "
        "lost in the substrate below the coil's oxide capacitance and to the capacitance across the turns. "
        f"Over every coil that fits the marker and resonates above {GATE_LEAST_RESONANCE / 1e9:g} GHz, Q at tt "
        f"lies between {min(fitting):.2f} and {max(fitting):.2f}, because a wider turn lowers the metal's loss "
        "about as much as its larger oxide capacitance raises the substrate's.",
        "",
        "Its capacitances are listed below. The oxide capacitance and the substrate go into the cell's extracted "
        "netlist, half at each end. The capacitance across the turns and the underpass sits in the inductor2 "
        "model between LA and LB.",
        "",
    ]
    lines += _capacitance_table(tt_caps)
    lines += [
        "",
        "Ground shield",
        "-------------",
        "",
        "The patterned Metal1 shield of the load coil sweep removes the substrate's loss and brings the whole "
        f"oxide capacitance onto LA and LB, with d found again for {GATE_L * 1e9:g} nH.",
    ]
    passing = [row for row in rows if row.shield and row.marker <= MOST_MARKER]
    if shielded is not None:
        lines.append(
            f"On the chosen sizes the shielded coil (d {chosen.shield_d * 1e6:.1f} um) gives Q "
            f"{shielded.quality[1]:.2f} at tt but resonates at {shielded.resonance / 1e9:.1f} GHz, with "
            f"{chosen.shield[('tt', True)][1].oxide / 2 * 1e15:.0f} fF from each end to VSS.")
    if passing:
        resonances = [row.shield[("tt", True)][0].resonance for row in passing]
        qualities = [row.shield[("tt", True)][0].quality[1] for row in passing]
        reach = "some of them" if max(resonances) >= GATE_LEAST_RESONANCE else "none of them"
        lines.append(
            f"Shielded coils that fit the marker reach Q {min(qualities):.2f} to {max(qualities):.2f} at tt, but "
            f"resonate at {min(resonances) / 1e9:.1f} to {max(resonances) / 1e9:.1f} GHz, so {reach} keep the "
            f"{GATE_LEAST_RESONANCE / 1e9:g} GHz floor. The shield is not drawn.")
    if search is not None:
        lines += _shield_section(search) + _low_section(rows, search)
    lines += [
        "",
        "Coupling",
        "--------",
        "",
        "Signoff's extracted netlist holds no mutual inductance, so the coils stand far enough apart that their "
        f"coupling k = M / sqrt(L1 L2) is at most {COUPLING_LIMIT:g}. The partial inductances of both coils' "
        f"segments are solved together ({COUPLING_MESH.across} by {COUPLING_MESH.through} filaments) with the "
        "second coil mirrored beside the first, as a symmetric pair is drawn, and both leads on the same side. "
        "The spacing is the gap between the two coils' metal. Each IND marker reaches about 30 um beyond its "
        "coil's metal, and the gap between the markers is given beside it.",
        "",
    ]
    header = ["spacing (um)"] + [f"k {pair.name}" for pair in pairs]
    body = [[f"{spacing * 1e6:g}"] + [f"{pair.values[index]:+.4f}" for pair in pairs]
            for index, spacing in enumerate(COUPLING_SPACINGS)]
    lines += _table(header, body)
    lines += ["", f"The coupling falls to k {COUPLING_LIMIT:g} at the following spacings.", ""]
    lines += _table(["pair", "metal spacing (um)", "marker spacing (um)"],
                    [[pair.name, f"{pair.spacing * 1e6:.1f}", f"{pair.marker_spacing * 1e6:.1f}"] for pair in pairs])
    lines += [
        "",
        "Table",
        "-----",
        "",
        "L and Q are at 2.4 GHz. The area is the bounding box of the coil's metal.",
    ]
    for turns in GATE_TURNS:
        group = [row for row in rows if row.turns == turns]
        if group and all(row.marker > MOST_MARKER for row in group):
            lines[-1] += f" Every coil of {turns} turns needs a marker above {MOST_MARKER * 1e6:g} um."
    lines.append("")
    header = ["w (um)", "s (um)", "turns", "d (um)", "marker (um)", "L tt (nH)", "Q tt", "Q slow_hot", "SRF (GHz)",
              "DC tt (ohm)", "area (mm2)", "d shield (um)", "Q shield tt", "SRF shield (GHz)"]
    body = []
    for row in rows:
        tt_row, hot_row = row.results[("tt", False)][0], row.results[("slow_hot", False)][0]
        cells = [f"{row.w * 1e6:g}", f"{row.s * 1e6:g}", row.turns, f"{row.d * 1e6:.1f}", f"{row.marker * 1e6:.1f}",
                 f"{tt_row.inductance[1] * 1e9:.3f}", f"{tt_row.quality[1]:.2f}", f"{hot_row.quality[1]:.2f}",
                 f"{tt_row.resonance / 1e9:.1f}", f"{row.dc['tt']:.2f}", f"{row.area * 1e6:.4f}"]
        if row.shield:
            shield_tt = row.shield[("tt", True)][0]
            cells += [f"{row.shield_d * 1e6:.1f}", f"{shield_tt.quality[1]:.2f}", f"{shield_tt.resonance / 1e9:.1f}"]
        else:
            cells += ["none"] * 3
        body.append(cells)
    lines += _table(header, body)
    if skipped:
        lines += ["", f"These coils exceed {GATE_L * 1e9:g} nH already at the PCell's least diameter: "
                  + ", ".join(f"w {w * 1e6:g} um and s {s * 1e6:g} um of {turns} turns" for w, s, turns in skipped)
                  + "."]
    if search is not None:
        lines += _shield_table(search)
    lines += _mesh_section(check, command)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gurla.coil")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the inductor2 model and each coil's netlist")
    make.add_argument("--out", default="build/coil")
    make.add_argument("--shield", action="store_true")
    make.add_argument("gds", nargs="+")
    search = commands.add_parser("sweep", help="sweep width, turns and diameter of inductor2")
    search.add_argument("--doc", default=str(ROOT / "doc" / "coil_sweep.rst"))
    gate = commands.add_parser("sweep-gate", help="sweep width, space, turns and diameter of the gate coil")
    gate.add_argument("--doc", default=str(ROOT / "doc" / "gate_coil_sweep.rst"))
    gate.add_argument("--load", default="build/gds/gurla_ld.gds", help="the drawn load coil, for the coupling")
    gate.add_argument("--workers", type=int, default=2)
    gate.add_argument("--shielded", action="store_true",
                      help="add the search of narrow shielded coils and the bare coils at the lower inductance")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.gds, arguments.out, shield=arguments.shield)
        elif arguments.command == "sweep-gate":
            load = read_gds(arguments.load)
            rows, skipped = sweep_gate(arguments.workers)
            chosen = choose_gate(rows)
            gate_coil = pcell_coil(chosen.w, chosen.s, chosen.d, chosen.turns, name="gurla_dg")
            check = mesh_check(gate_coil)
            pairs = coupling_pairs(gate_coil, load)
            search = shield_search(arguments.workers) if arguments.shielded else None
            command = f"python3 -m gurla.coil sweep-gate --load {arguments.load}"
            if arguments.shielded:
                command += " --shielded"
            Path(arguments.doc).write_text(gate_sweep_document(rows, skipped, chosen, check, pairs, command, search))
            print(f"wrote {arguments.doc}")
        else:
            rows, skipped = sweep()
            chosen = choose(rows)
            check = mesh_check(pcell_coil(chosen.w, SWEEP_SPACE, chosen.d, chosen.turns))
            Path(arguments.doc).write_text(sweep_document(rows, skipped, chosen, check, "python3 -m gurla.coil sweep"))
            print(f"wrote {arguments.doc}")
    except CoilError as error:
        print(f"gurla.coil: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
