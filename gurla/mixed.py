import numpy as np
import skrf

from gurla import noise, rawfile, rf

PORTS = 4
DIFFERENTIAL_IMPEDANCE = 2 * rf.REFERENCE_IMPEDANCE
COMMON_IMPEDANCE = rf.REFERENCE_IMPEDANCE / 2

# se2gmm pairs neighbouring ports, (0, 1) and (2, 3), and takes the first of a pair as the positive leg;
# the benches number their ports rfinp, rfinn, rfoutp, rfoutn, so the bench's port n is scikit-rf's n - 1
# and no renumbering is needed (tests/test_mixed.py pins this with cases whose two modes differ)
BENCH_PORTS = (1, 2, 3, 4)


def network(plot: rawfile.Plot, z0: float = rf.REFERENCE_IMPEDANCE) -> skrf.Network:
    frequency = plot["frequency"]
    if not np.all(frequency > 0):
        raise rawfile.RawfileError(f"{plot.path}: frequency vector is not positive")
    s = np.empty((frequency.size, PORTS, PORTS), dtype=complex)
    for row, bench_row in enumerate(BENCH_PORTS):
        for column, bench_column in enumerate(BENCH_PORTS):
            s[:, row, column] = plot[f"s_{bench_row}_{bench_column}"]
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=plot.path.name
    )


def load(path) -> skrf.Network:
    return network(rawfile.read(path))


def mixed_mode(single_ended: skrf.Network) -> skrf.Network:
    # mixed-mode ports in scikit-rf's order: d1, d2, c1, c2
    if single_ended.nports != PORTS:
        raise ValueError(f"{single_ended.name}: {single_ended.nports} ports, expected {PORTS}")
    if not np.allclose(single_ended.z0, rf.REFERENCE_IMPEDANCE):
        raise ValueError(f"{single_ended.name}: ports are not referred to {rf.REFERENCE_IMPEDANCE} ohm")
    converted = single_ended.copy()
    references = np.array([DIFFERENTIAL_IMPEDANCE] * 2 + [COMMON_IMPEDANCE] * 2, dtype=complex)
    converted.se2gmm(p=2, z0_mm=np.tile(references, (single_ended.f.size, 1)))
    return converted


def blocks(single_ended: skrf.Network) -> dict[str, np.ndarray]:
    s = mixed_mode(single_ended).s
    return {"dd": s[:, :2, :2], "dc": s[:, :2, 2:], "cd": s[:, 2:, :2], "cc": s[:, 2:, 2:]}


def in_band_greatest(frequency, values, source) -> float:
    return rawfile.greatest(frequency, values, *rf.BAND, source)[0]


def sp_figures(high: skrf.Network, low: skrf.Network) -> dict[str, float]:
    figures = {}
    modes = {"hg": (high, blocks(high)), "lg": (low, blocks(low))}

    # differential mode in band
    f_high, dd_high = high.f, modes["hg"][1]["dd"]
    f_low, dd_low = low.f, modes["lg"][1]["dd"]
    figures["sdd21_hg_min_db"] = rawfile.least(f_high, rf.db(dd_high[:, 1, 0]), *rf.BAND, high.name)[0]
    figures["sdd11_hg_max_db"] = in_band_greatest(f_high, rf.db(dd_high[:, 0, 0]), high.name)
    figures["sdd11_lg_max_db"] = in_band_greatest(f_low, rf.db(dd_low[:, 0, 0]), low.name)
    figures["sdd22_hg_max_db"] = in_band_greatest(f_high, rf.db(dd_high[:, 1, 1]), high.name)
    figures["sdd12_hg_max_db"] = in_band_greatest(f_high, rf.db(dd_high[:, 0, 1]), high.name)

    # gain step
    sdd21_high = float(rf.db(dd_high[rawfile.at(f_high, rf.STEP_FREQUENCY, high.name), 1, 0]))
    sdd21_low = float(rf.db(dd_low[rawfile.at(f_low, rf.STEP_FREQUENCY, low.name), 1, 0]))
    figures["sdd21_hg_2p4_db"] = sdd21_high
    figures["sdd21_lg_2p4_db"] = sdd21_low
    figures["step_db"] = sdd21_high - sdd21_low

    # common mode and mode conversion in band; conversion is linear, since a balanced pair gives zero
    for mode, (item, parts) in modes.items():
        frequency = item.f
        figures[f"scc21_{mode}_max_db"] = in_band_greatest(frequency, rf.db(parts["cc"][:, 1, 0]), item.name)
        figures[f"scc11_{mode}_max_db"] = in_band_greatest(frequency, rf.db(parts["cc"][:, 0, 0]), item.name)
        figures[f"scd21_{mode}_max"] = in_band_greatest(frequency, np.abs(parts["cd"][:, 1, 0]), item.name)
        figures[f"sdc21_{mode}_max"] = in_band_greatest(frequency, np.abs(parts["dc"][:, 1, 0]), item.name)
        figures[f"sdc11_{mode}_max"] = in_band_greatest(frequency, np.abs(parts["dc"][:, 0, 0]), item.name)

    # stability of either mode's block, the other mode's ports matched
    for mode, (item, parts) in modes.items():
        frequency = item.f
        for kind, block in (("dm", parts["dd"]), ("cm", parts["cc"])):
            k_min, k_frequency = rawfile.least(frequency, rf.rollett_k(block), *rf.STABILITY_SPAN,
                                               item.name)
            figures[f"k_{kind}_{mode}_min"] = k_min
            figures[f"k_{kind}_{mode}_min_freq_ghz"] = k_frequency / 1e9
            figures[f"delta_{kind}_{mode}_max"] = rawfile.greatest(
                frequency, rf.delta(block), *rf.STABILITY_SPAN, item.name
            )[0]
            figures[f"mu_{kind}_{mode}_min"] = rawfile.least(
                frequency, rf.mu(block), *rf.STABILITY_SPAN, item.name
            )[0]

    return figures


def noise_figures(plot: rawfile.Plot) -> dict[str, float]:
    return noise.noise_figures(plot, DIFFERENTIAL_IMPEDANCE)


def mc_figures(network_hg: skrf.Network, noise_plot: rawfile.Plot, sdd21_min_db: float,
               nf_max_db: float) -> dict[str, float]:
    parts = blocks(network_hg)
    frequency = network_hg.f
    sdd21_least = rawfile.least(frequency, rf.db(parts["dd"][:, 1, 0]), *rf.BAND, network_hg.name)[0]
    nf_greatest = noise_figures(noise_plot)["nf_hg_max_db"]
    passed = sdd21_least >= sdd21_min_db and nf_greatest <= nf_max_db
    return {
        "pass": 1 if passed else 0,
        "sdd21_min_db": sdd21_least,
        "nf_max_db": nf_greatest,
        "scd21_max": in_band_greatest(frequency, np.abs(parts["cd"][:, 1, 0]), network_hg.name),
    }
