import math
import re

import numpy as np
import pytest

from conftest import CASES, control_block, printed, run_case
from test_kit import run_with_kit


def test_tone_gain_of_a_pad(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # a third of the pad's open-circuit output across the port, at full source, a half and three quarters;
    # read at rfout alone it would be two thirds, 6 dB more
    assert values["gain_hg_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.03)
    assert values["gain_lg_db"] == pytest.approx(20 * math.log10(0.5 / 3), abs=0.03)
    assert values["gain_hg_return_db"] == pytest.approx(20 * math.log10(0.75 / 3), abs=0.03)
    assert values["vcas_min"] == pytest.approx(0.6, abs=0.01)


def test_tone_gain_without_output_fails(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path, lambda text: text.replace("rfout", "rfload"))
    assert "gain_hg_db" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_tone_gain_without_chip_ground_fails(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path, lambda text: text.replace("vsschip", "vssboard"))
    assert "gain_hg_db" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_tone_gain_without_mode_driver_fails(tmp_path):
    # ngspice goes on after an alter that finds no source, and signoff voids a run on its error line
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path, lambda text: text.replace("vmode modesrc", "vother modesrc"))
    assert re.search(r"(?m)^Error: no such device or model name vmode$", log)


def test_tone_gain_without_return_window_fails(tmp_path):
    code, log = run_case("tone_pad.sp", "tran.sp", tmp_path, lambda text: text.replace(".tran 5p 140n", ".tran 5p 110n"))
    assert "gain_hg_return_db" not in printed(log)
    assert "stopped short" in log


@pytest.mark.parametrize("celsius, expected_db", [(16.85, 6.00), (85, 6.70)])
def test_noise_figure_of_a_pad_between_ports(post, figures, tmp_path, celsius, expected_db):
    # the ports add no noise, so a matched pad at T has F = 1 + (L - 1) T / T0, as from noiseless resistors
    code, log = run_case("pad_ports.sp", "noise.sp", tmp_path, lambda text: text.replace(".temp 16.85", f".temp {celsius}"))
    assert code == 0, log
    done = post("noise", tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    exact_db = 10 * math.log10(1 + (10 ** 0.6 - 1) * (celsius + 273.15) / 290)
    assert exact_db == pytest.approx(expected_db, abs=0.01)
    for name in ("nf_hg_max_db", "nf_2p1_db", "nf_2p4_db", "nf_2p7_db"):
        assert values[name] == pytest.approx(exact_db, abs=1e-4)


def test_noise_figure_without_input_port_fails(post, tmp_path):
    # ngspice refuses the analysis with port 2 alone, so no spectrum is written
    code, log = run_case("pad_ports.sp", "noise.sp", tmp_path, lambda text: text.replace("vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "rsrc rfin 0 50"))
    assert not (tmp_path / "noise_hg.raw").exists()
    done = post("noise", tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    assert "noise_hg.raw: no such file" in done.stderr


def test_supply_power_of_a_load(tmp_path):
    code, log = run_case("supply_load.sp", "power.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # 10 mA through the coils, 0.6 mA through the divider, from 1.2 V
    assert values["power_mw"] == pytest.approx(12.72, rel=1e-3)
    assert values["m1_ratio"] == pytest.approx(100, rel=1e-3)
    assert values["x_v"] == pytest.approx(0.2, abs=1e-3)
    assert values["vcas_v"] == pytest.approx(0.6, abs=1e-3)


def test_supply_power_of_a_short_run_fails(tmp_path):
    code, log = run_case("supply_load.sp", "power.sp", tmp_path, lambda text: text.replace(".tran 0.2n 1u", ".tran 0.2n 700n"))
    assert "power_mw" not in printed(log)
    assert "stopped short" in log


def test_supply_power_without_coils_fails(tmp_path):
    code, log = run_case("supply_load.sp", "power.sp", tmp_path, lambda text: text.replace("lbsrc1 src vss 1n", "rbsrc1 src vss 1m"))
    assert "m1_ratio" not in printed(log)


def test_bias_step_of_a_first_order_loop(tmp_path):
    code, log = run_case("bias_first_order.sp", "bias.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # ln(100) time constants of 100 ns, and half the 1 ns edge
    assert values["overshoot_pct"] == pytest.approx(0, abs=0.05)
    assert values["settling_ns"] == pytest.approx(100 * math.log(100) + 0.5, abs=0.5)


def ramp_response(time, zeta, natural_hz, edge):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - zeta**2)
    responses = []
    for delay in np.linspace(0, edge, 101):
        late = np.clip(time - delay, 0, None)
        responses.append(1 - np.exp(-zeta * omega * late) / math.sqrt(1 - zeta**2) * np.sin(damped * late + math.acos(zeta)))
    return np.mean(responses, axis=0)


def test_bias_step_of_a_second_order_loop(tmp_path):
    code, log = run_case("bias_second_order.sp", "bias.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    time = np.arange(0, 2e-6, 1e-11)
    response = ramp_response(time, 0.5, 10e6, 1e-9)
    settling_ns = time[np.nonzero(np.abs(response - 1) >= 0.01)[0][-1]] * 1e9
    assert values["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.05)
    assert values["settling_ns"] == pytest.approx(settling_ns, abs=0.5)


def test_bias_step_without_bond_current_fails(tmp_path):
    code, log = run_case("bias_first_order.sp", "bias.sp", tmp_path, lambda text: text.replace("lbsrc2 src", "lother src"))
    assert "settling_ns" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def test_bias_step_without_reference_source_fails(tmp_path):
    code, log = run_case("bias_first_order.sp", "bias.sp", tmp_path, lambda text: text.replace("iref 0 iref 100u", "iother 0 iref 100u"))
    assert re.search(r"(?m)^Error: no such device or model name iref$", log)
    assert "settling_ns" not in printed(log)


def test_bias_step_of_a_short_run_fails(tmp_path):
    code, log = run_case("bias_first_order.sp", "bias.sp", tmp_path, lambda text: text.replace(".tran 0.1n 2u", ".tran 0.1n 1.5u"))
    assert "settling_ns" not in printed(log)
    assert "stopped short" in log


def test_bias_step_still_ringing_fails(tmp_path):
    # damping 0.005 leaves the ring decaying over 3.2 us, past the end of the run
    code, log = run_case("bias_second_order.sp", "bias.sp", tmp_path, lambda text: text.replace("rdamp buffer middle 159.155", "rdamp buffer middle 1.59155"))
    assert "settling_ns" not in printed(log)
    assert "not settled" in log


def test_operating_point_of_a_load(tmp_path):
    code, log = run_case("op_load.sp", "sp.sp", tmp_path)
    assert code == 0, log
    values = printed(log)

    # 1.2 V over 100 + 20 + 0.05 ohm, the divider at half the supply
    assert values["x_op_v"] == pytest.approx(1.2 * 20.05 / 120.05, abs=1e-5)
    assert values["vcas_op_v"] == pytest.approx(0.6, abs=1e-5)
    assert values["m1_op_ratio"] == pytest.approx(1.2 / 120.05 / 100e-6, rel=1e-4)

    # low gain adds 10 ohm to the load
    assert values["m1_op_ratio_lg"] == pytest.approx(1.2 / 130.05 / 100e-6, rel=1e-4)
    assert values["m1_ratio_change_pct"] == pytest.approx(100 * (120.05 / 130.05 - 1), abs=1e-3)


def test_operating_point_without_bonds_fails(tmp_path):
    code, log = run_case("op_load.sp", "sp.sp", tmp_path, lambda text: text.replace("lbsrc2 src", "lother src"))
    assert "m1_op_ratio" not in printed(log)
    assert "m1_ratio_change_pct" not in printed(log)
    assert re.search(r"(?i)error|no such vector", log)


def headroom_case(folder, edit=None):
    circuit = (CASES / "headroom_device.sp").read_text()
    if edit:
        circuit = edit(circuit)
    deck = folder / "headroom_device.sp"
    deck.write_text(circuit + "\n" + control_block("headroom.sp") + "\n.end\n")
    return run_with_kit(deck, folder, [("cornerMOSlv.lib", "mos_tt")])


def test_headroom_of_a_saturated_device(tmp_path):
    values = printed(headroom_case(tmp_path))

    # vds as forced less the bond drop, and a vdsat between zero and the gate overdrive plus a little
    assert values["m1_vds_v"] == pytest.approx(0.5 - values["source_v"], abs=1e-5)
    assert values["source_v"] > 0
    assert 0.05 < values["m1_vdsat_v"] < 0.45
    assert values["m1_margin_v"] == pytest.approx(values["m1_vds_v"] - values["m1_vdsat_v"], abs=1e-6)
    assert values["m1_ratio"] == pytest.approx(values["drain_ratio"], rel=1e-4)
    assert values["m2_margin_v"] > values["m1_margin_v"]


def test_headroom_of_a_device_in_triode_is_negative(tmp_path):
    values = printed(headroom_case(tmp_path, lambda text: text.replace("vx x 0 0.5", "vx x 0 0.05")))
    assert values["m1_vds_v"] == pytest.approx(0.05 - values["source_v"], abs=1e-5)
    assert values["m1_margin_v"] < 0


def test_headroom_without_the_device_fails(tmp_path):
    log = headroom_case(tmp_path, lambda text: text.replace("xm1a x gate", "xm1other x gate"))
    assert "m1_margin_v" not in printed(log)
    assert re.search(r"(?i)error|no such", log)


def measured(log):
    # meas pads its results with spaces
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)$", log)}


def coil_impedance(frequency, loss):
    omega = 2 * math.pi * frequency
    return 1 / (1 / complex(loss, omega * 2.5e-9) + 1j * omega * 100e-15)


def test_coil_of_known_loss_and_capacitance(tmp_path):
    code, log = run_case("stand_in_coil.sp", "coil.sp", tmp_path)
    assert code == 0, log
    values = measured(log)

    for name, frequency in (("2g1", 2.1e9), ("2g4", 2.4e9), ("2g7", 2.7e9)):
        impedance = coil_impedance(frequency, 3.927)
        assert values[f"l_{name}_nh"] == pytest.approx(impedance.imag / (2 * math.pi * frequency) * 1e9, rel=1e-3)
        assert values[f"q_{name}"] == pytest.approx(impedance.imag / impedance.real, rel=1e-3)

    # the series branch alone has q 9.6 at 2.4 GHz, and its capacitance lifts l and lowers q
    assert 8.5 < values["q_2g4"] < 9.6
    assert values["l_2g4_nh"] > 2.5
    assert values["srf_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(2.5e-9 * 100e-15)) / 1e9, rel=2e-3)


def test_coil_with_unequal_loss_reads_each_q(tmp_path):
    # twice the loss halves q: a bench that swapped real and imaginary parts would double it
    code, log = run_case("stand_in_coil.sp", "coil.sp", tmp_path, lambda text: text.replace("3.927", "7.854"))
    assert code == 0, log
    impedance = coil_impedance(2.4e9, 7.854)
    assert measured(log)["q_2g4"] == pytest.approx(impedance.imag / impedance.real, rel=1e-3)
    assert measured(log)["q_2g4"] < 5


def test_coil_without_resonance_fails(tmp_path):
    code, log = run_case("stand_in_coil.sp", "coil.sp", tmp_path, lambda text: text.replace("cwind la lb 100f", ""))
    assert "srf_ghz" not in measured(log)
    assert re.search(r"(?i)error|no such vector|failed", log)
