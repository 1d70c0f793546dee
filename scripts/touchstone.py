import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gurla import rawfile, rf  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
MODES = {"hg": ("high gain", "sp_hg.raw"), "lg": ("low gain", "sp_lg.raw")}


def view(runs: Path, bench: str) -> str:
    # the netlist column of the run's own values says whether the core was extracted
    path = runs / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        raise rawfile.RawfileError(f"{path}: no such file") from None
    netlists = {row.get("netlist") for row in rows}
    if not rows or None in netlists or "" in netlists:
        raise rawfile.RawfileError(f"{path}: no netlist column for the {bench} bench's rows")
    if len(netlists) != 1:
        raise rawfile.RawfileError(f"{path}: mixed netlists {', '.join(sorted(netlists))}")
    return "schematic" if netlists == {"schematic"} else "extracted"


def corner_folders(runs: Path, bench: str) -> dict[str, Path]:
    folders = {}
    for corner in CORNERS:
        folder = runs / "spec" / bench / corner
        if not folder.is_dir():
            raise rawfile.RawfileError(f"{folder}: no {bench} run at {corner}")
        folders[corner] = folder
    return folders


def networks(runs: Path):
    for corner, folder in corner_folders(runs, "sp").items():
        for mode, (_, name) in MODES.items():
            yield corner, mode, rf.load(folder / name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="touchstone.py")
    parser.add_argument("runs", type=Path, help="--out folder of a signoff sim of the sp bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="words naming the run, written into every file")
    arguments = parser.parse_args(argv)

    try:
        netlist = view(arguments.runs, "sp")
        loaded = list(networks(arguments.runs))
    except (OSError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    arguments.output.mkdir(parents=True, exist_ok=True)
    for corner, mode, network in loaded:
        name = f"gurla_{corner}_{mode}"
        network.name = name
        network.comments = (f" Gurla LNA, {MODES[mode][0]} mode, corner {corner}, {netlist} core"
                            f" with board, bonds and load coil\n {arguments.run}\n"
                            " written by scripts/touchstone.py")
        network.write_touchstone(name, dir=arguments.output, form="ri")
        print(arguments.output / f"{name}.s2p")
    return 0


if __name__ == "__main__":
    sys.exit(main())
