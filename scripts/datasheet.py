import argparse
import csv
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gurla import noise, rawfile, rf  # noqa: E402
from touchstone import corner_folders, view  # noqa: E402

CONFIGURATIONS = [
    ("signoff/gurla.toml", "build/signoff/gurla/spec/values.csv"),
    ("signoff/gurla_core.toml", "build/signoff/gurla_core/spec/values.csv"),
    ("signoff/gurla_ld.toml", "build/signoff/gurla_ld/spec/values.csv"),
]
ROWS = ROOT / "doc/datasheet_rows.rst"
PLOTS = ROOT / "doc/datasheet"
LINEARITY = PLOTS / "linearity.json"

COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
MODE_STYLES = {"hg": ("high gain", "-"), "lg": ("low gain", "--")}
SIZE = (5, 3.5)
DPI = 100
PLOT_SPAN = (1e9, 4e9)
COIL_SPAN = (0.5e9, 6e9)


class DatasheetError(ValueError):
    pass


# rows

def configuration(path: Path, root: Path = ROOT) -> list[tuple[dict, bool]]:
    try:
        with open(root / path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows = []
    if "include" in data:
        rows = [(row, True) for row, _ in configuration(Path(data["include"]), root)]
    own = [(row, False) for row in data.get("spec", [])]
    names = [row["name"] for row, _ in rows + own]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"{path}: rows {', '.join(repeated)} given twice")
    for row, _ in own + rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    return rows + own


def values(path: Path) -> dict[str, list[dict]]:
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: header {reader.fieldnames}, expected row,where,value,unit,netlist")
            lines = list(reader)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    result = {}
    for number, line in enumerate(lines, start=2):
        if None in line or None in line.values():
            raise DatasheetError(f"{path}:{number}: garbled line")
        try:
            line["value"] = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(line["value"]):
            raise DatasheetError(f"{path}:{number}: value is {line['value']}")
        result.setdefault(line["row"], []).append(line)
    if not result:
        raise DatasheetError(f"{path}: no values")
    return result


def margin(row: dict, value: float) -> float:
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row: dict, lines: list[dict]) -> dict:
    # least margin to the row's limits: the least value for a lower limit, the greatest for an upper one
    return min(lines, key=lambda line: margin(row, line["value"]))


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def view_of(row: dict, line: dict) -> str:
    if row["figure"].startswith("model."):
        return "model"
    if row["figure"].startswith("rules."):
        return "drawn GDS"
    return "schematic" if line["netlist"] == "schematic" else "extracted"


def row_table(config: str, values_path: str, root: Path = ROOT) -> list[list[str]]:
    rows = configuration(Path(config), root)
    measured = values(root / values_path)
    unknown = sorted(set(measured) - {row["name"] for row, _ in rows})
    if unknown:
        raise DatasheetError(f"{values_path}: rows {', '.join(unknown)} are not in {config}")
    table = []
    for row, locked in rows:
        about = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        unit = row.get("unit", "")
        source = "specification" if locked else "project"
        lines = measured.get(row["name"], [])
        if not lines:
            label = "model" if row["figure"].startswith("model.") else ""
            table.append([about, limit_text(row), "not measured", unit, "", label, source])
            continue
        for line in lines:
            if line["unit"] != unit:
                raise DatasheetError(f"{values_path}: row {row['name']} in {line['unit']!r}, {config} says {unit!r}")
        pick = worst(row, lines)
        table.append([about, limit_text(row), f"{pick['value']:.5g}", unit, pick["where"], view_of(row, pick), source])
    return table


def escape(cell: str) -> str:
    # a cell of one punctuation mark, such as %, would read as a section rule
    return f"\\{cell}" if len(cell) == 1 and not cell.isalnum() else cell


def rows_rst(configurations, run: str, root: Path = ROOT) -> str:
    text = [
        f"Generated by scripts/datasheet.py (``make datasheet``) from spec/values.csv of {run}. Worst is the"
        " value with the least margin to the row's limits at any corner, and a stretch row gates nothing.",
    ]
    header = ["Row", "Limit", "Worst", "Unit", "Corner", "View", "Set by"]
    for config, values_path in configurations:
        table = row_table(config, values_path, root)
        text += ["", f".. list-table:: {config}", "   :header-rows: 1", "   :widths: 44 14 10 6 14 8 10", ""]
        for cells in [header] + table:
            text.append(f"   * - {cells[0]}")
            text += [f"     - {escape(cell)}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(text) + "\n"


# plots

def figure(title: str, run: str, panels: int = 1):
    fig, axes = plt.subplots(1, panels, figsize=SIZE, dpi=DPI, squeeze=False)
    # long run labels wrap, so the title stays inside the figure
    fig.suptitle("\n".join(textwrap.wrap(f"{title}, {run}", 80)), fontsize=8)
    for axis in axes[0]:
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    return fig, axes[0]


def save(fig, name: str, output: Path) -> Path:
    fig.tight_layout()
    path = output / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def corner_legend(axis, modes: bool = True):
    handles = [plt.Line2D([], [], color=colour, linewidth=1) for colour in COLOURS.values()]
    labels = list(COLOURS)
    if modes:
        for label, style in MODE_STYLES.values():
            handles.append(plt.Line2D([], [], color="grey", linestyle=style, linewidth=1))
            labels.append(label)
    axis.legend(handles, labels, fontsize=6, loc="best")


def band(axis):
    axis.axvspan(rf.BAND[0] / 1e9, rf.BAND[1] / 1e9, color="0.9", zorder=0)


def load_sp(runs: Path) -> dict:
    return {corner: {mode: rf.load(folder / f"sp_{mode}.raw") for mode in MODE_STYLES}
            for corner, folder in corner_folders(runs, "sp").items()}


def s_plot(networks: dict, port: tuple[int, int], label: str, title: str, run: str, span, limits=()):
    fig, (axis,) = figure(title, run)
    band(axis)
    for corner, modes in networks.items():
        for mode, network in modes.items():
            keep = (network.f >= PLOT_SPAN[0]) & (network.f <= PLOT_SPAN[1])
            axis.plot(network.f[keep] / 1e9, rf.db(network.s[keep, port[0], port[1]]), color=COLOURS[corner],
                      linestyle=MODE_STYLES[mode][1], linewidth=1)
    for value, style in limits:
        axis.axhline(value, color="grey", linestyle=style, linewidth=0.8)
    axis.set_ylim(*span)
    axis.set_xlabel("Frequency (GHz)", fontsize=7)
    axis.set_ylabel(f"{label} (dB)", fontsize=7)
    corner_legend(axis)
    return fig


def plots(sp_runs: Path, noise_runs: Path, run: str, output: Path = PLOTS) -> list[Path]:
    sp_view = view(sp_runs, "sp")
    noise_view = view(noise_runs, "noise")
    networks = load_sp(sp_runs)
    spectra = {corner: noise.spectrum(rawfile.read(folder / "noise_hg.raw"))
               for corner, folder in corner_folders(noise_runs, "noise").items()}
    linearity = read_linearity(LINEARITY)
    output.mkdir(parents=True, exist_ok=True)
    written = []

    sp_run = f"{sp_view}, {run}"
    for name, port, label, span, limits in [("s21", (1, 0), "S21", (-40, 20), [(10, ":")]),
                                            ("s11", (0, 0), "S11", (-35, 2), [(-7, ":"), (-10, "-.")]),
                                            ("s22", (1, 1), "S22", (-15, 1), [])]:
        fig = s_plot(networks, port, label, f"{label}, both modes, four corners", sp_run, span, limits)
        written.append(save(fig, f"{name}.png", output))

    # noise figure
    fig, (axis,) = figure("Noise figure, high-gain mode, four corners", f"{noise_view}, {run}")
    for corner, (frequency, figure_db) in spectra.items():
        axis.plot(frequency / 1e9, figure_db, color=COLOURS[corner], linewidth=1)
    axis.axhline(5.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylim(0, 5.5)
    axis.set_xlabel("Frequency (GHz)", fontsize=7)
    axis.set_ylabel("NF (dB)", fontsize=7)
    corner_legend(axis, modes=False)
    written.append(save(fig, "nf.png", output))

    # stability
    fig, axes = figure("Rollett K (solid) and mu (dashed), four corners", sp_run, panels=2)
    for axis, mode in zip(axes, MODE_STYLES):
        for corner, modes in networks.items():
            network = modes[mode]
            keep = (network.f >= rf.STABILITY_SPAN[0]) & (network.f <= rf.STABILITY_SPAN[1])
            frequency = network.f[keep] / 1e9
            axis.plot(frequency, rf.rollett_k(network.s[keep]), color=COLOURS[corner], linewidth=1)
            axis.plot(frequency, rf.mu(network.s[keep]), color=COLOURS[corner], linestyle="--", linewidth=1)
        axis.axhline(1, color="grey", linestyle=":", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_ylim(0.5, 1e3)
        axis.set_title(MODE_STYLES[mode][0], fontsize=7)
        axis.set_xlabel("Frequency (GHz)", fontsize=7)
    axes[0].set_ylabel("K, mu", fontsize=7)
    corner_legend(axes[1], modes=False)
    written.append(save(fig, "stability.png", output))

    # gain step
    fig, (axis,) = figure("Gain step at 2.4 GHz, S21 high gain less S21 low gain", sp_run)
    steps = []
    for corner, modes in networks.items():
        index = rawfile.at(modes["hg"].f, rf.STEP_FREQUENCY, modes["hg"].name)
        if rawfile.at(modes["lg"].f, rf.STEP_FREQUENCY, modes["lg"].name) != index:
            raise DatasheetError(f"{corner}: the modes' frequency grids differ")
        steps.append(float(rf.db(modes["hg"].s[index, 1, 0]) - rf.db(modes["lg"].s[index, 1, 0])))
    bars = axis.bar(list(networks), steps, color=[COLOURS[corner] for corner in networks], width=0.5)
    axis.bar_label(bars, labels=[f"{step:.2f}" for step in steps], fontsize=7)
    for value in (10, 14):
        axis.axhline(value, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylim(8, 16)
    axis.set_ylabel("Step (dB)", fontsize=7)
    written.append(save(fig, "step.png", output))

    written.append(im3_plot(linearity, output))
    return written


def read_linearity(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file, run make linearity") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        for mode in MODE_STYLES:
            points = data["transistors"][mode]
            if not points:
                raise DatasheetError(f"{path}: no transistor points in {mode}")
            for point in points:
                for key in ("pin_dbm", "fundamental_dbm", "im3_dbm"):
                    float(point[key])
            float(data["model"][mode]["iip3_dbm"])
            float(data["model"][mode]["gain_db"])
        if data["view"] not in ("extracted", "schematic"):
            raise DatasheetError(f"{path}: view {data['view']!r}")
        str(data["run"])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: garbled ({error!r})") from None
    return data


def im3_plot(data: dict, output: Path) -> Path:
    fig, axes = figure(f"Two-tone products at tt, model (lines) against {data['view']} transistors (points)",
                       data["run"], panels=2)
    levels = np.linspace(-40, 0, 41)
    for axis, mode in zip(axes, MODE_STYLES):
        model = data["model"][mode]
        gain, iip3 = model["gain_db"], model["iip3_dbm"]
        axis.plot(levels, levels + gain, color="black", linewidth=1, label="fundamental")
        axis.plot(levels, 3 * levels - 2 * iip3 + gain, color="tab:red", linewidth=1, label="IM3")
        points = data["transistors"][mode]
        axis.plot([point["pin_dbm"] for point in points], [point["fundamental_dbm"] for point in points],
                  "o", color="black", markersize=4)
        axis.plot([point["pin_dbm"] for point in points], [point["im3_dbm"] for point in points],
                  "o", color="tab:red", markersize=4)
        axis.set_ylim(-110, 20)
        axis.set_title(f"{MODE_STYLES[mode][0]}, model IIP3 {iip3:.1f} dBm", fontsize=7)
        axis.set_xlabel("Input per tone (dBm)", fontsize=7)
    axes[0].set_ylabel("Output per tone (dBm)", fontsize=7)
    axes[0].legend(fontsize=6, loc="lower right")
    return save(fig, "im3.png", output)


def coil_plot(runs: Path, run: str, output: Path = PLOTS) -> Path:
    fig, axes = figure("Load coil L (left) and Q (right), LB grounded, four corners", f"{view(runs, 'coil')}, {run}",
                       panels=2)
    for corner, folder in corner_folders(runs, "coil").items():
        plot = rawfile.read(folder / "coil.raw")
        frequency = np.real(plot["frequency"])
        impedance = plot["v(la)"]
        if not np.iscomplexobj(impedance):
            raise DatasheetError(f"{folder / 'coil.raw'}: v(la) is not complex, not an ac run")
        shown = (frequency >= COIL_SPAN[0]) & (frequency <= COIL_SPAN[1])
        ghz = frequency[shown] / 1e9
        axes[0].plot(ghz, impedance.imag[shown] / (2 * np.pi * frequency[shown]) * 1e9, color=COLOURS[corner],
                     linewidth=1, label=corner)
        axes[1].plot(ghz, impedance.imag[shown] / impedance.real[shown], color=COLOURS[corner], linewidth=1)
    for axis, label in zip(axes, ("L (nH)", "Q")):
        band(axis)
        axis.set_xlabel("frequency (GHz)", fontsize=7)
        axis.set_ylabel(label, fontsize=7)
    axes[1].axhline(10, color="grey", linewidth=0.5, linestyle=":")
    axes[0].legend(fontsize=6, loc="upper left")
    return save(fig, "coil.png", output)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    rows_parser = commands.add_parser("rows")
    rows_parser.add_argument("--run", required=True, help="words naming the signoff runs and their commit")
    rows_parser.add_argument("--values", nargs=3, metavar=("GURLA", "GURLA_CORE", "GURLA_LD"),
                             help="values.csv of the three configurations, in that order")
    plots_parser = commands.add_parser("plots")
    plots_parser.add_argument("--sp", type=Path, required=True, help="--out folder of the sp bench's sim")
    plots_parser.add_argument("--noise", type=Path, required=True, help="--out folder of the noise bench's sim")
    plots_parser.add_argument("--run", required=True, help="words naming the sims and their commit")
    coil_parser = commands.add_parser("coil")
    coil_parser.add_argument("--coil", type=Path, required=True, help="--out folder of the coil bench's sim")
    coil_parser.add_argument("--run", required=True, help="words naming the sim and its commit")
    arguments = parser.parse_args(argv)

    if not arguments.run.strip():
        print("datasheet: name the run", file=sys.stderr)
        return 1
    try:
        if arguments.command == "rows":
            configurations = CONFIGURATIONS
            if arguments.values:
                configurations = [(config, path) for (config, _), path in zip(CONFIGURATIONS, arguments.values)]
            text = rows_rst(configurations, arguments.run)
            ROWS.write_text(text)
            print(ROWS)
        elif arguments.command == "coil":
            print(coil_plot(arguments.coil, arguments.run))
        else:
            for path in plots(arguments.sp, arguments.noise, arguments.run):
                print(path)
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
