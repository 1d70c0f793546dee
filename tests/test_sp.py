import numpy as np
import pytest
import skrf

from gurla import noise, rawfile, rf
from gurla.post import NF_MAX_DB, S21_MIN_DB

Z0 = 50.0


def s_from_y(y, z0=Z0):
    identity = np.eye(2)
    normalized = z0 * y
    return (identity - normalized) @ np.linalg.inv(identity + normalized)


def ladder_y(frequency):
    # series 20 ohm, shunt 2 pF with 5 ohm, 10 mS from input voltage into the output node
    omega = 2 * np.pi * frequency
    shunt = 1 / (5 + 1 / (1j * omega * 2e-12))
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 20
    y[:, 0, 1] = -1 / 20
    y[:, 1, 0] = -1 / 20 - 10e-3
    y[:, 1, 1] = 1 / 20 + shunt
    return y


def amp_y(frequency, gm, shunt=50.0):
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / shunt + 1 / 10e3
    y[:, 0, 1] = -1 / 10e3
    y[:, 1, 0] = -gm - 1 / 10e3
    y[:, 1, 1] = 1 / 50 + 1 / 10e3
    return y


def l_section_s(frequency, series, shunt):
    # chain matrix of a series impedance followed by a shunt admittance
    a, b, c, d = 1 + series * shunt, series, shunt, np.ones_like(series)
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def db(values):
    return 20 * np.log10(np.abs(values))


def in_band(frequency):
    return rawfile.window(frequency, *rf.BAND)


# port swap

def test_swapped_ports_swap_every_figure(simulate, tmp_path):
    forward = rf.load(simulate("ladder.sp", tmp_path / "forward") / "sp_hg.raw")
    reverse = rf.load(simulate("ladder_reverse.sp", tmp_path / "reverse") / "sp_hg.raw")
    np.testing.assert_array_equal(forward.f, reverse.f)

    expected = s_from_y(ladder_y(forward.f))
    np.testing.assert_allclose(forward.s, expected, rtol=1e-9, atol=1e-12)
    band = in_band(forward.f)
    assert np.all(np.abs(forward.s[band, 0, 0] - forward.s[band, 1, 1]) > 0.05)
    assert np.all(db(forward.s[band, 1, 0]) - db(forward.s[band, 0, 1]) > 1)

    for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
        np.testing.assert_allclose(forward.s[:, row, column], reverse.s[:, 1 - row, 1 - column],
                                   rtol=1e-9, atol=1e-12)

    ahead = rf.sp_figures(forward, forward)
    behind = rf.sp_figures(reverse, reverse)
    assert ahead["s11_hg_max_db"] == pytest.approx(behind["s22_hg_max_db"], abs=1e-9)
    assert ahead["s22_hg_max_db"] == pytest.approx(behind["s11_hg_max_db"], abs=1e-9)
    assert behind["s21_hg_min_db"] == pytest.approx(db(forward.s[in_band(forward.f), 0, 1]).min(),
                                                    abs=1e-9)
    assert ahead["s21_hg_min_db"] - behind["s21_hg_min_db"] > 1
    for name in ("k_hg_min", "k_hg_min_freq_ghz", "delta_hg_max"):
        assert ahead[name] == pytest.approx(behind[name], rel=1e-9)

    # hand values from the admittance matrix
    assert ahead["s11_hg_max_db"] == pytest.approx(db(expected[band, 0, 0]).max(), abs=1e-9)
    assert ahead["s11_hg_max_db"] == pytest.approx(-8.0236, abs=1e-3)
    assert ahead["s21_hg_2p4_db"] == pytest.approx(
        db(expected[rawfile.at(forward.f, 2.4e9), 1, 0]), abs=1e-9
    )

    y = ladder_y(forward.f)
    product = y[:, 0, 1] * y[:, 1, 0]
    k_expected = (2 * y[:, 0, 0].real * y[:, 1, 1].real - product.real) / np.abs(product)
    np.testing.assert_allclose(rf.rollett_k(forward.s), k_expected, rtol=1e-9)
    assert ahead["k_hg_min"] == pytest.approx(k_expected.min(), rel=1e-9)


# stability

def test_near_lossless_k_from_binary_rawfile(simulate, tmp_path):
    network = rf.load(simulate("near_lossless.sp", tmp_path) / "sp_hg.raw")

    # series 0.2 pF and shunt 10 nH, each with 0.01 ohm, so K - 1 = 2 ra rc / |Zc|^2
    shunt = 0.01 + 2j * np.pi * network.f * 10e-9
    excess = 2 * 0.01 * 0.01 / np.abs(shunt) ** 2
    assert excess[0] == pytest.approx(5.066e-6, rel=1e-3)

    # ngspice's own S accuracy near 1e-15 sets the floor here
    np.testing.assert_allclose(rf.rollett_k_excess(network.s), excess, rtol=1e-3)
    assert np.all(rf.rollett_k(network.s) > 1)

    # the naive form on S rounded to 7 digits puts K below one for this passive network
    rounded = np.vectorize(lambda value: float(f"{value:.6e}"))
    text = rounded(network.s.real) + 1j * rounded(network.s.imag)
    naive = skrf.Network(frequency=network.frequency, s=text, z0=Z0).stability
    assert naive[0] < 1
    assert abs(naive[0] - 1 - excess[0]) > excess[0]


def test_k_agrees_with_scikit_rf_away_from_cancellation(simulate, tmp_path):
    network = rf.load(simulate("ladder.sp", tmp_path) / "sp_hg.raw")
    np.testing.assert_allclose(rf.rollett_k(network.s), network.stability, rtol=1e-12)

    amplifier = rf.load(simulate("amp.sp", tmp_path / "amp") / "sp_hg.raw")
    np.testing.assert_allclose(rf.rollett_k(amplifier.s), amplifier.stability, rtol=1e-12)

    # S to -S trades the Z branch for the Y branch at every point
    np.testing.assert_allclose(rf.rollett_k(-network.s), rf.rollett_k(network.s), rtol=1e-12)


def test_k_of_ideal_through():
    through = np.array([[[0, 1], [1, 0]]], dtype=complex)
    assert rf.rollett_k(through)[0] == pytest.approx(1.0, abs=1e-15)


def test_delta_and_mu_by_hand():
    s = np.array([[[0.5, 0.1j], [2.0, -0.4]]])
    determinant = 0.5 * -0.4 - 0.1j * 2.0
    assert rf.delta(s)[0] == pytest.approx(abs(determinant))
    assert rf.mu(s)[0] == pytest.approx(
        (1 - 0.25) / (abs(-0.4 - determinant * 0.5) + abs(0.1j * 2.0))
    )


# band edges

@pytest.mark.parametrize("deck, series, edge", [
    ("highpass.sp", lambda omega: 1 / (1j * omega * 1e-12), 2.1e9),
    ("lowpass.sp", lambda omega: 1j * omega * 5e-9, 2.7e9),
])
def test_worst_in_band_at_either_edge(simulate, tmp_path, deck, series, edge):
    network = rf.load(simulate(deck, tmp_path) / "sp_hg.raw")
    frequency = network.f
    shunt = np.full(frequency.size, 1 / 100)
    expected = l_section_s(frequency, series(2 * np.pi * frequency), shunt)
    np.testing.assert_allclose(network.s, expected, rtol=1e-9, atol=1e-12)

    edge_index = rawfile.at(frequency, edge)
    inner_index = edge_index + (1 if edge == rf.BAND[0] else -1)
    outer_index = edge_index - (1 if edge == rf.BAND[0] else -1)
    s21 = db(network.s[:, 1, 0])
    s11 = db(network.s[:, 0, 0])

    value, where = rawfile.least(frequency, s21, *rf.BAND)
    assert where == pytest.approx(edge, rel=1e-9)
    assert value == pytest.approx(db(expected[edge_index, 1, 0]), abs=1e-9)
    assert s21[inner_index] - value > 0.01
    assert s21[outer_index] < value

    value, where = rawfile.greatest(frequency, s11, *rf.BAND)
    assert where == pytest.approx(edge, rel=1e-9)
    assert value - s11[inner_index] > 0.01
    assert s11[outer_index] > value

    figures = rf.sp_figures(network, network)
    assert figures["s21_hg_min_db"] == s21[edge_index]
    assert figures["s11_hg_max_db"] == s11[edge_index]
    assert figures["s11_lg_max_db"] == s11[edge_index]


def test_window_holds_both_end_points():
    frequency = 0.1e9 + 1e7 * np.arange(991)
    indices = rawfile.window(frequency, *rf.BAND)
    assert frequency[indices[0]] == pytest.approx(2.1e9)
    assert frequency[indices[-1]] == pytest.approx(2.7e9)
    assert indices.size == 61


# gain step

def test_gain_step_sign(simulate, tmp_path):
    high_folder = simulate("amp.sp", tmp_path / "high", {".param gm": ".param gm=0.4"})
    low_folder = simulate("amp.sp", tmp_path / "low", {".param gm": ".param gm=0.1"})
    high = rf.load(high_folder / "sp_hg.raw")
    low = rf.load(low_folder / "sp_hg.raw")

    spot = rawfile.at(high.f, rf.STEP_FREQUENCY)
    expected = (db(s_from_y(amp_y(high.f[[spot]], 0.4))[0, 1, 0])
                - db(s_from_y(amp_y(high.f[[spot]], 0.1))[0, 1, 0]))
    assert expected == pytest.approx(12.2, abs=0.01)

    forward = rf.sp_figures(high, low)
    assert forward["step_db"] == pytest.approx(expected, abs=1e-9)
    assert forward["step_db"] == forward["s21_hg_2p4_db"] - forward["s21_lg_2p4_db"]
    assert rf.sp_figures(low, high)["step_db"] == pytest.approx(-expected, abs=1e-9)


def test_sp_through_post_script(simulate, post, figures, tmp_path):
    folder = simulate("amp.sp", tmp_path / "high")
    simulate("amp.sp", tmp_path / "low", {".param gm": ".param gm=0.1"})
    (folder / "sp_lg.raw").write_bytes((tmp_path / "low" / "sp_hg.raw").read_bytes())

    done = post("sp", folder)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {
        "s21_hg_min_db", "s11_hg_max_db", "s11_lg_max_db", "step_db", "k_hg_min", "k_lg_min",
        "delta_hg_max", "delta_lg_max", "s21_hg_2p4_db", "s21_lg_2p4_db", "s22_hg_max_db",
        "mu_hg_min", "mu_lg_min", "k_hg_min_freq_ghz", "k_lg_min_freq_ghz",
    }
    assert printed == pytest.approx(rf.sp_figures(rf.load(folder / "sp_hg.raw"),
                                                  rf.load(folder / "sp_lg.raw")), rel=1e-15)
    assert printed["step_db"] == pytest.approx(12.2, abs=0.01)


# monte carlo pass

@pytest.mark.parametrize("gm, shunt, passed", [
    (0.4, 50, 1),
    (0.1, 50, 0),
    (0.4, 20, 0),
])
def test_mc_pass(simulate, post, figures, tmp_path, gm, shunt, passed):
    folder = simulate("amp.sp", tmp_path, {".param gm": f".param gm={gm}",
                                          ".param rsh": f".param rsh={shunt}"})
    done = post("mc", folder)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)

    s21_expected = db(s_from_y(amp_y(np.array([2.4e9]), gm, shunt))[0, 1, 0])
    nf_expected = 10 * np.log10(1 + noise.SOURCE_RESISTANCE / shunt)
    assert printed["s21_min_db"] == pytest.approx(s21_expected, abs=1e-6)
    assert printed["nf_max_db"] == pytest.approx(nf_expected, abs=1e-5)
    assert printed["pass"] == passed

    # exactly one limit fails in each failing case
    s21_fails = printed["s21_min_db"] < S21_MIN_DB
    nf_fails = printed["nf_max_db"] > NF_MAX_DB
    assert s21_fails + nf_fails == 1 - passed
