import importlib.util
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

M1, M2, M3, TM2 = (rules.METALS[name] for name in ("m1", "m2", "m3", "tm2"))
LABEL = (134, 25)


def draw(path, boxes=(), labels=(), top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def ptap(x, y, contact=True):
    boxes = [(rules.ACTIV, (x, y, x + 1, y + 1)), (rules.PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03))]
    if contact:
        boxes.append((rules.CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return boxes


def n_strip(left, right, bottom=0.0, height=0.5):
    return [(rules.ACTIV, (left, bottom, right, bottom + height))]


def measured(tmp_path, boxes=(), labels=()):
    return rules.measure(draw(tmp_path / "case.gds", boxes, labels))


# lu.b

@pytest.mark.parametrize("far_end, worst, violations", [(20.9, 19.9, 0), (21.1, 20.1, 1)])
def test_lu_b_far_end_of_a_strip(tmp_path, far_end, worst, violations):
    figures = measured(tmp_path, ptap(0, 0) + n_strip(2, far_end))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.003)


@pytest.mark.parametrize("gap, worst, violations", [(38.8, 19.9, 0), (39.2, 20.1, 1)])
def test_lu_b_strip_tied_at_both_ends_is_worst_in_its_middle(tmp_path, gap, worst, violations):
    # the far point lies inside the strip, away from every vertex
    boxes = ptap(0, 0) + ptap(gap + 2, 0) + n_strip(2, gap + 1)
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.003)


@pytest.mark.parametrize("left, right", [(22, 25), (25, 22)])
def test_lu_b_worst_of_two_areas_in_both_orders(tmp_path, left, right):
    boxes = n_strip(-left, -1) + ptap(0, 0) + n_strip(2, 1 + right)
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(25, abs=0.003)


@pytest.mark.parametrize("inner, violations", [(20.1, 1), (19.9, 0)])
def test_lu_b_inside_a_tie_ring(tmp_path, inner, violations):
    # the far point is the centre of the N+ square
    ring = db.DPolygon(db.DBox(-inner - 1, -inner - 1, inner + 1, inner + 1))
    ring.insert_hole(db.DBox(-inner, -inner, inner, inner))
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*rules.ACTIV)).insert(ring)
    cell.shapes(layout.layer(*rules.PSD)).insert(ring)
    cell.shapes(layout.layer(*rules.CONT)).insert(db.DBox(inner + 0.42, 0, inner + 0.58, 0.16))
    cell.shapes(layout.layer(*rules.ACTIV)).insert(db.DBox(-1, -1, 1, 1))
    layout.write(str(tmp_path / "ring.gds"))

    figures = rules.measure(tmp_path / "ring.gds")
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(inner, abs=0.003)


def test_lu_b_ignores_n_plus_in_nwell_and_p_plus(tmp_path):
    boxes = ptap(0, 0) + n_strip(2, 10)
    boxes += n_strip(60, 80) + [(rules.NWELL, (59, -1, 81, 2))]
    boxes += n_strip(60, 80, bottom=10) + [(rules.PSD, (59, 9, 81, 11))]
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(9, abs=0.003)


def test_lu_b_tie_needs_a_contact_and_a_pwell(tmp_path):
    boxes = ptap(0, 0, contact=False) + ptap(0, 5) + [(rules.NWELL, (-1, 4, 2, 7))] + n_strip(2, 6)
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == rules.NOT_FOUND_UM


def test_lu_b_with_kit_cells(tmp_path, monkeypatch):
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    monkeypatch.syspath_prepend(str(library / "pycell4klayout-api" / "source" / "python"))
    monkeypatch.syspath_prepend(str(library))
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gurla_core")
    tie = layout.create_cell("ptap1", "SG13_dev", {})
    device = layout.create_cell("nmos", "SG13_dev", {})
    pad = layout.create_cell("bondpad", "SG13_dev", {"shape": "square", "stack": "nil"})
    assert tie and device and pad
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10, 0))))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(40, 0))))
    top.insert(db.DCellInstArray(pad.cell_index(), db.DTrans(db.DVector(100, 100))))
    top.shapes(layout.layer(*LABEL)).insert(db.DText("SRC", 100, 100))
    layout.write(str(tmp_path / "kit.gds"))

    figures = rules.measure(tmp_path / "kit.gds", "gurla_core")
    assert figures["lu_b_violations"] == 1
    # far end of the second device's active area from the tie's
    assert figures["lu_b_worst_um"] == pytest.approx(40.87 - 0.78, abs=0.003)
    assert figures["src_pads"] == 1


# wide-line spacing

def beside(wide_width, space, run, side, wide_first, layer=M1, length=10.0, neighbour_width=0.2):
    wide = (layer, (0, 0, wide_width, length))
    if side == "right":
        left = wide_width + space
        neighbour = (layer, (left, 2, left + neighbour_width, 2 + run))
    else:
        right = -space
        neighbour = (layer, (right - neighbour_width, 2, right, 2 + run))
    return [wide, neighbour] if wide_first else [neighbour, wide]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, run, violations", [(0.23, 1.2, 0), (0.21, 1.2, 1), (0.21, 0.9, 0)])
def test_metal1_beside_a_wide_line(tmp_path, side, wide_first, space, run, violations):
    figures = measured(tmp_path, beside(0.31, space, run, side, wide_first))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_m1e_violations"] == violations
    if violations:
        assert figures["wide_space_worst_um"] == pytest.approx(space, abs=1e-6)
    else:
        assert figures["wide_space_worst_um"] == rules.NOT_FOUND_UM


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path):
    figures = measured(tmp_path, beside(0.30, 0.21, 1.2, "right", True))
    assert figures["wide_space_violations"] == 0


def test_metal1_run_of_exactly_the_limit_does_not_count(tmp_path):
    figures = measured(tmp_path, beside(0.31, 0.21, 1.0, "right", True))
    assert figures["wide_space_violations"] == 0


def test_metal1_touching_shapes_merge_into_a_wide_line(tmp_path):
    halves = [(M1, (0, 0, 0.2, 10)), (M1, (0.2, 0, 0.4, 10)), (M1, (0.61, 2, 0.81, 3.2))]
    figures = measured(tmp_path, halves)
    assert figures["wide_space_m1e_violations"] == 1
    assert figures["wide_space_worst_um"] == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("left, right", [(0.20, 0.21), (0.21, 0.20)])
def test_metal1_worst_of_two_neighbours_in_both_orders(tmp_path, left, right):
    boxes = [(M1, (-left - 0.2, 2, -left, 3.2)), (M1, (0, 0, 0.31, 10)),
             (M1, (0.31 + right, 2, 0.51 + right, 3.2))]
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_m1e_worst_um"] == pytest.approx(0.20, abs=1e-6)
    assert figures["wide_space_worst_um"] == pytest.approx(0.20, abs=1e-6)


def test_two_wide_lines_count_once(tmp_path):
    boxes = [(M1, (0, 0, 0.5, 10)), (M1, (0.7, 0, 1.2, 10))]
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_m1e_violations"] == 1


def test_neighbour_partly_wide(tmp_path):
    boxes = [(M1, (0, 0, 0.5, 10)), (M1, (0.71, 0, 0.91, 5)), (M1, (0.70, 5, 1.2, 10))]
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_m1e_violations"] == 2
    assert figures["wide_space_m1e_worst_um"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("width, violations", [(0.40, 1), (0.39, 0)])
def test_metal2_beside_a_wide_line(tmp_path, width, violations):
    figures = measured(tmp_path, beside(width, 0.23, 1.2, "right", True, layer=M2))
    assert figures["wide_space_m2e_violations"] == violations
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("space, violations", [(0.59, 1), (0.61, 0)])
def test_metal3_beside_a_plate(tmp_path, side, space, violations):
    boxes = beside(10.5, space, 10.5, side, side == "left", layer=M3, length=14.5, neighbour_width=0.5)
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_m3f_violations"] == violations
    assert figures["wide_space_m3e_violations"] == 0
    assert figures["wide_space_violations"] == violations
    if violations:
        assert figures["wide_space_worst_um"] == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("width, run", [(10.0, 10.5), (10.5, 10.0)])
def test_metal3_plate_rule_needs_width_and_run_above_ten(tmp_path, width, run):
    boxes = beside(width, 0.59, run, "right", True, layer=M3, length=14.5, neighbour_width=0.5)
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_m3f_violations"] == 0


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("space, run, violations", [(4.9, 55, 1), (5.1, 55, 0), (4.9, 45, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, side, space, run, violations):
    boxes = beside(6, space, run, side, side == "right", layer=TM2, length=60, neighbour_width=3)
    figures = measured(tmp_path, boxes)
    assert figures["wide_space_tm2br_violations"] == violations
    assert figures["wide_space_violations"] == violations
    if violations:
        assert figures["wide_space_tm2br_worst_um"] == pytest.approx(space, abs=1e-6)


def test_wide_space_is_measured_on_the_flattened_cell(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 0.31, 10))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0.52, 0))))
    layout.write(str(tmp_path / "flat.gds"))
    assert rules.measure(tmp_path / "flat.gds")["wide_space_m1e_violations"] == 1


# src pads

def pad(x, y, name=None, layer=LABEL):
    boxes = [(rules.DFPAD, (x, y, x + 80, y + 80)), (TM2, (x, y, x + 80, y + 80))]
    labels = [(layer, name, x + 40, y + 40)] if name else []
    return boxes, labels


@pytest.mark.parametrize("names, count", [
    ([None, None], 0),
    (["SRC", "VSS"], 1),
    (["SRC", "src"], 2),
    (["SRC", "SRC", "ING"], 2),
])
def test_src_pads(tmp_path, names, count):
    boxes, labels = [], []
    for index, name in enumerate(names):
        more_boxes, more_labels = pad(index * 100, 0, name, layer=(134, index % 2 * 25))
        boxes += more_boxes
        labels += more_labels
    assert measured(tmp_path, boxes, labels)["src_pads"] == count


def test_src_label_outside_a_pad_is_not_a_pad(tmp_path):
    boxes, labels = pad(0, 0)
    labels = [(LABEL, "SRC", 90, 40)]
    assert measured(tmp_path, boxes + [(TM2, (85, 0, 95, 80))], labels)["src_pads"] == 0


# command line

def test_command_prints_every_figure(tmp_path, figures):
    pads, labels = pad(200, 0, "SRC")
    boxes = ptap(0, 0) + n_strip(2, 21.1) + beside(0.31, 0.21, 1.2, "right", True, length=10) + pads
    done = run(draw(tmp_path / "case.gds", boxes, labels, top="gurla_core"), "--top", "gurla_core")
    assert done.returncode == 0, done.stderr

    values = figures(done.stdout)
    names = ["lu_b_violations", "lu_b_worst_um", "wide_space_violations", "wide_space_worst_um", "src_pads"]
    assert list(values)[:5] == names
    assert [values[name] for name in names] == [1, pytest.approx(20.1, abs=0.003), 1, 0.21, 1]
    assert len(values) == 5 + 2 * len(rules.WIDE_RULES)


def test_command_takes_the_only_top_cell(tmp_path, figures):
    done = run(draw(tmp_path / "case.gds", beside(0.31, 0.21, 1.2, "left", True)))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wide_space_violations"] == 1


def test_n_plus_alone_is_measured(tmp_path):
    figures = measured(tmp_path, n_strip(0, 5))
    assert figures["lu_b_violations"] == 1
    assert figures["wide_space_violations"] == 0


def fails(done, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert done.stdout == ""


def test_missing_gds_fails(tmp_path):
    fails(run(tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbage" * 50, bytes(range(256)) * 8])
def test_unreadable_gds_fails(tmp_path, content):
    (tmp_path / "bad.gds").write_bytes(content)
    fails(run(tmp_path / "bad.gds"), "bad.gds")


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", beside(0.31, 0.21, 1.2, "right", True)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    fails(run(tmp_path / "cut.gds"), "unreadable")


def test_unknown_top_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", n_strip(0, 5), top="other")
    fails(run(path, "--top", "gurla_core"), "no cell named gurla_core")


def test_two_top_cells_without_a_name_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    fails(run(tmp_path / "two.gds"), "2 top cells")


def test_nothing_to_measure_fails(tmp_path):
    # a core with neither N+ outside a well nor any metal is no core at all, while a
    # layout with metal alone is a fair case for the spacing rules (and N+ alone for LU.b)
    boxes = [(rules.NWELL, (0, 0, 10, 10))] + n_strip(1, 5) + [(rules.DFPAD, (20, 0, 100, 80))]
    fails(run(draw(tmp_path / "empty.gds", boxes)), "nothing to measure")


# netlist of the same layout

def test_netlist_with_the_top_cell_is_accepted(tmp_path):
    gds = draw(tmp_path / "case.gds", ptap(0, 0) + n_strip(2, 10), top="gurla_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT gurla_core ina vss\nX0 ina vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    done = run(gds, "--netlist", netlist)
    assert done.returncode == 0, done.stderr
    assert "lu_b_violations = 0" in done.stdout


def test_netlist_of_another_cell_fails(tmp_path):
    gds = draw(tmp_path / "case.gds", ptap(0, 0) + n_strip(2, 10), top="gurla_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gurla_step x mode vdd vss\n.ends\n")
    done = run(gds, "--netlist", netlist)
    assert done.returncode != 0
    assert "gurla_core" in done.stderr and not done.stdout


@pytest.mark.parametrize("content", [None, "", "garbage without a subcircuit\n"])
def test_missing_or_empty_netlist_fails(tmp_path, content):
    gds = draw(tmp_path / "case.gds", ptap(0, 0) + n_strip(2, 10), top="gurla_core")
    netlist = tmp_path / "cells.spice"
    if content is not None:
        netlist.write_text(content)
    done = run(gds, "--netlist", netlist)
    assert done.returncode != 0
    assert not done.stdout
