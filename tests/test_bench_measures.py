import re
from pathlib import Path

import pytest

from conftest import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{bench} has no control block"
    return found[0]


def run_case(case, bench, folder, edit=None):
    circuit = (CASES / case).read_text()
    if edit:
        circuit = edit(circuit)
    (folder / case).write_text(circuit + "\n" + control_block(bench) + "\n.end\n")
    return ngspice(folder, case)


def printed(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def test_tone_gain_of_a_pad(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # 6.02 dB pad before the source halves, 12.04 dB after
    assert values["gain_hg_db"] == pytest.approx(-6.02, abs=0.02)
    assert values["gain_lg_db"] == pytest.approx(-12.04, abs=0.02)
    assert values["vcas_min"] == pytest.approx(0.6, abs=0.01)


def test_tone_gain_without_output_fails(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path, lambda text: text.replace("rfout", "rfload"))
    assert "gain_hg_db" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_supply_power_of_a_load(tmp_path):
    code, log = run_case("supply_load.sp", "power.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # 10 mA through the coils, 0.6 mA through the divider, from 1.2 V
    assert values["power_mw"] == pytest.approx(12.72, rel=1e-3)
    assert values["m1_ratio"] == pytest.approx(100, rel=1e-3)
    assert values["x_v"] == pytest.approx(0.2, abs=1e-3)
    assert values["vcas_v"] == pytest.approx(0.6, abs=1e-3)


def test_supply_power_without_coils_fails(tmp_path):
    code, log = run_case("supply_load.sp", "power.sp", tmp_path, lambda text: text.replace("lbsrc1 src vss 1n", "rbsrc1 src vss 1m"))
    assert "m1_ratio" not in printed(log)
