import numpy as np
import skrf

from gurla import rawfile

BAND = (2.1e9, 2.7e9)
STABILITY_SPAN = (0.1e9, 10e9)
STEP_FREQUENCY = 2.4e9
REFERENCE_IMPEDANCE = 50.0


def network(plot: rawfile.Plot, z0: float = REFERENCE_IMPEDANCE) -> skrf.Network:
    frequency = plot["frequency"]
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    if not np.all(frequency > 0):
        raise rawfile.RawfileError(f"{plot.path}: frequency vector is not positive")
    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=plot.path.name
    )


def load(path, z0: float = REFERENCE_IMPEDANCE) -> skrf.Network:
    return network(rawfile.read(path), z0)


def db(values) -> np.ndarray:
    return 20 * np.log10(np.abs(values))


def delta(s) -> np.ndarray:
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def mu(s) -> np.ndarray:
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - determinant * np.conj(s11)) + np.abs(s12 * s21))


def rollett_k_excess(s) -> np.ndarray:
    # K - 1 from Z or Y, 2 (Re g11 Re g22 - (Re sqrt(g12 g21))^2) / |g12 g21|, where every term
    # scales with the loss, so no numbers near one are subtracted as in the S form.
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    product = s12 * s21
    open_determinant = (1 - s11) * (1 - s22) - product
    short_determinant = (1 + s11) * (1 + s22) - product

    # normalized Z where I - S is better conditioned, Y otherwise
    use_z = np.abs(open_determinant) >= np.abs(short_determinant)
    determinant = np.where(use_z, open_determinant, short_determinant)
    sign = np.where(use_z, 1.0, -1.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        g11 = ((1 + sign * s11) * (1 - sign * s22) + product) / determinant
        g22 = ((1 - sign * s11) * (1 + sign * s22) + product) / determinant
        g12_g21 = 4 * product / determinant**2
        root = np.sqrt(g12_g21)
        excess = 2 * (g11.real * g22.real - root.real**2) / np.abs(g12_g21)
    excess = np.where(np.abs(g12_g21) > 0, excess, np.inf)

    # neither Z nor Y exists for an ideal through or transformer, so the S form is kept there
    s_form = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(s11 * s22 - product) ** 2
              - 2 * np.abs(product))
    with np.errstate(divide="ignore", invalid="ignore"):
        s_form = s_form / (2 * np.abs(product))
    return np.where(determinant != 0, excess, s_form)


def rollett_k(s) -> np.ndarray:
    return 1 + rollett_k_excess(s)


def sp_figures(high: skrf.Network, low: skrf.Network) -> dict[str, float]:
    figures = {}

    # in band
    f_high, s_high = high.f, high.s
    f_low, s_low = low.f, low.s
    figures["s21_hg_min_db"] = rawfile.least(f_high, db(s_high[:, 1, 0]), *BAND, high.name)[0]
    figures["s11_hg_max_db"] = rawfile.greatest(f_high, db(s_high[:, 0, 0]), *BAND, high.name)[0]
    figures["s11_lg_max_db"] = rawfile.greatest(f_low, db(s_low[:, 0, 0]), *BAND, low.name)[0]
    figures["s22_hg_max_db"] = rawfile.greatest(f_high, db(s_high[:, 1, 1]), *BAND, high.name)[0]

    # gain step
    s21_high = float(db(s_high[rawfile.at(f_high, STEP_FREQUENCY, high.name), 1, 0]))
    s21_low = float(db(s_low[rawfile.at(f_low, STEP_FREQUENCY, low.name), 1, 0]))
    figures["s21_hg_2p4_db"] = s21_high
    figures["s21_lg_2p4_db"] = s21_low
    figures["step_db"] = s21_high - s21_low

    # stability
    for mode, item in (("hg", high), ("lg", low)):
        frequency, s = item.f, item.s
        k_min, k_frequency = rawfile.least(frequency, rollett_k(s), *STABILITY_SPAN, item.name)
        figures[f"k_{mode}_min"] = k_min
        figures[f"k_{mode}_min_freq_ghz"] = k_frequency / 1e9
        figures[f"delta_{mode}_max"] = rawfile.greatest(
            frequency, delta(s), *STABILITY_SPAN, item.name
        )[0]
        figures[f"mu_{mode}_min"] = rawfile.least(frequency, mu(s), *STABILITY_SPAN, item.name)[0]

    return figures
