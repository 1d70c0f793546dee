import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, coil_series, impedances
from gurla import coil

MODEL = ROOT / "build" / "coil" / "inductor2.sp"
DRAWN = {"gurla_ld": 2.5e-9, "gurla_dg": 6.7e-9}
CONFIGS = {"gurla_ld": "signoff/gurla_ld.toml", "gurla_dg": "signoff/gurla_dg.toml"}


def drawn(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file() or not MODEL.is_file():
        pytest.fail(f"{path} or {MODEL} is missing: run make layout first")
    return coil.read_gds(path)


def square_loop(side, width):
    # it starts and ends square in the middle of a side, so that every filament closes on itself
    half = side / 2
    corners = [(0, -half), (half, -half), (half, half), (-half, half), (-half, -half), (0, -half)]
    return coil.path_coil([np.array(point, float) for point in corners], width)


def port(quality, resonance):
    return coil.OnePort(coil.BAND, np.array([6.7e-9] * 3), np.array([quality] * 3), resonance)


def row(quality, marker=380e-6, resonance=9e9):
    return coil.SweepRow(10e-6, 4, 200e-6, 0.1e-6, marker, {("tt", False): (port(quality, resonance), None)})


# the shared model, both drawn coils

def test_written_model_matches_solver_for_both_coils(tmp_path):
    # the build solves on the fine mesh, so the reference does too
    frequencies = np.unique(np.concatenate([coil.FIT_FREQUENCIES, coil.BAND]))
    for name in DRAWN:
        found = drawn(name)
        solver = coil.Solver(found, coil.FINE)
        caps = coil.capacitances(found, solver.segment_inductance())
        for corner in (coil.TYPICAL, coil.CORNERS["slow_hot"]):
            code, log = coil_series(tmp_path / f"{name}_{corner.name}", MODEL, found.size_text(), corner, frequencies)
            assert code == 0, log
            simulated = impedances(log)
            assert len(simulated) == len(frequencies), log
            series = solver.solve(frequencies, corner).impedance
            expected = 1 / (1 / series + 2j * math.pi * frequencies * caps.across)
            assert np.max(np.abs(simulated.real / expected.real - 1)) < 0.01, (name, corner.name)
            assert np.max(np.abs(simulated.imag / expected.imag - 1)) < 0.01, (name, corner.name)


def test_size_set_off_the_table_stops_ngspice(tmp_path):
    gate = drawn("gurla_dg")
    for number, sizes in enumerate((gate.size_text().replace("nr_r=4", "nr_r=3"),
                                    gate.size_text().replace("w=10u", "w=12u"))):
        assert sizes != gate.size_text()
        code, log = coil_series(tmp_path / f"off{number}", MODEL, sizes, coil.TYPICAL, [2.4e9])
        assert code != 0
        assert "error" in log.lower()
        assert len(impedances(log)) == 0


def test_model_holds_both_coils():
    names = [entry.name for entry, _ in coil.read_inductor2(MODEL)]
    assert sorted(names) == sorted(DRAWN)


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_coil_bench_prints_its_own_inductance(tmp_path, name):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the coil benches can't run")
    drawn(name)
    done = subprocess.run(["signoff", "sim", CONFIGS[name], "coil", "--corner", "tt", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    # a row that misses makes signoff exit 1 and still prints the bench's figures, which are all this needs
    found = re.search(r"^coil tt: .*\bl_2g4_nh=([-+0-9.eE]+)", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    assert float(found[1]) * 1e-9 == pytest.approx(DRAWN[name], rel=0.02)


# coupling

def test_coupling_of_far_loops_meets_dipole_law():
    # two coplanar square loops far apart couple as magnetic dipoles, M = -mu0 A1 A2 / (4 pi r^3); the
    # second is mirrored, which reverses its winding and the sign
    first, second = square_loop(100e-6, 5e-6), square_loop(60e-6, 5e-6)
    spacing = 1000e-6
    distance = 100e-6 / 2 + 2.5e-6 + spacing + 2.5e-6 + 60e-6 / 2
    self_first = coil.Solver(first, coil.COUPLING_MESH).segment_inductance().sum()
    self_second = coil.Solver(second, coil.COUPLING_MESH).segment_inductance().sum()
    mutual = coil.MU0 * (100e-6 ** 2) * (60e-6 ** 2) / (4 * math.pi * distance ** 3)
    expected = mutual / math.sqrt(self_first * self_second)
    assert coil.coupling(first, second, spacing) == pytest.approx(expected, rel=0.01)
    # the same pair in the other order
    assert coil.coupling(second, first, spacing) == pytest.approx(expected, rel=0.01)


def test_coupling_falls_with_spacing():
    first = square_loop(100e-6, 5e-6)
    near, far = coil.coupling(first, first, 20e-6), coil.coupling(first, first, 200e-6)
    assert near > far > 0


def test_coupling_spacing_meets_the_limit():
    first = square_loop(100e-6, 5e-6)
    spacings = (10e-6, 50e-6, 200e-6, 800e-6)
    values, found = coil.coupling_spacing(first, first, spacings, limit=0.01)
    assert len(values) == len(spacings)
    assert abs(coil.coupling(first, first, found)) == pytest.approx(0.01, rel=1e-3)
    assert spacings[0] < found < spacings[-1]


def test_coupling_above_the_limit_everywhere_fails():
    first = square_loop(100e-6, 5e-6)
    with pytest.raises(coil.CoilError, match="every spacing"):
        coil.coupling_spacing(first, first, (10e-6, 20e-6), limit=1e-6)


# choice of the gate coil

def test_gate_choice_takes_the_highest_drawable_q():
    low, high = row(9.0), row(9.5)
    assert coil.choose_gate([low, high]) is high
    assert coil.choose_gate([high, low]) is high


def test_gate_choice_leaves_out_large_markers_and_low_resonance():
    fits = row(9.0)
    wide, slow = row(11.0, marker=401e-6), row(12.0, resonance=6.9e9)
    assert coil.choose_gate([wide, fits, slow]) is fits
    assert coil.choose_gate([slow, wide, fits]) is fits
    with pytest.raises(coil.CoilError, match="no gate coil"):
        coil.choose_gate([wide, slow])


# shielded search

def shielded(quality, resonance, marker=380e-6):
    return coil.SweepRow(6e-6, 5, 150e-6, 0.1e-6, marker, {("tt", True): (port(quality, resonance), None)})


def test_pareto_front_keeps_only_unbettered_coils():
    slow_good, fast_poor, middle = shielded(10.5, 6.0e9), shielded(8.0, 7.5e9), shielded(9.0, 6.8e9)
    beaten, wide = shielded(8.5, 6.5e9), shielded(12.0, 8.0e9, marker=401e-6)
    assert coil.pareto_front([beaten, fast_poor, wide, slow_good, middle]) == [slow_good, middle, fast_poor]


def test_best_shielded_takes_each_floor():
    slow_good, fast_poor, wide = shielded(10.5, 6.0e9), shielded(8.0, 7.5e9), shielded(12.0, 8.0e9, marker=401e-6)
    assert coil.best_shielded([slow_good, fast_poor, wide]) == (fast_poor, slow_good)
    assert coil.best_shielded([wide]) == (None, None)
