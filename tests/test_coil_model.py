import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, coil_series, impedances
from gurla import coil

MESH = coil.COARSE
# two coils of unlike sizes, small ones so that the tests stay short
SIZES = {"coil_small": (12e-6, 2.1e-6, 120e-6, 2), "coil_three": (12e-6, 2.1e-6, 180e-6, 3)}


def draw(folder, name, w, s, d, turns):
    import klayout.db as db

    coil.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    params = {"w": f"{w * 1e6:g}u", "s": f"{s * 1e6:g}u", "d": f"{d * 1e6:g}u", "nr_r": turns}
    cell = layout.create_cell("inductor2", "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil")
    paths = [draw(folder, name, *sizes) for name, sizes in SIZES.items()]
    entries, cells = coil.build(paths, folder / "out", mesh=MESH, log=lambda line: None)
    return folder, paths, entries, cells


# reading the drawing

def test_path_runs_from_la_to_lb(built):
    _, paths, _, _ = built
    drawn = coil.read_gds(paths[1])
    assert (drawn.w, drawn.s, drawn.d, drawn.turns) == pytest.approx(SIZES["coil_three"])
    for before, after in zip(drawn.segments, drawn.segments[1:]):
        assert np.linalg.norm(after.start - before.end) < 1e-9
    # both leads start at the marker's edge on TopMetal1, la on the left
    first, last = drawn.segments[0], drawn.segments[-1]
    assert first.metal is coil.TM1 and last.metal is coil.TM1
    assert first.start[1] == pytest.approx(0, abs=1e-9) and last.end[1] == pytest.approx(0, abs=1e-9)
    assert first.start[0] < 0 < last.end[0]
    # between the leads, three octagons of centreline
    turns = sum(segment.length for segment in drawn.segments[1:-1])
    inner = 8 * math.tan(math.pi / 8) * (drawn.d + drawn.w)
    outer = 8 * math.tan(math.pi / 8) * (drawn.d + 5 * drawn.w + 4 * drawn.s)
    assert turns == pytest.approx(3 * (inner + outer) / 2, rel=0.03)


def test_dc_resistance_of_the_drawing(built):
    _, paths, _, _ = built
    drawn = coil.read_gds(paths[0])
    solver = coil.Solver(drawn, MESH)
    squares = sum(segment.metal.sheet * segment.length / segment.width for segment in drawn.segments)
    assert solver.dc_resistance() == pytest.approx(squares + drawn.via_resistance, rel=0.01)
    # each of four via arrays of 36 cuts at 1.1 ohm
    assert drawn.via_resistance == pytest.approx(4 * 1.1 / 36, rel=1e-9)


def test_missing_empty_garbled_gds_fail(tmp_path):
    with pytest.raises(coil.CoilError, match="no such file"):
        coil.read_gds(tmp_path / "absent.gds")
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(coil.CoilError, match="empty"):
        coil.read_gds(tmp_path / "empty.gds")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream of records" * 20)
    with pytest.raises(coil.CoilError, match="not a readable GDS"):
        coil.read_gds(tmp_path / "garbled.gds")
    done = subprocess.run([sys.executable, "-m", "gurla.coil", "build", "--out", str(tmp_path / "out"),
                           str(tmp_path / "garbled.gds")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "not a readable GDS" in done.stderr
    assert not (tmp_path / "out" / "inductor2.sp").exists()


def test_gds_without_coil_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("nocoil")
    top.shapes(layout.layer(*coil.TOPMETAL2)).insert(db.DBox(0, 0, 50, 15))
    layout.write(str(tmp_path / "nocoil.gds"))
    with pytest.raises(coil.CoilError, match="no IND marker"):
        coil.read_gds(tmp_path / "nocoil.gds")


def test_text_unlike_drawing_fails(tmp_path):
    # below its least diameter the pcell draws a larger coil than its text says
    least = coil.minimum_diameter(12e-6, 2.1e-6, 3)
    path = draw(tmp_path, "shrunk", 12e-6, 2.1e-6, least - 20e-6, 3)
    with pytest.raises(coil.CoilError, match="drawn with d"):
        coil.read_gds(path)


# the model written for ngspice

def test_ladder_in_ngspice_matches_solver(built, tmp_path):
    folder, paths, entries, cells = built
    model = folder / "out" / "inductor2.sp"
    frequencies = np.unique(np.concatenate([coil.FIT_FREQUENCIES, coil.BAND]))
    for (drawn, ladder), (_, caps) in zip(entries, cells):
        solver = coil.Solver(drawn, MESH)
        for corner in (coil.TYPICAL, coil.CORNERS["slow_hot"]):
            code, log = coil_series(tmp_path / f"{drawn.name}_{corner.name}", model, drawn.size_text(), corner,
                                    frequencies)
            assert code == 0, log
            simulated = impedances(log)
            assert len(simulated) == len(frequencies), log
            series = solver.solve(frequencies, corner).impedance
            expected = 1 / (1 / series + 2j * math.pi * frequencies * caps.across)
            assert np.max(np.abs(simulated.real / expected.real - 1)) < 0.01
            assert np.max(np.abs(simulated.imag / expected.imag - 1)) < 0.01


def test_unknown_size_stops_ngspice(built, tmp_path):
    folder, paths, entries, _ = built
    drawn = entries[0][0]
    sizes = drawn.size_text().replace(f"d={drawn.d * 1e6:g}u", f"d={drawn.d * 1.01e6:g}u")
    assert sizes != drawn.size_text()
    code, log = coil_series(tmp_path, folder / "out" / "inductor2.sp", sizes, coil.TYPICAL, [2.4e9])
    assert code != 0
    assert "error" in log.lower()
    assert len(impedances(log)) == 0


def test_cell_netlist_holds_the_device_and_only_r_and_c(built):
    folder, paths, entries, cells = built
    for path, (drawn, caps) in zip(paths, cells):
        lines = (folder / "out" / f"{drawn.name}.spice").read_text().splitlines()
        assert lines[0].startswith("* written by gurla.coil") and str(path) in lines[0]
        assert lines[1] == f".subckt {drawn.name} la lb vss"
        assert lines[2] == drawn.device_line()
        elements = [line for line in lines[3:] if not line.startswith((".", "*"))]
        assert elements and all(line[0] in "rc" for line in elements)
        total = sum(float(line.split()[3]) for line in elements if line[0] == "c" and line.startswith("cox"))
        assert total == pytest.approx(caps.oxide, rel=1e-6)


def test_oxide_capacitance_against_plate(built):
    # the oxide term lies between the plate under the metal alone and the plate plus both fringes
    _, paths, _, cells = built
    drawn, caps = cells[0]
    dbu = drawn.regions["dbu"]
    eps = coil.EPS0 * coil.OXIDE_ER
    plate = eps * drawn.regions["tm2"].area() * dbu ** 2 / coil.TM2.bottom
    assert plate < caps.oxide_tm2 < 2.5 * plate
    assert 0 < caps.across < 0.3 * caps.oxide


def test_one_port_reads_series_alone():
    # with no capacitance the one port is the series branch itself
    caps = coil.Capacitances(0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, True)
    series = 2.0 + 2j * math.pi * 2.4e9 * 2.5e-9
    port = coil.one_port_from(lambda f: 2.0 + 2j * math.pi * np.asarray(f) * 2.5e-9, caps)
    assert port.inductance[1] == pytest.approx(2.5e-9, rel=1e-9)
    assert port.quality[1] == pytest.approx(series.imag / 2.0, rel=1e-9)
    assert port.resonance == math.inf
