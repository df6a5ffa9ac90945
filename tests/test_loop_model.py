"""Linear loop model against loops with known answers"""

import copy
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
import pytest

# The whole-loop bench has a module of the same name, so the model's loop is loaded
# by path and its folder goes behind the bench's on the path.
MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.append(str(MODEL))
_spec = importlib.util.spec_from_file_location("model_loop", MODEL / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

VOLTS = [round(0.4 + 0.1 * step, 2) for step in range(10)]


def nominal():
    """The architecture's nominal loop: 615 MHz × 1.09 per band at 0.85 V, 0.54 /V of tuning."""
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0, "fref": 25e6,
        "r1": 6.8e3, "c1": 100e-12, "c2": 4.2e-12, "ccl": 12e-12,
        "icp": [(5 + code) * 10e-6 for code in range(8)], "alpha": 4.0, "q_main": 0.0, "q_comp": 0.0,
        "t_reset": 200e-12, "t_cut": 3e-9, "gcl": 8e-6,
        "ota": {"vcl": [0.6, 0.85, 1.1625, 1.3], "amps": [-2e-6, 0.0, 2.5e-6, 2.5e-6]},
        "leak": 1e-6, "vcm": 0.85, "div_delay": 300e-12,
        "bands": [{"volts": VOLTS, "hz": [615e6 * 1.09 ** (band - 4) * (1 + 0.54 * (volts - 0.85)) for volts in VOLTS]}
                  for band in range(8)],
    }


def linear_bands(kvco, centre=625e6):
    """Every band crosses the centre frequency at 0.85 V with the same slope."""
    return [{"volts": VOLTS, "hz": [centre + kvco * (volts - 0.85) for volts in VOLTS]} for _ in range(8)]


# locked point
def test_locked_point_of_the_nominal_band():
    vctrl, kvco = loop.locked_point(nominal(), 25, 4)
    assert vctrl == pytest.approx(0.85 + (625 / 615 - 1) / 0.54, abs=1e-9)
    assert kvco == pytest.approx(615e6 * 0.54, rel=1e-9)


def test_gain_follows_the_band():
    assert loop.locked_point(nominal(), 28, 6)[1] == pytest.approx(615e6 * 1.09 ** 2 * 0.54, rel=1e-9)
    assert loop.locked_point(nominal(), 20, 2)[1] == pytest.approx(615e6 / 1.09 ** 2 * 0.54, rel=1e-9)


def test_breakpoint_takes_the_mean_slope():
    params = nominal()
    params["bands"][0] = {"volts": [0.5, 1.0, 1.5], "hz": [400e6, 500e6, 700e6]}
    vctrl, kvco = loop.locked_point(params, 20, 0)
    assert vctrl == pytest.approx(1.0)
    assert kvco == pytest.approx(300e6)


def test_nearest_band():
    assert [loop.nearest_band(nominal(), n) for n in (20, 25, 28)] == [2, 4, 6]


@pytest.mark.parametrize("n, band", [(28, 0), (20, 7)])
def test_band_that_never_reaches_the_target_raises(n, band):
    with pytest.raises(loop.LoopError):
        loop.locked_point(nominal(), n, band)


def test_falling_curve_raises():
    params = nominal()
    params["bands"][4]["hz"] = params["bands"][4]["hz"][::-1]
    with pytest.raises(loop.LoopError):
        loop.locked_point(params, 25, 4)


# second-order loop
def test_second_order_crossover_and_margin():
    params = nominal() | {"c2": 1e-21, "bands": linear_bands(300e6)}
    icp, kvco, n = params["icp"][3], 300e6, 25
    gain = icp * kvco / (n * params["c1"])
    tau = params["r1"] * params["c1"]
    omega = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    result = loop.margins(params, n, 4, 3, compensation=False, delay=False)
    assert result["fc_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-4)


# third-order loop at its peak margin
def test_third_order_peak_margin():
    params = nominal() | {"bands": linear_bands(300e6)}
    r1, c1, c2, n, kvco = params["r1"], params["c1"], params["c2"], 25, 300e6
    tau_zero, tau_pole = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    omega = 1 / math.sqrt(tau_zero * tau_pole)

    # set the code 3 current so that the gain is one at the peak of the phase
    shape = math.sqrt(1 + (omega * tau_zero) ** 2) / (omega ** 2 * math.sqrt(1 + (omega * tau_pole) ** 2))
    params["icp"][3] = n * (c1 + c2) / (kvco * shape)
    result = loop.margins(params, n, 4, 3, compensation=False, delay=False)
    ratio = tau_zero / tau_pole
    assert result["fc_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result["phase_margin_deg"] == pytest.approx(math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio)))), abs=1e-4)


# direction of each term
def test_compensation_adds_the_zero_and_costs_margin():
    params = nominal()
    with_path = loop.margins(params, 25, 4, 3, delay=False)
    without = loop.margins(params, 25, 4, 3, compensation=False, delay=False)
    assert with_path["fz_hz"] == pytest.approx(8e-6 / (2 * math.pi * 4 * 12e-12), rel=1e-9)
    assert without["fz_hz"] is None
    assert without["phase_margin_deg"] > with_path["phase_margin_deg"] + 0.5
    omega_z = 2 * math.pi * with_path["fz_hz"]
    assert np.min(np.abs(loop.open_loop(params, 25, 4, 3, delay=False).zeros() + omega_z)) < 1e-6 * omega_z
    assert np.min(np.abs(loop.open_loop(params, 25, 4, 3, compensation=False, delay=False).zeros() + omega_z)) > 0.5 * omega_z


def test_doubling_the_pump_raises_the_crossover():
    params = nominal()
    doubled = copy.deepcopy(params)
    doubled["icp"] = [2 * amps for amps in params["icp"]]
    base = loop.margins(params, 25, 4, 3)["fc_hz"]
    assert 1.4 * base < loop.margins(doubled, 25, 4, 3)["fc_hz"] < 2.1 * base


def test_delay_costs_half_a_reference_period():
    with_delay = loop.margins(nominal(), 25, 4, 3)
    without = loop.margins(nominal(), 25, 4, 3, delay=False)
    assert with_delay["fc_hz"] == pytest.approx(without["fc_hz"], rel=1e-9)
    cost = 360 * with_delay["fc_hz"] * 0.5 / 25e6
    assert without["phase_margin_deg"] - with_delay["phase_margin_deg"] == pytest.approx(cost, rel=1e-6)


def test_pade_transfer_function_matches_the_exact_delay():
    exact = loop.margins(nominal(), 25, 4, 3)
    _, margin, _, crossing = control.margin(loop.open_loop(nominal(), 25, 4, 3))
    assert crossing / (2 * math.pi) == pytest.approx(exact["fc_hz"], rel=1e-4)
    assert margin == pytest.approx(exact["phase_margin_deg"], abs=0.05)


# compensation settling
def test_settling_follows_the_slow_pole():
    result = loop.margins(nominal(), 25, 4, 3)
    first_order = math.log(1 / 0.02) * 4 * 12e-12 / 8e-6
    assert result["comp_settle_s"] == pytest.approx(first_order, rel=0.03)


def test_settling_scales_with_the_integrator():
    base = loop.margins(nominal(), 25, 4, 3)["comp_settle_s"]
    doubled = loop.margins(nominal() | {"ccl": 24e-12}, 25, 4, 3)["comp_settle_s"]
    assert doubled == pytest.approx(2 * base, rel=0.05)


# garbled inputs
@pytest.mark.parametrize("change", [
    lambda p: p.pop("r1"),
    lambda p: p.update(c1=float("nan")),
    lambda p: p.update(gcl="8u"),
    lambda p: p.update(icp=p["icp"][:5]),
    lambda p: p["bands"][4].update(volts=VOLTS[::-1]),
])
def test_garbled_parameters_raise(change):
    params = nominal()
    change(params)
    with pytest.raises(loop.LoopError):
        loop.margins(params, 25, 4, 3)


@pytest.mark.parametrize("n, band, code", [(0, 4, 3), (25, 8, 3), (25, -1, 3), (25, 4, 8), (25, 4, -1), (25.0, 4, 3)])
def test_out_of_range_arguments_raise(n, band, code):
    with pytest.raises(loop.LoopError):
        loop.margins(nominal(), n, band, code)


# command line
NAMES = ["fc_mhz", "phase_margin_deg", "fz_khz", "comp_ratio", "comp_settle_est_us", "kvco_mhz_v", "icp_ua", "vctrl_v"]


def test_command_line_prints_every_figure():
    done = subprocess.run([sys.executable, MODEL / "loop.py", MODEL / "params_tt.json", "25", "nearest", "3"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert list(figures) == NAMES
    assert all(math.isfinite(float(value)) for value in figures.values())


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, MODEL / "loop.py", tmp_path / "absent.json", "25", "4", "3"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0 and "absent.json" in done.stderr


# stability from the loop's constants
def test_stability_of_a_textbook_second_order_loop():
    icp, kvco, r1, c1, n = 100e-6, 400e6, 6e3, 100e-12, 25
    k = loop.loop_terms(icp, kvco, r1, c1, 1e-18, 1e-6, 4.0, 17e-12, n, 25e6, compensation=False, delay=False)
    fc, margin = loop.stability(k, 25e6)
    omega = 2 * math.pi * fc
    gain = icp * kvco / (n * c1)
    assert gain * math.sqrt(1 + (omega * r1 * c1) ** 2) / omega ** 2 == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(omega * r1 * c1)), abs=1e-3)


def test_delay_costs_its_phase_at_the_same_crossover():
    args = (100e-6, 400e6, 6e3, 100e-12, 4.2e-12, 1e-6, 4.0, 17e-12, 25, 25e6)
    fc, margin = loop.stability(loop.loop_terms(*args, compensation=False, delay=False), 25e6)
    late_fc, late_margin = loop.stability(loop.loop_terms(*args, compensation=False, delay=True), 25e6)
    assert late_fc == pytest.approx(fc, rel=1e-9)
    assert margin - late_margin == pytest.approx(math.degrees(2 * math.pi * fc * 0.5 / 25e6), abs=1e-6)


def test_stability_agrees_with_margins():
    params = nominal()
    found = loop.margins(params, 25, 4, 3)
    fc, margin = loop.stability(loop.terms(params, 25, 4, 3), params["fref"])
    assert fc == pytest.approx(found["fc_hz"], rel=1e-9)
    assert margin == pytest.approx(found["phase_margin_deg"], abs=1e-9)


def test_table_point_reads_a_bare_table():
    vctrl, slope = loop.table_point([0.5, 1.0, 1.5], [400e6, 500e6, 700e6], 450e6)
    assert (vctrl, slope) == (pytest.approx(0.75), pytest.approx(200e6))
    with pytest.raises(loop.LoopError):
        loop.table_point([0.5, 1.0, 1.5], [400e6, 500e6, 700e6], 800e6)


# loop-gain calibration
def quarter_unit_set():
    params = nominal()
    params["icp"] = [(loop.LOW_QUARTERS + code) * 2.5e-6 for code in range(loop.parameters.CODES)]
    return params


def test_quarter_unit_of_either_pump():
    assert loop.quarter_amps(nominal()) == pytest.approx(2.5e-6, rel=1e-12)
    assert loop.quarter_amps(quarter_unit_set()) == pytest.approx(2.5e-6, rel=1e-12)
    assert loop.pump_amps(quarter_unit_set(), 28) == pytest.approx((loop.LOW_QUARTERS + 28) * 2.5e-6)
    with pytest.raises(loop.LoopError):
        loop.pump_amps(nominal(), 8)


def test_gain_count_of_a_straight_band():
    params = nominal()
    params["bands"] = linear_bands(400e6)
    high = 11 / 19 * 1.8
    assert loop.gain_count(params, 4) == pytest.approx(32 * 400e6 * (high - 0.85) / 25e6, rel=1e-9)
    assert loop.gain_count(params, 4, window=16) == pytest.approx(16 * 400e6 * (high - 0.85) / 25e6, rel=1e-9)


def test_pump_for_crossover_inverts_the_crossover():
    params = nominal()
    fc = loop.crossover(params, 25, 4, 3)
    assert loop.pump_for_crossover(params, 25, 4, fc) == pytest.approx(80e-6, rel=1e-6)
    assert loop.pump_for_crossover(params, 25, 4, 1.2 * fc) > 80e-6


def test_gain_constant_is_the_code_times_the_count_over_n():
    params = quarter_unit_set()
    params["bands"] = linear_bands(400e6)
    pump = loop.pump_for_crossover(params, 25, 4)
    constant = loop.gain_constant(params, 25, 4)
    assert constant == pytest.approx(pump / 2.5e-6 * loop.gain_count(params, 4) / 25, rel=1e-9)
    # twice the gain asks about half the current, so K moves by little
    params["bands"] = linear_bands(800e6)
    assert 0.8 < loop.gain_constant(params, 25, 4) / constant < 1.2


def test_gain_constant_needs_a_rising_band():
    params = nominal()
    params["bands"] = linear_bands(-100e6)
    with pytest.raises(loop.LoopError):
        loop.gain_constant(params, 25, 4)


def test_bands_either_side_of_the_target():
    params = nominal()
    assert [loop.bracketing_bands(params, n) for n in (20, 25, 28)] == [[1, 2], [4, 5], [5, 6]]
    assert loop.bracketing_bands(params, 40) == [7]
    assert loop.bracketing_bands(params, 10) == [0]


def test_centred_constant_in_either_order():
    assert loop.centred_constant({(20, 2): 100.0, (25, 6): 121.0, (28, 7): 110.0}) == pytest.approx(110.0)
    assert loop.centred_constant({(28, 7): 110.0, (25, 6): 121.0, (20, 2): 100.0}) == pytest.approx(110.0)
    with pytest.raises(loop.LoopError):
        loop.centred_constant({})


def test_command_line_prints_the_gain_constant():
    done = subprocess.run([sys.executable, MODEL / "loop.py", MODEL / "params_tt.json", "gain"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert "gain_constant_n20_band2" in figures and "gain_constant_n28_band7" in figures
    assert 100 < float(figures["gain_constant"]) < 120


# the calibration's copy
def test_calibrated_code_is_the_controllers():
    import logic
    for n in (20, 25, 28):
        for gain_twice in range(1, 400, 7):
            for low_sum in (1200, 1601):
                high = (low_sum + gain_twice) // 2
                assert loop.calibrated_code(n, high, low_sum, 109) == logic.pump_code(n, high, low_sum, 109)
    assert loop.calibrated_code(25, 800, 1600, 109) is None


def test_window_readings_round_either_way():
    assert loop.window_readings(802.43) == [802, 803]
    assert loop.window_readings(802.0) == [802]
    for expected in (0.0, -3.0, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.window_readings(expected)


def test_calibration_readings_of_a_straight_band():
    params = nominal()
    params["bands"] = linear_bands(400e6)
    low, high = loop.calibration_counts(params, 4)
    assert low == pytest.approx(32 * 625e6 / 25e6)
    assert high == pytest.approx(32 * (625e6 + 400e6 * (11 / 19 * 1.8 - 0.85)) / 25e6)
    readings = loop.calibration_readings(params, 4)
    # 800 exactly at vcm, 898.33 at vB
    assert readings == [(898, 1600), (899, 1600)]
    # 800.10 at vcm reads 800 or 801 in each of the two windows
    assert loop.calibration_readings(params | {"vcm": 0.8506}, 4) == [
        (898, 1600), (898, 1601), (898, 1602), (899, 1600), (899, 1601), (899, 1602)]


def test_calibration_codes_and_the_likelier_one():
    params = quarter_unit_set()
    params["bands"] = linear_bands(450e6)
    # 910.66 periods at vB: gains of 110 and 111 periods ask 27.75 and 27.50 quarter units at N = 28
    assert loop.calibration_codes(params, 28, 4, 109) == {7: [(911, 1600)], 8: [(910, 1600)]}
    assert loop.likely_code(params, 28, 4, 109) == 7
    # a slow band asks more quarter units than the pump has, a fast one fewer
    assert list(loop.calibration_codes(params | {"bands": linear_bands(150e6)}, 28, 4, 109)) == [28]
    assert list(loop.calibration_codes(params | {"bands": linear_bands(900e6)}, 20, 4, 109)) == [0]
    with pytest.raises(loop.LoopError):
        loop.calibration_codes(params | {"bands": linear_bands(-100e6)}, 25, 4, 109)


def test_scaled_ring_moves_frequency_and_gain():
    params = nominal()
    fast = loop.scaled_ring(params, 1.05)
    assert loop.tune_hz(fast, 4, 0.85) == pytest.approx(1.05 * loop.tune_hz(params, 4, 0.85))
    vctrl, kvco = loop.locked_point(fast, 25, 4)
    assert vctrl < loop.locked_point(params, 25, 4)[0]
    assert kvco == pytest.approx(1.05 * 615e6 * 0.54, rel=1e-9)
    assert loop.tune_hz(params, 4, 0.85) == pytest.approx(615e6)
    with pytest.raises(loop.LoopError):
        loop.scaled_ring(params, 0.0)


def centring_points():
    # crossover in proportion to the quarter units, 1.2 MHz at 36; gains of 20, 25 and 25 periods
    table = [1e6 * (loop.LOW_QUARTERS + code) / 30 for code in range(loop.parameters.CODES)]
    return [{"n": 20, "readings": [[820, 1600]], "fc_hz": table},
            {"n": 25, "readings": [[825, 1600]], "fc_hz": table},
            {"n": 20, "readings": [[825, 1600]], "fc_hz": table}]


def test_constant_spread_follows_the_code():
    # 36 and 29.3 quarter units at K = 36
    assert loop.constant_spread(centring_points(), 36) == (pytest.approx(29 / 30 * 1e6), pytest.approx(1.2e6))
    # beyond 48 quarter units the code clamps
    assert loop.constant_spread(centring_points(), 100)[1] == pytest.approx(1.6e6)
    with pytest.raises(loop.LoopError):
        loop.constant_spread([], 36)


def test_centred_constant_in_either_order_of_points():
    # K = 40 gives 1.333 and 1.067 MHz, 0.107 MHz inside either limit; 39 and 41 leave 0.073 MHz
    for points in (centring_points(), centring_points()[::-1]):
        constant, (least, most) = loop.centred_constant_of(points)
        assert constant == 40
        assert (least, most) == (pytest.approx(32 / 30 * 1e6), pytest.approx(40 / 30 * 1e6))


def test_centre_command_reads_every_file(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps(centring_points()[:2]))
    second.write_text(json.dumps(centring_points()[2:]))
    done = subprocess.run([sys.executable, MODEL / "loop.py", "centre", first, second], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures["gain_constant"] == "40" and float(figures["fc_low_mhz"]) == pytest.approx(1.067, abs=1e-3)
    alone = subprocess.run([sys.executable, MODEL / "loop.py", "centre", first], capture_output=True, text=True,
                           timeout=300)
    assert dict(line.split(" = ") for line in alone.stdout.splitlines() if " = " in line)["gain_constant"] == "36"


@pytest.mark.parametrize("text", [
    "",
    "[]",
    "{}",
    json.dumps([{"n": 20, "readings": [[820, 1600]]}]),
    json.dumps([{"n": 20, "readings": [[820, 1600]], "fc_hz": [1e6] * 8}]),
    json.dumps([{"n": 20, "readings": [[820]], "fc_hz": [1e6] * loop.parameters.CODES}]),
    json.dumps([{"n": 20, "readings": [[820.5, 1600]], "fc_hz": [1e6] * loop.parameters.CODES}]),
    json.dumps([{"n": 20, "readings": [[820, 1600]], "fc_hz": [0.0] * loop.parameters.CODES}]),
    json.dumps([{"n": 0, "readings": [[820, 1600]], "fc_hz": [1e6] * loop.parameters.CODES}]),
])
def test_garbled_points_fail(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(loop.LoopError):
        loop.load_points(path)
    with pytest.raises(loop.LoopError):
        loop.load_points(tmp_path / "absent.json")
