import math
import os
import sys
from pathlib import Path

from gurla import mixed, noise, rawfile, rf

# specification limits for S21 and noise figure, high-gain mode
S21_MIN_DB = 10.0
NF_MAX_DB = 5.0


def sp_bench(folder: Path) -> dict[str, float]:
    high = rf.load(folder / "sp_hg.raw")
    low = rf.load(folder / "sp_lg.raw")
    return rf.sp_figures(high, low)


def noise_bench(folder: Path) -> dict[str, float]:
    return noise.noise_figures(rawfile.read(folder / "noise_hg.raw"))


def mc_bench(folder: Path) -> dict[str, float]:
    network = rf.load(folder / "sp_hg.raw")
    s21_min_db = rawfile.least(network.f, rf.db(network.s[:, 1, 0]), *rf.BAND, network.name)[0]
    nf_max_db = noise_bench(folder)["nf_hg_max_db"]
    passed = s21_min_db >= S21_MIN_DB and nf_max_db <= NF_MAX_DB
    return {"s21_min_db": s21_min_db, "nf_max_db": nf_max_db, "pass": 1 if passed else 0}


def diff_sp_bench(folder: Path) -> dict[str, float]:
    return mixed.sp_figures(mixed.load(folder / "sp_hg.raw"), mixed.load(folder / "sp_lg.raw"))


def diff_noise_bench(folder: Path) -> dict[str, float]:
    return mixed.noise_figures(rawfile.read(folder / "noise_hg.raw"))


def diff_mc_bench(folder: Path) -> dict[str, float]:
    return mixed.mc_figures(mixed.load(folder / "sp_hg.raw"), rawfile.read(folder / "noise_hg.raw"),
                            S21_MIN_DB, NF_MAX_DB)


BENCHES = {"sp": sp_bench, "noise": noise_bench, "mc": mc_bench,
           "diff_sp": diff_sp_bench, "diff_noise": diff_noise_bench, "diff_mc": diff_mc_bench}


def figures(bench: str, folder) -> dict[str, float]:
    results = BENCHES[bench](Path(folder))
    for name, value in results.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return results


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gurla.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"gurla.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not Path(folder).is_dir():
        print(f"gurla.post {bench}: SIGNOFF_DIR {folder} is not a folder", file=sys.stderr)
        return 1

    try:
        results = figures(bench, folder)
    except (OSError, ValueError) as error:
        print(f"gurla.post {bench}: {error}", file=sys.stderr)
        return 1

    # shortest repr round-trips, so a figure at its limit is never rounded across it
    for name, value in results.items():
        print(f"{name} = {value if isinstance(value, int) else repr(float(value))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
