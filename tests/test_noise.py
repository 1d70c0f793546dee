import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from gurla import noise, rawfile

PAD_LOSS = 10 ** 0.6


@pytest.mark.parametrize("celsius, expected_db", [(16.85, 6.00), (85, 6.70), (-40, 5.31)])
def test_pad_noise_figure_is_referred_to_290_k(simulate, tmp_path, celsius, expected_db):
    folder = simulate("pad.sp", tmp_path, {".temp": f".temp {celsius}"})
    figures = noise.noise_figures(rawfile.read(folder / "noise_hg.raw"))

    # a matched pad at T has F = 1 + (L - 1) T / T0
    exact_db = 10 * math.log10(1 + (PAD_LOSS - 1) * (celsius + 273.15) / noise.T0)
    for name in ("nf_hg_max_db", "nf_2p1_db", "nf_2p4_db", "nf_2p7_db"):
        assert figures[name] == pytest.approx(expected_db, abs=0.02)
        assert figures[name] == pytest.approx(exact_db, abs=1e-4)


def test_pad_through_post_script(simulate, post, figures, tmp_path):
    folder = simulate("pad.sp", tmp_path, {".temp": ".temp 85"})
    done = post("noise", folder)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert set(printed) == {"nf_hg_max_db", "nf_2p1_db", "nf_2p4_db", "nf_2p7_db"}
    assert printed["nf_hg_max_db"] == pytest.approx(6.70, abs=0.02)
    assert printed["nf_2p4_db"] == pytest.approx(6.70, abs=0.02)


def test_source_resistance_scales_the_noise():
    density = math.sqrt(4 * Boltzmann * noise.T0 * 50)
    assert noise.noise_factor(density) == pytest.approx(2.0, rel=1e-12)
    assert noise.noise_factor(density, source_resistance=100) == pytest.approx(1.5, rel=1e-12)
    assert noise.noise_figure_db(density, source_resistance=25) == pytest.approx(
        10 * math.log10(3), rel=1e-12
    )


def series_then_shunt_figure(frequency, series_impedance, shunt_resistance, source_resistance=50):
    # shunt noise current referred to the source is i (Rs + Z), at T0
    return 10 * np.log10(1 + np.abs(source_resistance + series_impedance) ** 2
                         / (source_resistance * shunt_resistance))


@pytest.mark.parametrize("deck, edge", [("highpass.sp", 2.1e9), ("lowpass.sp", 2.7e9)])
def test_worst_noise_figure_at_band_edge(simulate, tmp_path, deck, edge):
    folder = simulate(deck, tmp_path)
    frequency, figure = noise.spectrum(rawfile.read(folder / "noise_hg.raw"))
    omega = 2 * np.pi * frequency
    series = 1 / (1j * omega * 1e-12) if deck == "highpass.sp" else 1j * omega * 5e-9
    expected = series_then_shunt_figure(frequency, series, 100)
    np.testing.assert_allclose(figure, expected, atol=1e-6)

    worst, where = rawfile.greatest(frequency, figure, *noise.BAND)
    assert where == pytest.approx(edge, rel=1e-9)
    assert worst == pytest.approx(expected.max(), abs=1e-6)

    # the neighbour of the edge is clearly lower, so the edge itself must be in the band
    inner = 1 if edge == 2.1e9 else -2
    assert worst - expected[inner] > 0.01

    figures = noise.noise_figures(rawfile.read(folder / "noise_hg.raw"))
    assert figures["nf_hg_max_db"] == worst
    edge_label = "nf_2p1_db" if edge == 2.1e9 else "nf_2p7_db"
    assert figures[edge_label] == worst
