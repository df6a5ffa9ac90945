"""Parsing of the model's runs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import params  # noqa: E402
import sim  # noqa: E402

COLD = """stohold_run: lock at 8.260 us, band 4, icp 3, vctrl 0.8765 V
band = 4
icp = 3
cal_code = 3
cal_high_count = 906
cal_low_sum = 1605
gain_constant = 109
cold_lock_us = 8.0990
comp_settle_us = 23.2800
comp_settled = 1
vctrl_v = 0.880111
vcl_v = 0.974978
ota_ua = 0.99982
lock_losses = 0
assert_failures = 0
"""


# figures
def test_figures_of_a_cold_start():
    found = sim.parse_figures(COLD, sim.FIGURES["cold"])
    assert found["cold_lock_us"] == pytest.approx(8.099)
    assert found["comp_settle_us"] == pytest.approx(23.28)
    assert found["vctrl_v"] == pytest.approx(0.880111)
    assert found["band"] == 4
    assert (found["cal_high_count"], found["cal_low_sum"], found["gain_constant"]) == (906, 1605, 109)


@pytest.mark.parametrize("text", [
    COLD.replace("comp_settle_us = 23.2800\n", ""),
    COLD.replace("vcl_v = 0.974978", "vcl_v = 0.97x"),
    COLD.replace("icp = 3", "icp = inf"),
    COLD + "band = 5\n",
    COLD.replace("cal_low_sum = 1605\n", ""),
    COLD.replace("cal_high_count = 906", "cal_high_count = x"),
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(sim.SimError):
        sim.parse_figures(text, sim.FIGURES["cold"])


# phase log
def test_phase_log_keeps_sign_and_order(tmp_path):
    log = tmp_path / "phase.txt"
    log.write_text("4.0e-08 -5.0e-10\n8.0e-08 -3.9e-10\n1.2e-07 2.0e-11\n")
    time, error = sim.read_phase_log(log, 3)
    assert time == pytest.approx([40e-9, 80e-9, 120e-9])
    assert error == pytest.approx([-500e-12, -390e-12, 20e-12])
    assert np.argmax(np.abs(error)) == 0


@pytest.mark.parametrize("text, cycles", [
    ("", None),
    ("4.0e-08\n", None),
    ("4.0e-08 -5.0e-10 1\n", None),
    ("4.0e-08 abc\n", None),
    ("8.0e-08 -5.0e-10\n4.0e-08 -3.0e-10\n", None),
    ("4.0e-08 nan\n", None),
    ("4.0e-08 -5.0e-10\n", 2),
])
def test_garbled_phase_logs_fail(tmp_path, text, cycles):
    log = tmp_path / "phase.txt"
    log.write_text(text)
    with pytest.raises(sim.SimError):
        sim.read_phase_log(log, cycles)


def test_missing_phase_log_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_phase_log(tmp_path / "absent.txt")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(sim.SimError):
        sim.compile_model(tmp_path / "run", tmp_path)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run(tmp_path, tmp_path, "sweep", 25, 10)


# model runs against the typical parameters
# A late fb is placed against its second edge, so the fb period enters the first error.
@pytest.mark.parametrize("step_ps, tolerance", [(500.0, 1e-15), (-300.0, 5e-12)])
def test_step_run_starts_at_the_requested_error(tmp_path, step_ps, tolerance):
    stand_in = Path(__file__).resolve().parent / "cases" / "params_stand_in.json"
    params.write_svh(params.load(stand_in), tmp_path / "params.svh")
    figures = sim.run(tmp_path / "run", tmp_path, "step", 25, 20, band=4, icp=12, vctrl=0.88, vcl=0.975,
                      step_ps=step_ps, cycles=40)
    assert figures["error_s"][0] == pytest.approx(-step_ps * 1e-12, abs=tolerance)
    assert abs(figures["error_s"][-1]) < abs(figures["error_s"][0]) / 5
    assert len(figures["time_s"]) == 40
