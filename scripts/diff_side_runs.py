import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gurla import mixed, rawfile, rf  # noqa: E402
from gurla.coil import TM1, TM2  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/diff_side"
CORE_FILES = ["cells/gurla_diff_core.sp", "cells/gurla_diff_ladder.sp", "cells/gurla_diff_cascode.sp",
              "cells/gurla_diff_step.sp", "cells/gurla_diff_bias.sp", "cells/gurla_diff_load.sp"]
MODEL = ROOT / "build/coil/inductor2.sp"
POINTS_GHZ = (2.1, 2.4, 2.7)
CORNER_TEMPS = {"tt": 27.0, "slow_hot": 85.0}

# each case: label, corner, coils held at their typical model, m2 and m3 at the single-ended size
CASES = [
    ("as designed, tt", "tt", (), False),
    ("as designed", "slow_hot", (), False),
    ("gate coils at their tt model", "slow_hot", ("gurla_dg",), False),
    ("load coils at their tt model", "slow_hot", ("gurla_ld",), False),
    ("both coils at their tt model", "slow_hot", ("gurla_dg", "gurla_ld"), False),
    ("m2 and m3 at the single-ended size", "slow_hot", (), True),
    ("m2 and m3 at the single-ended size, tt", "tt", (), True),
]


def source_commit():
    head = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        sys.exit(f"git describe failed in {ROOT}: {head.stderr}")
    return head.stdout.strip()


def held_model(text, held, temperature):
    # a held coil's resistors take the typical sheet resistance at the corner's temperature divided out of
    # their tc1, so they sit exactly at their 27 C typical values whatever the deck's temperature
    hits = dict(re.findall(r"^\* (\w+): w .*\n\.param (hit\d+) =", text, re.M))
    missing = set(held) - set(hits)
    if missing:
        sys.exit(f"{MODEL}: no size set of {', '.join(sorted(missing))}")
    scales = []
    for key, metal in (("tm2", TM2), ("tm1", TM1)):
        live = f"{key}_rs/{metal.sheet:g}"
        fixed = f"{1 / (1 + metal.tc1 * (temperature - 27.0)):.9e}"
        terms = " + ".join(f"{hit}*{fixed if name in held else live}" for name, hit in hits.items())
        scales.append(f".param {key}scale = {{({terms})/hit}}")
        text, count = re.subn(re.escape(f"*{live}}}"), f"*{key}scale}}", text)
        if count == 0:
            sys.exit(f"{MODEL}: no resistor scaled by {live}")
    anchor = ".param hit = "
    if anchor not in text:
        sys.exit(f"{MODEL}: no {anchor.strip()} line")
    line_end = text.index("\n", text.index(anchor)) + 1
    return text[:line_end] + "\n".join(scales) + "\n" + text[line_end:]


def single_ended_size(path, devices):
    # each named cell of 48 fingers is repeated, so m2 and m3 have the single-ended finger count
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        lines.append(line)
        match = re.match(r"^(x\w+)(\s.*sg13_lv_nmos.*)$", line)
        if match and re.match(devices, match.group(1)):
            lines.append(f"{match.group(1)}se{match.group(2)}")
    return "\n".join(lines) + "\n"


def write_case(folder, held, corner, single_ended):
    folder.mkdir(parents=True, exist_ok=True)
    model = held_model(MODEL.read_text(), held, CORNER_TEMPS[corner]) if held else MODEL.read_text()
    (folder / "inductor2.sp").write_text(model)
    core = list(CORE_FILES)
    if single_ended:
        for name, devices in (("cells/gurla_diff_cascode.sp", r"xm2"), ("cells/gurla_diff_step.sp", r"xm3")):
            variant = folder / Path(name).name
            variant.write_text(single_ended_size(name, devices))
            core[core.index(name)] = str(variant.relative_to(ROOT))
    quoted = ", ".join(f'"{item}"' for item in core)
    relative = folder.relative_to(ROOT)
    (folder / "config.toml").write_text(f"""include = "signoff/gurla_diff.limits.toml"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e12"
include = ["{relative}/inductor2.sp"]

[[cell]]
name = "gurla_diff_core"
schematic = [{quoted}]

[[cell]]
name = "gurla_dg"
layout = "build/gds/gurla_dg.gds"
parasitics = "c"
schematic = ["cells/gurla_dg.sp"]
extracted = "build/coil/gurla_dg.spice"

[[cell]]
name = "gurla_ld"
layout = "build/gds/gurla_ld.gds"
parasitics = "c"
schematic = ["cells/gurla_ld.sp"]
extracted = "build/coil/gurla_ld.spice"

[[bench]]
name = "sp"
deck = "benches/diff/sp.sp"
post = "python3 -m gurla.post diff_sp"
""")
    return relative / "config.toml"


def run_case(index, label, corner, held, single_ended):
    folder = WORK / f"case{index}"
    config = write_case(folder, held, corner, single_ended)
    out = folder / "run"
    command = ["signoff", "sim", str(config), "sp", "--corner", corner, "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    first = done.stdout.splitlines()[0] if done.stdout else ""
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", first.partition(": ")[2]))
    # a missed row ends sim with a non-zero code; a run without the figure is a failed one
    if "sdd21_hg_min_db" not in figures:
        sys.exit(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    network = mixed.load(out / "spec/sp" / corner / "sp_hg.raw")
    dd = mixed.blocks(network)["dd"]
    points = [float(rf.db(dd[rawfile.at(network.f, ghz * 1e9, network.name), 1, 0])) for ghz in POINTS_GHZ]
    return {"least": float(figures["sdd21_hg_min_db"]), "points": points, "step": float(figures["step_db"])}


def main():
    commit = source_commit()
    results = [(label, corner, run_case(index, label, corner, held, single_ended))
               for index, (label, corner, held, single_ended) in enumerate(CASES)]
    reference = {corner: result for label, corner, result in results if label.startswith("as designed")}

    print("Differential side runs")
    print("======================")
    print()
    print("Each case below runs the sp bench of the differential amplifier (benches/diff/sp.sp, schematic core with "
          "the drawn gate and load coils) at one corner with one part changed. A coil held at its tt model keeps "
          "its typical sheet resistance and 27 C resistance at the corner's temperature. M2 and M3 at the "
          "single-ended size have twice the fingers of the design (192 and 576 a half) at the same current. "
          "The change is Sdd21's least in band against the design at the same corner.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["Case", "Corner"] + [f"Sdd21 {ghz:g} GHz (dB)" for ghz in POINTS_GHZ] + [
        "least in band (dB)", "change (dB)", "step (dB)"]
    for position, cell in enumerate(header):
        print(f"   {'* -' if position == 0 else '  -'} {cell}")
    for label, corner, result in results:
        change = result["least"] - reference[corner]["least"]
        row = [label, corner] + [f"{value:.2f}" for value in result["points"]] + [
            f"{result['least']:.2f}", f"{change:+.2f}", f"{result['step']:.2f}"]
        for position, cell in enumerate(row):
            print(f"   {'* -' if position == 0 else '  -'} {cell}")
    print()
    print(f"Made by ``make diff-side-runs`` (scripts/diff_side_runs.py) at commit {commit}.")


if __name__ == "__main__":
    main()
