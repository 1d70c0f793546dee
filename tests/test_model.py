import copy
import math
import re
from string import Template

import numpy as np
import pytest
import skrf
from scipy.constants import Boltzmann, zero_Celsius

from gurla import coil, model, noise, rawfile, rf
from conftest import CASES, ROOT, ngspice

STEP_20LOG4 = 20 * math.log10(4)


def device(**values):
    return model.Device(**{"gm": 0.0, "gds": 0.0, "cgs": 0.0, "cgd": 0.0} | values)


def round_coil():
    # round values near the drawn load coil's, not its fit
    drawn = coil.Coil("gurla_ld", "round values", 14e-6, 2.1e-6, 278.4e-6, 2, [], 0.0, {})
    ladder = coil.Ladder(2.35e-9, {"tm2": 1.6, "tm1": 0.28},
                         {"tm2": np.array([0.3, 0.4, 0.7, 5.4]), "tm1": np.array([0.001, 0.12, 0.16, 0.6])},
                         np.array([6e9, 1.5e10, 4e10, 1.6e11]), 21e-15)
    return coil.WrittenCoil(drawn, ladder, 217e-15, 716.0, 74e-15, False)


def write_coil(folder, written=None):
    # in the form that gurla.coil writes build/coil, and read back as the fit reads it
    written = written or round_coil()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductor2.sp").write_text(coil.inductor2_netlist([(written.coil, written.ladder)],
                                                                [written.coil.source]))
    (folder / "gurla_ld.spice").write_text(coil.cell_netlist(written.coil, written))
    return coil.read_written(folder / "inductor2.sp", folder / "gurla_ld.spice", "gurla_ld")


def parameters():
    # round values of the right size, not a fit
    m1 = device(gm=0.08, gds=4e-3, cgs=150e-15, cgd=100e-15, gmb=9e-3, csb=50e-15, cdb=40e-15,
                tau=0.3e-12, drain_noise=1e-21, gm2=0.2, gm3=-0.3)
    m2 = device(gm=0.09, gds=5e-3, cgs=290e-15, cgd=190e-15, gmb=8e-3, csb=80e-15, cdb=70e-15,
                drain_noise=1.2e-21)
    m3_off = device(cgs=550e-15, cgd=500e-15, cgb=70e-15, csb=220e-15, cdb=200e-15)
    m2_split = device(gm=0.035, gds=3e-3, cgs=250e-15, cgd=190e-15, gmb=3e-3, csb=80e-15,
                      cdb=70e-15, drain_noise=5e-22)
    m3_split = device(gm=0.105, gds=9e-3, cgs=760e-15, cgd=570e-15, gmb=9e-3, csb=230e-15,
                      cdb=200e-15, drain_noise=1.5e-21)
    wiring = {("ina", "vss"): 38e-15, ("inm", "vss"): 101e-15, ("c2return", "vss"): 52e-15,
              ("ing", "vss"): 40e-15, ("ina", "inm"): 2e-15, ("c2return", "inm"): 12e-15,
              ("gate", "src"): 38e-15, ("vdd", "x"): 167e-15, ("gstep", "x"): 166e-15,
              ("vdd", "vss"): 347e-15, ("out", "x"): 55e-15}
    core = model.Core(c1=570e-15, c2=1.3e-12, cdc=4.06e-12, cex=80e-15, ct=600e-15,
                      cout=10.1e-12, ccas=5.05e-12, cg=20.2e-12, cref=5.05e-12, cdec=98e-12,
                      rdamp=5.0, cdamp=65e-12, rdq=550.0, rb=20e3, rcas=10e3, wiring=wiring,
                      c_mixer=40e-15,
                      high_gain=model.Mode(m1, m2, m3_off, 300.0),
                      low_gain=model.Mode(copy.deepcopy(m1), m2_split, m3_split, 600.0))
    return model.Parameters(core=core, load_coil=model.LoadCoil(round_coil(), 0.018, 0.011))


# ladder

def chebyshev_prototype(frequency):
    # 0.1 dB ripple, third order, low-pass to band-pass over 2.0 to 2.85 GHz at 50 ohm
    g = (1.0316, 1.1474, 1.0316)
    low, high = 2.0e9, 2.85e9
    centre = 2 * np.pi * math.sqrt(low * high)
    fraction = (high - low) / math.sqrt(low * high)
    omega = 2 * np.pi * frequency

    def lossless(inductance):
        return model.coil(inductance, math.inf, 2.4e9, omega)

    series_inductance = [g[0] * 50 / (fraction * centre), g[2] * 50 / (fraction * centre)]
    series_capacitance = [fraction / (g[0] * 50 * centre), fraction / (g[2] * 50 * centre)]
    shunt_capacitance = g[1] / (fraction * centre * 50)
    shunt_inductance = fraction * 50 / (g[1] * centre)

    first = model.series(frequency, lossless(series_inductance[0])
                         + 1 / model.capacitor(series_capacitance[0], omega))
    middle = model.shunt(frequency, 1 / lossless(shunt_inductance)
                         + model.capacitor(shunt_capacitance, omega))
    last = model.series(frequency, lossless(series_inductance[1])
                        + 1 / model.capacitor(series_capacitance[1], omega))
    return first ** middle ** last


def test_chebyshev_prototype_has_its_ripple_and_edges():
    frequency = np.linspace(2.0e9, 2.85e9, 851)
    s21 = rf.db(chebyshev_prototype(frequency).s[:, 1, 0])
    assert s21[0] == pytest.approx(-0.1, abs=0.003)
    assert s21[-1] == pytest.approx(-0.1, abs=0.003)
    assert s21.min() == pytest.approx(-0.1, abs=0.003)
    assert s21.max() == pytest.approx(0.0, abs=1e-4)

    outside = rf.db(chebyshev_prototype(np.array([1.7e9, 3.3e9])).s[:, 1, 0])
    assert np.all(outside < -3)


def test_lossless_ladder_is_noiseless():
    frequency = np.linspace(2.1e9, 2.7e9, 7)
    network = chebyshev_prototype(frequency)
    factor = model.noise_factor(model.passive_noise(network, 300.0))
    np.testing.assert_allclose(10 * np.log10(factor), 0.0, atol=1e-9)


def resistive_pad(frequency, loss=4.0):
    # matched pi pad of the given power loss, 150 and 37.5 ohm for a loss of 4 (6.02 dB)
    k = math.sqrt(loss)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    ones = np.ones(frequency.size)
    return (model.shunt(frequency, ones / shunt) ** model.series(frequency, ones * series)
            ** model.shunt(frequency, ones / shunt))


@pytest.mark.parametrize("temperature, factor", [(noise.T0, 4.0), (2 * noise.T0, 7.0)])
def test_matched_pad_noise_figure(temperature, factor):
    frequency = np.array([2.1e9, 2.4e9, 2.7e9])
    pad = resistive_pad(frequency)
    assert np.abs(pad.s[:, 0, 0]).max() < 1e-12
    assert rf.db(pad.s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    figure = 10 * np.log10(model.noise_factor(model.passive_noise(pad, temperature)))
    np.testing.assert_allclose(figure, 10 * math.log10(factor), atol=1e-9)
    if temperature == noise.T0:
        np.testing.assert_allclose(figure, 6.0206, atol=1e-4)


def test_noise_cascade_of_two_pads_follows_friis():
    frequency = np.array([2.4e9])
    first, second = resistive_pad(frequency, 4.0), resistive_pad(frequency, 2.0)
    correlation = model.cascade_correlation(first.a, model.passive_noise(first, noise.T0),
                                            model.passive_noise(second, noise.T0))
    assert model.noise_factor(correlation)[0] == pytest.approx(4.0 + (2.0 - 1) * 4.0, rel=1e-9)

    reversed_order = model.cascade_correlation(second.a, model.passive_noise(second, noise.T0),
                                               model.passive_noise(first, noise.T0))
    assert model.noise_factor(reversed_order)[0] == pytest.approx(2.0 + (4.0 - 1) * 2.0, rel=1e-9)


def test_src_pair_is_l_src_and_half_a_bond():
    board = model.Board(l_src=0.6e-9, k_src=0.3, r_bond=0.1, k_neighbour=0.0, k_corner=0.0)
    omega = np.array([2 * np.pi * 2.4e9])
    y = np.zeros((1, len(model.NODES), len(model.NODES)), dtype=complex)
    model.stamp_bonds(y, board, omega)
    source = model.INDEX["src"]
    impedance = 1 / y[0, source, source]
    assert impedance.imag / omega[0] == pytest.approx(0.6e-9, rel=1e-9)
    assert impedance.real == pytest.approx(0.05, rel=1e-9)


def test_supply_network_is_the_decoupling_beside_the_damper_branch():
    # at 0.6 GHz the damper's 65 pF is 4.081 ohm, so its branch is 5 - 4.081j ohm, or
    # 0.12004 + 0.09797j S, beside 0.36945j S of the 98 pF decoupling
    core = parameters().core
    omega = 2 * np.pi * np.array([0.6e9, 2.4e9])
    admittance = model.supply_admittance(core, omega)
    assert admittance[0] == pytest.approx(0.12004 + 0.46742j, rel=1e-4)
    damper = 1 / (5.0 + 1 / (1j * omega[1] * 65e-12))
    assert admittance[1] == pytest.approx(1j * omega[1] * 98e-12 + damper, rel=1e-12)

    # the same branch between vdd and vss of the nodal matrix, where doubling rdamp takes out the
    # difference of the two branches
    doubled = parameters()
    doubled.core.rdamp = 10.0
    vdd, vss = model.INDEX["vdd"], model.INDEX["vss"]
    change = (model.amplifier_nodes(parameters(), "hg", omega)[0][:, vdd, vss]
              - model.amplifier_nodes(doubled, "hg", omega)[0][:, vdd, vss])
    expected = 1 / (10.0 + 1 / (1j * omega * 65e-12)) - 1 / (5.0 + 1 / (1j * omega * 65e-12))
    np.testing.assert_allclose(change, expected, rtol=1e-9)


def test_transistor_stamp_is_the_four_terminal_model():
    omega = np.array([2 * np.pi * 2.4e9])
    part = device(gm=0.1, gmb=0.02, gds=0.01, cgs=1e-13, cgd=2e-14, cgb=3e-15, csb=4e-14,
                  cdb=5e-14, tau=1e-12)
    y = np.zeros((1, len(model.NODES), len(model.NODES)), dtype=complex)
    model.transistor(y, part, "x", "gate", "src", "vss", omega)
    d, g, s, b = (model.INDEX[node] for node in ("x", "gate", "src", "vss"))
    w = omega[0]
    gm = 0.1 * np.exp(-1j * w * 1e-12)
    assert y[0, d, g] == pytest.approx(gm - 1j * w * 2e-14)
    assert y[0, d, b] == pytest.approx(0.02 - 1j * w * 5e-14)
    assert y[0, d, s] == pytest.approx(-gm - 0.02 - 0.01)
    assert y[0, s, g] == pytest.approx(-gm - 1j * w * 1e-13)
    assert y[0, g, g] == pytest.approx(1j * w * (1e-13 + 2e-14 + 3e-15))
    np.testing.assert_allclose(y[0].sum(axis=0), 0, atol=1e-15)
    np.testing.assert_allclose(y[0].sum(axis=1), 0, atol=1e-15)


def test_correlated_gate_and_drain_noise():
    part = device(gm=0.1, drain_noise=4e-22, gate_noise_1ghz=1e-24, correlation=0.4j)
    nodes = model.device_sources(part, "x", "gate", "src", np.array([2e9]))[0]
    d, g, s = model.INDEX["x"], model.INDEX["gate"], model.INDEX["src"]
    gate_noise = 1e-24 * 2 ** 2
    cross = 0.4j * math.sqrt(gate_noise * 4e-22)

    def close(value):
        return pytest.approx(value, rel=1e-12, abs=0)

    assert nodes[g, g] == close(gate_noise)
    assert nodes[d, d] == close(4e-22)
    assert nodes[g, d] == close(cross)
    assert nodes[d, g] == close(np.conj(cross))
    assert nodes[g, s] == close(-gate_noise - cross)
    assert nodes[s, s] == close(gate_noise + 4e-22)


# drawn load coil

PLAIN_POLES = np.array([1e10, 2e10, 4e10, 8e10])


def plain_coil():
    # 2.5 nH, 1 ohm of TopMetal2 and 0.5 ohm of TopMetal1 with sections of 0.2 and 0.1 ohm at each
    # pole, 10 fF across and 200 fF of oxide to a shield
    drawn = coil.Coil("plain", "round values", 14e-6, 2.1e-6, 278.4e-6, 2, [], 0.0, {})
    ladder = coil.Ladder(2.5e-9, {"tm2": 1.0, "tm1": 0.5}, {"tm2": np.full(4, 0.2), "tm1": np.full(4, 0.1)},
                         PLAIN_POLES, 10e-15)
    return coil.WrittenCoil(drawn, ladder, 200e-15, 0.0, 0.0, True)


def test_load_coil_of_a_plain_branch_at_slow_hot():
    # at 85 C TopMetal2 is 0.0145/0.011 (1 + 0.0038 x 58) = 1.60871 times its typical and TopMetal1
    # 0.021/0.018 (1 + 0.0037 x 58) = 1.41703 times, and half the oxide sits at la
    frequency = np.array([2.1e9, 2.4e9, 2.7e9])
    s = 2j * np.pi * frequency
    tm2, tm1 = 1.60871, 1.41703
    series = s * 2.5e-9 + 1.0 * tm2 + 0.5 * tm1
    for pole in PLAIN_POLES:
        for resistance, factor in ((0.2, tm2), (0.1, tm1)):
            inductance = resistance / pole
            series = series + factor * resistance * s * inductance / (factor * resistance + s * inductance)
    expected = 1 / (1 / series + s * (10e-15 + 100e-15))

    load = model.LoadCoil(plain_coil(), 0.021, 0.0145)
    found = model.load_coil_impedance(load, 85 + zero_Celsius, frequency)
    np.testing.assert_allclose(found, expected, rtol=2e-5)

    # the sheets the other way round, or the corner's temperature left out, are seen
    swapped = model.LoadCoil(plain_coil(), 0.0145, 0.021)
    for other, celsius in ((swapped, 85), (load, 27)):
        found = model.load_coil_impedance(other, celsius + zero_Celsius, frequency)
        assert np.all(np.abs(found / expected - 1) > 1e-3)


def test_written_coil_reads_back(tmp_path):
    written = round_coil()
    found = write_coil(tmp_path, written)
    assert found.coil.sizes == pytest.approx(written.coil.sizes, rel=1e-12)
    assert found.ladder.inductance == pytest.approx(2.35e-9, rel=1e-12)
    assert found.ladder.dc == pytest.approx({"tm2": 1.6, "tm1": 0.28}, rel=1e-12)
    for metal in ("tm2", "tm1"):
        np.testing.assert_allclose(found.ladder.sections[metal], written.ladder.sections[metal], rtol=1e-12)
    np.testing.assert_allclose(found.ladder.poles, written.ladder.poles, rtol=1e-9)
    assert (found.oxide, found.substrate_resistance, found.substrate_capacitance, found.across) == \
        pytest.approx((217e-15, 716.0, 74e-15, 21e-15), rel=1e-12)
    assert not found.shield

    # the same coil among other cells, and under a shield
    other = "* other cell\n.subckt other a b\nr1 a b 1k\n.ends other\n"
    (tmp_path / "cells.spice").write_text(other + (tmp_path / "gurla_ld.spice").read_text() + other)
    among = coil.read_written(tmp_path / "inductor2.sp", tmp_path / "cells.spice", "gurla_ld")
    assert among.oxide == found.oxide
    shield = coil.WrittenCoil(written.coil, written.ladder, 217e-15, 0.0, 0.0, True)
    shielded = write_coil(tmp_path / "shield", shield)
    assert shielded.shield and shielded.oxide == pytest.approx(217e-15, rel=1e-12)


@pytest.mark.parametrize("name, old, new, message", [
    ("inductor2.sp", "* written by gurla.coil", "* written by hand", "not an inductor2 model"),
    ("inductor2.sp", "lseries la n0 {lseries}", "lseries la n0 2.35n", "where gurla.coil writes"),
    ("inductor2.sp", "tc1=0.0038", "tc1=0.0048", "where gurla.coil writes"),
    ("inductor2.sp", "{rtm1*tm1_rs/0.018}", "{rtm1*tm2_rs/0.011}", "where gurla.coil writes"),
    ("inductor2.sp", "{(hit1*1.600000000e+00)/hit}", "{(hit1*one)/hit}", "no parameter rtm2$"),
    ("inductor2.sp", "{(hit1*2.350000000e-09)/hit}", "{(hit2*2.350000000e-09)/hit}", "lseries is not given"),
    ("inductor2.sp", "{(hit1*8.000000000e-12)/hit}", "{(hit1*9.000000000e-12)/hit}",
     "where gurla.coil writes"),
    ("gurla_ld.spice", "d=278.4u", "d=288.4u", "0 entries for gurla_ld"),
    ("gurla_ld.spice", "rsuba suba vss", "rsuba suba vdd", "where gurla.coil writes"),
    ("gurla_ld.spice", "coxb lb subb 1.085000e-13", "coxb lb subb 1.185000e-13", "where gurla.coil writes"),
    ("gurla_ld.spice", "w=14u", "w=14x", "not a number"),
    ("gurla_ld.spice", "nr_r=2", "nr_r=two", "not a number of turns"),
    ("gurla_ld.spice", ".subckt gurla_ld", ".subckt gurla_other", "0 subcircuits gurla_ld"),
    ("gurla_ld.spice", ".ends gurla_ld", "* open", "not closed"),
], ids=["not_written", "element", "temperature_coefficient", "sheet_swapped", "value_not_number",
        "value_of_another_coil", "pole_not_shared", "unknown_size", "substrate_to_vdd",
        "ends_unequal", "width_garbled", "turns_garbled", "no_cell", "no_ends"])
def test_written_coil_that_is_garbled_fails(tmp_path, name, old, new, message):
    write_coil(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(coil.CoilError, match=message):
        coil.read_written(tmp_path / "inductor2.sp", tmp_path / "gurla_ld.spice", "gurla_ld")


def test_written_coil_missing_fails(tmp_path):
    write_coil(tmp_path)
    model_path, cell_path = tmp_path / "inductor2.sp", tmp_path / "gurla_ld.spice"
    for paths in ((tmp_path / "absent.sp", cell_path), (model_path, tmp_path / "absent.spice")):
        with pytest.raises(coil.CoilError, match="no such file"):
            coil.read_written(*paths, "gurla_ld")


COIL_BUILD = ROOT / "build" / "coil"


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_load_coil_matches_ngspice_on_the_written_netlists(tmp_path, corner):
    # build/coil as make layout writes it; without it this fails rather than passing unseen
    corner = coil.CORNERS[corner]
    model_path, cell_path = COIL_BUILD / "inductor2.sp", COIL_BUILD / "gurla_ld.spice"
    drawn = coil.read_written(model_path, cell_path, "gurla_ld")
    deck = Template((CASES / "model_coil.sp").read_text()).substitute(
        model=model_path, cell=cell_path, tm1_rs=corner.tm1_rs, tm2_rs=corner.tm2_rs, temp=corner.temp)
    (tmp_path / "model_coil.sp").write_text(deck)
    code, log = ngspice(tmp_path, "model_coil.sp")
    assert code == 0, log
    plot = rawfile.read(tmp_path / "coil.raw")
    frequency, simulated = plot["frequency"].real, plot["v(la)"]
    np.testing.assert_allclose(frequency, [2.1e9, 2.4e9, 2.7e9], rtol=1e-9)

    load = model.LoadCoil(drawn, corner.tm1_rs, corner.tm2_rs)
    predicted = model.load_coil_impedance(load, corner.temp + zero_Celsius, frequency)
    assert np.max(np.abs(np.abs(predicted) / np.abs(simulated) - 1)) < 0.01
    assert np.max(np.abs(np.angle(predicted) / np.angle(simulated) - 1)) < 0.01


# the whole lna against ngspice on the same linear circuit

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
DECK_TEMPERATURE = 300.15
INCLUDE = {".include model_lna.sp": f".include {CASES / 'model_lna.sp'}"}


def deck_values(name="model_lna.sp"):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith(".param"):
            for name, number, unit in re.findall(r"(\w+)=([-+0-9.e]+)([fpnumk]?)(?=\s|$)", line):
                values[name] = float(number) * UNITS[unit]
    return values


def deck_parameters(folder):
    # the deck's values, with the load coil read back from the netlists written into its folder
    values = deck_values()

    def part(name):
        fields = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "csb", "cdb")
        drain_noise = 4 * Boltzmann * DECK_TEMPERATURE / values[f"{name}_noise_resistance"]
        return model.Device(**{field: values[f"{name}_{field}"] for field in fields},
                            drain_noise=drain_noise, gm2=values.get(f"{name}_gm2", 0.0),
                            gm3=values.get(f"{name}_gm3", 0.0))

    nets = sorted(model.WIRING_NETS, key=len, reverse=True)
    wiring = {}
    for name, capacitance in values.items():
        if name.startswith("w_"):
            first = next(net for net in nets if name[2:].startswith(net + "_"))
            wiring[(first, name[3 + len(first):])] = capacitance
    mode = model.Mode(part("m1"), part("m2"), part("m3"), values["gstep_resistance"])
    names = "c1 c2 cdc cex ct cout ccas cg cref cdec rdamp cdamp rdq rb rcas c_mixer".split()
    core = model.Core(**{name: values[name] for name in names}, wiring=wiring,
                      high_gain=mode, low_gain=copy.deepcopy(mode))
    drawn = coil.read_written(folder / "inductor2.sp", folder / "gurla_ld.spice", "gurla_ld")
    load_coil = model.LoadCoil(drawn, values["tm1_rs"], values["tm2_rs"])
    return model.Parameters(core=core, load_coil=load_coil, temperature=DECK_TEMPERATURE)


def run_linear_deck(simulate, folder, board_pads):
    write_coil(folder)
    simulate("model_linear.sp", folder,
             INCLUDE | {".param board_pads": f".param board_pads={board_pads}"})
    network = rf.load(folder / "sp_hg.raw")
    nf_frequency, nf_db = noise.spectrum(rawfile.read(folder / "noise_hg.raw"))
    return network, nf_frequency, nf_db


def test_deck_values_are_all_read(tmp_path):
    values = deck_values()
    assert values["c1"] == pytest.approx(574e-15)
    assert values["rb"] == pytest.approx(20e3)
    assert values["rdamp"] == pytest.approx(5.02)
    assert values["cdamp"] == pytest.approx(65.3e-12)
    assert values["m1_gm"] == pytest.approx(72e-3)
    assert values["m1_gm3"] == pytest.approx(-13)
    write_coil(tmp_path)
    parameters = deck_parameters(tmp_path)
    assert parameters.core.wiring[("c2return", "inm")] == pytest.approx(11.6e-15)
    assert parameters.core.wiring[("gate", "ing")] == pytest.approx(5.9e-15)
    assert len(parameters.core.wiring) == 19
    assert (parameters.load_coil.tm1_rs, parameters.load_coil.tm2_rs) == (0.021, 0.0145)


def test_lna_equals_ngspice_on_its_own_topology(simulate, tmp_path):
    # the three ladder pads on the board ground, as the model takes them
    network, nf_frequency, nf_db = run_linear_deck(simulate, tmp_path, 1)
    parameters = deck_parameters(tmp_path)
    lna = model.lna(parameters, "hg", network.f)
    np.testing.assert_allclose(lna.s, network.s, atol=1e-6)
    np.testing.assert_allclose(model.noise_figure_db(parameters, nf_frequency), nf_db, atol=1e-4)


def pads_on_the_chip_ground(simulate, folder):
    network, nf_frequency, nf_db = run_linear_deck(simulate, folder, 0)
    parameters = deck_parameters(folder)
    lna = model.lna(parameters, "hg", network.f)
    s21_error = np.abs(rf.db(lna.s[:, 1, 0]) - rf.db(network.s[:, 1, 0]))
    return network, s21_error, model.noise_figure_db(parameters, nf_frequency), nf_db


def test_lna_against_ngspice_with_pads_on_the_chip_ground(simulate, tmp_path):
    network, s21_error, model_nf_db, nf_db = pads_on_the_chip_ground(simulate, tmp_path)
    assert s21_error.max() < 0.1
    np.testing.assert_allclose(model_nf_db, nf_db, atol=0.02)


# listed miss: the model puts the three ladder pads on the board's ground, and with the output taken
# from the chip's ground their return through the ground bonds moves S21 at 2.4 GHz by 0.053 dB against
# this guard's 0.03 dB
@pytest.mark.xfail(strict=True, reason="ladder pads on the board's ground in the model: 0.053 dB at 2.4 GHz")
def test_lna_against_ngspice_with_pads_on_the_chip_ground_at_band_centre(simulate, tmp_path):
    network, s21_error, model_nf_db, nf_db = pads_on_the_chip_ground(simulate, tmp_path)
    assert s21_error[rawfile.at(network.f, 2.4e9)] < 0.03


def tone_amplitudes(path, frequencies, start=20e-9, node="output"):
    plot = rawfile.read(path)
    time, voltage = plot["time"], plot[node]
    window = time >= start * (1 - 1e-9)
    time, voltage = time[window][:-1], voltage[window][:-1]
    assert np.allclose(np.diff(time), time[1] - time[0])
    spectrum = np.fft.rfft(voltage) * 2 / time.size
    bins = np.fft.rfftfreq(time.size, time[1] - time[0])
    return [abs(spectrum[np.argmin(abs(bins - frequency))]) for frequency in frequencies]


# listed miss: with the input ladder's first two sections above the band centre, the lower and upper
# products (2.37 and 2.43 GHz) differ by 0.72 dB against this guard's 0.3 dB; their mean gives an
# intercept of -22.68 dBm, 0.18 dB below the model's -22.50 dBm
@pytest.mark.xfail(strict=True,
                   reason="third-order products 0.72 dB apart at 2.37 and 2.43 GHz (guard 0.3 dB)")
def test_intercept_matches_a_two_tone_transient(simulate, tmp_path):
    write_coil(tmp_path)
    simulate("model_tone.sp", tmp_path, INCLUDE)
    first, second, low, high = tone_amplitudes(tmp_path / "tone.raw",
                                               (2.39e9, 2.41e9, 2.37e9, 2.43e9))
    assert abs(20 * math.log10(first / second)) < 0.1
    assert abs(20 * math.log10(low / high)) < 0.3
    tone_dbm = 10 * math.log10(1e-3 ** 2 / (8 * 50) / 1e-3)
    fundamental = 20 * math.log10(first * second) / 2
    product = 20 * math.log10(low * high) / 2
    transient = tone_dbm + (fundamental - product) / 2
    assert model.iip3_dbm(deck_parameters(tmp_path), "hg") == pytest.approx(transient, abs=0.1)


# nonlinear currents in small networks of known answer

SMALL = ("g", "s", "d", "o", "ground")
SPOT = {name: number for number, name in enumerate(SMALL)}
SOURCE_RESISTANCE = 50.0


def small_network(shunts, devices, frequencies=(10e6, 2.4e9, 4.8e9)):
    # shunts maps a pair of nodes (second None for the reference) to its admittance at omega, and
    # devices lists (drain, gate, source, gm, gds); g is driven from 50 ohm, ground is held to the
    # reference and a node left unused leaks 1 pS
    matrices = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        y = np.zeros((len(SMALL), len(SMALL)), dtype=complex)

        def stamp(first, second, admittance):
            i = SPOT[first]
            y[i, i] += admittance
            if second is not None:
                j = SPOT[second]
                y[j, j] += admittance
                y[i, j] -= admittance
                y[j, i] -= admittance

        stamp("g", None, 1 / SOURCE_RESISTANCE)
        stamp("ground", None, 1e9)
        for node in SMALL:
            stamp(node, None, 1e-12)
        for (first, second), admittance in shunts.items():
            stamp(first, second, admittance(omega))
        for drain, gate, source, gm, gds in devices:
            stamp(drain, source, gds)
            for node, sign in ((drain, 1), (source, -1)):
                y[SPOT[node], SPOT[gate]] += sign * gm
                y[SPOT[node], SPOT[source]] -= sign * gm
        matrices.append(y)
    drive = np.zeros(len(SMALL), dtype=complex)
    drive[SPOT["g"]] = 1 / SOURCE_RESISTANCE
    return np.array(matrices), drive


def channel(drain, gate, source, terms):
    return model.Channel(SPOT[drain], SPOT[gate], SPOT[source], SPOT["ground"], terms)


def small_intercept(shunts, devices, channels, output="d"):
    admittance, drive = small_network(shunts, devices)
    result = model.intermodulation(admittance, drive, SPOT[output], channels)
    return model.intercept_dbm(result, SOURCE_RESISTANCE)


def available_dbm(amplitude_squared):
    return 10 * math.log10(amplitude_squared / (8 * SOURCE_RESISTANCE) / 1e-3)


def test_pure_cubic_transconductor_intercept():
    # the gate follows the source emf, A^2 = 4/3 gm / |gm3|
    load = {("d", None): lambda omega: 0.005}

    def intercept(gm, gm3):
        return small_intercept(load, [("d", "g", "ground", gm, 0.0)],
                               [channel("d", "g", "ground", {(3, 0, 0): gm3})])

    expected = available_dbm(4 / 3 * 0.1 / 0.5)
    assert expected == pytest.approx(-1.761, abs=1e-3)
    assert intercept(0.1, -0.5) == pytest.approx(expected, abs=1e-6)
    assert intercept(0.1, 0.5) == pytest.approx(expected, abs=1e-6)
    assert intercept(0.2, -0.5) == pytest.approx(expected + 10 * math.log10(2), abs=1e-6)
    assert intercept(0.1, -1.0) == pytest.approx(expected - 10 * math.log10(2), abs=1e-6)


def test_second_order_interaction_of_a_degenerated_device():
    # resistive degeneration R: id = gm/(1 + gm R) vg + ... + effective/(1 + gm R)^4 vg^3 with
    # effective = gm3 - 2 gm2^2 R / (1 + gm R), so A^2 = 4/3 gm (1 + gm R)^3 / |effective|
    gm, gm2, gm3, resistance = 0.1, 0.2, -0.5, 10.0
    shunts = {("s", None): lambda omega: 1 / resistance, ("d", None): lambda omega: 0.005}
    devices = [("d", "g", "s", gm, 0.0)]
    effective = gm3 - 2 * gm2 ** 2 * resistance / (1 + gm * resistance)
    found = small_intercept(shunts, devices, [channel("d", "g", "s", {(2, 0, 0): gm2, (3, 0, 0): gm3})])
    expected = available_dbm(4 / 3 * gm * (1 + gm * resistance) ** 3 / abs(effective))
    assert found == pytest.approx(expected, abs=1e-6)

    # the second-order path cancels the cubic term
    cancelled = {(2, 0, 0): gm2, (3, 0, 0): 2 * gm2 ** 2 * resistance / (1 + gm * resistance)}
    assert small_intercept(shunts, devices, [channel("d", "g", "s", cancelled)]) > found + 60


def test_drain_cubic_alone_gives_its_intercept():
    # v(d) = -gm A / G, and the cubic current c v(d)^3 returns through G: A^2 = 4/3 G^3 / (|c| gm^2)
    gm, gds, load, cubic = 0.1, 0.001, 0.005, 0.05
    shunts = {("d", None): lambda omega: load}
    devices = [("d", "g", "ground", gm, gds)]
    conductance = load + gds

    def intercept(terms):
        return small_intercept(shunts, devices, [channel("d", "g", "ground", terms)])

    expected = available_dbm(4 / 3 * conductance ** 3 / (cubic * gm ** 2))
    assert expected == pytest.approx(-28.42, abs=0.01)
    assert intercept({(0, 3, 0): cubic}) == pytest.approx(expected, abs=1e-6)
    assert intercept({(0, 3, 0): -cubic}) == pytest.approx(expected, abs=1e-6)
    assert intercept({(0, 3, 0): 2 * cubic}) == pytest.approx(expected - 10 * math.log10(2), abs=1e-6)

    # the same term read as vgs or vbs sees no signal
    for exponents in ((3, 0, 0), (0, 0, 3)):
        with pytest.raises(model.ParameterError):
            small_intercept(shunts, [("d", "ground", "ground", gm, gds)],
                            [channel("d", "ground", "ground", {exponents: cubic})])


def test_bulk_cubic_with_its_source_on_the_driven_node():
    # b's source is g, so vbs = -v(g), and its current into g returns through the 50 ohm and a's gm:
    # v(d) at 2 f1 - f2 is i3 (1 + 50 gm) / G, so A^2 = 4/3 gm / (|c| (1 + 50 gm))
    gm, load, cubic = 0.1, 0.005, 0.5
    shunts = {("d", None): lambda omega: load}
    devices = [("d", "g", "ground", gm, 0.0)]
    found = small_intercept(shunts, devices, [channel("d", "ground", "g", {(0, 0, 3): cubic})])
    assert found == pytest.approx(available_dbm(4 / 3 * gm / (cubic * (1 + 50 * gm))), abs=1e-6)


def test_channels_that_cancel_by_construction():
    # a's cubic in its vgs and b's in its vds = k vgs, with b = -a / k^3, make opposite currents
    gm, load, cubic = 0.1, 0.005, -0.5
    shunts = {("d", None): lambda omega: load}
    devices = [("d", "g", "ground", gm, 0.0)]
    ratio = -gm / load
    first = channel("d", "g", "ground", {(3, 0, 0): cubic})
    admittance, drive = small_network(shunts, devices)

    def product(channels):
        return model.intermodulation(admittance, drive, SPOT["d"], channels)

    alone = product([first])
    size = abs(alone.product)
    for sign, factor in ((-1, 0.0), (1, 2.0)):
        second = channel("d", "ground", "ground", {(0, 3, 0): sign * cubic / ratio ** 3})
        both = product([first, second])
        assert abs(both.product) == pytest.approx(factor * size, abs=1e-9 * size)
        assert both.fundamental == pytest.approx(alone.fundamental, rel=1e-12)
    doubled = model.intercept_dbm(both, SOURCE_RESISTANCE)
    assert doubled == pytest.approx(model.intercept_dbm(alone, SOURCE_RESISTANCE) - 10 * math.log10(2),
                                    abs=1e-6)


def test_two_channels_match_a_two_tone_transient(simulate, tmp_path):
    # a degenerated device and its cascode, each a polynomial in two or three node voltages
    values = deck_values("model_channels.sp")
    shunts = {
        ("g", "ground"): lambda omega: 1j * omega * values["cg"],
        ("g", "s"): lambda omega: 1j * omega * values["cgs"],
        ("s", "ground"): lambda omega: (1 / values["rdegeneration"]
                                        + 1j * omega * values["cdegeneration"]),
        ("d", "ground"): lambda omega: 1j * omega * values["cd"],
        ("o", "ground"): lambda omega: 1 / values["rload"] + 1j * omega * values["cload"],
    }
    devices = [("d", "g", "s", values["m1_gm"], values["m1_gds"]),
               ("o", "ground", "d", values["m2_gm"], values["m2_gds"])]

    def terms(name):
        return {tuple(int(digit) for digit in key[len(name) + 2:]): value
                for key, value in values.items() if key.startswith(name + "_t")}

    assert terms("m1")[(2, 1, 0)] == pytest.approx(0.4)
    assert len(terms("m1")) == 9 and len(terms("m2")) == 6
    deck = (CASES / "model_channels.sp").read_text()
    assert all(f"={{{name}}}" in deck for name in values if "_t" in name)
    admittance, drive = small_network(shunts, devices, (20e6, 2.4e9, 4.8e9))
    result = model.intermodulation(admittance, drive, SPOT["o"],
                                   [channel("d", "g", "s", terms("m1")),
                                    channel("o", "ground", "d", terms("m2"))])
    predicted = model.intercept_dbm(result, SOURCE_RESISTANCE)

    simulate("model_channels.sp", tmp_path)
    first, second, low, high = tone_amplitudes(tmp_path / "channels.raw",
                                               (2.39e9, 2.41e9, 2.37e9, 2.43e9), node="v(o)")
    tone_dbm = available_dbm(20e-3 ** 2)
    fundamental = 20 * math.log10(first * second) / 2
    product = 20 * math.log10(low * high) / 2
    assert fundamental - product > 40
    assert predicted == pytest.approx(tone_dbm + (fundamental - product) / 2, abs=0.2)


# the lna's intercept

def closed_form_intercept(parameters, mode):
    # m1's vgs terms alone: gm3 + 2/3 gm2^2 (2 Z(spacing) + Z(2 f)), with Z the vgs that a unit
    # drain current makes, referred to the source through the gate's gain
    m1 = model.mode_of(parameters, mode).m1
    y, drive = model.terminated(parameters, mode, [model.TONE_SPACING, model.STEP_FREQUENCY,
                                                   2 * model.STEP_FREQUENCY])
    columns = np.zeros((3, len(model.NODES), 2), dtype=complex)
    columns[:, :, 0] = drive
    columns[:, model.INDEX["x"], 1] = -1
    columns[:, model.INDEX["src"], 1] = 1
    voltage = np.linalg.solve(y, columns)
    vgs = voltage[:, model.INDEX["gate"]] - voltage[:, model.INDEX["src"]]
    rfout = voltage[:, model.INDEX["rfout"]]
    transconductance = rfout[1, 0] / (vgs[1, 0] * rfout[1, 1])
    effective = m1.gm3 + 2 / 3 * m1.gm2 ** 2 * (2 * vgs[0, 1] + vgs[2, 1])
    return available_dbm(4 / 3 * abs(transconductance / effective) / abs(vgs[1, 0]) ** 2)


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_vgs_terms_of_m1_alone_give_the_closed_form(mode):
    values = parameters()
    expected = closed_form_intercept(values, mode)
    assert {"hg": 1.3133, "lg": 0.9980}[mode] == pytest.approx(expected, abs=1e-4)
    assert model.iip3_dbm(values, mode) == pytest.approx(expected, abs=1e-9)

    # the same terms held in the taylor field
    m1 = model.mode_of(values, mode).m1
    m1.taylor = {(2, 0, 0): m1.gm2, (3, 0, 0): m1.gm3}
    assert model.iip3_dbm(values, mode) == pytest.approx(expected, abs=1e-9)
    m1.gm2 = m1.gm3 = 0.0
    m1.taylor = {(2, 0, 0): 0.2, (3, 0, 0): -0.3}
    with pytest.raises(model.ParameterError):
        model.iip3_dbm(values, mode)


def with_cascode_terms():
    values = parameters()
    for mode in ("hg", "lg"):
        devices = model.mode_of(values, mode)
        devices.m1.taylor = {(2, 1, 0): 0.04, (1, 2, 0): -0.02, (1, 1, 0): 0.02, (2, 0, 1): 0.01}
        devices.m2.taylor = {(2, 0, 0): 0.28, (3, 0, 0): 0.2, (1, 1, 0): 0.03, (2, 1, 0): 0.05}
        devices.m2.gm2, devices.m2.gm3 = 0.28, 0.2
    return values


def test_cascode_terms_move_the_intercept_and_nothing_else():
    plain, full = parameters(), with_cascode_terms()
    frequency = np.array([2.1e9, 2.4e9, 2.7e9])
    for mode in ("hg", "lg"):
        np.testing.assert_array_equal(model.lna(plain, mode, frequency).s,
                                      model.lna(full, mode, frequency).s)
        assert abs(model.iip3_dbm(full, mode) - model.iip3_dbm(plain, mode)) > 0.3
        assert model.iip3_dbm(full, mode, ("m1",)) != model.iip3_dbm(plain, mode)
    np.testing.assert_array_equal(model.noise_figure_db(plain, frequency),
                                  model.noise_figure_db(full, frequency))


def test_intercept_needs_a_cubic_term():
    values = parameters()
    values.core.high_gain.m1.gm2 = 0.0
    values.core.high_gain.m1.gm3 = 0.0
    with pytest.raises(model.ParameterError):
        model.iip3_dbm(values, "hg")


# gain step

def ideal_split():
    values = parameters()
    values.core.wiring = {}
    # the output is read from the chip's ground, whose bounce on 1 fH bonds would already move the
    # step by 1.4e-4 dB
    values.board = model.Board(l_supply=1e-18, r_supply_bond=0.0, l_return=1e-18, r_bond=0.0)
    m1 = device(gm=0.08, cgs=150e-15)
    values.core.high_gain = model.Mode(m1, device(gm=0.05), device(), 300.0)
    values.core.low_gain = model.Mode(m1, device(gm=0.05), device(gm=0.15), 600.0)
    return values


def test_ideal_one_to_three_split_steps_by_20_log_4():
    frequency = model.band_grid()
    high = model.lna(ideal_split(), "hg", frequency)
    low = model.lna(ideal_split(), "lg", frequency)
    step = rf.db(high.s[:, 1, 0]) - rf.db(low.s[:, 1, 0])
    np.testing.assert_allclose(step, STEP_20LOG4, atol=1e-4)


def test_split_toward_the_cascode_steps_the_other_way():
    values = ideal_split()
    values.core.low_gain = model.Mode(values.core.low_gain.m1, device(gm=0.15), device(gm=0.05),
                                      600.0)
    frequency = np.array([2.4e9])
    step = (rf.db(model.lna(values, "hg", frequency).s[:, 1, 0])
            - rf.db(model.lna(values, "lg", frequency).s[:, 1, 0]))
    assert step[0] == pytest.approx(20 * math.log10(4 / 3), abs=1e-4)


# figures and their picks

def synthetic(frequency, s21_db, s11_db):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 1, 1] = 0.1
    s[:, 0, 1] = 0.01
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("rising", [True, False])
def test_summary_picks_the_worst_in_either_order(rising):
    frequency = model.band_grid()
    ramp = np.linspace(0.0, 1.0, frequency.size)
    ramp = ramp if rising else ramp[::-1]
    high = synthetic(frequency, 14 + ramp, -12 + 2 * ramp)
    low = synthetic(frequency, 2 + 3 * ramp, -10 - 3 * ramp)
    nf = 1.5 + 0.5 * ramp
    figures = model.summary(high, low, frequency, nf)
    assert figures["s21_hg_min_db"] == pytest.approx(14.0)
    assert figures["s11_hg_max_db"] == pytest.approx(-10.0)
    assert figures["s11_lg_max_db"] == pytest.approx(-10.0)
    assert figures["nf_hg_max_db"] == pytest.approx(2.0)
    assert figures["s21_hg_db"] == pytest.approx(14.5)
    assert figures["s21_lg_db"] == pytest.approx(3.5)
    assert figures["nf_hg_2p4_db"] == pytest.approx(1.75)
    assert figures["step_db"] == pytest.approx(11.0)
    assert figures["step_error_db"] == pytest.approx(11.0 - STEP_20LOG4)


def test_summary_refuses_a_grid_without_the_band():
    frequency = np.linspace(2.15e9, 2.7e9, 56)
    flat = synthetic(frequency, np.full(56, 14.0), np.full(56, -12.0))
    with pytest.raises(ValueError):
        model.summary(flat, flat, frequency, np.full(56, 2.0))


def test_figures_of_a_plain_parameter_set():
    figures = model.figures(parameters())
    assert set(figures) == {"s21_hg_db", "s21_lg_db", "s11_hg_max_db", "s11_lg_max_db",
                            "s21_hg_min_db", "nf_hg_max_db", "nf_hg_2p4_db", "step_db",
                            "step_error_db", "iip3_hg_dbm", "iip3_lg_dbm"}
    assert all(math.isfinite(value) for value in figures.values())
    assert 5 < figures["s21_hg_db"] < 25
    assert 0 < figures["nf_hg_2p4_db"] <= figures["nf_hg_max_db"] < 5
    assert figures["s21_hg_min_db"] <= figures["s21_hg_db"]
    assert 9 < figures["step_db"] < 15


def test_entry_points_agree():
    values = parameters()
    frequency = np.array([2.1e9, 2.4e9, 2.7e9])
    lna = model.lna(values, "hg", frequency)
    assert lna.s.shape == (3, 2, 2)
    figures = model.figures(values)
    assert rf.db(lna.s[1, 1, 0]) == pytest.approx(figures["s21_hg_db"], abs=1e-9)
    nf = model.noise_figure_db(values, frequency)
    assert nf[1] == pytest.approx(figures["nf_hg_2p4_db"], abs=1e-9)
    assert model.iip3_dbm(values, "lg") == pytest.approx(figures["iip3_lg_dbm"], abs=1e-12)
    assert isinstance(model.ladder(values, frequency), skrf.Network)


# missing or garbled input

def remove(attribute):
    def edit(values):
        delattr(values.core, attribute)
    return edit


def assign(path, value):
    def edit(values):
        *parents, name = path.split(".")
        target = values
        for parent in parents:
            target = getattr(target, parent)
        setattr(target, name, value)
    return edit


def set_wiring(pair, value):
    def edit(values):
        values.core.wiring[pair] = value
    return edit


GARBLED = {
    "missing field": remove("cex"),
    "field set to none": assign("core.cdc", None),
    "negative capacitance": assign("core.c1", -450e-15),
    "infinite capacitance": assign("core.c2", math.inf),
    "nan capacitance": assign("core.ct", math.nan),
    "negative device capacitance": assign("core.low_gain.m3.cgs", -1e-15),
    "nan gm": assign("core.high_gain.m1.gm", math.nan),
    "nan gm in low gain": assign("core.low_gain.m2.gm", math.nan),
    "zero gm of m1": assign("core.low_gain.m1.gm", 0.0),
    "text for a number": assign("core.rb", "20k"),
    "negative wiring": set_wiring(("gate", "src"), -1e-15),
    "nan wiring": set_wiring(("out", "x"), math.nan),
    "unknown net": set_wiring(("gate", "xstep_gstep"), 1e-15),
    "pair in both orders": set_wiring(("x", "out"), 1e-15),
    "negative temperature": assign("temperature", -1.0),
    "missing damper resistance": remove("rdamp"),
    "zero damper resistance": assign("core.rdamp", 0.0),
    "nan damper capacitance": assign("core.cdamp", math.nan),
    "negative decoupling": assign("core.cdec", -19.6e-12),
    "coupling of one": assign("board.k_src", 1.0),
    "correlation above one": assign("core.high_gain.m1.correlation", 1.5j),
    "missing board": assign("board", None),
    "first-order taylor term": assign("core.high_gain.m1.taylor", {(1, 0, 0): 0.07}),
    "fourth-order taylor term": assign("core.low_gain.m2.taylor", {(2, 2, 0): 0.1}),
    "taylor key not exponents": assign("core.high_gain.m2.taylor", {"210": 0.04}),
    "taylor term set to none": assign("core.low_gain.m1.taylor", {(2, 1, 0): None}),
    "nan taylor term": assign("core.high_gain.m1.taylor", {(1, 2, 0): math.nan}),
    "infinite taylor term": assign("core.low_gain.m3.taylor", {(0, 3, 0): math.inf}),
    "taylor cubic unlike gm3": assign("core.high_gain.m1.taylor", {(3, 0, 0): 0.3}),
    "taylor not a dict": assign("core.high_gain.m1.taylor", [((2, 1, 0), 0.04)]),
    "missing load coil": assign("load_coil", None),
    "sheet resistance of zero": assign("load_coil.tm1_rs", 0.0),
    "nan sheet resistance": assign("load_coil.tm2_rs", math.nan),
    "coil given by name": assign("load_coil.drawn", "gurla_ld"),
    "coil without ladder": assign("load_coil.drawn.ladder", None),
    "nan coil inductance": assign("load_coil.drawn.ladder.inductance", math.nan),
    "negative coil resistance": assign("load_coil.drawn.ladder.dc", {"tm2": -1.6, "tm1": 0.28}),
    "coil resistance of one metal": assign("load_coil.drawn.ladder.dc", {"tm2": 1.6}),
    "coil section of zero": assign("load_coil.drawn.ladder.sections",
                                   {"tm2": np.array([0.3, 0.0, 0.7, 5.4]), "tm1": np.full(4, 0.1)}),
    "coil sections short": assign("load_coil.drawn.ladder.sections",
                                  {"tm2": np.full(3, 0.3), "tm1": np.full(3, 0.1)}),
    "zero substrate resistance": assign("load_coil.drawn.substrate_resistance", 0.0),
    "negative oxide": assign("load_coil.drawn.oxide", -217e-15),
}


@pytest.mark.parametrize("name", GARBLED)
@pytest.mark.parametrize("entry", ["figures", "lna", "ladder", "noise_figure_db", "iip3_dbm"])
def test_garbled_parameters_fail(name, entry):
    values = parameters()
    GARBLED[name](values)
    frequency = np.array([2.4e9])
    calls = {
        "figures": lambda: model.figures(values),
        "lna": lambda: model.lna(values, "lg", frequency),
        "ladder": lambda: model.ladder(values, frequency),
        "noise_figure_db": lambda: model.noise_figure_db(values, frequency),
        "iip3_dbm": lambda: model.iip3_dbm(values, "hg"),
    }
    with pytest.raises(model.ParameterError):
        calls[entry]()


def test_unknown_mode_and_bad_frequency_fail():
    values = parameters()
    with pytest.raises(ValueError):
        model.lna(values, "mid", np.array([2.4e9]))
    with pytest.raises(ValueError):
        model.noise_figure_db(values, np.array([2.4e9, math.nan]))
    with pytest.raises(ValueError):
        model.lna(values, "hg", np.array([0.0, 2.4e9]))


def cell_values(path):
    # instance and parameter values of a cell file, by the first word of their line
    values = {}
    for line in (CASES.parent.parent / "cells" / path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if equals:
                values[(words[0], name)] = value
        values[(words[0], None)] = words[-1]
    return values


def test_board_defaults_follow_the_cell_files():
    match = cell_values("gurla_match.sp")
    coils = cell_values("coils.sp")
    board = model.Board()
    scale = {"n": 1e-9, "f": 1e-15, "g": 1e9}

    def read(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    expected = {
        "l1": match[("xl1", "l")], "l2": match[("xl2", "l")], "lg": match[("xlg", "l")],
        "q": match[("xl1", "q")], "q_frequency": coils[(".subckt", "fq")],
        "l_ing_bond": match[("lbing", None)], "l_c2_bond": match[("lbc2", None)],
        "l_src": match[(".subckt", "lsrc")], "k_src": match[(".subckt", "ksrc")],
        "l_return": match[(".subckt", "lreturn")], "l_supply": match[(".subckt", "lsupply")],
        "k_same_pad": match[("kgnd12", None)], "k_neighbour": match[(".subckt", "kgnd")],
        "k_corner": match[("kingsrc", None)], "r_bond": match[("rbsrc1", None)],
        "r_supply_bond": match[("rbvdd1", None)],
    }
    for name, text in expected.items():
        assert getattr(board, name) == pytest.approx(read(text), rel=1e-9), name

    # the couplings that the model takes from its three k values
    assert read(match[("kvdd23", None)]) == board.k_neighbour
    assert read(match[("kgndvdd", None)]) == board.k_corner
    assert read(match[("kvdd12", None)]) == board.k_same_pad


def instance_lines(path):
    return {words[0]: words for words in (line.split() for line in (ROOT / path).read_text().splitlines())
            if words and not words[0].startswith("*")}


def test_coil_and_output_attached_as_the_model_takes_them():
    # the drawn coil from out to the chip's supply with its substrate on the chip's ground
    top = instance_lines("cells/gurla.sp")
    assert top[".subckt"][2:9] == ["rfin", "rfout", "mode", "iref", "vdd", "vss", "vsschip"]
    assert top["xld"] == ["xld", "out", "vddchip", "vsschip", "gurla_ld"]
    assert top["xcore"][-3:] == ["vddchip", "vsschip", "gurla_core"]

    # port 2 and the mixer switch's gate across rfout and the chip's ground
    fixture = instance_lines("benches/fixture.sp")
    assert fixture["xdut"][1:9] == ["rfin", "rfout", "mode", "iref", "vdd", "0", "vsschip", "gurla"]
    assert fixture["vp2"][1:3] == ["rfout", "vsschip"]
    assert "portnum" in fixture["vp2"]
    assert fixture["xmix"][1:6] == ["vsschip", "rfout", "vsschip", "vsschip", "sg13_lv_nmos"]


UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_value(text, parameters):
    # a number with its unit, or a brace expression of numbers and the cell's parameters
    def number(match):
        return repr(float(match[1]) * UNIT_SCALE.get(match[2], 1.0))

    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)([fpnumkg]?)(?![\w.])", number,
                        text.strip("{}"))
    expression = re.sub(r"\b[a-z_]\w*\b", lambda match: repr(parameters[match[0]]), expression)
    return eval(expression, {"__builtins__": {}})


def match_cell():
    # parameters, bonds (name: nodes and value), series resistors and couplings of the match cell
    lines = [line.split() for line in (CASES.parent.parent / "cells" / "gurla_match.sp").read_text()
             .splitlines() if line.strip() and not line.startswith("*")]
    header = next(line for line in lines if line[0] == ".subckt")
    parameters = {}
    for word in header[2:]:
        name, equals, value = word.partition("=")
        if equals:
            parameters[name] = spice_value(value, {})
    inductors, resistors, couplings = {}, {}, []
    for words in lines:
        kind = words[0][0]
        if kind == "l":
            inductors[words[0]] = (words[1], words[2], spice_value(words[3], parameters))
        elif kind == "r":
            resistors[words[0]] = (words[1], words[2], spice_value(words[3], parameters))
        elif kind == "k":
            couplings.append((words[1], words[2], spice_value(words[3], parameters)))
    return inductors, resistors, couplings


def test_bonds_and_couplings_are_those_of_the_match_cell():
    inductors, resistors, couplings = match_cell()
    bonds = model.bond_set(model.Board())

    # every bond but c2's, which the ladder holds, with the cell's ends, inductance and loss
    assert sorted(bonds.names) == sorted(set(inductors) - {"lbc2"})
    assert sum(name.startswith("lbgnd") for name in bonds.names) == 10
    chip = {"vsschip": "vss", "vddchip": "vdd", "vss": None, "vdd": None}
    for number, name in enumerate(bonds.names):
        start, inner, inductance = inductors[name]
        series = [value for value in resistors.values() if inner in value[:2]]
        assert len(series) == 1, name
        far = series[0][1] if series[0][0] == inner else series[0][0]
        assert bonds.ends[number] == (chip.get(start, start), chip.get(far, far)), name
        assert bonds.inductance[number, number] == pytest.approx(inductance, rel=1e-12), name
        assert bonds.resistance[number] == pytest.approx(series[0][2], rel=1e-12), name

    # every k card of the cell, and no other coupling
    diagonal = np.diag(bonds.inductance)
    expected = np.diag(diagonal)
    for first, second, k in couplings:
        i, j = bonds.names.index(first), bonds.names.index(second)
        expected[i, j] = expected[j, i] = k * math.sqrt(diagonal[i] * diagonal[j])
    assert len(couplings) == 15
    np.testing.assert_allclose(bonds.inductance, expected, rtol=1e-12, atol=0)


def test_cell_expressions_are_read():
    parameters = {"lsrc": 0.49e-9, "ksrc": 0.3}
    assert spice_value("{2*lsrc/(1+ksrc)}", parameters) == pytest.approx(0.98e-9 / 1.3, rel=1e-12)
    assert spice_value("0.8n", {}) == pytest.approx(0.8e-9, rel=1e-12)
    assert spice_value("1e-9", {}) == pytest.approx(1e-9, rel=1e-12)
    assert spice_value("{ksrc}", parameters) == 0.3
    with pytest.raises(KeyError):
        spice_value("{kgnd}", parameters)
