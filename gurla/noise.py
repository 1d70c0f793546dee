import numpy as np
from scipy.constants import Boltzmann

from gurla import rawfile
from gurla.rf import BAND

SPOT_FREQUENCIES = {"2p1": 2.1e9, "2p4": 2.4e9, "2p7": 2.7e9}
SOURCE_RESISTANCE = 50.0
T0 = 290.0


def noise_factor(inoise, source_resistance: float = SOURCE_RESISTANCE) -> np.ndarray:
    # the benches make the source resistor noiseless, because ngspice would give it the circuit
    # temperature, and its noise at T0 is added here instead
    inoise = np.asarray(inoise, dtype=float)
    return 1 + inoise**2 / (4 * Boltzmann * T0 * source_resistance)


def noise_figure_db(inoise, source_resistance: float = SOURCE_RESISTANCE) -> np.ndarray:
    return 10 * np.log10(noise_factor(inoise, source_resistance))


def spectrum(plot: rawfile.Plot, source_resistance: float = SOURCE_RESISTANCE):
    frequency = plot["frequency"]
    inoise = plot["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        raise rawfile.RawfileError(f"{plot.path}: inoise_spectrum is complex, not a density")
    if not np.all(frequency > 0):
        raise rawfile.RawfileError(f"{plot.path}: frequency vector is not positive")
    if not np.all(inoise > 0):
        raise rawfile.RawfileError(f"{plot.path}: inoise_spectrum is not positive")
    return frequency, noise_figure_db(inoise, source_resistance)


def noise_figures(plot: rawfile.Plot,
                  source_resistance: float = SOURCE_RESISTANCE) -> dict[str, float]:
    frequency, figure = spectrum(plot, source_resistance)
    source = plot.path.name
    figures = {"nf_hg_max_db": rawfile.greatest(frequency, figure, *BAND, source)[0]}
    for label, target in SPOT_FREQUENCIES.items():
        figures[f"nf_{label}_db"] = float(figure[rawfile.at(frequency, target, source)])
    return figures
