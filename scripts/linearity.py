import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gurla import rawfile  # noqa: E402

CONFIG = "scripts/linearity.toml"
MODEL_CONFIG = "signoff/gurla.toml"
RAW = "twotone.raw"
MODES = {"hg": ("high gain", 0), "lg": ("low gain", 1)}
LEVELS_DBM = (-25, -15)
LOAD_RESISTANCE = 50.0

# the twotone deck's tolerances, checked in each run's option listing
TOLERANCES = {"reltol": 1e-5, "vntol": 1e-9, "abstol": 1e-12}
MAX_STEP = 2e-12

# the spline's sample spacing, far below the 2 ps step, so that it adds no product of its own
SAMPLE_SPACING = 0.5e-12

# third-order products closer than this to the floor are not taken as figures
FLOOR_MARGIN_DB = 10.0

# three transients at once, one thread each, because each takes most of an hour
JOBS = 3

WIDTH = 110

DATA = ROOT / "doc/datasheet/linearity.json"
RECORD = ROOT / "doc/linearity.rst"


class LinearityError(ValueError):
    pass


@dataclass
class Tones:
    pin_dbm: float
    low_dbm: float
    high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float
    floor_dbm: float

    @property
    def fundamental_dbm(self) -> float:
        return (self.low_dbm + self.high_dbm) / 2

    @property
    def im3_dbm(self) -> float:
        return max(self.im3_low_dbm, self.im3_high_dbm)

    @property
    def gain_db(self) -> float:
        return self.fundamental_dbm - self.pin_dbm

    @property
    def iip3_dbm(self) -> float:
        return self.pin_dbm + (self.fundamental_dbm - self.im3_dbm) / 2

    @property
    def above_floor_db(self) -> float:
        return self.im3_dbm - self.floor_dbm


def dbm(amplitude, load: float = LOAD_RESISTANCE) -> float:
    power = abs(amplitude) ** 2 / (2 * load)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def whole_cycles(frequency: float, length: float) -> int:
    cycles = frequency * length
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-6 * max(cycles, 1):
        raise LinearityError(
            f"{frequency / 1e9:g} GHz makes {cycles:.6g} cycles in {length * 1e9:g} ns,"
            " not a whole number"
        )
    return count


def amplitudes(time, values, start: float, length: float, frequencies,
               max_step: float = MAX_STEP) -> list[complex]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise LinearityError("time and values differ in shape")
    stop = start + length
    if time.size < 4 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        span = f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns" if time.size else "nothing"
        raise LinearityError(f"the run holds {span}, not the window {start * 1e9:g} to {stop * 1e9:g} ns")

    # breakpoints can repeat a time point, and the spline needs it once
    step = np.diff(time)
    if np.any(step < 0):
        raise LinearityError("time runs backwards")
    keep = np.concatenate([step > 0, [True]])
    time, values = time[keep], values[keep]

    inside = np.flatnonzero((time >= start) & (time <= stop))
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 2, time.size - 1)
    widest = np.diff(time[first:last + 1]).max()
    if widest > max_step * (1 + 1e-6):
        raise LinearityError(f"a {widest * 1e12:.3g} ps step in the window, more than {max_step * 1e12:g} ps")

    # spline onto a uniform grid over the window, then one dft bin for each frequency
    count = int(math.ceil(length / SAMPLE_SPACING))
    grid = start + length * np.arange(count) / count
    spline = CubicSpline(time[first:last + 1], values[first:last + 1])
    spectrum = np.fft.rfft(spline(grid))
    result = []
    for frequency in frequencies:
        index = whole_cycles(frequency, length)
        if index >= spectrum.size:
            raise LinearityError(f"{frequency / 1e9:g} GHz is above the grid's Nyquist frequency")
        result.append(2 * spectrum[index] / count)
    return result


def intermodulation(time, values, f1: float, f2: float, start: float, length: float, pin_dbm: float,
                    max_step: float = MAX_STEP) -> Tones:
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise LinearityError(f"tones at {f1:g} and {f2:g} Hz")
    low, high = sorted((f1, f2))
    spacing = high - low
    # bins an even number of half-spacings from the tones hold no odd-order product of them
    floor_frequencies = [(low + high) / 2, low - spacing / 2, high + spacing / 2]
    frequencies = [low, high, 2 * low - high, 2 * high - low] + floor_frequencies
    powers = [dbm(value) for value in amplitudes(time, values, start, length, frequencies, max_step)]
    return Tones(pin_dbm, powers[0], powers[1], powers[2], powers[3], max(powers[4:]))


def printed_figures(log: str) -> dict[str, float]:
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log):
        figures[name] = float(value)
    return figures


def check_options(log: str, source: str):
    for name, wanted in TOLERANCES.items():
        found = re.findall(rf"(?m)^{name}\s+\(\w+\)\s*=\s*(\S+)\s*$", log)
        if not found:
            raise LinearityError(f"{source}: no {name} in the option listing")
        if float(found[-1]) != wanted:
            raise LinearityError(f"{source}: {name} is {found[-1]} in the run, not {wanted:g}")


def run_tones(folder) -> Tones:
    folder = Path(folder)
    log_path = folder / "run.log"
    try:
        log = log_path.read_text()
    except FileNotFoundError:
        raise LinearityError(f"{log_path}: no such file") from None
    check_options(log, str(log_path))
    printed = printed_figures(log)
    missing = [name for name in ("f1", "f2", "tsettle", "twindow", "ttight", "pin") if name not in printed]
    if missing:
        raise LinearityError(f"{log_path}: the deck printed no {', '.join(missing)}")
    if printed["tsettle"] < printed["ttight"]:
        raise LinearityError(f"{log_path}: the window starts before the tolerances are tightened")

    # the mixer's input returns to the chip's ground, so the output is taken across the port
    plot = rawfile.read(folder / RAW)
    time = plot["time"]
    output, ground = plot["v(rfout)"], plot["v(vsschip)"]
    if np.iscomplexobj(output) or np.iscomplexobj(ground):
        raise rawfile.RawfileError(f"{plot.path}: v(rfout) or v(vsschip) is complex, not a transient")
    values = output - ground
    start = printed["tsettle"]
    return intermodulation(time, values, printed["f1"], printed["f2"], start, printed["twindow"],
                           printed["pin"])


def post() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        tones = run_tones(folder)
    except (OSError, ValueError) as error:
        print(f"linearity post: {error}", file=sys.stderr)
        return 1
    figures = {
        "tone_low_dbm": tones.low_dbm,
        "tone_high_dbm": tones.high_dbm,
        "im3_low_dbm": tones.im3_low_dbm,
        "im3_high_dbm": tones.im3_high_dbm,
        "floor_dbm": tones.floor_dbm,
        "gain_db": tones.gain_db,
        "iip3_dbm": tones.iip3_dbm,
    }
    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


def folder_name(mode: str, level: float) -> str:
    return f"build/signoff/twotone-{mode}{level:+g}"


def run_folder(mode: str, level: float) -> Path:
    # signoff names a run's folder after its corner and the --at settings
    runs = sorted((ROOT / folder_name(mode, level) / "spec/twotone").glob("tt_*"))
    if len(runs) != 1:
        raise LinearityError(f"{folder_name(mode, level)}: {len(runs)} runs of twotone at tt, expected one")
    return runs[0]


def simulate(mode: str, level: float) -> str:
    command = ["signoff", "sim", CONFIG, "twotone", "--corner", "tt", "-j", "1",
               "--at", f"lowgain={MODES[mode][1]}", "--at", f"pin={level:g}", "--out", folder_name(mode, level)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise LinearityError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return " ".join(command)


def model_figures() -> dict[str, float]:
    # the model bench prints its figures into its own log, which holds more than sim's summary line
    out = "build/signoff/twotone-model"
    command = ["signoff", "sim", MODEL_CONFIG, "model", "--corner", "tt", "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / out / "spec/model/tt/command.log"
    try:
        figures = printed_figures(log.read_text())
    except FileNotFoundError:
        raise LinearityError(f"{' '.join(command)} left no {log}:\n{done.stdout}{done.stderr}") from None
    needed = ["iip3_hg_dbm", "iip3_lg_dbm", "model_s21_hg_db", "model_s21_lg_db"]
    absent = [name for name in needed if name not in figures or not math.isfinite(figures[name])]
    if absent:
        raise LinearityError(f"{' '.join(command)} printed no {', '.join(absent)}:\n{done.stdout}{done.stderr}")
    return figures


def measured() -> dict[str, list[Tones]]:
    results = {}
    for mode in MODES:
        results[mode] = []
        for level in LEVELS_DBM:
            tones = run_tones(run_folder(mode, level))
            if abs(tones.pin_dbm - level) > 1e-9:
                raise LinearityError(f"{folder_name(mode, level)} ran at {tones.pin_dbm:g} dBm, not {level:g}")
            results[mode].append(tones)
    return results


def slope(low: Tones, high: Tones, attribute: str) -> float:
    return (getattr(high, attribute) - getattr(low, attribute)) / (high.pin_dbm - low.pin_dbm)


def table(header, rows) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def view(folder: Path) -> str:
    # signoff writes the cells of each run beside its deck, and marks an extracted core
    try:
        cells = (folder / "cells.spice").read_text()
    except FileNotFoundError:
        raise LinearityError(f"{folder / 'cells.spice'}: no such file") from None
    return "extracted" if "extracted by Magic" in cells else "schematic"


def record(results: dict[str, list[Tones]], model: dict[str, float], run: str, settings: dict,
           netlist: str) -> str:
    f1, f2 = settings["f1"], settings["f2"]
    text = ["Two-tone linearity", "==================", ""]
    text.append(
        f"The whole LNA (cells/gurla.sp with the {netlist} gurla_core, the board, bonds and load coil attached) is"
        " driven by two equal tones through the 50 ohm input port, with the supply, IREF, MODE, output port and"
        " mixer switch of benches/fixture.sp. The output port and the switch return to the chip's ground"
        " (VSSCHIP), and the output is read across the port. A 1 Mohm resistor from the chip's ground to the board's"
        " stands for the die attach, because without it the first step from the operating point can stop with a"
        " timestep too small; the ground bonds are about an ohm at the tones."
        f" The tones are at {f1 / 1e9:g} and {f2 / 1e9:g} GHz, so the third-order products fall at"
        f" {(2 * f1 - f2) / 1e9:g} and {(2 * f2 - f1) / 1e9:g} GHz. The transient runs with a 2 ps step. After its"
        f" first {settings['ttight'] * 1e9:g} ns it runs with reltol 1e-5, vntol 1e-9 and abstol 1e-12, which each"
        f" run's option listing must show. The first {settings['ttight'] * 1e9:g} ns run at the header's tolerances,"
        " because at the tighter ones the first step from the operating point can stop with a timestep too small."
        " The first"
        f" {settings['tsettle'] * 1e9:g} ns are left to settle, and the next {settings['twindow'] * 1e9:g} ns, a whole"
        " number of beat periods, are resampled by a cubic spline and transformed. Powers are those delivered to"
        " the 50 ohm port, and the input level is the available power of each tone."
    )
    text.append("")
    text.append(
        "The numerical floor is the greatest of the bins halfway between the tones and half a spacing outside"
        " them, where no odd-order product of the tones falls. IIP3 is the input level plus half the difference"
        " between the mean fundamental and the greater third-order product."
    )
    text.append("")
    text.append(
        f"Generated by scripts/linearity.py, run: {run}. Each row below is one"
        f" ``signoff sim {CONFIG} twotone --corner tt`` with lowgain and pin set by ``--at``, and the model's"
        f" figures come from ``signoff sim {MODEL_CONFIG} model --corner tt``. Transistor figures are {netlist},"
        " model figures are the model's. The record is kept outside CI."
    )
    text.append("")

    text += ["Tones", "-----", ""]
    rows = []
    for mode, series in results.items():
        for tones in series:
            rows.append([MODES[mode][0], f"{tones.pin_dbm:g}", f"{tones.low_dbm:.2f}", f"{tones.high_dbm:.2f}",
                         f"{tones.im3_low_dbm:.2f}", f"{tones.im3_high_dbm:.2f}", f"{tones.floor_dbm:.1f}",
                         f"{tones.gain_db:.2f}", f"{tones.iip3_dbm:.2f}"])
    text.append(table(["Mode", "Input per tone (dBm)", f"{f1 / 1e9:g} GHz (dBm)", f"{f2 / 1e9:g} GHz (dBm)",
                       f"{(2 * f1 - f2) / 1e9:g} GHz (dBm)", f"{(2 * f2 - f1) / 1e9:g} GHz (dBm)", "Floor (dBm)",
                       "Gain (dB)", "IIP3 (dBm)"], rows))

    text += ["IIP3", "----", ""]
    text.append(
        f"Slopes are taken between {LEVELS_DBM[0]:g} and {LEVELS_DBM[-1]:g} dBm per tone. The transistors' IIP3 is"
        f" the one at {LEVELS_DBM[0]:g} dBm, where compression is least."
    )
    text.append("")
    rows = []
    for mode, series in results.items():
        low, high = series[0], series[-1]
        model_iip3 = model[f"iip3_{mode}_dbm"]
        rows.append([MODES[mode][0], f"{slope(low, high, 'fundamental_dbm'):.2f}",
                     f"{slope(low, high, 'im3_dbm'):.2f}", f"{low.iip3_dbm:.2f}", f"{high.iip3_dbm:.2f}",
                     f"{model_iip3:.2f}", f"{model_iip3 - low.iip3_dbm:+.2f}"])
    text.append(table(["Mode", "Fundamental slope (dB/dB)", "IM3 slope (dB/dB)",
                       f"IIP3 at {LEVELS_DBM[0]:g} dBm (dBm)", f"IIP3 at {LEVELS_DBM[-1]:g} dBm (dBm)",
                       "Model IIP3 (dBm)",
                       "Model less transistors (dB)"], rows))
    text += comparison(results, model)
    return "\n".join(wrap(line) for line in text)


def wrap(line: str) -> str:
    # paragraphs wrap at 110 columns, tables and headings stay as they are
    if line.startswith((" ", ".")) or len(line) <= WIDTH:
        return line
    return textwrap.fill(line, WIDTH, break_on_hyphens=False)


def comparison(results: dict[str, list[Tones]], model: dict[str, float]) -> list[str]:
    transistors = {mode: series[0].iip3_dbm for mode, series in results.items()}
    excess = {mode: model[f"iip3_{mode}_dbm"] - transistors[mode] for mode in MODES}
    drift = {mode: series[-1].iip3_dbm - series[0].iip3_dbm for mode, series in results.items()}
    text = ["Model against transistors", "-------------------------", ""]

    if all(value > 0 for value in excess.values()):
        summary = "The model's IIP3 lies above the transistors' in both modes"
    elif all(value < 0 for value in excess.values()):
        summary = "The model's IIP3 lies below the transistors' in both modes"
    else:
        summary = "The model's IIP3 lies above the transistors' in one mode and below in the other"
    text.append(
        f"{summary}, by {excess['hg']:+.2f} dB in high gain and {excess['lg']:+.2f} dB in low gain. The model"
        " expands the channel current of M1, M2 and M3 to third order in each device's own vgs, vds and vbs and"
        " injects the second-order products into the linear network at the tone spacing and at twice the tone,"
        " and it takes the third-order product at 2.4 GHz."
        " Its capacitances, among them the junctions at the cascode node and the mixer switch's gate on RFOUT,"
        " stay linear, and it has no term above third order. These runs do not separate which of the two makes"
        " the difference."
    )
    text.append("")

    text.append(
        f"Between {LEVELS_DBM[0]:g} and {LEVELS_DBM[-1]:g} dBm a tone the transistors' IIP3 moves by"
        f" {drift['hg']:+.2f} dB in high gain and {drift['lg']:+.2f} dB in low gain. A third-order model gives"
        " the same IIP3 at every level, so it is compared with the transistors at the lower level."
    )
    text.append("")
    return text


def data(results: dict[str, list[Tones]], model: dict[str, float], run: str, settings: dict,
         netlist: str) -> dict:
    return {
        "run": run,
        "view": netlist,
        "f1_hz": settings["f1"],
        "f2_hz": settings["f2"],
        "transistors": {
            mode: [{"pin_dbm": tones.pin_dbm, "fundamental_dbm": tones.fundamental_dbm, "im3_dbm": tones.im3_dbm,
                    "floor_dbm": tones.floor_dbm, "iip3_dbm": tones.iip3_dbm} for tones in series]
            for mode, series in results.items()
        },
        "model": {mode: {"iip3_dbm": model[f"iip3_{mode}_dbm"], "gain_db": model[f"model_s21_{mode}_db"]}
                  for mode in MODES},
    }


def check_results(results: dict[str, list[Tones]]):
    for mode, series in results.items():
        for tones in series:
            if tones.above_floor_db < FLOOR_MARGIN_DB:
                raise LinearityError(
                    f"{MODES[mode][0]} at {tones.pin_dbm:g} dBm: the third-order product is only"
                    f" {tones.above_floor_db:.1f} dB above the numerical floor"
                )


def settings_of(folder: Path) -> dict:
    printed = printed_figures((folder / "run.log").read_text())
    return {name: printed[name] for name in ("f1", "f2", "tsettle", "twindow", "ttight")}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="linearity.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post")
    simulate_parser = commands.add_parser("simulate")
    simulate_parser.add_argument("--jobs", type=int, default=JOBS)
    record_parser = commands.add_parser("record")
    record_parser.add_argument("--run", required=True, help="words naming the run and its commit")
    arguments = parser.parse_args(argv)

    if arguments.command == "post":
        return post()

    try:
        if arguments.command == "simulate":
            cases = [(mode, level) for mode in MODES for level in LEVELS_DBM]
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                for command in pool.map(lambda case: simulate(*case), cases):
                    print(command)
            return 0

        results = measured()
        check_results(results)
        folders = [run_folder(mode, level) for mode in MODES for level in LEVELS_DBM]
        settings = settings_of(folders[0])
        netlist = view(folders[0])
        for folder in folders[1:]:
            if settings_of(folder) != settings:
                raise LinearityError(f"{folder} ran with other tones or another window")
            if view(folder) != netlist:
                raise LinearityError(f"{folder} ran on the {view(folder)} core, {folders[0]} on the {netlist}")
        model = model_figures()
    except (OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    RECORD.write_text(record(results, model, arguments.run, settings, netlist))
    DATA.parent.mkdir(parents=True, exist_ok=True)
    DATA.write_text(json.dumps(data(results, model, arguments.run, settings, netlist), indent=1) + "\n")
    for mode, series in results.items():
        for tones in series:
            print(f"{mode} {tones.pin_dbm:+g} dBm: fundamental {tones.fundamental_dbm:.2f} dBm,"
                  f" im3 {tones.im3_dbm:.2f} dBm, floor {tones.floor_dbm:.1f} dBm, iip3 {tones.iip3_dbm:.2f} dBm")
        print(f"{mode}: im3 slope {slope(series[0], series[-1], 'im3_dbm'):.2f},"
              f" iip3 {series[0].iip3_dbm:.2f} dBm, model {model[f'iip3_{mode}_dbm']:.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
