"""Block measurements of the benches against inputs with known answers"""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import blocks


# OTA null and gain
def test_vcl_for_the_leakage():
    sweep = np.linspace(0.6, 1.3, 141)
    current = np.clip(8e-6 * (sweep - 0.85), -2e-6, 2e-6)
    assert blocks.ota_null(sweep, current, 1e-6) == pytest.approx(0.975, abs=1e-3)
    assert blocks.ota_null(sweep[::-1], current[::-1], -1e-6) == pytest.approx(0.725, abs=1e-3)


def test_vcl_out_of_the_ota_range_fails():
    sweep = np.linspace(0.6, 1.3, 141)
    current = np.clip(8e-6 * (sweep - 0.85), -0.5e-6, 0.5e-6)
    with pytest.raises(blocks.BenchError):
        blocks.ota_null(sweep, current, 1e-6)


def test_transconductance_of_a_line():
    sweep = np.linspace(0.6, 1.3, 141)
    assert blocks.transconductance(sweep, 8e-6 * (sweep - 0.85), 0.95) == pytest.approx(8e-6, rel=1e-6)
    assert blocks.transconductance(sweep, -4e-6 * sweep, 0.95) == pytest.approx(-4e-6, rel=1e-6)


# compensation null
def test_comp_null_with_balanced_pumps():
    lag, net = blocks.comp_null((0.0, 100e-6), (0.0, 25e-6))
    assert lag == pytest.approx(0.0)
    assert net == pytest.approx(0.0)


def test_comp_null_follows_the_compensation_pump():
    # A compensation pump that loses 0.5 fC a cycle nulls with fb 20 ps late, where
    # a main pump of 100 uA with no loss of its own nets 2 fC a cycle, 50 nA.
    lag, net = blocks.comp_null((0.0, 100e-6), (-0.5e-15, 25e-6))
    assert lag == pytest.approx(20e-12)
    assert net == pytest.approx(50e-9)
    lag, net = blocks.comp_null((0.0, 100e-6), (0.5e-15, 25e-6))
    assert lag == pytest.approx(-20e-12)
    assert net == pytest.approx(-50e-9)


def test_comp_null_of_a_quarter_replica_is_zero():
    lag, net = blocks.comp_null((-8e-15, 100e-6), (-2e-15, 25e-6))
    assert lag == pytest.approx(80e-12)
    assert net == pytest.approx(0.0, abs=1e-15)


def test_comp_null_needs_a_rising_compensation_charge():
    with pytest.raises(blocks.BenchError):
        blocks.comp_null((0.0, 100e-6), (0.0, -25e-6))


# filter and integrator values
def filter_impedance(freq, r1, c1, c2):
    s = 2j * np.pi * freq
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def test_filter_values_of_a_known_network():
    freq = np.logspace(3, 10, 141)
    found = blocks.fit_filter(freq, filter_impedance(freq, 6.8e3, 100e-12, 4.2e-12))
    assert found["r1"] == pytest.approx(6.8e3, rel=1e-3)
    assert found["c1"] == pytest.approx(100e-12, rel=1e-3)
    assert found["c2"] == pytest.approx(4.2e-12, rel=1e-2)


def test_filter_values_tell_r1_from_a_doubled_one():
    freq = np.logspace(3, 10, 141)
    found = blocks.fit_filter(freq, filter_impedance(freq, 13.6e3, 100e-12, 4.2e-12))
    assert found["r1"] == pytest.approx(13.6e3, rel=1e-3)


def test_capacitor_value():
    freq = np.logspace(3, 10, 141)
    assert blocks.fit_capacitor(freq, 1 / (2j * np.pi * freq * 12e-12)) == pytest.approx(12e-12, rel=1e-6)


def test_garbled_filter_fails():
    freq = np.logspace(3, 10, 141)
    with pytest.raises(blocks.BenchError):
        blocks.fit_filter(freq, -filter_impedance(freq, 6.8e3, 100e-12, 4.2e-12))
    with pytest.raises(blocks.BenchError):
        blocks.fit_capacitor(np.logspace(7, 10, 20), np.ones(20) * 1j)


# tuning curve
def test_locked_vctrl_on_a_line():
    volts = np.array([0.5, 0.75, 1.0, 1.2])
    freqs = 500e6 + 300e6 * (volts - 0.5)
    level, gain, _ = blocks.locked_vctrl(volts, freqs, 625e6)
    assert level == pytest.approx(0.9167, abs=1e-4)
    assert gain == pytest.approx(300e6, rel=1e-6)


def test_locked_vctrl_needs_a_rising_band_that_reaches():
    volts = np.array([0.5, 0.75, 1.0, 1.2])
    with pytest.raises(blocks.BenchError):
        blocks.locked_vctrl(volts, 700e6 - 300e6 * (volts - 0.5), 625e6)
    with pytest.raises(blocks.BenchError):
        blocks.locked_vctrl(volts, 400e6 + 100e6 * (volts - 0.5), 625e6)


# divider delay
def test_divider_delay_from_the_last_clock_edge():
    clock = np.arange(100) * 1.6e-9
    fb = clock[[10, 35, 60, 85]] + 0.3e-9
    assert blocks.measure_divider_delay(clock, fb) == pytest.approx(0.3e-9, rel=1e-9)
    assert blocks.measure_divider_delay(clock, fb[:1] + 0.1e-9) == pytest.approx(0.4e-9, rel=1e-9)


def test_divider_delay_needs_an_fb_edge_after_a_clock_edge():
    with pytest.raises(blocks.BenchError):
        blocks.measure_divider_delay(np.arange(10) * 1e-9, [])
    with pytest.raises(blocks.BenchError):
        blocks.measure_divider_delay(np.arange(1, 10) * 1e-9, [0.5e-9])


# printed values and tables
def test_printed_values_are_counted():
    text = "i(vout) = 1.5e-05\ni(vout) = -2e-05\nv(x) = 0.85\n"
    assert blocks.printed(text, "i(vout)", 2) == [1.5e-05, -2e-05]
    with pytest.raises(blocks.BenchError):
        blocks.printed(text, "i(vout)", 1)
    with pytest.raises(blocks.BenchError):
        blocks.printed(text, "v(y)")


def test_static_logic_level_goes_through_an_inverter():
    text = blocks.logic_level("band[2]", 1)
    assert "sky130_fd_sc_hd__inv_1" in text
    assert "{vdd*0}" in text


def test_read_table_rejects_a_short_file(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_table(path, 1)
    with pytest.raises(blocks.BenchError):
        blocks.read_table(tmp_path / "missing.txt", 1)


# merged lane loads
def test_merged_load_multiplies_every_device_by_four(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler_load clk vdd vss\n"
                       "XM1 x clk vss vss nfet W=4 L=0.15 mult=1 m=1\n"
                       "XM2 y clk vdd vdd pfet W=1 L=0.15 mult=2 m=2\n"
                       "cw_x x vss 1f m=1\n.ends\n")
    path = blocks.merged_loads({"netlist": str(netlist), "dir": str(tmp_path)})
    text = path.read_text()
    assert "mult=4 m=4" in text and "mult=8 m=8" in text
    assert "cw_x x vss 1f m=4" in text
    assert "mult=1 m=1" not in text and "mult=2 m=2" not in text
    assert ".subckt stohold_phase_load_merged" in text


def test_merged_load_needs_a_sampler(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(blocks.BenchError):
        blocks.merged_loads({"netlist": str(netlist), "dir": str(tmp_path)})



# OTA sweep up and back down
def ota_ramp(lag, turn=1.2e-6, gm=8e-6):
    time = np.linspace(0, 2 * turn, 4801)
    ramp = lambda t: np.where(t <= turn, 0.5 + 0.85 * t / turn, 1.35 - 0.85 * (t - turn) / turn)  # noqa: E731
    return time, ramp(time), gm * (ramp(np.clip(time - lag, 0, None)) - 0.85)


def test_ota_lag_cancels_over_both_branches():
    time, sweep, current = ota_ramp(3e-9)
    grid, amps = blocks.ota_both_ways(time, sweep, current, 1.2e-6)
    assert np.max(np.abs(amps - 8e-6 * (grid - 0.85))) < 0.2e-9
    # one branch alone reads the lag: 8 uS x 0.71 V/us x 3 ns = 17 nA
    rising = time <= 1.2e-6
    assert np.interp(0.9, sweep[rising], current[rising]) - 8e-6 * 0.05 == pytest.approx(-17e-9, rel=0.05)


def test_ota_sweep_without_its_down_branch_fails():
    time, sweep, current = ota_ramp(3e-9)
    half = time <= 1.2e-6
    with pytest.raises(blocks.BenchError):
        blocks.ota_both_ways(time[half], sweep[half], current[half], 1.2e-6)


# core tokens
def test_tokens_hold_runs_to_the_core_count(tmp_path, monkeypatch):
    import threading
    import time

    monkeypatch.setenv("STOHOLD_TOKENS", str(tmp_path / "tokens"))
    monkeypatch.setenv("STOHOLD_CORES", "2")
    guard, running, peak, done = threading.Lock(), [0], [0], []

    def run(index):
        with blocks.core_token(urgent=index % 2 == 0):
            with guard:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.2)
            with guard:
                running[0] -= 1
        done.append(index)

    threads = [threading.Thread(target=run, args=(index,)) for index in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=30)
    assert sorted(done) == list(range(6))
    assert peak[0] == 2


def _served_order(tmp_path, monkeypatch, urgency):
    """Hold the one token, queue a waiter a tenth of a second apart for each urgency, then
    free the token and return the order in which the waiters took it."""
    import threading
    import time

    monkeypatch.setenv("STOHOLD_TOKENS", str(tmp_path / "tokens"))
    monkeypatch.setenv("STOHOLD_CORES", "1")
    order, threads = [], []

    def run(index, urgent):
        with blocks.core_token(urgent=urgent):
            order.append(index)
            time.sleep(0.05)

    with blocks.core_token():
        for index, urgent in enumerate(urgency):
            threads.append(threading.Thread(target=run, args=(index, urgent)))
            threads[-1].start()
            time.sleep(0.1)
    for thread in threads:
        thread.join(timeout=30)
    return order


def test_tokens_go_in_the_order_asked(tmp_path, monkeypatch):
    assert _served_order(tmp_path, monkeypatch, [False, False, False, False]) == [0, 1, 2, 3]


def test_an_urgent_run_goes_ahead_of_those_that_asked_before(tmp_path, monkeypatch):
    assert _served_order(tmp_path, monkeypatch, [False, False, True, False]) == [2, 0, 1, 3]


def test_a_dead_runs_ticket_does_not_hold_the_queue(tmp_path, monkeypatch):
    monkeypatch.setenv("STOHOLD_TOKENS", str(tmp_path / "tokens"))
    monkeypatch.setenv("STOHOLD_CORES", "1")
    queue = tmp_path / "tokens" / "queue"
    queue.mkdir(parents=True)
    # an early ticket of this process under a start time that it never had, as a reused pid would show
    (queue / f"{1:020d}-{os.getpid()}-1-1-1").touch()
    with blocks.core_token():
        pass
    assert list(queue.iterdir()) == []


def test_no_token_folder_runs_at_once(monkeypatch):
    monkeypatch.delenv("STOHOLD_TOKENS", raising=False)
    with blocks.core_token():
        pass


# lock point's divide ratio
@pytest.mark.parametrize("text, ratio", [("", 25), ("  ", 25), ("26", 26), ("26.0", 26), ("20", 20), ("28.0", 28)])
def test_lock_ratio_from_the_parameter(text, ratio):
    assert blocks.lock_ratio(text) == ratio


@pytest.mark.parametrize("text", ["19", "29", "25.5", "fast", "2e1x"])
def test_a_bad_lock_ratio_fails(text):
    with pytest.raises(blocks.BenchError):
        blocks.lock_ratio(text)


@pytest.mark.parametrize("text, band", [("", None), (" ", None), ("0", 0), ("5", 5), ("7.0", 7)])
def test_lock_band_from_the_parameter(text, band):
    assert blocks.lock_band(text) == band


@pytest.mark.parametrize("text", ["8", "-1", "5.5", "fast", "nan"])
def test_a_bad_lock_band_fails(text):
    with pytest.raises(blocks.BenchError):
        blocks.lock_band(text)


@pytest.mark.parametrize("text, scale", [("", 1.0), ("0.95", 0.95), ("1.05", 1.05), ("1", 1.0)])
def test_ring_scale_from_the_parameter(text, scale):
    assert blocks.ring_scale(text) == pytest.approx(scale)


@pytest.mark.parametrize("text", ["1.2", "0.85", "slow", "nan", "-1.05"])
def test_a_bad_ring_scale_fails(text):
    with pytest.raises(blocks.BenchError):
        blocks.ring_scale(text)


# lock point held to a band on a scaled ring
def fake_search_runs(monkeypatch, ladder):
    ran = []

    def runs(env, bands, vcm, volts=None):
        ran.extend(bands)
        return {band: (np.array([vcm]), np.array([ladder(band)])) for band in bands}, 1.0
    monkeypatch.setattr(blocks, "search_tuning", runs)
    monkeypatch.setenv("STOHOLD_TOKENS", "/nonexistent")
    return ran


def test_landed_band_scales_the_ring_and_runs_only_the_bands_it_reads(monkeypatch):
    # band 5 counts 33.71 at N = 25 on the simulated ring: the search keeps it one time in three
    ran = fake_search_runs(monkeypatch, lambda band: 658.4e6 * 1.07 ** (band - 5))
    band, freq, seconds = blocks.landed_band({}, 0.85, 1.09, 32, 25)
    assert band == 4 and freq == pytest.approx(658.4e6 / 1.07)
    assert blocks.landed_band({}, 0.85, 1.09, 32, 25, band=5)[0] == 5
    # 3 % slow, band 5 counts 32.7 and is the only landing
    assert blocks.landed_band({}, 0.85, 1.09, 32, 25, scale=0.97)[:2] == (5, pytest.approx(0.97 * 658.4e6))
    assert 0 not in ran and 1 not in ran
    assert seconds > 0


def test_landed_band_refuses_a_band_the_search_cannot_reach(monkeypatch):
    fake_search_runs(monkeypatch, lambda band: 658.4e6 * 1.07 ** (band - 5))
    with pytest.raises(blocks.BenchError):
        blocks.landed_band({}, 0.85, 1.09, 32, 25, band=5, scale=0.95 * 0.95)
    with pytest.raises(blocks.BenchError):
        blocks.landed_band({}, 0.85, 1.09, 32, 25, band=2)


# one search's readings shared by the lock points of several N
def test_searches_at_several_n_share_their_ring_runs(monkeypatch):
    print("searching at N = 20, 25 and 28 apart and together", flush=True)
    ran = fake_search_runs(monkeypatch, lambda band: 658.4e6 * 1.07 ** (band - 5))
    apart = {ratio: blocks.searched_band({}, 0.85, 1.09, 32, ratio)[0] for ratio in (20, 25, 28)}
    assert apart == {20: 1, 25: 4, 28: 6} and len(ran) == 9
    ran.clear()
    readings = blocks.SearchReadings()
    with ThreadPoolExecutor(max_workers=3) as pool:
        bands = pool.map(lambda ratio: blocks.searched_band({}, 0.85, 1.09, 32, ratio, readings)[:2], (20, 25, 28))
        together = dict(zip((20, 25, 28), bands))
    assert {ratio: band for ratio, (band, _) in together.items()} == apart
    assert together[28][1] == pytest.approx(658.4e6 * 1.07)
    assert sorted(ran) == [1, 2, 4, 5, 6, 7]


def test_shared_readings_run_vcm_and_every_band_once(monkeypatch):
    calls = []
    monkeypatch.setattr(blocks, "bias_taps", lambda env: (calls.append(env) or 0.853, 1.042, 2.0))
    readings = blocks.SearchReadings()
    assert readings.common_mode({}) == (0.853, 2.0)
    assert readings.common_mode({}) == (0.853, 0.0) and len(calls) == 1
    assert readings.bias_taps({}) == (0.853, 1.042, 0.0) and len(calls) == 1
    ran = fake_search_runs(monkeypatch, lambda band: 500e6 + 20e6 * band)
    monkeypatch.delenv("STOHOLD_TOKENS")
    assert readings.read_all({}, 0.853) == 1.0
    assert readings.read_all({}, 0.853) == 0.0
    assert readings.frequency({}, 3, 0.853) == (560e6, 0.0)
    assert ran == list(blocks.BANDS)


def test_a_failed_band_run_leaves_no_reading(monkeypatch):
    def broken(env, bands, vcm, volts=None):
        raise blocks.BenchError("ngspice run search_b4 failed")
    monkeypatch.setattr(blocks, "search_tuning", broken)
    readings = blocks.SearchReadings()
    with pytest.raises(blocks.BenchError):
        readings.frequency({}, 4, 0.85)
    assert readings.at_vcm == {}


# loop-gain calibration
GAIN = {"constant": 109, "window": 32, "low": 16, "high": 47, "curve": 11}


def test_gain_constants_of_the_design():
    assert blocks.gain_constants() == GAIN | {"constant": 119}


def write_rtl(folder, constant="parameter int  GAIN_CONSTANT = 109\n", quarters="localparam int LOW_QUARTERS = 16;\n",
              curve="localparam int CURVE = 11;\n"):
    controller, divider = folder / "ctrl.sv", folder / "gain.sv"
    controller.write_text(f"module stohold_ctrl #(\n  parameter int  WINDOW = 32,\n  {constant}) ();\nendmodule\n")
    divider.write_text(f"module stohold_gain_code ();\n  {quarters}  localparam int HIGH_QUARTERS = 47;\n  {curve}endmodule\n")
    return controller, divider


def test_gain_constants_read_from_the_rtl(tmp_path):
    assert blocks.gain_constants(*write_rtl(tmp_path)) == GAIN
    assert blocks.gain_constants(*write_rtl(tmp_path, curve="localparam int CURVE = 0;\n"))["curve"] == 0


@pytest.mark.parametrize("constant, quarters, curve", [
    ("", "localparam int LOW_QUARTERS = 16;\n", "localparam int CURVE = 11;\n"),
    ("parameter int  GAIN_CONSTANT = 109,\n  parameter int  GAIN_CONSTANT = 61\n", "localparam int LOW_QUARTERS = 16;\n",
     "localparam int CURVE = 11;\n"),
    ("parameter int  GAIN_CONSTANT = 109\n", "", "localparam int CURVE = 11;\n"),
    ("parameter int  GAIN_CONSTANT = 109\n", "localparam int LOW_QUARTERS = 20;\n", "localparam int CURVE = 11;\n"),
    ("parameter int  GAIN_CONSTANT = 0\n", "localparam int LOW_QUARTERS = 16;\n", "localparam int CURVE = 11;\n"),
    ("parameter int  GAIN_CONSTANT = 109\n", "localparam int LOW_QUARTERS = 16;\n", ""),
    ("parameter int  GAIN_CONSTANT = 109\n", "localparam int LOW_QUARTERS = 16;\n", "localparam int CURVE = 64;\n"),
    ("parameter int  GAIN_CONSTANT = 109\n", "localparam int LOW_QUARTERS = 16;\n", "localparam int CURVE = x;\n"),
])
def test_garbled_gain_constants_fail(tmp_path, constant, quarters, curve):
    with pytest.raises(blocks.BenchError):
        blocks.gain_constants(*write_rtl(tmp_path, constant, quarters, curve))


def test_missing_rtl_fails(tmp_path):
    controller, _ = write_rtl(tmp_path)
    with pytest.raises(OSError):
        blocks.gain_constants(controller, tmp_path / "absent.sv")


def test_ring_count_holds_whole_periods():
    assert blocks.ring_count(625e6, 32) == 800
    assert blocks.ring_count(625e6 * 800.9 / 800, 32) == 800
    assert blocks.ring_count(625e6 * 801.1 / 800, 32) == 801
    assert blocks.ring_count(625e6, 16) == 400
    for bad in (0.0, -625e6, float("nan"), float("inf")):
        with pytest.raises(blocks.BenchError):
            blocks.ring_count(bad, 32)


def test_gain_code_at_each_end_of_the_count_difference():
    # the lock at vcm, so the gain there is 1.0859 times the chord: ss, N = 20, a chord of 45
    # periods asks 44.6 quarter units, and ff, N = 28, one of 143 asks 19.7
    assert blocks.gain_code(20, 685, 1280, GAIN) == (45, 29)
    assert blocks.gain_code(28, 1039, 1792, GAIN) == (20, 4)
    # the mean of two vcm counts can end in a half: a chord of 44.5 asks 45.0
    assert blocks.gain_code(20, 685, 1281, GAIN) == (45, 29)


def test_gain_code_corrects_for_the_lock_point():
    # a chord of 100 at N = 25 with the lock 0, 50, -50 and 150 periods above vcm
    assert blocks.gain_code(25, 900, 1600, GAIN) == (25, 9)
    assert blocks.gain_code(25, 850, 1500, GAIN) == (27, 11)
    assert blocks.gain_code(25, 950, 1700, GAIN) == (23, 7)
    assert blocks.gain_code(25, 750, 1300, GAIN) == (33, 17)
    # with no curvature every one asks the chord's 27.25
    flat = GAIN | {"curve": 0}
    assert {blocks.gain_code(25, high, low_sum, flat) for high, low_sum in
            ((900, 1600), (850, 1500), (950, 1700), (750, 1300))} == {(27, 11)}


def test_gain_code_clamps_both_ways():
    # chords of 50 and 5 at N = 25 ask 50.2 and 502, and one of 200 asks 12.5
    assert blocks.gain_code(25, 850, 1600, GAIN) == (47, 31)
    assert blocks.gain_code(25, 805, 1600, GAIN) == (47, 31)
    assert blocks.gain_code(25, 1000, 1600, GAIN) == (16, 0)
    # 47.35 and 15.98 round onto the ends, 46.47 and 16.51 just inside
    assert blocks.gain_code(25, 853, 1600, GAIN) == (47, 31)
    assert blocks.gain_code(25, 957, 1600, GAIN) == (16, 0)
    assert blocks.gain_code(25, 854, 1600, GAIN) == (46, 30)
    assert blocks.gain_code(25, 952, 1600, GAIN) == (17, 1)


def test_gain_code_rounds_halves_up():
    # with K = 61 and N = 20, a chord of 40 with the lock halfway to vB asks exactly 30.5
    constants = GAIN | {"constant": 61}
    assert blocks.gain_code(20, 660, 1240, constants) == (31, 15)
    assert blocks.gain_code(20, 661, 1240, constants) == (30, 14)


def test_gain_code_matches_the_logic_bench():
    import logic

    print("comparing the bench's code with the logic bench's over N, vcm counts and gains", flush=True)
    for ratio in range(20, 29):
        for low in (600, 801, 1000):
            for twice in range(1, 420, 3):
                high = (2 * low + twice) // 2
                low_sum = 2 * high - twice
                expected = logic.pump_code(ratio, high, low_sum, 109)
                if expected is None:
                    with pytest.raises(blocks.BenchError):
                        blocks.gain_code(ratio, high, low_sum, GAIN)
                    continue
                assert blocks.gain_code(ratio, high, low_sum, GAIN)[1] == expected, (ratio, high, low_sum)


@pytest.mark.parametrize("ratio, high, low_sum", [(25, 800, 1600), (25, 700, 1600), (28, 510, 1000), (25, 800.0, 1600),
                                                  (25, 800, None), (25, -1, 10), (25, True, 1), (None, 900, 1600)])
def test_gain_code_without_a_gain_or_with_garbled_counts_fails(ratio, high, low_sum):
    with pytest.raises(blocks.BenchError):
        blocks.gain_code(ratio, high, low_sum, GAIN)


def test_calibration_from_the_frequencies():
    # 800 periods at vcm and 915.97 at vB: a chord of 115, 124.9 at a lock on vcm, asks 21.8
    # quarter units at N = 25
    result = blocks.calibration(625e6, 715.6e6, 25, GAIN)
    assert result == {"counts": (800, 915, 800), "delta": 115, "lock_gain": pytest.approx(124.8828125),
                      "quarters": 22, "code": 6}
    # the same ring at N = 20 locks 160 periods under vcm, gains 152.4 there and asks 14.3, clamped
    assert blocks.calibration(625e6, 715.6e6, 20, GAIN)["code"] == 0
    assert blocks.calibration(625e6, 715.6e6, 20, GAIN)["lock_gain"] == pytest.approx(152.3828125)
    with pytest.raises(blocks.BenchError):
        blocks.calibration(715.6e6, 625e6, 25, GAIN)
    with pytest.raises(blocks.BenchError):
        blocks.calibration(625e6, 0.0, 25, GAIN)


class FakeReadings:
    def __init__(self, at_vb):
        self.at_vb = at_vb

    def high_frequency(self, env, band):
        return self.at_vb[band], 3.0


def test_calibrated_code_counts_the_scaled_ring_at_vb(monkeypatch):
    monkeypatch.setattr(blocks, "gain_constants", lambda: GAIN)
    readings = FakeReadings({5: 715.6e6, 6: 780e6})
    result, seconds = blocks.calibrated_code({}, 5, 625e6, 25, readings)
    assert result["code"] == 6 and seconds == 3.0
    # a ring 5 % fast counts 840 and 961: a chord of 121 and 138.3 at the lock, 40 periods
    # under vcm, ask 19.7 quarter units
    fast, _ = blocks.calibrated_code({}, 5, 1.05 * 625e6, 25, readings, scale=1.05)
    assert fast["counts"] == (840, 961, 840) and fast["quarters"] == 20


def test_readings_run_each_band_at_vb_once(monkeypatch):
    ran = []

    def runs(env, bands, volts, tag, stop, start):
        ran.append((tuple(bands), volts, tag, start, stop))
        return {band: (np.array(volts), np.array([600e6 + 10e6 * band])) for band in bands}, 2.0
    monkeypatch.setattr(blocks, "ring_tuning", runs)
    monkeypatch.setattr(blocks, "bias_taps", lambda env: (0.853, 1.042, 1.0))
    readings = blocks.SearchReadings()
    assert readings.high_frequency({}, 3) == (630e6, 3.0)
    assert readings.high_frequency({}, 3) == (630e6, 0.0)
    assert readings.high_frequency({}, 4) == (640e6, 2.0)
    assert ran == [((3,), (1.042,), "gain", blocks.SEARCH_START, blocks.SEARCH_STOP),
                   ((4,), (1.042,), "gain", blocks.SEARCH_START, blocks.SEARCH_STOP)]


def test_bias_taps_read_both_levels(monkeypatch):
    monkeypatch.setattr(blocks, "preamble", lambda env, title: f"* {title}\n")
    monkeypatch.setattr(blocks, "run_ngspice", lambda env, name, deck: ("v(vcm) = 8.527e-01\nv(vb) = 1.0422e+00\n", 0.5))
    assert blocks.bias_taps({"vdd": "1.8"}) == (pytest.approx(0.8527), pytest.approx(1.0422), 0.5)
    assert blocks.common_mode({"vdd": "1.8"}) == (pytest.approx(0.8527), 0.5)
    monkeypatch.setattr(blocks, "run_ngspice", lambda env, name, deck: ("v(vcm) = 1.0422e+00\nv(vb) = 8.527e-01\n", 0.5))
    with pytest.raises(blocks.BenchError):
        blocks.bias_taps({"vdd": "1.8"})
    monkeypatch.setattr(blocks, "run_ngspice", lambda env, name, deck: ("v(vcm) = 8.527e-01\n", 0.5))
    with pytest.raises(blocks.BenchError):
        blocks.bias_taps({"vdd": "1.8"})


# core pump codes
def test_pump_nodes_of_core_codes():
    assert blocks.pump_nodes(4) == ["logic_low", "logic_low", "logic_high", "logic_low", "logic_low"]
    assert blocks.pump_nodes(28) == ["logic_high", "logic_high", "logic_high", "logic_low", "logic_low"]
    assert blocks.pump_nodes(31) == ["logic_high"] * 5
    for bad in (32, -1, True, 4.0):
        with pytest.raises(blocks.BenchError):
            blocks.pump_nodes(bad)


def test_core_pins_carry_the_core_code():
    pins = blocks.core_pins(1)
    assert [pins[f"icp[{bit}]"] for bit in (4, 3, 2, 1, 0)] == ["logic_low"] * 4 + ["logic_high"]
    with pytest.raises(blocks.BenchError):
        blocks.core_pins(32)


def test_preset_figures_by_code():
    dc = {"codes": [7, 3], "icp": [67.5e-6, 57.5e-6]}
    assert blocks.at_code(dc, "icp", 3) == 57.5e-6
    assert blocks.at_code(dc, "icp", 7) == 67.5e-6
    with pytest.raises(blocks.BenchError):
        blocks.at_code(dc, "icp", 4)
    with pytest.raises(blocks.BenchError):
        blocks.at_code({"icp": [1.0]}, "icp", 0)


def test_preset_figures_sorted_by_code():
    dc = {"codes": [7, 0, 3], "icp": [67.5e-6, 50e-6, 57.5e-6], "icomp": [3, 1, 2], "main_up": [3, 1, 2],
          "main_dn": [3, 1, 2], "comp_up": [3, 1, 2], "leak": 1e-6}
    sorted_dc = blocks.by_code(dc)
    assert sorted_dc["codes"] == [0, 3, 7] and sorted_dc["icp"] == [50e-6, 57.5e-6, 67.5e-6]
    assert sorted_dc["comp_up"] == [1, 2, 3] and sorted_dc["leak"] == 1e-6
    assert blocks.at_code(sorted_dc, "icp", 7) == blocks.at_code(dc, "icp", 7)


# local tuning about a lock point
def fake_local_runs(monkeypatch, curve):
    ran = []

    def runs(env, bands, volts, tag):
        ran.append(tuple(round(level, 4) for level in volts))
        return {bands[0]: (np.array(volts), np.array([curve(level) for level in volts]))}, 1.0
    monkeypatch.setattr(blocks, "ring_tuning", runs)
    return ran


def flattening(level):
    """A band that flattens towards 775 MHz near the top of the window."""
    return 775e6 - 230e6 * np.exp(-(level - 0.6) / 0.3)


def test_local_tuning_stays_inside_the_control_window(monkeypatch):
    print("finding 737 MHz on a band that flattens, from a guess at 1.33 V", flush=True)
    ran = fake_local_runs(monkeypatch, flattening)
    level, gain, seconds = blocks.local_tuning({}, 7, 1.33, 736.8e6)
    lock = 0.6 - 0.3 * np.log((775e6 - 736.8e6) / 230e6)
    assert level == pytest.approx(lock, abs=1e-3)
    assert gain == pytest.approx((775e6 - 736.8e6) / 0.3, rel=0.02)
    assert ran[0] == (1.1, 1.15, 1.2) and seconds == len(ran)


def test_local_tuning_recentres_from_below(monkeypatch):
    ran = fake_local_runs(monkeypatch, lambda level: 625e6 + 450e6 * (level - 0.85))
    level, gain, _ = blocks.local_tuning({}, 5, 0.3, 580e6)
    assert level == pytest.approx(0.75) and gain == pytest.approx(450e6)
    assert ran[0] == (0.5, 0.55, 0.6) and len(ran) == 2


def test_local_tuning_outside_the_window_fails(monkeypatch):
    fake_local_runs(monkeypatch, flattening)
    with pytest.raises(blocks.BenchError):
        blocks.local_tuning({}, 7, 0.9, 790e6)


# preset runs by superposition
def preset_run(codes, unit=2.5e-6, fixed=20):
    figures = {name: [(fixed + code) * unit * scale for code in codes]
               for name, scale in (("icp", 1.0), ("icomp", 0.25), ("main_up", 1.01), ("main_dn", 0.99), ("comp_up", 0.25))}
    return {"codes": list(codes), "leak": 1e-6, "vcm": 0.85} | figures


def test_superposition_sums_the_single_bits():
    singles = [0] + [1 << bit for bit in range(blocks.PUMP_BITS) if 1 << bit <= max(blocks.CORE_CODES)]
    dc = preset_run(singles)
    result = blocks.superpose(dc, singles)
    assert result["codes"] == list(blocks.CORE_CODES)
    for code in blocks.CORE_CODES:
        assert result["icp"][code] == pytest.approx((20 + code) * 2.5e-6, rel=1e-12)
        assert result["icomp"][code] == pytest.approx((20 + code) * 0.625e-6, rel=1e-12)


def test_superposition_keeps_a_measured_code():
    singles = [0] + [1 << bit for bit in range(blocks.PUMP_BITS) if 1 << bit <= max(blocks.CORE_CODES)]
    dc = preset_run([5] + singles)
    dc["icp"][0] = 1.0
    result = blocks.superpose(dc, singles)
    assert result["icp"][5] == 1.0 and result["icp"][3] == pytest.approx(23 * 2.5e-6)


def test_superposition_needs_every_single_bit():
    dc = preset_run([0, 1, 2, 4, 8])
    with pytest.raises(blocks.BenchError, match="superposition"):
        blocks.superpose(dc, [0, 1, 2, 4, 8, 16])
