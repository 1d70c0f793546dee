import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import printed
from conftest import run_case as run_bench_case
from gurla import mixed, rawfile, rf

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "diff"
Z0 = 50.0
DELAY = 40e-12

# the case network's ports a_p, a_n, b_p, b_n on the bench's ports
ORDERS = {
    "forward": "xdut p1 p2 p3 p4 pair",
    "legs_swapped": "xdut p2 p1 p4 p3 pair",
    "pairs_swapped": "xdut p3 p4 p1 p2 pair",
}

# mixed-mode waves in the textbook form, d = (p - n)/sqrt(2) and c = (p + n)/sqrt(2), bench port order
TRANSFORM = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def simulate_order(simulate, deck, folder, order, edits=None):
    changes = {"xdut": ORDERS[order]} | (edits or {})
    return mixed.load(simulate(deck, folder, changes) / "sp_hg.raw")


def split(s):
    return {"dd": s[:, :2, :2], "dc": s[:, :2, 2:], "cd": s[:, 2:, :2], "cc": s[:, 2:, 2:]}


def textbook_blocks(s):
    return split(TRANSFORM @ s @ TRANSFORM.T)


def reorder(parts, order):
    # legs swapped: d changes sign at both pairs, c does not; pairs swapped: pair 1 and pair 2 trade places
    moved = dict(parts)
    if order == "legs_swapped":
        moved["dc"], moved["cd"] = -parts["dc"], -parts["cd"]
    if order == "pairs_swapped":
        moved = {name: block[:, ::-1, ::-1] for name, block in parts.items()}
    return moved


def assert_blocks(measured, expected, atol=1e-9):
    for name in ("dd", "dc", "cd", "cc"):
        np.testing.assert_allclose(measured[name], expected[name], rtol=0, atol=atol, err_msg=name)


def line_phase(frequency):
    return np.exp(-2j * np.pi * frequency * DELAY)


def two_port(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def uncoupled_blocks(positive, negative):
    # legs that do not couple: both modes see the mean of the legs and convert by half their difference
    mean, difference = (positive + negative) / 2, (positive - negative) / 2
    return {"dd": mean, "cc": mean, "dc": difference, "cd": difference}


def s_from_y(y, z0=Z0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def half_s(frequency):
    # series 20 ohm, then shunt 2 pF with 5 ohm
    shunt = 1 / (5 + 1 / (2j * np.pi * frequency * 2e-12))
    y = np.zeros((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0] = 1 / 20, -1 / 20, -1 / 20
    y[:, 1, 1] = 1 / 20 + shunt
    return s_from_y(y)


def unequal_y(frequency):
    omega = 2 * np.pi * frequency
    ap, an, bp, bn = range(4)
    y = np.zeros((frequency.size, 4, 4), dtype=complex)

    def resistor(a, b, value):
        y[:, a, a] += 1 / value
        if b is not None:
            y[:, b, b] += 1 / value
            y[:, a, b] -= 1 / value
            y[:, b, a] -= 1 / value

    resistor(ap, None, 100)
    resistor(ap, bp, 1e3)
    resistor(bp, None, 100)
    y[:, bp, bp] += 1j * omega * 0.5e-12
    y[:, bp, ap] -= 40e-3
    resistor(an, None, 75)
    resistor(an, bn, 2e3)
    resistor(bn, None, 150)
    y[:, bn, an] -= 20e-3
    resistor(bp, bn, 300)
    return y


def amp_half_y(frequency, input_shunt, output_shunt):
    feedback = 1 / (500 + 1 / (2j * np.pi * frequency * 0.5e-12))
    y = np.zeros((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + input_shunt + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = -feedback - 40e-3
    y[:, 1, 1] = 1 / 100 + output_shunt + feedback
    return y


def k_from_y(y):
    product = y[:, 0, 1] * y[:, 1, 0]
    return (2 * y[:, 0, 0].real * y[:, 1, 1].real - product.real) / np.abs(product)


def db(values):
    return 20 * np.log10(np.abs(values))


def in_band(frequency):
    return rawfile.window(frequency, *rf.BAND)


# known answers whose two modes differ

@pytest.mark.parametrize("order", ORDERS)
def test_resistor_across_the_pair(simulate, tmp_path, order):
    network = simulate_order(simulate, "pair_across.sp", tmp_path, order)
    phase = line_phase(network.f)
    zero = np.zeros_like(phase)

    # the difference sees 50 ohm to the pair's midpoint at its 100 ohm reference, the common mode nothing
    forward = {
        "dd": two_port(np.full_like(phase, -1 / 3), 2 / 3 * phase, 2 / 3 * phase, -1 / 3 * phase**2),
        "cc": two_port(zero, phase, phase, zero),
        "dc": two_port(zero, zero, zero, zero),
        "cd": two_port(zero, zero, zero, zero),
    }
    measured = mixed.blocks(network)
    assert_blocks(measured, reorder(forward, order))
    assert_blocks(measured, textbook_blocks(network.s))

    spot = rawfile.at(network.f, 2.4e9)
    port = 0 if order != "pairs_swapped" else 1
    assert measured["dd"][spot, port, port] == pytest.approx(-1 / 3, abs=1e-9)
    assert measured["cc"][spot, port, port] == pytest.approx(0, abs=1e-9)
    assert abs(measured["dd"][spot, 1 - port, port]) == pytest.approx(2 / 3, abs=1e-9)
    assert abs(measured["cc"][spot, 1 - port, port]) == pytest.approx(1, abs=1e-9)


def test_common_mode_reference_of_50_ohm_is_caught(simulate, tmp_path):
    # two 50 ohm lines in parallel are 25 ohm to the common mode, so a 50 ohm reference reflects
    network = simulate_order(simulate, "pair_across.sp", tmp_path, "forward")
    wrong = network.copy()
    wrong.se2gmm(p=2, z0_mm=np.tile(np.array([100, 100, 50, 50], dtype=complex), (network.f.size, 1)))
    assert np.max(np.abs(wrong.s[:, 2, 2])) > 0.3
    assert np.max(np.abs(mixed.blocks(network)["cc"][:, 0, 0])) < 1e-9


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("leg, sign", [("ap", -1), ("an", 1)])
def test_shunt_on_one_leg(simulate, tmp_path, order, leg, sign):
    # scikit-rf's sdc is the differential wave out for a common wave in, with d = (p - n)/sqrt(2) and p the
    # first port of a pair, so sdc11 = (s11 + s12 - s21 - s22)/2: -1/6 with the shunt on p, +1/6 on n
    network = simulate_order(simulate, "pair_shunt.sp", tmp_path, order,
                             {"rshunt": f"rshunt {leg} 0 50"})
    phase = line_phase(network.f)
    zero = np.zeros_like(phase)
    shunted = two_port(np.full_like(phase, -1 / 3), 2 / 3 * phase, 2 / 3 * phase, -1 / 3 * phase**2)
    through = two_port(zero, phase, phase, zero)
    legs = (shunted, through) if leg == "ap" else (through, shunted)
    measured = mixed.blocks(network)
    assert_blocks(measured, reorder(uncoupled_blocks(*legs), order))
    assert_blocks(measured, textbook_blocks(network.s))

    spot = rawfile.at(network.f, 2.4e9)
    port = 0 if order != "pairs_swapped" else 1
    shown = -sign if order == "legs_swapped" else sign
    assert measured["dc"][spot, port, port] == pytest.approx(shown / 6, abs=1e-9)
    assert measured["cd"][spot, port, port] == pytest.approx(shown / 6, abs=1e-9)
    assert measured["dd"][spot, port, port] == pytest.approx(-1 / 6, abs=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_balanced_pair_is_its_half(simulate, tmp_path, order):
    network = simulate_order(simulate, "pair_balanced.sp", tmp_path, order)
    half = half_s(network.f)
    if order == "pairs_swapped":
        half = half[:, ::-1, ::-1]
    measured = mixed.blocks(network)
    np.testing.assert_allclose(measured["dd"], half, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(measured["cc"], half, rtol=1e-9, atol=1e-12)
    assert np.max(np.abs(measured["dc"])) < 1e-12
    assert np.max(np.abs(measured["cd"])) < 1e-12

    # the half is far from symmetric, so a swap of its ports would show
    band = in_band(network.f)
    assert np.all(np.abs(half[band, 0, 0] - half[band, 1, 1]) > 0.05)


# an asymmetric four-port in every order

def test_unequal_legs_in_every_order(simulate, tmp_path):
    networks = {order: simulate_order(simulate, "pair_unequal.sp", tmp_path / order, order)
                for order in ORDERS}
    forward = networks["forward"]
    expected = s_from_y(unequal_y(forward.f))
    np.testing.assert_allclose(forward.s, expected, rtol=1e-9, atol=1e-12)
    parts = textbook_blocks(expected)
    for order, network in networks.items():
        assert_blocks(mixed.blocks(network), reorder(parts, order))

    # every mirrored pair of figures is unequal, so a swap shows
    band = in_band(forward.f)
    assert np.all(db(parts["dd"][band, 0, 0]) - db(parts["dd"][band, 1, 1]) > 1)
    assert np.all(db(parts["dd"][band, 1, 0]) - db(parts["dd"][band, 0, 1]) > 10)
    assert np.all(np.abs(db(parts["cd"][band, 1, 0]) - db(parts["cd"][band, 0, 1])) > 3)
    assert np.all(db(parts["cc"][band, 1, 0]) - db(parts["cc"][band, 0, 1]) > 10)

    ahead = mixed.sp_figures(forward, forward)
    legs = mixed.sp_figures(networks["legs_swapped"], networks["legs_swapped"])
    behind = mixed.sp_figures(networks["pairs_swapped"], networks["pairs_swapped"])
    assert legs == pytest.approx(ahead, rel=1e-9, abs=1e-12)

    assert ahead["sdd11_hg_max_db"] == pytest.approx(db(parts["dd"][band, 0, 0]).max(), abs=1e-9)
    assert ahead["sdd21_hg_min_db"] == pytest.approx(db(parts["dd"][band, 1, 0]).min(), abs=1e-9)
    assert ahead["scd21_hg_max"] == pytest.approx(np.abs(parts["cd"][band, 1, 0]).max(), rel=1e-9)
    assert ahead["sdc21_hg_max"] == pytest.approx(np.abs(parts["dc"][band, 1, 0]).max(), rel=1e-9)
    assert ahead["scc21_hg_max_db"] == pytest.approx(db(parts["cc"][band, 1, 0]).max(), abs=1e-9)
    assert ahead["sdd11_hg_max_db"] == pytest.approx(behind["sdd22_hg_max_db"], abs=1e-9)
    assert ahead["sdd22_hg_max_db"] == pytest.approx(behind["sdd11_hg_max_db"], abs=1e-9)
    assert ahead["sdd12_hg_max_db"] == pytest.approx(db(parts["dd"][band, 0, 1]).max(), abs=1e-9)
    assert behind["sdd21_hg_min_db"] == pytest.approx(db(parts["dd"][band, 0, 1]).min(), abs=1e-9)
    assert behind["scd21_hg_max"] == pytest.approx(np.abs(parts["cd"][band, 0, 1]).max(), rel=1e-9)
    assert behind["scc21_hg_max_db"] == pytest.approx(db(parts["cc"][band, 0, 1]).max(), abs=1e-9)
    for name in ("k_dm_hg_min", "k_dm_hg_min_freq_ghz", "delta_dm_hg_max", "k_cm_hg_min",
                 "k_cm_hg_min_freq_ghz", "delta_cm_hg_max"):
        assert behind[name] == pytest.approx(ahead[name], rel=1e-9)


# stability of both modes

def test_k_and_delta_of_either_mode(simulate, tmp_path):
    network = simulate_order(simulate, "pair_amp.sp", tmp_path, "forward")
    frequency = network.f

    # the resistors across the pair load the differential half alone, by half their value
    differential = amp_half_y(frequency, 1 / 100, 1 / 50)
    common = amp_half_y(frequency, 0, 0)
    parts = mixed.blocks(network)
    np.testing.assert_allclose(parts["dd"], s_from_y(differential), rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(parts["cc"], s_from_y(common), rtol=1e-9, atol=1e-12)

    figures = mixed.sp_figures(network, network)
    span = rawfile.window(frequency, *rf.STABILITY_SPAN)
    for kind, y in (("dm", differential), ("cm", common)):
        k = k_from_y(y)[span]
        assert figures[f"k_{kind}_hg_min"] == pytest.approx(k.min(), rel=1e-9)
        assert figures[f"k_{kind}_hg_min_freq_ghz"] == pytest.approx(frequency[span][np.argmin(k)] / 1e9)
        assert figures[f"delta_{kind}_hg_max"] == pytest.approx(rf.delta(s_from_y(y))[span].max(),
                                                                rel=1e-9)
    assert figures["k_dm_hg_min"] > 2 * figures["k_cm_hg_min"]
    assert figures["delta_cm_hg_max"] > 3 * figures["delta_dm_hg_max"]
    assert figures["k_cm_lg_min"] == figures["k_cm_hg_min"]


# gain step

def test_gain_step_is_differential(simulate, tmp_path):
    high = simulate_order(simulate, "pair_across.sp", tmp_path / "high", "forward")
    low = simulate_order(simulate, "pair_shunt.sp", tmp_path / "low", "forward")
    expected = 20 * math.log10((2 / 3) / (5 / 6))
    assert expected == pytest.approx(-1.938, abs=1e-3)
    forward = mixed.sp_figures(high, low)
    assert forward["sdd21_hg_2p4_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)
    assert forward["sdd21_lg_2p4_db"] == pytest.approx(20 * math.log10(5 / 6), abs=1e-9)
    assert forward["step_db"] == pytest.approx(expected, abs=1e-9)
    assert mixed.sp_figures(low, high)["step_db"] == pytest.approx(-expected, abs=1e-9)

    # the common mode would give a step of 20 log10(1/(5/6)) = +1.58 dB
    assert forward["scc21_hg_max_db"] == pytest.approx(0, abs=1e-9)


def test_sp_through_post_script(simulate, post, figures, tmp_path):
    folder = simulate("pair_unequal.sp", tmp_path / "high")
    simulate("pair_across.sp", tmp_path / "low")
    (folder / "sp_lg.raw").write_bytes((tmp_path / "low" / "sp_hg.raw").read_bytes())

    done = post("diff_sp", folder)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    locked = {"sdd21_hg_min_db", "sdd11_hg_max_db", "sdd11_lg_max_db", "step_db", "k_dm_hg_min",
              "delta_dm_hg_max", "k_dm_lg_min", "delta_dm_lg_max", "k_cm_hg_min", "delta_cm_hg_max",
              "k_cm_lg_min", "delta_cm_lg_max"}
    assert locked <= set(printed)
    assert printed == pytest.approx(mixed.sp_figures(mixed.load(folder / "sp_hg.raw"),
                                                     mixed.load(folder / "sp_lg.raw")), rel=1e-15)
    assert printed["sdd11_lg_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


# noise through the balun

def balun_case(case, bench, folder, edit=None):
    # the bench's own balun and control block around the case's circuit
    deck = (BENCHES / bench).read_text()
    assert re.search(r"(?m)^\.include balun\.sp$", deck), f"{bench} does not include the balun"
    folder.mkdir(parents=True, exist_ok=True)
    return run_bench_case(case, bench, folder, edit, (BENCHES / "balun.sp").read_text(), BENCHES)


@pytest.mark.parametrize("celsius, expected_db", [(16.85, 6.00), (85, 6.70)])
def test_noise_figure_of_a_differential_pad(post, figures, tmp_path, celsius, expected_db):
    code, log = balun_case("diff_pad.sp", "noise.sp", tmp_path,
                           lambda text: text.replace(".temp 16.85", f".temp {celsius}"))
    assert code == 0, log
    done = post("diff_noise", tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)

    # a matched pad at T has F = 1 + (L - 1) T / T0; referred to 50 ohm the excess would double (8.45 dB)
    exact_db = 10 * math.log10(1 + (10 ** 0.6 - 1) * (celsius + 273.15) / 290)
    assert exact_db == pytest.approx(expected_db, abs=0.01)
    for name in ("nf_hg_max_db", "nf_2p1_db", "nf_2p4_db", "nf_2p7_db"):
        assert values[name] == pytest.approx(exact_db, abs=1e-4)


def test_mc_sample_of_a_differential_pad(post, figures, tmp_path):
    code, log = balun_case("diff_pad.sp", "mc.sp", tmp_path)
    assert code == 0, log

    # the balun's source leaves the sp analysis alone: the pad's differential half is matched with 6 dB,
    # and the common mode sees the series arms alone
    parts = mixed.blocks(mixed.load(tmp_path / "sp_hg.raw"))
    series = 37.351877
    assert np.max(np.abs(parts["dd"][:, 1, 0] - 10 ** -0.3)) < 1e-6
    assert np.max(np.abs(parts["dd"][:, 0, 0])) < 1e-6
    assert np.max(np.abs(parts["cc"][:, 1, 0] - 2 * Z0 / (2 * Z0 + series))) < 1e-9
    assert np.max(np.abs(parts["cc"][:, 0, 0] - series / (2 * Z0 + series))) < 1e-9

    done = post("diff_mc", tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"pass", "sdd21_min_db", "nf_max_db", "scd21_max"}
    assert values["sdd21_min_db"] == pytest.approx(-6.0, abs=1e-5)
    assert values["nf_max_db"] == pytest.approx(6.0, abs=1e-3)
    assert values["scd21_max"] < 1e-9
    assert values["pass"] == 0

    # each limit alone decides
    network = mixed.load(tmp_path / "sp_hg.raw")
    plot = rawfile.read(tmp_path / "noise_hg.raw")
    assert mixed.mc_figures(network, plot, -6.1, 6.1)["pass"] == 1
    assert mixed.mc_figures(network, plot, -5.9, 6.1)["pass"] == 0
    assert mixed.mc_figures(network, plot, -6.1, 5.9)["pass"] == 0


# garbled input

def test_truncated_rawfile_fails(simulate, post, tmp_path):
    folder = simulate("pair_across.sp", tmp_path)
    content = (folder / "sp_hg.raw").read_bytes()
    (folder / "sp_lg.raw").write_bytes(content)
    (folder / "sp_hg.raw").write_bytes(content[:-100])
    with pytest.raises(rawfile.RawfileError, match="truncated"):
        mixed.load(folder / "sp_hg.raw")

    done = post("diff_sp", folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "truncated" in done.stderr


def test_two_port_rawfile_fails(simulate, post, tmp_path):
    folder = simulate("ladder.sp", tmp_path)
    with pytest.raises(rawfile.RawfileError, match="no vector s_1_3"):
        mixed.load(folder / "sp_hg.raw")
    (folder / "sp_lg.raw").write_bytes((folder / "sp_hg.raw").read_bytes())
    done = post("diff_sp", folder)
    assert done.returncode != 0 and done.stdout == ""


def test_missing_noise_rawfile_fails(post, tmp_path):
    done = post("diff_noise", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "noise_hg.raw: no such file" in done.stderr


def test_network_of_other_reference_fails(simulate, tmp_path):
    network = simulate_order(simulate, "pair_across.sp", tmp_path, "forward")
    with pytest.raises(ValueError, match="not referred to 50"):
        mixed.mixed_mode(skrf.Network(frequency=network.frequency, s=network.s, z0=75))


# the benches' own measurements on cases with the differential lna's probe names

def bench_lines(bench, *prefixes):
    lines = [line for line in (BENCHES / bench).read_text().splitlines() if line.startswith(prefixes)]
    assert len(lines) == len(prefixes), f"{bench}: {lines}"
    return "\n".join(lines)


def run_case(case, bench, folder, edit=None, extra=""):
    return run_bench_case(case, bench, folder, edit, extra, BENCHES)


def test_tone_gain_across_the_output_pair(tmp_path):
    # the bench's own antiphase ports drive the case
    code, log = run_case("diff_tone.sp", "tran.sp", tmp_path, extra=bench_lines("tran.sp", "vp1 ", "vp2 "))
    assert code == 0, log
    values = printed(log)

    # half the differential emf across the output pair at full gain, a half and three quarters of it after;
    # a reading of one leg would add the common term
    assert values["gain_hg_db"] == pytest.approx(20 * math.log10(1 / 2), abs=0.03)
    assert values["gain_lg_db"] == pytest.approx(20 * math.log10(0.5 / 2), abs=0.03)
    assert values["gain_hg_return_db"] == pytest.approx(20 * math.log10(0.75 / 2), abs=0.03)
    assert values["vcas_min"] == pytest.approx(0.6, abs=0.01)


def test_tone_gain_with_legs_in_phase_fails(tmp_path):
    in_phase = bench_lines("tran.sp", "vp1 ", "vp2 ").replace("{-emf/2}", "{emf/2}")
    code, log = run_case("diff_tone.sp", "tran.sp", tmp_path, extra=in_phase)
    assert code == 0, log
    assert printed(log)["gain_hg_db"] < -40


def test_tone_gain_without_output_fails(tmp_path):
    code, log = run_case("diff_tone.sp", "tran.sp", tmp_path, lambda text: text.replace("rfoutn", "rfload"),
                         extra=bench_lines("tran.sp", "vp1 ", "vp2 "))
    assert "gain_hg_db" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_supply_power_of_unequal_halves(tmp_path):
    code, log = run_case("diff_supply_load.sp", "power.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # 10 mA and 5 mA through the halves, 0.6 mA through the divider, from 1.2 V
    assert values["power_mw"] == pytest.approx(18.72, rel=1e-3)
    assert values["m1p_ratio"] == pytest.approx(100, rel=1e-3)
    assert values["m1n_ratio"] == pytest.approx(50, rel=1e-3)
    assert values["xp_v"] == pytest.approx(0.2, abs=1e-3)
    assert values["xn_v"] == pytest.approx(0.3, abs=1e-3)
    assert values["vcas_v"] == pytest.approx(0.6, abs=1e-3)


def test_supply_power_without_n_bonds_fails(tmp_path):
    code, log = run_case("diff_supply_load.sp", "power.sp", tmp_path,
                         lambda text: text.replace("lbsrcn2 srcn vss 1n", "rbsrcn2 srcn vss 1m"))
    assert "m1n_ratio" not in printed(log)
    assert "power_mw" not in printed(log)


def ramp_start(constant, ramp=100.0):
    # an rc driven by a ramp is within 1% of its end value this long after the ramp starts
    return ramp + constant * math.log(100 * constant / ramp * (1 - math.exp(-ramp / constant)))


@pytest.mark.parametrize("p_filter, n_filter", [("100k", "150k"), ("150k", "100k")])
def test_bias_takes_the_slower_half(tmp_path, p_filter, n_filter):
    def edit(text):
        text = text.replace("rfilterp buffer filteredp 100k", f"rfilterp buffer filteredp {p_filter}")
        return text.replace("rfiltern buffer filteredn 150k", f"rfiltern buffer filteredn {n_filter}")

    code, log = run_case("diff_bias.sp", "bias.sp", tmp_path, edit)
    assert code == 0, log
    values = printed(log)
    constants = {"p": 100 if p_filter == "100k" else 150, "n": 100 if n_filter == "100k" else 150}

    # start-up after the 100 ns supply ramp, and ln(100) time constants plus half the 1 ns edge after the step
    assert ramp_start(100) == pytest.approx(514.6, abs=0.1)
    assert ramp_start(150) == pytest.approx(743.5, abs=0.1)
    for half, constant in constants.items():
        assert values[f"startup_{half}_ns"] == pytest.approx(ramp_start(constant), abs=1)
        assert values[f"settling_{half}_ns"] == pytest.approx(constant * math.log(100) + 0.5, abs=0.5)
    assert values["startup_ns"] == pytest.approx(ramp_start(150), abs=1)
    assert values["settling_ns"] == pytest.approx(150 * math.log(100) + 0.5, abs=0.5)
    assert values["overshoot_pct"] == pytest.approx(0, abs=0.05)
    assert values["startup_overshoot_pct"] == pytest.approx(0, abs=0.05)


def test_bias_of_a_slow_start_fails(tmp_path):
    # 500 ns puts the n half's start-up near 1.7 us, which leaves it moving in the window before the step
    code, log = run_case("diff_bias.sp", "bias.sp", tmp_path,
                         lambda text: text.replace("rfiltern buffer filteredn 150k", "rfiltern buffer filteredn 500k"))
    assert "startup_ns" not in printed(log)
    assert "not settled before the step" in log


def test_bias_step_without_n_bond_current_fails(tmp_path):
    code, log = run_case("diff_bias.sp", "bias.sp", tmp_path, lambda text: text.replace("lbsrcn2 srcn", "lother srcn"))
    assert "settling_ns" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_operating_point_of_both_halves(tmp_path):
    code, log = run_case("diff_op_load.sp", "sp.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    assert values["xp_op_v"] == pytest.approx(1.2 * 20.05 / 120.05, abs=1e-5)
    assert values["xn_op_v"] == pytest.approx(1.2 * 60.05 / 240.05, abs=1e-5)
    assert values["vcas_op_v"] == pytest.approx(0.6, abs=1e-5)
    assert values["m1p_op_ratio"] == pytest.approx(1.2 / 120.05 / 100e-6, rel=1e-4)
    assert values["m1n_op_ratio"] == pytest.approx(1.2 / 240.05 / 100e-6, rel=1e-4)

    # low gain adds 10 ohm to the p half and 30 ohm to the n half
    assert values["m1p_ratio_change_pct"] == pytest.approx(100 * (120.05 / 130.05 - 1), abs=1e-3)
    assert values["m1n_ratio_change_pct"] == pytest.approx(100 * (240.05 / 270.05 - 1), abs=1e-3)

    # the through resistors read as a 50 ohm series arm in either mode
    parts = mixed.blocks(mixed.load(tmp_path / "sp_lg.raw"))
    assert np.max(np.abs(parts["dd"][:, 1, 0] - 2 / 3)) < 1e-9
    assert np.max(np.abs(parts["cc"][:, 1, 0] - 2 / 3)) < 1e-9
