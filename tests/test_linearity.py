import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, ngspice
from gurla import rawfile

SCRIPT = ROOT / "scripts" / "linearity.py"
spec = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

# the cubic of tests/cases/linearity_cubic.sp, v = a1 v + a3 v^3 into 50 ohm from a matched 50 ohm input
A1, A3 = 5.0, -20.0
CUBIC_IIP3_DBM = 10 * math.log10(4 * A1 / (3 * abs(A3)) / 100 / 1e-3)
CUBIC_GAIN_DB = 20 * math.log10(A1)


def amplitude_for(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def two_tone(f1, f2, fundamental_dbm, im3_low_dbm, im3_high_dbm, seed=3, stop=140e-9):
    # uneven steps up to 2 ps, like an ngspice transient
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.6e-12, 2e-12, int(stop / 1.2e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    time = np.append(time, stop)
    low, high = sorted((f1, f2))
    parts = [(f1, fundamental_dbm, 0.3), (f2, fundamental_dbm, 1.1),
             (2 * low - high, im3_low_dbm, 2.0), (2 * high - low, im3_high_dbm, -0.7)]
    values = 0.9 + sum(amplitude_for(level) * np.cos(2 * np.pi * frequency * time + phase)
                       for frequency, level, phase in parts)
    return time, values


@pytest.mark.parametrize("f1, f2", [(2.39e9, 2.41e9), (2.41e9, 2.39e9)])
def test_known_iip3_in_both_orders_of_the_tones(f1, f2):
    # -25 dBm in, 14 dB of gain, products at -65 dBm: IIP3 = -25 + (-11 + 65) / 2 = +2 dBm
    time, values = two_tone(f1, f2, -11.0, -65.0, -65.0)
    tones = linearity.intermodulation(time, values, f1, f2, 40e-9, 100e-9, -25.0)
    assert tones.low_dbm == pytest.approx(-11.0, abs=0.01)
    assert tones.high_dbm == pytest.approx(-11.0, abs=0.01)
    assert tones.im3_low_dbm == pytest.approx(-65.0, abs=0.01)
    assert tones.im3_high_dbm == pytest.approx(-65.0, abs=0.01)
    assert tones.gain_db == pytest.approx(14.0, abs=0.01)
    assert tones.iip3_dbm == pytest.approx(2.0, abs=0.1)
    assert tones.floor_dbm < -120


@pytest.mark.parametrize("f1, f2", [(2.39e9, 2.41e9), (2.41e9, 2.39e9)])
@pytest.mark.parametrize("im3_low, im3_high", [(-60.0, -66.0), (-66.0, -60.0)])
def test_greater_product_sets_iip3(f1, f2, im3_low, im3_high):
    time, values = two_tone(f1, f2, -11.0, im3_low, im3_high)
    tones = linearity.intermodulation(time, values, f1, f2, 40e-9, 100e-9, -25.0)
    assert tones.im3_low_dbm == pytest.approx(im3_low, abs=0.01)
    assert tones.im3_high_dbm == pytest.approx(im3_high, abs=0.01)
    assert tones.im3_dbm == pytest.approx(-60.0, abs=0.01)
    assert tones.iip3_dbm == pytest.approx(-25 + (-11 + 60) / 2, abs=0.1)


def test_product_near_the_floor_is_refused():
    time, values = two_tone(2.39e9, 2.41e9, -11.0, -65.0, -65.0)
    # a tone where no odd-order product falls, 8 dB under the products
    values = values + amplitude_for(-73.0) * np.cos(2 * np.pi * 2.40e9 * time)
    tones = linearity.intermodulation(time, values, 2.39e9, 2.41e9, 40e-9, 100e-9, -25.0)
    assert tones.floor_dbm == pytest.approx(-73.0, abs=0.05)
    with pytest.raises(linearity.LinearityError, match="numerical floor"):
        linearity.check_results({"hg": [tones]})


def test_window_of_no_whole_number_of_cycles_fails():
    time, values = two_tone(2.39e9, 2.41e9, -11.0, -65.0, -65.0)
    with pytest.raises(linearity.LinearityError, match="whole number"):
        linearity.intermodulation(time, values, 2.39e9, 2.41e9, 40e-9, 95e-9, -25.0)


def test_window_past_the_end_of_the_run_fails():
    time, values = two_tone(2.39e9, 2.41e9, -11.0, -65.0, -65.0, stop=120e-9)
    with pytest.raises(linearity.LinearityError, match="window"):
        linearity.intermodulation(time, values, 2.39e9, 2.41e9, 40e-9, 100e-9, -25.0)


def test_step_over_2_ps_fails():
    time, values = two_tone(2.39e9, 2.41e9, -11.0, -65.0, -65.0)
    keep = np.ones(time.size, dtype=bool)
    keep[50000:50003] = False
    with pytest.raises(linearity.LinearityError, match="step"):
        linearity.intermodulation(time[keep], values[keep], 2.39e9, 2.41e9, 40e-9, 100e-9, -25.0)


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def simulate_logged(folder, edits=None):
    # the post step reads the deck's own log, which signoff leaves in run.log
    lines = (CASES / "linearity_cubic.sp").read_text().splitlines()
    for prefix, replacement in (edits or {}).items():
        hits = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        assert len(hits) == 1
        lines[hits[0]] = replacement
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "linearity_cubic.sp").write_text("\n".join(lines) + "\n")
    code, log = ngspice(folder, "linearity_cubic.sp")
    assert code == 0, log
    (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("tones", [".param pin=-30 f1=2.3g f2=2.5g", ".param pin=-30 f1=2.5g f2=2.3g"])
def test_cubic_through_ngspice_and_post(figures, tmp_path, tones):
    edit = {".param pin": f"{tones} tsettle=2n twindow=10n a1={A1:g} a3={A3:g}"}
    folder = simulate_logged(tmp_path, edit)
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
    assert printed["gain_db"] == pytest.approx(CUBIC_GAIN_DB, abs=0.05)
    fundamental = -30 + CUBIC_GAIN_DB
    assert printed["tone_low_dbm"] == pytest.approx(fundamental, abs=0.05)
    assert printed["tone_high_dbm"] == pytest.approx(fundamental, abs=0.05)


def test_cubic_slopes_between_two_levels(tmp_path):
    series = []
    for level in (-30, -20):
        edit = {".param pin": f".param pin={level} f1=2.3g f2=2.5g tsettle=2n twindow=10n a1={A1:g} a3={A3:g}"}
        series.append(linearity.run_tones(simulate_logged(tmp_path / str(-level), edit)))
    assert linearity.slope(*series, "im3_dbm") == pytest.approx(3.0, abs=0.05)
    assert linearity.slope(*series, "fundamental_dbm") == pytest.approx(1.0, abs=0.05)
    assert series[0].iip3_dbm == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)


def test_header_tolerances_left_in_force_fail(tmp_path):
    folder = simulate_logged(tmp_path, {"option reltol=1e-5": "option reltol=1e-4 vntol=1e-9 abstol=1e-12"})
    with pytest.raises(linearity.LinearityError, match="reltol"):
        linearity.run_tones(folder)
    assert run_post(folder).returncode == 1


def test_window_before_the_tolerances_tighten_fails(tmp_path):
    folder = simulate_logged(tmp_path, {".param ttight": ".param ttight=3n"})
    with pytest.raises(linearity.LinearityError, match="tightened"):
        linearity.run_tones(folder)


def test_missing_raw_file_fails(tmp_path):
    folder = simulate_logged(tmp_path)
    (folder / "twotone.raw").unlink()
    with pytest.raises(rawfile.RawfileError, match="no such file"):
        linearity.run_tones(folder)
    done = run_post(folder)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert done.stdout == ""


def test_truncated_raw_file_fails(tmp_path):
    folder = simulate_logged(tmp_path)
    raw = folder / "twotone.raw"
    content = raw.read_bytes()
    raw.write_bytes(content[: len(content) - 1000])
    with pytest.raises(rawfile.RawfileError, match="truncated"):
        linearity.run_tones(folder)
    assert run_post(folder).returncode == 1


def test_output_without_the_chip_ground_fails(tmp_path):
    folder = simulate_logged(tmp_path, {"write twotone.raw": "write twotone.raw v(rfout)"})
    with pytest.raises(rawfile.RawfileError, match=r"no vector v\(vsschip\)"):
        linearity.run_tones(folder)
    done = run_post(folder)
    assert done.returncode == 1 and done.stdout == ""


def test_missing_log_fails(tmp_path):
    folder = simulate_logged(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(linearity.LinearityError, match="run.log"):
        linearity.run_tones(folder)


def test_log_without_tone_settings_fails(tmp_path):
    folder = simulate_logged(tmp_path)
    log = folder / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("f2 =")))
    with pytest.raises(linearity.LinearityError, match="no f2"):
        linearity.run_tones(folder)


def test_post_without_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), "post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr
