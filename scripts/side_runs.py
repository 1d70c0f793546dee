import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gurla.toml"
COLUMNS = ["s21_hg", "s11_hg", "s11_lg", "gain_step", "nf_hg", "k_hg", "k_lg"]
LIMITS = ROOT / "signoff/gurla.limits.toml"
BENCH_ROWS = {"sp": ["s21_hg", "s11_hg", "s11_lg", "gain_step", "k_hg", "delta_hg", "k_lg", "delta_lg"], "noise": ["nf_hg"]}

# src assembly: two down-bonds coupled by ksrc 0.3, so each bond is 2 Ls / 1.3 for an effective Ls
LS_CASES = [
    ("Ls 0.49 nH effective, nominal (two 0.75 nH bonds)", None),
    ("Ls 0.34 nH effective, 0.7 times (two 0.53 nH bonds)", "lsrc=0.343n"),
    ("Ls 0.74 nH effective, 1.5 times (two 1.13 nH bonds)", "lsrc=0.735n"),
    ("input pads at 1.5 times (46.5 fF)", "padx=15.5f"),
]

# ground return: ten down-bonds on five vss pads, model value 0.5 nH each
RETURNS = ["0", "0.25n", "0.5n", "0.75n", "0.85n", "1n"]
RETURN_CORNERS = ["tt", "slow_cold"]
NETLISTS = set()

# every ground and supply bond at twice its model value, all four corners
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
DOUBLE_BONDS = ["lreturn=1n", "lsupply=2n"]

# ground and supply bonds at half and twice their model values, together and alone, all four corners
BOND_CASES = [
    ("model values (0.5 nH ground, 1 nH supply)", []),
    ("both at half (0.25 nH ground, 0.5 nH supply)", ["lreturn=0.25n", "lsupply=0.5n"]),
    ("both at twice (1 nH ground, 2 nH supply)", DOUBLE_BONDS),
    ("ground at half (0.25 nH)", ["lreturn=0.25n"]),
    ("supply at half (0.5 nH)", ["lsupply=0.5n"]),
    ("ground at twice (1 nH)", ["lreturn=1n"]),
    ("supply at twice (2 nH)", ["lsupply=2n"]),
]
# the project's goals under bond spread: the step within its step_centred row, and K of at least 2
STEP_ROW = "step_centred"
K_GOAL = 2.0

# supply impedance between the chip's vdd and vss nets, from the side-run configuration
SIDE_CONFIG = "scripts/side_runs.toml"
SUPPLY_RUN = ROOT / "build/signoff/side-supply"
SUPPLY_POINTS_GHZ = [0.1, 0.5, 1.0, 1.4, 2.1, 2.4, 2.7, 5.0, 10.0]


def source_commit():
    # names the commit that the runs are made from, and says so where the sources differ from it
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        sys.exit(f"git rev-parse failed in {ROOT}: {head.stderr}")
    sources = ["cells", "layout", "benches", "gurla", "scripts", "signoff", "Makefile", "requirements.txt"]
    changed = subprocess.run(["git", "status", "--porcelain", "--"] + sources, cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0:
        sys.exit(f"git status failed in {ROOT}: {changed.stderr}")
    dirty = " with uncommitted changes to its sources" if changed.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{dirty}"


RESULTS = {}


def run(bench, corner, change, config=CONFIG, out=ROOT / "build/signoff/side-runs"):
    changes = [change] if isinstance(change, str) else list(change or [])
    # sections share cases, and each is simulated once
    key = (bench, corner, tuple(changes), config)
    if key in RESULTS:
        return RESULTS[key]

    # a folder of its own, so that the side runs, make prelayout and make crossings can run side by side
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for item in changes:
        command += ["--at", item]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # first line lists every printed figure, then one verdict line for each row
    first = done.stdout.splitlines()[0] if done.stdout else ""
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", first.partition(": ")[2])}
    values, missed = {}, []
    # sim names the netlist only where it is not the extracted one
    for name, verdict, netlist, value in re.findall(r"(?m)^row (\w+), (met|missed)(?: on the ([\w ]+?))?: (\S+)", done.stdout):
        values[name] = float(value)
        NETLISTS.add(netlist or "extracted")
        if verdict == "missed":
            missed.append(name)

    # a missed row ends sim with a non-zero code, anything else that does is a failed run
    absent = set(BENCH_ROWS[bench]) - set(values)
    if absent or (done.returncode != 0 and not missed):
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    RESULTS[key] = values, missed, figures
    return values, missed, figures


def case(corner, change, benches):
    values, missed, figures = {}, [], {}
    for bench in benches:
        bench_values, bench_missed, bench_figures = run(bench, corner, change)
        values |= bench_values
        missed += bench_missed
        figures |= bench_figures
    return values, missed, figures


def table(header, rows):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for row in [header] + rows:
        for position, cell in enumerate(row):
            print(f"   {'* -' if position == 0 else '  -'} {cell}")
    print()


def stretch_rows():
    with open(LIMITS, "rb") as stream:
        return {row["name"] for row in tomllib.load(stream)["spec"] if row.get("stretch")}


def step_goal():
    with open(ROOT / CONFIG, "rb") as stream:
        rows = [row for row in tomllib.load(stream).get("spec", []) if row["name"] == STEP_ROW]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        sys.exit(f"{CONFIG} has no row {STEP_ROW} with a min and a max")
    return rows[0]["min"], rows[0]["max"]


def goals_missed(values, step_range):
    low, high = step_range
    missed = [] if low <= values["gain_step"] <= high else ["step"]
    return missed + [name for name, row in (("K HG", "k_hg"), ("K LG", "k_lg")) if values[row] < K_GOAL]


def cells(values, missed, columns, stretch):
    named = [f"{row} (stretch)" if row in stretch else row for row in missed]
    return [f"{values[column]:.2f}" for column in columns] + [", ".join(named) or "none"]


def first_miss(sweep, rows):
    for lreturn, (values, missed, figures) in sweep:
        hit = [row for row in rows if row in missed]
        if hit:
            return lreturn, hit, values, figures
    return None


def supply_impedance(corners):
    command = ["signoff", "sim", SIDE_CONFIG, "supply", "--corner", ",".join(corners), "-j", "2", "--out", str(SUPPLY_RUN)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    curves = {}
    for corner in corners:
        for mode in ("hg", "lg"):
            path = SUPPLY_RUN / "spec/supply" / corner / f"supply_{mode}.txt"
            try:
                rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
                frequency = [float(row[0]) for row in rows]
                magnitude = [float(row[1]) for row in rows]
            except (OSError, ValueError, IndexError) as error:
                sys.exit(f"{path}: {error}")
            if len(frequency) < 2:
                sys.exit(f"{path}: no sweep")
            curves[corner, mode] = (frequency, magnitude)
    return curves


def at_frequency(curve, ghz):
    frequency, magnitude = curve
    target = ghz * 1e9
    if not frequency[0] <= target <= frequency[-1]:
        sys.exit(f"{ghz} GHz is outside the supply sweep")
    for index in range(1, len(frequency)):
        if frequency[index] >= target:
            low, high = frequency[index - 1], frequency[index]
            share = (target - low) / (high - low)
            return magnitude[index - 1] + share * (magnitude[index] - magnitude[index - 1])


def nanohenry(text):
    return float(text.rstrip("n") or 0) if text != "0" else 0.0


def main():
    # taken before the runs, so that an edit made while they run is not named as theirs
    commit = source_commit()
    stretch = stretch_rows()
    nominal = []
    for label, change in LS_CASES:
        nominal.append((label, case("tt", change, ["sp", "noise"])))

    doubled = [(corner, case(corner, DOUBLE_BONDS, ["sp"])) for corner in CORNERS]
    step_range = step_goal()
    bonds = [(corner, label, case(corner, change, ["sp"])) for label, change in BOND_CASES for corner in CORNERS]
    curves = supply_impedance(CORNERS)

    sweeps = {}
    for corner in RETURN_CORNERS:
        benches = ["sp", "noise"] if corner == "tt" else ["sp"]
        sweeps[corner] = [(lreturn, case(corner, f"lreturn={lreturn}", benches)) for lreturn in RETURNS]

    print("Sensitivity runs")
    print("================")
    print()
    print("Generated by scripts/side_runs.py (make side-runs) from `signoff sim` of the sp and noise benches on the")
    print(f"{' and '.join(sorted(NETLISTS))} netlist of gurla_core, with the board, bonds and drawn load coil of"
          " cells/gurla.sp and the")
    print("output port and mixer switch of benches/fixture.sp on the chip's ground. S21 is the least and S11 and NF")
    print("the greatest over 2.1 to 2.7 GHz, in dB, the step is taken at 2.4 GHz, and K is the least over 0.1 to")
    print("10 GHz. A row is missed as signoff judges it at that corner, delta rows included, and stretch rows are")
    print("marked as such.")
    print()
    print(f"Run on {commit}.")
    print()

    print("Degeneration and pads")
    print("---------------------")
    print()
    print("The src assembly is two down-bonds coupled by k 0.3, each sized 2 Ls / 1.3 so that the pair in parallel")
    print("gives the effective Ls named in the case. The ground return stays at its model value (0.5 nH a bond).")
    print("Run at tt.")
    print()
    header = ["Case"] + COLUMNS + ["Rows missed"]
    table(header, [[label] + cells(values, missed, COLUMNS, stretch) for label, (values, missed, figures) in nominal])

    print("Ground return")
    print("-------------")
    print()
    print("The chip's vss reaches the board through ten down-bonds on five pads, lreturn each, coupled to their")
    print("neighbours as in cells/gurla_match.sp. The sweep runs from zero to twice the model value of 0.5 nH.")
    print("At slow_cold only the sp bench is run, so NF is not given there.")
    print()
    for corner in RETURN_CORNERS:
        columns = COLUMNS if corner == "tt" else [column for column in COLUMNS if column != "nf_hg"]
        header = ["lreturn (nH)"] + columns + ["K HG least at (GHz)", "Rows missed"]
        rows = []
        for lreturn, (values, missed, figures) in sweeps[corner]:
            row = [f"{nanohenry(lreturn):.2f}"] + cells(values, missed, columns, stretch)
            row.insert(-1, f"{figures['k_hg_min_freq_ghz']:.2f}")
            rows.append(row)
        print(f"At {corner}:")
        print()
        table(header, rows)

    print("Ground and supply bonds doubled")
    print("-------------------------------")
    print()
    print("Every ground bond at 1 nH and every supply bond at 2 nH, twice their model values, at the four corners.")
    print("Only the sp bench is run.")
    print()
    columns = [column for column in COLUMNS if column != "nf_hg"]
    rows = []
    for corner, (values, missed, figures) in doubled:
        row = [corner] + cells(values, missed, columns, stretch)
        row.insert(-1, f"{figures['k_hg_min_freq_ghz']:.2f}")
        rows.append(row)
    table(["Corner"] + columns + ["K HG least at (GHz)", "Rows missed"], rows)

    print("Bond spread")
    print("-----------")
    print()
    print("Every ground bond (lreturn) and every supply bond (lsupply) at half and at twice its model value, together")
    print(f"and alone, at the four corners. The goals are a step of {step_range[0]:g} to {step_range[1]:g} dB"
          f" (the range of {STEP_ROW}) and K of")
    print(f"at least {K_GOAL:g} in both modes. Only the sp bench is run.")
    print()
    rows = []
    for corner, label, (values, missed, figures) in bonds:
        rows.append([corner, label, f"{values['gain_step']:.2f}", f"{values['k_hg']:.2f}", f"{values['k_lg']:.2f}",
                     f"{figures['k_hg_min_freq_ghz']:.2f}", ", ".join(goals_missed(values, step_range)) or "none"])
    table(["Corner", "Bonds", "Step (dB)", "K HG", "K LG", "K HG least at (GHz)", "Goals missed"], rows)
    steps = [values["gain_step"] for corner, label, (values, missed, figures) in bonds]
    k_least, k_corner, k_label = min((min(values["k_hg"], values["k_lg"]), corner, label)
                                     for corner, label, (values, missed, figures) in bonds)
    failing = [(corner, label) for corner, label, (values, missed, figures) in bonds if goals_missed(values, step_range)]
    print(f"The step spans {min(steps):.2f} to {max(steps):.2f} dB over these cases, and K is least at {k_least:.2f}"
          f" at {k_corner} with {k_label}.")
    if failing:
        print(f"{len(failing)} of {len(bonds)} cases miss a goal.")
    else:
        print("Every case meets both goals.")
    print()

    print("Supply impedance")
    print("----------------")
    print()
    print("Magnitude of the impedance between the chip's vdd and vss nets, in ohm, with the whole LNA biased and")
    print("terminated, from the supply bench (benches/supply.sp, through scripts/side_runs.toml) at 200 points a")
    print("decade. It is the core's RF ground in parallel with the damper, the bonds and the rest of the core.")
    print()
    header = ["Corner", "Mode"] + [f"{ghz:g} GHz" for ghz in SUPPLY_POINTS_GHZ] + ["Peak", "Peak at (GHz)"]
    rows = []
    for (corner, mode), curve in curves.items():
        peak = max(range(len(curve[1])), key=lambda index: curve[1][index])
        rows.append([corner, mode.upper()] + [f"{at_frequency(curve, ghz):.2f}" for ghz in SUPPLY_POINTS_GHZ]
                    + [f"{curve[1][peak]:.2f}", f"{curve[0][peak] / 1e9:.2f}"])
    table(header, rows)

    groups = [("stability rows", "miss", "hold", ["k_hg", "delta_hg", "k_lg", "delta_lg"]),
              ("S11 rows", "miss", "hold", ["s11_hg", "s11_lg"]), ("gain step", "misses", "holds", ["gain_step"])]
    print("Findings")
    print("--------")
    print()
    for corner in RETURN_CORNERS:
        above = [(lreturn, result) for lreturn, result in sweeps[corner] if nanohenry(lreturn) >= 0.5]
        below = [(lreturn, result) for lreturn, result in reversed(sweeps[corner]) if nanohenry(lreturn) <= 0.5]
        for words, misses, holds, rows in groups:
            sentences = []
            for side, direction in [(above, "above"), (below, "below")]:
                found = first_miss(side, rows)
                if found:
                    lreturn, hit, values, figures = found
                    shown = ", ".join(f"{row} {values[row]:.2f}" for row in hit)
                    if "k_hg" in hit:
                        shown += f" at {figures['k_hg_min_freq_ghz']:.2f} GHz"
                    sentences.append(f"{direction} the model value at lreturn {nanohenry(lreturn):.2f} nH ({shown})")
            if sentences:
                print(f"At {corner}, the {words} first {misses} {' and '.join(sentences)}.")
            else:
                print(f"At {corner}, the {words} {holds} from 0 to {nanohenry(RETURNS[-1]):.2f} nH.")
        print()

if __name__ == "__main__":
    main()
