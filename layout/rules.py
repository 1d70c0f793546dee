#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import numpy

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
DFPAD = (41, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_LABELS = ((134, 25), (134, 0))

METALS = {
    "m1": (8, 0),
    "m2": (10, 0),
    "m3": (30, 0),
    "m4": (50, 0),
    "m5": (67, 0),
    "tm2": TOPMETAL2,
}

LU_B_LIMIT_UM = 20.0

# written as the worst figure when there is nothing to measure it on
# (no tie at all for LU.b, no offending pair for the spacing rules)
NOT_FOUND_UM = 1e6

# the inscribed 512-gon stands for a circle to within 0.4 nm at 20 um
CIRCLE_POINTS = 512

WideRule = namedtuple("WideRule", "name metal space_um width_um run_um")

WIDE_RULES = [
    WideRule("m1e", "m1", 0.22, 0.30, 1.0),
    WideRule("m1f", "m1", 0.60, 10.0, 10.0),
    *[rule for metal in ("m2", "m3", "m4", "m5") for rule in (
        WideRule(metal + "e", metal, 0.24, 0.39, 1.0),
        WideRule(metal + "f", metal, 0.60, 10.0, 10.0),
    )],
    WideRule("tm2br", "tm2", 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def open_layout(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# latch-up (LU.b)

def n_plus_and_ties(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # outside the kit's pwell (NWell, PWell block and the rim of DigiSub)
    digisub_rim = digisub - digisub.sized(-to_dbu(layout, 0.001))
    no_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK) + digisub_rim

    n_activ = activ - (psd + flat(layout, cell, NSD_BLOCK))
    p_activ = activ & psd
    n_plus = (n_activ - no_pwell).merged()
    taps = (p_activ - no_pwell).merged()
    ties = taps.interacting(flat(layout, cell, CONT) & taps)
    return n_plus, ties


def tie_edges(ties):
    segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return numpy.array(segments, dtype=float).reshape(-1, 4)


def distances_to_edges(points, segments):
    chunk = max(1, 4_000_000 // len(segments))
    nearest = numpy.empty(len(points))
    start = segments[:, :2]
    along = segments[:, 2:] - start
    length2 = numpy.maximum((along ** 2).sum(axis=1), 1e-30)
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        fraction = numpy.clip(((block - start) * along).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + fraction[:, :, None] * along
        nearest[first:first + chunk] = numpy.sqrt(((block - foot) ** 2).sum(axis=2)).min(axis=1)
    return nearest


def grown(ties, radius):
    # a stadium around every edge, because the Minkowski sum of a whole ring is slow
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    cover = ties.dup()
    for edge in ties.edges().each():
        cover.insert(circle.minkowski_sum(edge, False))
    return cover.merged()


def uncovered(n_plus, ties, radius):
    return n_plus - grown(ties, radius)


def boxes(region):
    return numpy.array([(box.left, box.bottom, box.right, box.top)
                        for box in (polygon.bbox() for polygon in region.each())], dtype=float)


def ties_within(ties, far, reach):
    # a tie whose box is farther than reach from every far box cannot cover it
    tie_boxes, far_boxes = boxes(ties), boxes(far)
    keep = numpy.zeros(len(tie_boxes), dtype=bool)
    for box in far_boxes:
        dx = numpy.maximum(0, numpy.maximum(tie_boxes[:, 0] - box[2], box[0] - tie_boxes[:, 2]))
        dy = numpy.maximum(0, numpy.maximum(tie_boxes[:, 1] - box[3], box[1] - tie_boxes[:, 3]))
        keep |= numpy.hypot(dx, dy) <= reach
    near = db.Region()
    for polygon, wanted in zip(ties.each(), keep):
        if wanted:
            near.insert(polygon)
    return near


def worst_tie_distance(n_plus, ties):
    # a vertex of N+ gives an exact lower bound, and a Minkowski cover by an inscribed
    # polygon gives an upper bound, so the search only brackets the interior cases
    points = [(point.x, point.y) for polygon in n_plus.each() for point in polygon.each_point_hull()]
    for polygon in n_plus.each():
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    low = float(distances_to_edges(numpy.array(points, dtype=float), tie_edges(ties)).max())

    step = 2
    high = math.ceil(low) + step
    far = uncovered(n_plus, ties, high)
    if far.is_empty():
        return low

    # the rest of N+ is covered from here on, so the search goes on with what is left
    spread = boxes(n_plus.interacting(far))
    spread = int((spread[:, 2] - spread[:, 0] + spread[:, 3] - spread[:, 1]).max())
    while True:
        low, high = high, high + spread
        near = ties_within(ties, far, high)
        if uncovered(far, near, high).is_empty():
            break
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(far, near, middle).is_empty():
            high = middle
        else:
            low = middle
    return float(high)


def lu_b(layout, cell, limit_um=LU_B_LIMIT_UM):
    n_plus, ties = n_plus_and_ties(layout, cell)
    if n_plus.is_empty():
        return 0, 0.0, n_plus
    if ties.is_empty():
        return n_plus.count(), NOT_FOUND_UM, n_plus

    far = uncovered(n_plus, ties, to_dbu(layout, limit_um))
    violations = n_plus.interacting(far).count()
    worst = worst_tie_distance(n_plus, ties) * layout.dbu
    return violations, worst, n_plus


# wide-line spacing

def overlap_along(edge, other):
    # length of other's shadow on edge
    length = edge.length()
    if length == 0:
        return 0.0
    ux, uy = edge.dx() / length, edge.dy() / length
    ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_space(layout, metal, rule):
    half_width = to_dbu(layout, rule.width_um / 2)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # a run "above" the limit, so one database unit more than it
    run = to_dbu(layout, rule.run_um) + 1
    pairs = metal.space_check(to_dbu(layout, rule.space_um), metrics=db.Region.Euclidian,
                              min_projection=run)

    # a space is checked on the metal as a whole and kept where a wide part's own edge
    # runs along it. A separation check of the metal against its wide part misses the
    # space between two wide lines, because each wide part shields its own metal edge.
    wide_edges = wide.edges() & metal.edges()
    spaces = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([edge]) & wide_edges
            if any(overlap_along(part, other) >= run for part in parts.each()):
                spaces.append(pair.distance() * layout.dbu)
                break
    return sorted(spaces)


# SRC pads

def src_pads(layout, cell, net="SRC"):
    pads = flat(layout, cell, DFPAD)
    labels = []
    for layer in TOPMETAL2_LABELS:
        index = layout.find_layer(*layer)
        if index is not None:
            labels += list(db.Texts(cell.begin_shapes_rec(index)).each())

    count = 0
    for pad in pads.each():
        names = {label.string.strip().upper() for label in labels if pad.inside(label.position())}
        if net.upper() in names:
            count += 1
    return count


def measure(path, top_name=None):
    layout, cell = open_layout(path, top_name)

    lu_b_violations, lu_b_worst, n_plus = lu_b(layout, cell)
    metals = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    if n_plus.is_empty() and all(region.is_empty() for region in metals.values()):
        raise RuleError(f"{path}: no N+ area and no metal in {cell.name}, nothing to measure")

    figures = {"lu_b_violations": lu_b_violations, "lu_b_worst_um": lu_b_worst}

    offending = []
    breakdown = {}
    for rule in WIDE_RULES:
        spaces = wide_space(layout, metals[rule.metal], rule)
        offending += spaces
        breakdown[f"wide_space_{rule.name}_violations"] = len(spaces)
        breakdown[f"wide_space_{rule.name}_worst_um"] = min(spaces, default=NOT_FOUND_UM)

    # smallest offending space over every rule
    figures["wide_space_violations"] = len(offending)
    figures["wide_space_worst_um"] = min(offending, default=NOT_FOUND_UM)
    figures["src_pads"] = src_pads(layout, cell)
    figures.update(breakdown)
    return figures


def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))
    if not names:
        raise RuleError(f"{path}: no subcircuit")
    return {name.lower() for name in names}


def check_netlist(gds, top_name, netlist):
    # the extracted netlist must come from this layout's top cell, so the figures belong to the circuit simulated
    layout, cell = open_layout(gds, top_name)
    if cell.name.lower() not in netlist_cells(netlist):
        raise RuleError(f"{netlist}: no subcircuit {cell.name}, the cell measured in {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and SRC pads on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist extracted from the same layout, checked to hold its top cell")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            check_netlist(arguments.gds, arguments.top, arguments.netlist)
        figures = measure(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
