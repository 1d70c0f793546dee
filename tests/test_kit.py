import math
import os
import re
from pathlib import Path

import pytest
from scipy.constants import Boltzmann

from conftest import ngspice

CASES = Path(__file__).parent / "cases"


def run_with_kit(deck, folder, sections):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be loaded")
    kit = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    libraries = "".join(f".lib {kit}/models/{name} {section}\n" for name, section in sections)
    text = deck.read_text().split("\n", 1)
    (folder / deck.name).write_text(text[0] + "\n" + libraries + text[1])
    code, log = ngspice(folder, deck.name, os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert code == 0, log
    return log


def test_rppd_makes_thermal_noise(tmp_path):
    log = run_with_kit(CASES / "rppd_noise.sp", tmp_path, [("cornerRES.lib", "res_typ")])
    volts = float(re.search(r"v\(out\) = (\S+)", log)[1])
    resistance = volts / 10e-6
    densities = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", log, re.M)]
    assert len(densities) == 3

    # 20 kOhm drawn, about 3 % for heads and contacts
    assert 19e3 < resistance < 21.5e3
    expected = math.sqrt(4 * Boltzmann * 300.15 * resistance)
    for density in densities:
        assert density == pytest.approx(expected, rel=0.02)
