import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gurla import coil, fit, model, rawfile
from gurla.model import Device

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "fit_core.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"

KNOWN = Device(gm=72e-3, gds=4.4e-3, cgs=152e-15, cgd=99e-15, gmb=9.2e-3, cgb=3.8e-15,
               csb=52e-15, cdb=41e-15, tau=0.41e-12)
BAND = np.linspace(2.1e9, 2.7e9, 7)


def edited(tmp_path, replace_lines=None, drop=(), add=()):
    # each key swaps the line of that instance, and drop removes the named instances
    lines = CASE.read_text().splitlines()
    out = []
    for line in lines:
        name = line.split(" ", 1)[0]
        if name in drop:
            continue
        out.append((replace_lines or {}).get(name, line))
    out[-1:-1] = list(add)
    path = tmp_path / "gurla_core.spice"
    path.write_text("\n".join(out) + "\n")
    return path


# netlist reader

DECOUPLING = [f"X{number}" for number in range(43, 55)]
DAMPER_RESISTORS = ["X28", "X30", "X32", "X34", "X55", "X57", "X59", "X61", "X63", "X65"]
DAMPER_CAPACITORS = ["X29", "X31", "X33", "X35", "X56", "X58", "X60", "X62", "X64", "X66"]


def test_groups_and_parts_found_by_their_nets():
    netlist = fit.read_netlist(CASE)
    assert netlist.ports == ("ina", "inm", "ing", "src", "c2return", "out", "rfout", "mode", "iref",
                             "vdd", "vss")

    # the continuation line belongs to its instance
    assert fit.fingers(netlist, "m1")[0].parameters["pre_layout"] == "0"

    # every part has one role, the replica of m3 beside the fingers of m3 and the damper units
    # beside the undamped decoupling, whatever their nets' names and drawn order
    roles = fit.classify(netlist)
    names = {role: [item.name for item in items] for role, items in roles.items()}
    assert names == {
        "m1": ["X0", "X1"], "m2": ["X2", "X3"], "m3": ["X4", "X5", "X6"],
        "driver": ["X10", "X11", "X12", "X13"], "bias": ["X7", "X8", "X41", "X42"], "dummies": ["X9"],
        "c1": ["X14"], "c2": ["X15"], "cdc": ["X16"], "cex": ["X17"], "ct": ["X18"],
        "cout": ["X19", "X20"], "ccas": ["X21"], "cg": ["X22", "X23", "X39", "X40"], "cref": ["X24"],
        "cdec": ["X25", "X26", "X27", *DECOUPLING], "rdq": ["X36"], "rb": ["X37"], "rcas": ["X38"],
        "rdamp": DAMPER_RESISTORS, "cdamp": DAMPER_CAPACITORS,
    }
    assert sum(len(items) for items in roles.values()) == len(netlist.instances)


def test_wiring_is_folded_onto_the_model_nets():
    folded = fit.wiring(fit.read_netlist(CASE))
    expected = {
        ("gate", "src"): 38.5e-15,
        ("gstep", "x"): 100e-15,
        ("vdd", "vss"): 7.9e-15,
        ("gate", "vss"): 50.5e-15,
        ("out", "rfout"): 14e-15,
        ("gstep", "vss"): 1.3e-15,
    }
    assert set(folded) == set(expected)
    for pair, value in expected.items():
        assert folded[pair] == pytest.approx(value, rel=1e-12)


def test_spice_numbers():
    assert fit.spice_number("0.3952p") == pytest.approx(0.3952e-12, rel=1e-12)
    assert fit.spice_number("1.31m") == pytest.approx(1.31e-3, rel=1e-12)
    assert fit.spice_number("2meg") == pytest.approx(2e6, rel=1e-12)
    assert fit.spice_number("5.15215e-14") == pytest.approx(5.15215e-14, rel=1e-12)
    for text in ("1.2q", "p", "1e", "nan"):
        with pytest.raises(fit.FitError):
            fit.spice_number(text)


def case_line(name):
    return next(line for line in CASE.read_text().splitlines() if line.startswith(f"{name} "))


DAMPER_RESISTOR, DAMPER_CAPACITOR = case_line("X30"), case_line("X31")
OLD_STEP_GATE = {name: case_line(name).replace("gstep", "xstep_gstep") for name in ("X4", "X5", "X6")}


@pytest.mark.parametrize("change, message", [
    ({"add": ["L1 gate src 1n"]}, "unparsed line"),
    ({"add": ["R1 gate src 10k"]}, "unparsed line"),
    ({"replace_lines": {"Cw9": "Cw9 rfout out 14q"}}, "not a number"),
    ({"replace_lines": {"X17": "X17 gate src cap_foo l=7.3u w=7.3u"}}, "model cap_foo"),
    ({"replace_lines": {"X18": "X18 out vdd cap_cmim l=20u w"}}, "unparsed line"),
    ({"drop": ["X0", "X1"]}, "no finger of M1"),
    ({"drop": ["X4", "X5", "X6"]}, "no finger of M3"),
    ({"replace_lines": OLD_STEP_GATE}, "no finger of M3"),
    ({"drop": ["X17"]}, "gate and src"),
    ({"drop": [".ends"]}, "not closed"),
    ({"drop": ["X13"]}, "no sg13_lv_pmos of the mode driver from xstep_modeb to gstep"),
    ({"drop": ["X22", "X23", "X39", "X40"]}, "gstep and vdd"),
    ({"drop": ["X26"]}, "14 undamped supply decoupling units, 15 expected"),
    ({"add": ["X90 vdd vss cap_cmim l=66u w=66u"]}, "16 undamped supply decoupling units"),
    ({"drop": ["X30", "X31"]}, "9 damper units, 10 expected"),
    ({"drop": ["X30"]}, "9 damper units, 10 expected"),
    ({"drop": ["X31"]}, "damper net net_380_342_5 holds X30, where"),
    ({"drop": ["X30"],
      "add": ["X90 vdd damp19 vss rppd l=0.5u w=4u", "X91 damp19 vss cap_cmim l=66u w=66u"]},
     "no part of the model: X31 cap_cmim on net_380_342_5 vss$"),
    ({"replace_lines": {"X30": DAMPER_RESISTOR.replace("vdd", "vss", 1)}}, "9 damper units"),
    ({"replace_lines": {"X31": DAMPER_CAPACITOR.replace("vss", "vdd")}}, "damper net net_380_342_5"),
    ({"replace_lines": {"X30": DAMPER_RESISTOR.replace("w=4u", "w=8u")}},
     f"damper resistors {', '.join(DAMPER_RESISTORS)} differ in size"),
    ({"replace_lines": {"X31": DAMPER_CAPACITOR.replace("66u", "58u")}}, "damper capacitors .* differ"),
    ({"add": ["X90 net_380_342_5 vss cap_cmim l=66u w=66u"]},
     "damper net net_380_342_5 holds X30, X31, X90"),
    ({"add": ["X90 dec_a vss vss rppd l=0.5u w=50u", "X91 vdd dec_a cap_cmim l=66u w=66u"]},
     "no part of the model: X90 rppd on dec_a vss vss; X91 cap_cmim on vdd dec_a"),
    ({"add": ["X90 iref gstep vss vss sg13_lv_nmos w=1.56u l=0.13u"]}, "no part of the model: X90"),
    ({"add": ["X90 vdd vss vss rppd l=0.5u w=4u"]}, "no part of the model: X90 rppd on vdd vss vss"),
    ({"replace_lines": {"X36": "X36 vdd out vdd rppd l=4u w=2u"}}, "between out and vdd"),
], ids=["coil", "resistor", "number", "model", "parameter", "no_m1", "no_m3", "old_step_gate",
        "no_cex", "no_ends", "no_driver_pmos", "no_cg", "decoupling_short", "decoupling_over",
        "damper_unit_missing", "damper_resistor_missing", "damper_capacitor_missing",
        "orphan_capacitor",
        "damper_resistor_to_vss", "damper_capacitor_to_vdd", "damper_resistor_size",
        "damper_capacitor_size", "damper_net_shared", "damped_decoupling", "unknown_mos",
        "unknown_resistor", "resistor_body"])
def test_netlist_the_fit_cannot_use(tmp_path, change, message):
    path = edited(tmp_path, **change)
    with pytest.raises(fit.FitError, match=message):
        fit.classify(fit.read_netlist(path))


def test_unit_counts_follow_the_core_cell():
    cell = (ROOT / "cells" / "gurla_core.sp").read_text().splitlines()
    words = [line.split() for line in cell if line.strip() and not line.startswith("*")]
    decoupling = [line for line in words
                  if line[-3:-2] == ["cap_cmim"] and set(line[1:3]) == {"vdd", "vss"}]
    resistors = [line for line in words
                 if line[4:5] == ["rppd"] and line[1] == "vdd" and line[3] == "vss"]
    dampers = [line for line in words if line[-3:-2] == ["cap_cmim"] and line[2] == "vss"
               and line[1] in {resistor[2] for resistor in resistors}]
    assert len(decoupling) == fit.DECOUPLING_UNITS == 15
    assert len(resistors) == len(dampers) == fit.DAMPER_UNITS == 10


def test_missing_netlist_or_cell(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_netlist(tmp_path / "absent.spice")
    path = tmp_path / "other.spice"
    path.write_text(CASE.read_text().replace("gurla_core", "gurla_other"))
    with pytest.raises(fit.FitError, match="no subcircuit gurla_core"):
        fit.read_netlist(path)


def operating_points():
    high = {"vss": 0.2e-3, "vdd": 1.1996, "gate": 0.7, "x": 0.53, "vcas": 1.1996, "out": 1.163,
            "src": 1e-3, "gstep": 0.2e-3, "iref": 0.7, "mode": 0.0}
    low = high | {"x": 0.636, "gstep": 1.1996, "mode": 1.2}
    return {"hg": high, "lg": low}


def test_blocks_deck_copies_the_fingers(tmp_path):
    netlist = fit.read_netlist(CASE)
    text, probes = fit.blocks_deck(netlist, tmp_path / "header.spice", operating_points())
    lines = text.splitlines()

    start = lines.index(".subckt fit_m1 x gate src vss")
    assert lines[start + 1] == fit.fingers(netlist, "m1")[0].line
    assert lines[start + 3] == ".ends fit_m1"
    assert ".subckt fit_driver gstep mode vdd vss" in lines
    driver = lines.index(".subckt fit_driver gstep mode vdd vss")
    assert lines[driver + 1:driver + 5] == [item.line for item in fit.driver(netlist)]

    # seven distinct capacitor sizes, thirteen resistors driven 10 mV past their bias
    assert len(probes.capacitor_sizes) == 7
    assert [name for name, _ in probes.resistors] == ["rdq", "rb", "rcas"] + ["rdamp"] * 10
    rdq = dict(probes.resistors)["rdq"]
    assert rdq == pytest.approx(1.1996 - 1.163 + 0.01, rel=1e-12)
    for name, across in probes.resistors[1:]:
        assert across == pytest.approx(0.01, rel=1e-9), name

    # the dampers' own nets sit at vdd, from the chip's vss
    levels = {line.split()[0]: float(line.split()[4]) for line in lines if line.startswith("vres")}
    for index in range(3, 13):
        assert levels[f"vres{index}a"] == pytest.approx(1.1994 + 0.005, abs=1e-12)
        assert levels[f"vres{index}b"] == pytest.approx(1.1994 - 0.005, abs=1e-12)

    # biases taken from the chip's vss, drivers stepped towards the inside of the rails
    sources = {line.split()[0]: float(line.split()[4]) for line in lines
               if line.startswith("v") and " dc " in line}
    assert sources["vm1hgg"] == pytest.approx(0.6998, abs=1e-12)
    assert sources["vm3lgs"] == pytest.approx(0.6358, abs=1e-12)
    assert sources["vdrvhga"] == pytest.approx(0.0, abs=1e-12)
    assert sources["vdrvhgb"] == pytest.approx(0.001, abs=1e-12)
    assert sources["vdrvlgb"] == pytest.approx(1.1984, abs=1e-12)

    # every device rides on the dc grid, whose source level steps vbs and is left at zero
    for prefix in fit.device_prefixes():
        for terminal in "gds":
            line = next(line for line in lines if line.startswith(f"v{prefix}{terminal} "))
            assert line.split()[2] == f"taylor{terminal}"
    grid = [line for line in lines if line.startswith("dc vtaylorg")]
    assert grid == ["dc vtaylorg -0.06 0.06 0.015 vtaylord -0.1 0.1 0.025"] * 5
    levels = [float(line.split("=")[1]) for line in lines if line.startswith("alter vtaylors dc")]
    assert levels == pytest.approx([0.05, 0.025, 0.0, -0.025, -0.05, 0.0], abs=1e-15)
    assert lines.index("alter vtaylors dc = 0") > max(index for index, line in enumerate(lines)
                                                        if line.startswith(("dc ", "noise ", "ac ")))


def test_lna_deck_includes_the_corner_the_top_and_the_fixture(tmp_path):
    text = fit.lna_deck(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "gurla_ld.spice")
    lines = text.splitlines()
    included = [tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "gurla_ld.spice",
                ROOT / "cells" / "gurla.sp"]
    assert lines[1:5] == [f".include {path}" for path in included]
    assert f".include {FIXTURE}" in lines

    # the fixture holds the lna, its supplies and port 2; the deck sets its parameters at the model's
    # bonds and drives port 1
    assert ".param lowgain=0 lsrc=4.9e-10 lreturn=5e-10 lsupply=1e-09 padx=0" in lines
    assert lines.index(".param lowgain=0 lsrc=4.9e-10 lreturn=5e-10 lsupply=1e-09 padx=0") \
        < lines.index(f".include {FIXTURE}")
    assert "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert not any(line.startswith(("xdut", "vp2", "xmix", "vdd ")) for line in lines)
    assert lines.count("let op_vss = v(vsschip)") == 2
    assert sum(line.startswith("write op_") for line in lines) == 2


def test_mixer_switch_of_the_blocks_deck_matches_the_fixture():
    fixture = next(line.split() for line in FIXTURE.read_text().splitlines() if line.startswith("xmix "))
    blocks = next(line.split() for line in (fit.TEMPLATES / "blocks.sp").read_text().splitlines()
                  if line.startswith("xmixer "))
    assert blocks[5:] == fixture[5:]
    assert blocks[1:5] == ["0", "mixer", "0", "0"]


# drawn load coil

def write_coil(folder):
    # round values in the form that gurla.coil writes build/coil: the inductor2 model, which a header
    # includes, and the coil's cell beside it. the netlist holds the core alone, as signoff gives it
    drawn = coil.Coil("gurla_ld", "round values", 14e-6, 2.1e-6, 278.4e-6, 2, [], 0.0, {})
    ladder = coil.Ladder(2.35e-9, {"tm2": 1.6, "tm1": 0.28}, {"tm2": np.full(4, 0.4), "tm1": np.full(4, 0.1)},
                         np.array([6e9, 1.5e10, 4e10, 1.6e11]), 21e-15)
    written = coil.WrittenCoil(drawn, ladder, 217e-15, 716.0, 74e-15, False)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductor2.sp").write_text(coil.inductor2_netlist([(drawn, ladder)], [drawn.source]))
    header = folder / "header.spice"
    header.write_text(f'* tt\n.param tm1_rs=0.018\n.include "{folder / "inductor2.sp"}"\n')
    (folder / "gurla_ld.spice").write_text(coil.cell_netlist(drawn, written))
    netlist = folder / "cells.spice"
    netlist.write_text(CASE.read_text())
    return header, netlist


def load_coil(folder):
    return fit.load_coil(write_coil(folder)[0], 0.018, 0.011)


def test_load_coil_from_the_files_that_the_header_names(tmp_path):
    load = load_coil(tmp_path)
    assert (load.tm1_rs, load.tm2_rs) == (0.018, 0.011)
    assert load.drawn.ladder.inductance == pytest.approx(2.35e-9, rel=1e-12)
    assert load.drawn.substrate_resistance == pytest.approx(716.0, rel=1e-12)
    files = fit.coil_files(tmp_path / "header.spice")
    assert files == (tmp_path / "inductor2.sp", tmp_path / "gurla_ld.spice")

    # an include relative to the header's folder
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include inductor2.sp\n")
    assert fit.load_coil(header, 0.018, 0.011).drawn.oxide == load.drawn.oxide


def test_netlist_reads_the_core_alone_among_other_cells(tmp_path):
    _, netlist = write_coil(tmp_path)
    other = (".subckt gurla_ld la lb vss\nxl la lb vss inductor2 w=14u s=2.1u d=278.4u nr_r=2\n"
             ".ends gurla_ld\n")
    netlist.write_text(other + CASE.read_text() + other)
    found = fit.read_netlist(netlist)
    assert found.ports == fit.read_netlist(CASE).ports
    assert len(found.instances) == len(fit.read_netlist(CASE).instances)


@pytest.mark.parametrize("case, message", [
    ("no_include", "0 includes of inductor2.sp, one expected"),
    ("two_includes", "2 includes of inductor2.sp, one expected"),
    ("no_cell", "gurla_ld.spice: no such file"),
    ("garbled_model", "no parameter lseries"),
    ("missing_model", "inductor2.sp: no such file"),
    ("missing_header", "cannot read"),
])
def test_load_coil_that_can_not_be_read(tmp_path, case, message):
    header, _ = write_coil(tmp_path)
    model_path = tmp_path / "inductor2.sp"
    if case == "no_include":
        header.write_text("* tt\n")
    elif case == "two_includes":
        header.write_text(header.read_text() + f".include {model_path}\n")
    elif case == "no_cell":
        (tmp_path / "gurla_ld.spice").unlink()
    elif case == "garbled_model":
        text = model_path.read_text()
        model_path.write_text(text.replace(".param lseries = {(hit1*", ".param lseries = {(hit1 *"))
    elif case == "missing_model":
        model_path.unlink()
    else:
        header.unlink()
    with pytest.raises(fit.FitError, match=message):
        fit.load_coil(header, 0.018, 0.011)


# device fit

def test_device_admittance_matches_the_model_stamp():
    omega = 2 * np.pi * BAND
    y = np.zeros((BAND.size, len(model.NODES), len(model.NODES)), dtype=complex)
    model.transistor(y, KNOWN, "x", "gate", "src", "vss", omega)
    terminals = [model.INDEX[node] for node in ("gate", "x", "src")]
    np.testing.assert_allclose(y[:, terminals][:, :, terminals], fit.device_admittance(KNOWN, BAND),
                               rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("tau", [0.41e-12, -0.3e-12])
def test_device_fit_recovers_lumped_values(tau):
    device = replace(KNOWN, tau=tau)
    fitted = fit.fit_device(BAND, fit.device_admittance(device, BAND))
    for name in (*fit.SMALL_SIGNAL, "tau"):
        assert getattr(fitted, name) == pytest.approx(getattr(device, name), rel=0.01), name


def test_device_fit_of_an_off_device():
    device = Device(gm=0.0, gds=0.0, cgs=547e-15, cgd=510e-15, cgb=74e-15, csb=229e-15, cdb=196e-15)
    fitted = fit.fit_device(BAND, fit.device_admittance(device, BAND))
    assert fitted.tau == 0
    assert fitted.gm == pytest.approx(0, abs=1e-9)
    for name in ("cgs", "cgd", "cgb", "csb", "cdb"):
        assert getattr(fitted, name) == pytest.approx(getattr(device, name), rel=0.01), name


def test_device_fit_rejects_garbled_input():
    y = fit.device_admittance(KNOWN, BAND)
    y[3, 1, 0] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.fit_device(BAND, y)
    with pytest.raises(fit.FitError, match="shape"):
        fit.fit_device(BAND[:-1], fit.device_admittance(KNOWN, BAND))


# taylor coefficients

# first-order slopes and every term of the drain current up to order 5 in vgs, vds and vbs, with an
# order-7 term of the size that a device shows, round values near m1's
SLOPES = (72e-3, 4.4e-3, 9.2e-3)
TERMS = {
    (2, 0, 0): 0.158, (1, 1, 0): 0.0227, (1, 0, 1): 0.044, (0, 2, 0): -0.0021, (0, 1, 1): 0.0021,
    (0, 0, 2): 0.0057, (3, 0, 0): -0.0132, (2, 1, 0): 0.040, (2, 0, 1): 0.0098, (1, 2, 0): -0.020,
    (1, 1, 1): 0.0094, (1, 0, 2): 0.0155, (0, 3, 0): 0.0027, (0, 2, 1): -0.0022, (0, 1, 2): 0.0012,
    (0, 0, 3): 0.0034,
}
HIGHER = {(4, 0, 0): 0.4, (5, 0, 0): -2.0, (3, 1, 0): -0.5, (2, 2, 0): 0.3, (4, 0, 1): 1.2,
          (1, 1, 2): 0.2, (0, 0, 4): 0.05, (7, 0, 0): 2.0}
BIAS = np.array([0.6996, 0.5311, -0.0005])


def grid(spans=fit.TAYLOR_SPANS, steps=fit.TAYLOR_STEPS):
    axes = [np.linspace(-span, span, round(2 * span / step) + 1) for span, step in zip(spans, steps)]
    return BIAS + np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)


def drain_current(voltages, slopes=SLOPES, terms=TERMS, higher=HIGHER):
    offset = voltages - BIAS
    current = 9.7e-3 + offset @ np.array(slopes)
    for exponents, value in (terms | higher).items():
        current = current + value * np.prod(offset ** np.array(exponents), axis=1)
    return current


def test_taylor_of_a_known_polynomial():
    voltages = grid()
    assert voltages.shape == (405, 3)
    slopes, terms = fit.fit_taylor(voltages, drain_current(voltages))
    assert slopes == pytest.approx(SLOPES, rel=1e-3)
    assert set(terms) == set(TERMS)
    for exponents, value in TERMS.items():
        assert terms[exponents] == pytest.approx(value, rel=0.01), exponents

    # a factor of two or a swapped sign in one cross term is seen, and the others stay
    for factor in (2, -1):
        changed = TERMS | {(2, 1, 0): factor * TERMS[(2, 1, 0)]}
        _, terms = fit.fit_taylor(voltages, drain_current(voltages, terms=changed))
        assert terms[(2, 1, 0)] == pytest.approx(factor * 0.040, rel=0.01)
        assert terms[(1, 2, 0)] == pytest.approx(-0.020, rel=0.01)
        assert terms[(3, 0, 0)] == pytest.approx(-0.0132, rel=0.01)


def test_taylor_in_any_order_of_the_points():
    voltages = grid()
    order = np.random.default_rng(7).permutation(len(voltages))
    _, terms = fit.fit_taylor(voltages[order], drain_current(voltages)[order])
    assert terms[(0, 3, 0)] == pytest.approx(0.0027, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("nan", "NaN"), ("shape", "shape"), ("bulk", "levels of vbs"), ("narrow", "levels of vgs"),
    ("collinear", "does not determine"),
])
def test_taylor_rejects_a_bad_grid(case, message):
    voltages = grid()
    if case == "bulk":
        voltages = grid(steps=(0.015, 0.025, 0.05))
    elif case == "narrow":
        voltages = grid(spans=(0.01, 0.1, 0.05), steps=(0.0025, 0.025, 0.025))
    elif case == "collinear":
        voltages = voltages.copy()
        voltages[:, 1] = BIAS[1] + 2 * (voltages[:, 0] - BIAS[0]) + 0.5 * (voltages[:, 2] - BIAS[2])
    current = drain_current(voltages)
    if case == "nan":
        current[40] = np.nan
    elif case == "shape":
        current = current[:-1]
    with pytest.raises(fit.FitError, match=message):
        fit.fit_taylor(voltages, current)


# noise correlation

def noise_sums(gate, drain, coefficient, weights):
    cross = coefficient * math.sqrt(gate * drain)
    return [(a, gate + abs(a) ** 2 * drain + 2 * (np.conj(a) * cross).real) for a in weights]


@pytest.mark.parametrize("coefficient", [0.35j, -0.35j, 0.2 + 0.3j, -0.5 - 0.1j])
def test_correlation_recovered(coefficient):
    gate, drain = 2.6e-26, 1.0e-21
    weights = (0.01, 0.01j)
    found = fit.correlation(gate, drain, noise_sums(gate, drain, coefficient, weights))
    assert found == pytest.approx(coefficient, abs=1e-9)


def test_correlation_rejects_impossible_sums():
    gate, drain = 2.6e-26, 1.0e-21
    with pytest.raises(fit.FitError, match="larger than one"):
        fit.correlation(gate, drain, noise_sums(gate, drain, 1.5j, (0.01, 0.01j)))
    with pytest.raises(fit.FitError, match="not independent"):
        fit.correlation(gate, drain, noise_sums(gate, drain, 0.3j, (0.01, 0.02)))
    with pytest.raises(fit.FitError, match="positive"):
        fit.correlation(0.0, drain, noise_sums(gate, drain, 0.3j, (0.01, 0.01j)))


# results read back from a folder of known answers

def write_raw(path, names, vectors, complex_values=False):
    vectors = [np.asarray(vector, dtype=complex if complex_values else float) for vector in vectors]
    header = ["Title: known answers", "Date: none", "Plotname: test",
              f"Flags: {'complex' if complex_values else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {vectors[0].size}", "Variables:"]
    header += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    data = np.array(vectors).T
    if complex_values:
        data = np.stack([data.real, data.imag], axis=-1)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


DEVICES = {
    "m1hg": KNOWN, "m1lg": replace(KNOWN, gm=74e-3, gds=4.0e-3),
    "m2hg": replace(KNOWN, gm=90e-3, cgs=289e-15, cgd=193e-15, tau=0.49e-12),
    "m2lg": replace(KNOWN, gm=35e-3, cgs=255e-15, cgd=192e-15, tau=0.68e-12),
    "m3hg": Device(gm=0.0, gds=0.0, cgs=547e-15, cgd=510e-15, cgb=74e-15, csb=229e-15, cdb=196e-15),
    "m3lg": replace(KNOWN, gm=106e-3, cgs=764e-15, cgd=577e-15, tau=0.67e-12),
}
DRAIN_NOISE = {"m1hg": 1.0e-21, "m1lg": 1.05e-21, "m2hg": 1.3e-21, "m2lg": 5.1e-22,
               "m3hg": 8e-26, "m3lg": 1.5e-21}
GATE_NOISE = {"m1hg": 2.6e-26, "m1lg": 2.5e-26}
CORRELATION = {"m1hg": 0.35j, "m1lg": -0.002 + 0.36j}
GRID_SLOPES = {"m1hg": SLOPES, "m1lg": (74e-3, 4.0e-3, 9.4e-3), "m2hg": (90e-3, 5.6e-3, 8.5e-3),
               "m2lg": (35e-3, 2.8e-3, 3.0e-3), "m3hg": (0.0, 0.0, 0.0),
               "m3lg": (106e-3, 8.5e-3, 9.0e-3)}
GRID_TERMS = {
    "m1hg": TERMS, "m1lg": TERMS | {(3, 0, 0): -0.0106, (2, 1, 0): 0.027},
    "m2hg": TERMS | {(2, 0, 0): 0.286, (3, 0, 0): 0.200, (2, 0, 1): 0.080},
    "m2lg": TERMS | {(2, 0, 0): 0.168, (3, 0, 0): 0.371, (2, 1, 0): 0.003},
    "m3hg": {},
    "m3lg": TERMS | {(2, 0, 0): 0.504, (3, 0, 0): 1.113, (1, 1, 0): 0.076},
}
GSTEP_RESISTANCE = {"hg": 82.7, "lg": 125.4}
RESISTANCE = {"rdq": 552.0, "rb": 19945.0, "rcas": 9992.0, "rdamp": 50.2}
C_MIXER = 63.5e-15


def known_folder(tmp_path):
    folder = tmp_path / "corner"
    folder.mkdir()
    netlist = fit.read_netlist(CASE)
    text, probes = fit.blocks_deck(netlist, folder / "header.spice", operating_points())
    frequency = np.linspace(*fit.AC_BAND, fit.AC_POINTS)
    omega = 2 * np.pi * frequency

    # capacitor sizes numbered by their area
    sizes = {size: 1.5e-15 * fit.spice_number(dict(size)["w"]) * fit.spice_number(dict(size)["l"])
             * 1e12 for size in probes.capacitor_sizes}
    for terminal, name in enumerate(("gate", "drain", "source")):
        names, vectors = ["frequency"], [frequency]
        for prefix, device in DEVICES.items():
            y = fit.device_admittance(device, frequency)
            for row, letter in enumerate("gds"):
                names.append(f"i(v{prefix}{letter})")
                vectors.append(-y[:, row, terminal])
        for index, size in enumerate(probes.capacitor_sizes):
            names.append(f"i(vcap{index})")
            vectors.append(-1j * omega * sizes[size])
        names.append("i(vmixer)")
        vectors.append(-1j * omega * C_MIXER)
        write_raw(folder / f"blocks_{name}.raw", names, vectors, complex_values=True)

    noise_frequency = np.array([fit.GATE_NOISE_FREQUENCY, fit.DRAIN_NOISE_FREQUENCY])
    for prefix, drain in DRAIN_NOISE.items():
        write_raw(folder / f"noise_{prefix}_drain.raw", ["frequency", "onoise_spectrum"],
                  [noise_frequency, np.sqrt([drain, drain])])
    for prefix, gate in GATE_NOISE.items():
        gate_noise = gate * (noise_frequency / 1e9) ** 2
        write_raw(folder / f"noise_{prefix}_gate.raw", ["frequency", "onoise_spectrum"],
                  [noise_frequency, np.sqrt(gate_noise)])
        for kind in ("sum", "quadrature"):
            powers = []
            for f, g in zip(noise_frequency, gate_noise):
                a = fit.NOISE_WEIGHT if kind == "sum" else \
                    2j * math.pi * f * fit.QUADRATURE_L * fit.NOISE_WEIGHT
                powers.append(noise_sums(g, DRAIN_NOISE[prefix], CORRELATION[prefix], [a])[0][1])
            write_raw(folder / f"noise_{prefix}_{kind}.raw", ["frequency", "onoise_spectrum"],
                      [noise_frequency, np.sqrt(powers)])

    # dc grid: gate inside drain inside the source level, every terminal moved by the source level
    gate_steps, drain_steps, bulk_steps = (np.linspace(-span, span, count) for span, count
                                           in zip(fit.TAYLOR_SPANS, fit.grid_levels()))
    gate_offset = np.tile(gate_steps, drain_steps.size)
    drain_offset = np.repeat(drain_steps, gate_steps.size)
    for index, level in enumerate(bulk_steps):
        names, vectors, currents = ["v(v-sweep)"], [gate_offset], []
        for prefix in fit.device_prefixes():
            mode = prefix[2:]
            bias = fit.bias(operating_points()[mode])
            drain, gate, source = (bias[net] for net in fit.GROUPS[prefix[:2]])
            terminals = {"g": gate + gate_offset - level, "d": drain + drain_offset - level,
                         "s": np.full(gate_offset.size, source - level)}
            for terminal in "gds":
                names.append(f"v({prefix}{terminal})")
                vectors.append(terminals[terminal])
            offset = np.column_stack([terminals["g"] - terminals["s"], terminals["d"] - terminals["s"],
                                      -terminals["s"]]) - [gate - source, drain - source, -source]
            current = 9.7e-3 + offset @ np.array(GRID_SLOPES[prefix])
            for exponents, value in GRID_TERMS[prefix].items():
                current = current + value * np.prod(offset ** np.array(exponents), axis=1)
            currents.append((f"i(v{prefix}d)", -current))
        names += [name for name, _ in currents]
        vectors += [vector for _, vector in currents]
        write_raw(folder / f"blocks_taylor_{index}.raw", names, vectors)

    names, values = ["v(vdd)"], [1.2]
    for prefix in fit.device_prefixes():
        names.append(f"i(v{prefix}d)")
        values.append(-9.7e-3)
    for mode in fit.MODES:
        names += [f"i(vdrv{mode}a)", f"i(vdrv{mode}b)"]
        values += [0.0, -fit.DRIVER_STEP / GSTEP_RESISTANCE[mode]]
    for index, (name, across) in enumerate(probes.resistors):
        names.append(f"i(vres{index}a)")
        values.append(-across / RESISTANCE[name])
    write_raw(folder / "blocks_op.raw", names, [[value] for value in values])

    for name in ("lna", "blocks"):
        (folder / f"{name}.log").write_text("Note: Simulation executed from .control section\n")
    return folder, netlist, probes, sizes


def test_blocks_read_back_to_known_values(tmp_path):
    folder, netlist, probes, sizes = known_folder(tmp_path)
    parts = fit.passives(netlist)
    measured = fit.read_blocks(folder, parts, probes)

    for prefix, device in DEVICES.items():
        fitted = measured.devices[prefix]
        for name in fit.SMALL_SIGNAL:
            assert getattr(fitted, name) == pytest.approx(getattr(device, name), rel=0.01,
                                                          abs=1e-9), (prefix, name)
        assert fitted.drain_noise == pytest.approx(DRAIN_NOISE[prefix], rel=1e-9)
    for prefix, gate in GATE_NOISE.items():
        assert measured.devices[prefix].gate_noise_1ghz == pytest.approx(gate, rel=1e-9)
        assert measured.devices[prefix].correlation == pytest.approx(CORRELATION[prefix], abs=1e-6)
    for prefix, terms in GRID_TERMS.items():
        fitted = measured.devices[prefix]
        assert measured.dc_slopes[prefix] == pytest.approx(GRID_SLOPES[prefix], rel=1e-6, abs=1e-12)
        assert set(fitted.taylor) == set(TERMS)
        for exponents in TERMS:
            assert fitted.taylor[exponents] == pytest.approx(terms.get(exponents, 0.0), rel=1e-6,
                                                            abs=1e-9), (prefix, exponents)
        assert fitted.gm2 == fitted.taylor[(2, 0, 0)]
        assert fitted.gm3 == fitted.taylor[(3, 0, 0)]
    for mode in fit.MODES:
        assert measured.gstep_resistance[mode] == pytest.approx(GSTEP_RESISTANCE[mode], rel=1e-9)
        assert measured.drain_current[f"m1{mode}"] == pytest.approx(9.7e-3, rel=1e-12)

    assert measured.capacitors["cex"] == pytest.approx([1.5e-15 * 7.3 ** 2], rel=1e-9)
    assert measured.capacitors["cout"] == pytest.approx([1.5e-15 * 58 ** 2] * 2, rel=1e-9)
    for name, value in RESISTANCE.items():
        assert measured.resistors[name] == pytest.approx([value] * len(parts[name]), rel=1e-9)
    assert measured.c_mixer == pytest.approx(C_MIXER, rel=1e-9)

    # the model's parameters: the units of each group together, the ten damper units as one branch
    load = load_coil(tmp_path / "coil")
    parameters = fit.parameters(measured, fit.wiring(netlist), load, 300.15)
    model.check(parameters)
    assert parameters.load_coil is load
    assert parameters.core.cg == pytest.approx(4 * 1.5e-15 * 58 ** 2, rel=1e-9)
    assert parameters.core.cdec == pytest.approx(15 * 1.5e-15 * 66 ** 2, rel=1e-9)
    assert parameters.core.cdamp == pytest.approx(10 * 1.5e-15 * 66 ** 2, rel=1e-9)
    assert parameters.core.rdamp == pytest.approx(50.2 / 10, rel=1e-9)
    assert parameters.core.low_gain.m3.gm == pytest.approx(106e-3, rel=0.01)
    assert parameters.core.high_gain.gstep_resistance == pytest.approx(82.7, rel=1e-9)


@pytest.mark.parametrize("name", ["blocks_gate.raw", "blocks_source.raw", "blocks_taylor_2.raw",
                                  "blocks_op.raw", "noise_m3lg_drain.raw", "noise_m1hg_quadrature.raw"])
def test_missing_result_fails(tmp_path, name):
    folder, netlist, probes, _ = known_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(rawfile.RawfileError, match="no such file"):
        fit.read_blocks(folder, fit.passives(netlist), probes)


def test_short_or_incomplete_grid_fails(tmp_path):
    folder, netlist, probes, _ = known_folder(tmp_path)
    path = folder / "blocks_taylor_3.raw"
    plot = rawfile.read(path)
    write_raw(path, plot.names, [plot[name][:-9] for name in plot.names])
    with pytest.raises(fit.FitError, match="72 points of the dc grid, 81 expected"):
        fit.read_blocks(folder, fit.passives(netlist), probes)

    (tmp_path / "again").mkdir()
    folder, netlist, probes, _ = known_folder(tmp_path / "again")
    path = folder / "blocks_taylor_1.raw"
    plot = rawfile.read(path)
    names = [name for name in plot.names if name != "v(m2lgd)"]
    write_raw(path, names, [plot[name] for name in names])
    with pytest.raises(rawfile.RawfileError, match="no vector v\\(m2lgd\\)"):
        fit.read_blocks(folder, fit.passives(netlist), probes)


def test_report_gives_the_intercepts_and_every_term(tmp_path):
    folder, netlist, probes, _ = known_folder(tmp_path)
    measured = fit.read_blocks(folder, fit.passives(netlist), probes)
    fitted = fit.parameters(measured, fit.wiring(netlist), load_coil(tmp_path / "coil"), 300.15)
    transistors = fit.Transistors(14.5, 2.9, 11.6, 13.8, -12.2, -10.5)
    figures = fit.report(fitted, measured, transistors)

    # the coil at the corner, one port from la
    impedance = model.load_coil_impedance(fitted.load_coil, 300.15, 2.4e9)[0]
    assert figures["ld_2p4_nh"] == pytest.approx(impedance.imag / (2 * math.pi * 2.4e9) * 1e9, rel=1e-12)
    assert figures["q_ld_2p4"] == pytest.approx(impedance.imag / impedance.real, rel=1e-12)
    assert 2.3 < figures["ld_2p4_nh"] < 2.6 and 5 < figures["q_ld_2p4"] < 20
    assert all(type(value) is float for value in figures.values())

    assert figures["iip3_hg_dbm"] == pytest.approx(model.iip3_dbm(fitted, "hg"), abs=1e-12)
    assert figures["iip3_lg_m1_dbm"] == pytest.approx(model.iip3_dbm(fitted, "lg", ("m1",)), abs=1e-12)
    assert figures["m2lg_taylor_300_ma_vn"] == pytest.approx(371, rel=1e-6)
    assert figures["m1hg_taylor_021_ma_vn"] == pytest.approx(-2.2, rel=1e-6)
    assert figures["m1hg_gm3_ma_v3"] == figures["m1hg_taylor_300_ma_vn"]
    assert sum(name.startswith("m3lg_taylor_") for name in figures) == 16

    # vgs terms alone keep the pure terms and nothing else
    trimmed = fit.vgs_only(fitted)
    assert trimmed.core.low_gain.m1.taylor == {(2, 0, 0): pytest.approx(0.158),
                                               (3, 0, 0): pytest.approx(-0.0106)}
    assert fitted.core.low_gain.m1.taylor[(2, 1, 0)] == pytest.approx(0.027)
    assert figures["iip3_lg_m1_vgs_dbm"] == pytest.approx(model.iip3_dbm(trimmed, "lg", ("m1",)),
                                                          abs=1e-12)
    assert figures["iip3_lg_m1_vgs_dbm"] != pytest.approx(figures["iip3_lg_m1_dbm"], abs=0.1)


def test_not_a_number_in_a_result_fails(tmp_path):
    folder, netlist, probes, _ = known_folder(tmp_path)
    path = folder / "blocks_drain.raw"
    content = bytearray(path.read_bytes())
    offset = content.index(b"Binary:\n") + len(b"Binary:\n") + 3 * 16
    content[offset:offset + 8] = np.array([np.nan], dtype="<f8").tobytes()
    path.write_bytes(bytes(content))
    with pytest.raises(rawfile.RawfileError, match="NaN"):
        fit.read_blocks(folder, fit.passives(netlist), probes)


def test_missing_vector_fails(tmp_path):
    folder, netlist, probes, _ = known_folder(tmp_path)
    write_raw(folder / "blocks_op.raw", ["v(vdd)", "i(vm1hgd)"], [[1.2], [-9.7e-3]])
    with pytest.raises(fit.FitError, match="no i"):
        fit.read_blocks(folder, fit.passives(netlist), probes)


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("Error: no such vector op_x\nNote: Simulation executed from .control section\n", "no such vector"),
    ("Warning from checkvalid: vector i(vm1hgd) is not available or has zero length.\n"
     "Note: Simulation executed from .control section\n", "checkvalid"),
    ("doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("Circuit: gurla model bench\n", "did not finish"),
], ids=["missing", "error", "checkvalid", "timestep", "unfinished"])
def test_failed_or_missing_log(tmp_path, log, message):
    folder, netlist, probes, _ = known_folder(tmp_path)
    path = folder / "blocks.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
    with pytest.raises(fit.FitError, match=message):
        fit.collect(folder, netlist, probes, load_coil(tmp_path / "coil"), 300.15)


def test_operating_point_lacking_a_net(tmp_path):
    names = ["v(vdd)"] + [f"v(op_{name})" for name in ("vss", "vdd", "gate", "x", "vcas", "out",
                                                       "src", "gstep", "iref")]
    write_raw(tmp_path / "op_hg.raw", names, [[1.2]] * len(names))
    with pytest.raises(fit.FitError, match="no op_mode"):
        fit.read_operating_point(tmp_path / "op_hg.raw")
    write_raw(tmp_path / "op_hg.raw", names + ["v(op_mode)"], [[1.2]] * (len(names) + 1))
    assert fit.read_operating_point(tmp_path / "op_hg.raw")["gate"] == 1.2


# the command

def run_command(environment):
    return subprocess.run([sys.executable, "-m", "gurla.fit"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = run_command(environment)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert done.stdout == ""


def test_command_fails_on_a_netlist_without_m1(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_TEMP": "27",
        "SIGNOFF_TM1_RS": "0.018", "SIGNOFF_TM2_RS": "0.011",
        "SIGNOFF_NETLIST": str(edited(tmp_path, drop=["X0", "X1"])),
    }
    done = run_command(environment)
    assert done.returncode == 1
    assert "no finger of M1" in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "lna.sp").exists()


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_TM1_RS", None, "SIGNOFF_TM1_RS is not set"),
    ("SIGNOFF_TM2_RS", "", "SIGNOFF_TM2_RS is not set"),
    ("SIGNOFF_TM2_RS", "0.011ohm", "SIGNOFF_TM2_RS '0.011ohm' is not a number"),
    ("SIGNOFF_TM1_RS", "-0.018", "SIGNOFF_TM1_RS is -0.018, where a positive finite number"),
    ("SIGNOFF_TM1_RS", "0", "SIGNOFF_TM1_RS is 0, where a positive finite number"),
    ("SIGNOFF_TM2_RS", "nan", "SIGNOFF_TM2_RS is nan"),
    ("SIGNOFF_TEMP", None, "SIGNOFF_TEMP is not set"),
    ("SIGNOFF_TEMP", "hot", "SIGNOFF_TEMP 'hot' is not a number"),
    ("SIGNOFF_TEMP", "inf", "SIGNOFF_TEMP is inf"),
    ("SIGNOFF_HEADER", "header without the coil", "0 includes of inductor2.sp"),
])
def test_command_fails_on_a_missing_or_garbled_corner(tmp_path, name, value, message):
    header, netlist = write_coil(tmp_path)
    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_TEMP": "27", "SIGNOFF_TM1_RS": "0.018", "SIGNOFF_TM2_RS": "0.011",
    }
    if name == "SIGNOFF_HEADER":
        header.write_text("* tt\n")
    elif value is None:
        del environment[name]
    else:
        environment[name] = value
    done = run_command(environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "lna.sp").exists()
