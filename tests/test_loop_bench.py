"""Figures of the model and loop bench against inputs with known answers"""

import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop


# agreement with the model
def test_agreement_of_equal_records_is_zero():
    errors = 0.5e-9 * np.exp(-np.arange(50) / 10)
    assert loop.agreement(errors, errors, 0.5e-9, 50) == pytest.approx(0.0)


def test_agreement_is_the_largest_difference_over_the_step():
    errors = np.zeros(50)
    other = errors.copy()
    other[7] = 0.05e-9
    other[20] = -0.08e-9
    assert loop.agreement(errors, other, 0.5e-9, 50) == pytest.approx(16.0)
    assert loop.agreement(other, errors, -0.5e-9, 50) == pytest.approx(16.0)


def test_agreement_counts_only_the_compared_cycles():
    errors = np.zeros(50)
    other = errors.copy()
    other[40] = 0.2e-9
    assert loop.agreement(errors, other, 0.5e-9, 30) == pytest.approx(0.0)


def test_agreement_needs_enough_cycles_and_a_step():
    with pytest.raises(loop.BenchError):
        loop.agreement(np.zeros(10), np.zeros(50), 0.5e-9, 30)
    with pytest.raises(loop.BenchError):
        loop.agreement(np.zeros(50), np.zeros(50), 0.0, 30)


# settling of the behavioural run
def settle_record(errors):
    ref = 40e-9 * np.arange(1, len(errors) + 1)
    return np.asarray(errors), ref, ref.copy()


def test_settled_run():
    errors, ref, times = settle_record(-10e-12 + 0.1e-12 * np.sin(np.arange(60)))
    locked, moved, mean = loop.settled(errors, ref, times)
    assert locked
    assert moved == pytest.approx(0.2e-12, abs=0.02e-12)
    assert mean == pytest.approx(-10e-12, abs=0.1e-12)


def test_run_still_moving_is_not_settled():
    errors, ref, times = settle_record(-10e-12 + 0.3e-12 * np.arange(60))
    locked, moved, _ = loop.settled(errors, ref, times)
    assert not locked
    assert moved == pytest.approx(3e-12)


def test_unpaired_reference_edge_is_not_settled():
    errors, ref, times = settle_record(np.zeros(60))
    locked, _, _ = loop.settled(errors[:-1], ref, times[:-1])
    assert not locked


def test_short_run_cannot_be_judged():
    errors, ref, times = settle_record(np.zeros(5))
    with pytest.raises(loop.BenchError):
        loop.settled(errors, ref, times)


# bandwidth window
def test_window_margin_picks_the_nearer_limit():
    assert loop.window_margin(1.0, 0.5, 2.0) == pytest.approx(np.log(2))
    assert loop.window_margin(0.6, 0.5, 2.0) == pytest.approx(np.log(1.2))
    assert loop.window_margin(1.8, 0.5, 2.0) == pytest.approx(np.log(2 / 1.8))
    assert loop.window_margin(2.5, 0.5, 2.0) < 0


def test_tuning_table_follows_a_cubic():
    volts = np.array([0.5, 0.75, 1.0, 1.2])
    table = loop.tuning_table(volts, 600e6 + 300e6 * (volts - 0.85) + 50e6 * (volts - 0.85) ** 3)
    level = table["volts"].index(0.9)
    assert table["hz"][level] == pytest.approx(600e6 + 15e6 + 50e6 * 0.05 ** 3, rel=1e-9)


# ngspice's own judge of the settling run
def judged_run(tmp_path, fb_period):
    """Ideal clocks through the settling run's pauses; returns the judged times and the run's end."""
    deck = "\n".join([
        "settling judge",
        f"vref ref 0 pulse(0 1 {loop.PERIOD / 2 - 0.5e-9:.6e} 1n 1n {loop.PERIOD / 2:.6e} {loop.PERIOD:.6e})",
        f"vfb fb 0 pulse(0 1 {loop.PERIOD / 2 - 0.5e-9 + 20e-12:.6e} 1n 1n {fb_period / 2:.6e} {fb_period:.6e})",
        ".control", "set num_threads=1",
        loop.settle_judge(1.0).replace(f"0 {loop.PERIOD / 50:.4e}", "0 1n"),
        "print time[length(time)-1]", ".endc", ".end", ""])
    (tmp_path / "judge.spice").write_text(deck)
    text = subprocess.run(["ngspice", "-b", "judge.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120).stdout
    judged = [float(line.split()[2]) for line in text.splitlines() if line.startswith("judge at")]
    assert judged, text[-2000:]
    return judged, float(text.split("time[length(time)-1] = ")[1].split()[0])


def test_judge_stops_at_the_first_pause_of_a_steady_error(tmp_path):
    judged, end = judged_run(tmp_path, loop.PERIOD)
    assert judged == pytest.approx([loop.SETTLE_FIRST])
    assert loop.SETTLE_FIRST <= end < loop.SETTLE_FIRST + 5e-9


def test_judge_resolves_a_fraction_of_a_picosecond(tmp_path):
    # 1.2 ps over ten cycles stops at once, 2 ps does not
    judged, _ = judged_run(tmp_path, loop.PERIOD + 0.12e-12)
    assert judged == pytest.approx([loop.SETTLE_FIRST])
    judged, _ = judged_run(tmp_path, loop.PERIOD + 0.2e-12)
    assert len(judged) > 1


def test_judge_runs_a_drifting_error_to_the_limit(tmp_path):
    # fb 0.3 ps a cycle slower: 3 ps over ten cycles
    judged, end = judged_run(tmp_path, loop.PERIOD + 0.3e-12)
    assert judged[0] == pytest.approx(loop.SETTLE_FIRST)
    assert judged[-1] == pytest.approx(loop.SETTLE_LIMIT)
    assert np.all(np.diff(judged) <= loop.SETTLE_EVERY + 1e-12)
    assert np.allclose(np.diff(judged)[:-1], loop.SETTLE_EVERY)
    assert end == pytest.approx(loop.SETTLE_LIMIT, abs=5e-9)


# start of the settling run on the local fit
def test_fit_lock_finds_the_nearest_root():
    target = loop.RATIO * loop.FREF
    fit = np.polyfit([0.85, 0.90, 0.95], [target - 20e6, target, target + 21e6], 2)
    assert loop.fit_lock(fit, 0.91) == pytest.approx(0.90, abs=1e-6)
    steeper = np.polyfit([0.85, 0.90, 0.95], [target - 42e6, target - 21e6, target], 2)
    assert loop.fit_lock(steeper, 0.91) == pytest.approx(0.95, abs=1e-6)


def test_fit_lock_far_from_the_fit_fails():
    target = loop.RATIO * loop.FREF
    fit = np.polyfit([0.85, 0.90, 0.95], [target + 100e6, target + 120e6, target + 140e6], 2)
    with pytest.raises(loop.BenchError):
        loop.fit_lock(fit, 0.90)


# worst over N
def test_worst_of_takes_the_least_or_most_in_either_order():
    assert loop.worst_of({20: 56.1, 25: 54.0, 28: 58.2}, min) == (54.0, 25)
    assert loop.worst_of({20: 54.0, 25: 56.1, 28: 58.2}, min) == (54.0, 20)
    assert loop.worst_of({20: 23.0, 25: 36.5, 28: 30.0}, max) == (36.5, 25)
    assert loop.worst_of({20: 36.5, 25: 23.0, 28: 30.0}, max) == (36.5, 20)


def test_worst_bandwidth_is_the_nearest_to_either_limit():
    def pick(ratios, key):
        return min(ratios, key=lambda n: loop.window_margin(key(n), 0.5, 2.0))
    assert loop.worst_of({20: 1.36, 21: 0.59, 27: 1.6}, pick) == (0.59, 21)
    assert loop.worst_of({20: 1.36, 21: 0.9, 27: 1.9}, pick) == (1.9, 27)


def test_worst_of_nothing_or_of_a_garbled_figure_fails():
    with pytest.raises(loop.BenchError):
        loop.worst_of({}, min)
    with pytest.raises(loop.BenchError):
        loop.worst_of({20: 1.0, 21: float("nan")}, min)


def test_code_points_average_the_ratios_of_each_code():
    plan = {20: (3, 3, 0.80), 21: (3, 4, 0.90), 22: (4, 3, 0.70), 25: (5, 0, 0.88)}
    assert loop.code_points(plan) == {0: pytest.approx(0.88), 3: pytest.approx(0.75), 4: pytest.approx(0.90)}


def test_search_plan_on_the_stand_in_set():
    stand_in = json.loads((Path(__file__).resolve().parent / "cases" / "params_stand_in.json").read_text())
    plan = loop.search_plan(stand_in, 109, ratios=[20, 25, 28])
    for ratio, (band, code, vctrl) in plan.items():
        assert 0 <= band <= 7 and 0.4 < vctrl < 1.3
        assert code == loop.model_loop.likely_code(stand_in, ratio, band, 109)
        assert loop.model_loop.tune_hz(stand_in, band, vctrl) == pytest.approx(ratio * 25e6, rel=1e-6)
    assert plan[20][0] < plan[25][0] < plan[28][0]


def test_search_plan_needs_its_bands():
    stand_in = json.loads((Path(__file__).resolve().parent / "cases" / "params_stand_in.json").read_text())
    stand_in["bands"][4] = None
    with pytest.raises(loop.model_loop.LoopError):
        loop.search_plan(stand_in, 109, ratios=[25])


def test_edge_comb_holds_points_about_both_edges():
    text = loop.edge_comb(0.7e-9, 25e-12)
    pwl = text.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in pwl[::2]]
    assert "r=0" in text
    assert times[0] == 0 and times[-1] == pytest.approx(loop.PERIOD)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rising = [moment for moment in times if abs(moment - loop.PERIOD / 2) <= 0.7e-9 + 1e-15]
    assert len(rising) == 57
    falling = [moment for moment in times[1:-1] if moment < 1e-9 or moment > loop.PERIOD - 1e-9]
    assert len(falling) == 12
    assert min(falling) == pytest.approx(loop.FALL_SPACING)
    assert max(falling) == pytest.approx(loop.PERIOD - loop.FALL_SPACING)


def test_worst_of_bands_beside_ratios_in_both_orders():
    for figures in ({(25, 6): 0.69, (25, 7): 0.76, (22, 4): 0.70}, {(25, 7): 0.76, (22, 4): 0.70, (25, 6): 0.69}):
        assert loop.worst_of(figures, min) == (0.69, (25, 6))
        assert loop.worst_of(figures, max) == (0.76, (25, 7))


def stand_in_set():
    return json.loads((Path(__file__).resolve().parent / "cases" / "params_stand_in.json").read_text())


def test_search_plan_reads_the_ring_runs_at_vcm_when_given():
    params = stand_in_set()
    tables = {band: loop.model_loop.tune_hz(params, band, params["vcm"]) for band in range(8)}
    plan = loop.search_plan(params, 109, ratios=[25])
    assert loop.search_plan(params, 109, ratios=[25], at_vcm=tables) == plan
    # runs at vcm that read every band 8 % slower end the search one band higher
    slower = loop.search_plan(params, 109, ratios=[25], at_vcm={band: 0.92 * hz for band, hz in tables.items()})
    assert slower[25][0] == plan[25][0] + 1


# the model's calibration against the copy's readings
def calibration_figures(params, ratio, band, constant=109):
    low, high = loop.model_loop.calibration_counts(params, band)
    counts = (round(high), 2 * round(low))
    return {"band": band, "cal_code": loop.model_loop.calibrated_code(ratio, *counts, constant),
            "cal_high_count": counts[0], "cal_low_sum": counts[1], "gain_constant": constant}


def test_calibration_that_the_copy_allows_passes():
    params = stand_in_set()
    band, code, _ = loop.search_plan(params, 109, ratios=[25])[25]
    assert loop.judge_calibration(params, 25, 109, calibration_figures(params, 25, band), "case") == (band, code)
    # a ring 5 % fast is judged on its own scaled tables
    fast = loop.model_loop.scaled_ring(params, 1.05)
    other = min(loop.reachable(fast, 25, 109))
    assert loop.judge_calibration(fast, 25, 109, calibration_figures(fast, 25, other), "case")[0] == other


@pytest.mark.parametrize("change", [
    lambda figures: figures.update(gain_constant=108),
    lambda figures: figures.update(band=(figures["band"] + 3) % 8),
    lambda figures: figures.update(cal_high_count=figures["cal_high_count"] + 2),
    lambda figures: figures.update(cal_low_sum=figures["cal_low_sum"] - 3),
    lambda figures: figures.update(cal_code=figures["cal_code"] + 1),
])
def test_calibration_off_the_copy_fails(change):
    params = stand_in_set()
    band, _, _ = loop.search_plan(params, 109, ratios=[25])[25]
    figures = calibration_figures(params, 25, band)
    change(figures)
    with pytest.raises(loop.BenchError):
        loop.judge_calibration(params, 25, 109, figures, "case")


def test_reachable_bands_hold_the_likelier_code():
    params = stand_in_set()
    for ratio in (20, 25, 28):
        band, code, _ = loop.search_plan(params, 109, ratios=[ratio])[ratio]
        found = loop.reachable(params, ratio, 109)
        assert band in found and code in found[band]


def test_gain_constant_is_the_controllers_one_default(tmp_path):
    assert loop.gain_constant() > 0
    source = tmp_path / "ctrl.sv"
    source.write_text("module m #(\n  parameter int  GAIN_CONSTANT = 97\n) ();\nendmodule\n")
    assert loop.gain_constant(source) == 97
    for text in ("module m; endmodule\n", "parameter int GAIN_CONSTANT = 1\nparameter int GAIN_CONSTANT = 2\n"):
        source.write_text(text)
        with pytest.raises(loop.BenchError):
            loop.gain_constant(source)


# temperatures of the block runs
@pytest.mark.parametrize("temp, expected", [("27", [27, -40, 125]), ("", [27, -40, 125]), ("125", [125, -40]),
                                            ("-40", [-40, 125])])
def test_temperatures_are_the_corners_own_then_the_other_ends(temp, expected):
    assert loop.temperatures({"temp": temp}) == expected


def test_block_runs_at_another_temperature(tmp_path):
    env = {"temp": "27", "dir": str(tmp_path), "header": str(tmp_path / "header.spice")}
    assert loop.at_temperature(env, 27.0) is env
    cold = loop.at_temperature(env, -40.0)
    assert Path(cold["dir"]).parent == tmp_path and cold["temp"] == "-40" and env["temp"] == "27"
    lines = Path(cold["header"]).read_text().splitlines()
    assert lines == [f'.include "{tmp_path / "header.spice"}"', ".temp -40"]


# worst of the spread
def test_window_worst_in_either_order():
    for figures in ({0: 1.30, 1: 1.00, 2: 1.41}, {2: 1.41, 0: 1.30, 1: 1.00}):
        assert loop.window_worst(figures, 0.96, 1.44) == (1.41, 2)
    assert loop.window_worst({0: 0.98, 1: 1.41}, 0.96, 1.44) == (0.98, 0)
    with pytest.raises(loop.BenchError):
        loop.window_worst({}, 0.96, 1.44)


def test_spread_points_cover_every_reading():
    params = stand_in_set()
    sets = {27.0: {code: params | {"alpha": 4.0} for code in loop.blocks.CORE_CODES}}
    points, tables = loop.spread_points(sets, 109)
    assert {(point["scale"], point["n"]) for point in points} == {(s, n) for s in loop.RING_SCALES for n in loop.RATIOS}
    assert len(tables) == len({(p["scale"], p["n"], p["band"]) for p in points})
    for point in points:
        scaled = loop.model_loop.scaled_ring(params, point["scale"])
        assert point["code"] in loop.reachable(scaled, point["n"], 109)[point["band"]]
        fc, margin, _ = loop.point_loop(scaled, point["n"], point["band"], point["code"])
        assert (point["fc_hz"], point["margin_deg"]) == (fc, margin)
    # each table's crossover rises with the code and holds the points' own
    for table in tables:
        assert all(later > earlier for earlier, later in zip(table["fc_hz"], table["fc_hz"][1:]))
        for point in points:
            if (point["scale"], point["n"], point["band"]) == (table["scale"], table["n"], table["band"]):
                assert table["fc_hz"][point["code"]] == pytest.approx(point["fc_hz"])


# the model's controller calibrating the model's ring
def stand_in_include(folder):
    values = loop.model_params.load(Path(__file__).resolve().parent / "cases" / "params_stand_in.json")
    loop.model_params.write_svh(values, folder / "params.svh")
    (folder / "params.json").write_text(json.dumps(values))
    return values


def test_model_calibrates_a_scaled_ring_and_takes_a_forced_code(tmp_path):
    params = stand_in_include(tmp_path)
    env = {"dir": str(tmp_path), "jobs": 2}
    runs = loop.model_runs(env, {"slow": (tmp_path, 25, loop.CAL_STOP_US, {"ring_scale": 0.95}),
                                 "forced": (tmp_path, 25, loop.CAL_STOP_US, {"force_icp": 27})})
    slow = loop.model_loop.scaled_ring(params, 0.95)
    band, code = loop.judge_calibration(slow, 25, loop.gain_constant(), runs["slow"], "slow ring")
    low, _ = loop.model_loop.calibration_counts(slow, band)
    assert abs(runs["slow"]["cal_low_sum"] - 2 * low) <= 2
    assert runs["forced"]["icp"] == 27 and runs["forced"]["cal_code"] != 27
    loop.judge_calibration(params, 25, loop.gain_constant(), runs["forced"], "forced code")


def test_a_model_run_that_breaks_an_assertion_fails(tmp_path, monkeypatch):
    stand_in_include(tmp_path)
    figures = {"lock_losses": 0, "assert_failures": 1}
    monkeypatch.setattr(loop.model_sim, "run", lambda *args, **options: dict(figures))
    with pytest.raises(loop.BenchError):
        loop.model_runs({"dir": str(tmp_path), "jobs": 1}, {"one": (tmp_path, 25, 20.0, {})})
    figures.update(assert_failures=0, lock_losses=2)
    with pytest.raises(loop.BenchError):
        loop.model_runs({"dir": str(tmp_path), "jobs": 1}, {"one": (tmp_path, 25, 20.0, {})})


def test_compensation_that_never_settles_takes_the_run_length(tmp_path):
    stand_in_include(tmp_path)
    time = np.linspace(0, 79e-6, 80)
    settling = {"ota_time_s": time, "ota_amps": 1e-6 * (1 - np.exp(-time / 4e-6))}
    # within 2 % of the stand-in's 1 uA from 4 ln 50 = 15.6 us
    assert loop.settled_compensation(settling, tmp_path, "case") == pytest.approx(16.0)
    drifting = {"ota_time_s": time, "ota_amps": 2e-6 * (1 - np.exp(-time / 4e-6))}
    assert loop.settled_compensation(drifting, tmp_path, "case") == loop.COLD_STOP_US
