import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ngspice(folder, deck, environment=None):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=120)
    return done.returncode, done.stdout + done.stderr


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
