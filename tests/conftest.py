import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ngspice(folder, deck, environment=None):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=120)
    return done.returncode, done.stdout + done.stderr


def coil_series(folder, model, coil_sizes, corner, frequencies):
    # one ngspice run of an inductor2 model's series branch at the corner, its impedance printed at each frequency
    analyses = "\n".join(f"ac lin 1 {f:.6e} {f:.6e}\nlet z = -1/i(vport)\nprint z" for f in frequencies)
    text = Template((CASES / "coil_series.sp").read_text()).substitute(
        model=model, tm1_rs=corner.tm1_rs, tm2_rs=corner.tm2_rs, temp=corner.temp, sizes=coil_sizes,
        analyses=analyses)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "coil_series.sp").write_text(text)
    return ngspice(folder, "coil_series.sp")


def impedances(log):
    found = re.findall(r"^z = ([-+0-9.eE]+),([-+0-9.eE]+)$", log, re.M)
    return np.array([float(real) + 1j * float(imag) for real, imag in found])


def control_block(bench, benches=ROOT / "benches"):
    text = (benches / bench).read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{bench} has no control block"
    return found[0]


def run_case(case, bench, folder, edit=None, extra="", benches=ROOT / "benches"):
    # a case circuit under a bench's own control block, so the bench's measurements are tested as they run
    circuit = (CASES / case).read_text()
    if edit:
        circuit = edit(circuit)
    (folder / case).write_text(circuit + "\n" + extra + "\n" + control_block(bench, benches) + "\n.end\n")
    return ngspice(folder, case)


def printed(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def simulate_deck(name, folder, edits=None):
    # each edit swaps the deck line starting with its key for the given line
    lines = (CASES / name).read_text().splitlines()
    for prefix, replacement in (edits or {}).items():
        hits = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        assert len(hits) == 1, f"{name}: {len(hits)} lines start with {prefix!r}"
        lines[hits[0]] = replacement
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")
    code, log = ngspice(folder, name)
    assert code == 0, log
    return folder


def run_post_script(bench, folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "gurla.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


@pytest.fixture
def simulate():
    return simulate_deck


@pytest.fixture
def post():
    return run_post_script


@pytest.fixture
def figures():
    return parse_figures
