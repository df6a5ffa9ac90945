"""The benches' compensation-off and leakage parameters against inputs with known answers"""

import numpy as np
import pytest

import blocks
import holdover
import loop
import spur
from blocks import BenchError, FREF, PERIOD


# parameters
@pytest.mark.parametrize("text, comp", [("", True), (" ", True), ("1", True), ("1.0", True), ("0", False),
                                        ("0.0", False)])
def test_comp_switch_from_the_parameter(text, comp):
    assert blocks.comp_switch(text) is comp


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "off", "yes"])
def test_a_bad_comp_switch_fails(text):
    with pytest.raises(BenchError):
        blocks.comp_switch(text)


@pytest.mark.parametrize("text, amps", [("", 1e-6), ("0", 0.0), ("2e-6", 2e-6), ("1.5e-06", 1.5e-6)])
def test_leak_from_the_parameter(text, amps):
    assert blocks.leak_amps(text) == pytest.approx(amps, abs=1e-15)


@pytest.mark.parametrize("text", ["-1e-7", "2.1e-6", "1 uA", "1u"])
def test_a_leak_outside_the_ota_s_range_or_unread_fails(text):
    with pytest.raises(BenchError):
        blocks.leak_amps(text)


def test_benches_built_for_the_compensated_loop_refuse_the_parameters():
    blocks.require_lock_defaults({"comp": True, "leak": 1e-6}, "jitter")
    blocks.require_lock_defaults({}, "jitter")
    for env in ({"comp": False, "leak": 1e-6}, {"comp": True, "leak": 2e-6}, {"comp": True, "leak": 0.0}):
        with pytest.raises(BenchError):
            blocks.require_lock_defaults(env, "jitter")


# the main pump's own lock
def test_main_lock_returns_the_leakage_each_cycle():
    # 80 uA up current and no charge with the edges together: 1 uA needs 1/80 of 40 ns
    lag, net = blocks.main_lock((0.0, 80e-6), 1e-6)
    assert lag == pytest.approx(500e-12)
    assert net == 1e-6


def test_main_lock_makes_up_the_pump_s_own_charge():
    # the pump already loses 0.8 fC a cycle with the edges together, 10 ps more of up current at 80 uA
    lag, _ = blocks.main_lock((-0.8e-15, 80e-6), 1e-6)
    assert lag == pytest.approx(510e-12)
    lag, _ = blocks.main_lock((0.0, 80e-6), 0.0)
    assert lag == 0.0


def test_main_lock_needs_an_up_current_and_a_drawn_leakage():
    with pytest.raises(BenchError):
        blocks.main_lock((0.0, 0.0), 1e-6)
    with pytest.raises(BenchError):
        blocks.main_lock((0.0, 80e-6), -1e-6)


# pins and leakage
def test_pins_with_the_compensation_off_hold_comp_en_and_ota_en_low():
    pins = blocks.core_pins(1, moving={"pfd_en"}, comp=False)
    assert pins["comp_en"] == pins["ota_en"] == "logic_low"
    assert pins["pfd_en"] == "pfd_en"
    assert pins["lim"] == "logic_high"
    on = blocks.core_pins(1)
    assert on["comp_en"] == on["ota_en"] == "logic_high"
    whole = loop.static_pins(6, 1, comp=False)
    assert whole["comp_en"] == whole["ota_en"] == "logic_low"
    assert whole["ring_en"] == whole["pfd_en"] == "logic_high"


def test_leakage_reference_carries_the_amperes():
    assert "ileakref vddb leakg 1e-06\n" in blocks.leakage()
    assert "ileakref vddb leakg 2e-06\n" in blocks.leakage(amps=2e-6)
    assert "ileakref vddb leakg 0\n" in blocks.leakage("lctl", 0.0)
    assert "xleak lctl leakg" in blocks.leakage("lctl", 0.0)


# fine steps about the edges
def test_holdover_windows_follow_a_late_fb():
    edges = blocks.FIRST_EDGE + PERIOD * np.arange(3)
    plain = holdover.pulse_windows(edges, 1.0, 2.0)
    late = holdover.pulse_windows(edges, 1.0, 2.0, 0.5e-9)
    early = holdover.pulse_windows(edges, 1.0, 2.0, -30e-12)
    assert early == plain
    for (start, stop), (late_start, late_stop) in zip(plain, late):
        assert late_start == start
        assert late_stop == pytest.approx(stop + 0.5e-9)
    with pytest.raises(BenchError):
        holdover.pulse_windows(edges, 1.0, 2.0, -0.5e-9)


def test_spur_windows_follow_a_late_fb():
    edges = blocks.FIRST_EDGE + PERIOD * np.arange(3)
    assert spur.spur_windows(edges, -25e-12) == [(edge - 0.5e-9, edge + blocks.RESET_WINDOW) for edge in edges]
    late = spur.spur_windows(edges, 0.5e-9)
    assert late[1][1] == pytest.approx(edges[1] + 0.5e-9 + blocks.RESET_WINDOW)
    with pytest.raises(BenchError):
        spur.spur_windows(edges, -0.5e-9)


def test_comb_span_with_the_compensation_off_covers_the_lag():
    # 1 uA on 80 uA is 500 ps; 2 uA on 70 uA is 1.14 ns, rounded up to 1.2 ns
    assert loop.comp_off_span(1e-6, 80e-6) == pytest.approx(loop.COMB_SPAN + 0.5e-9)
    assert loop.comp_off_span(2e-6, 70e-6) == pytest.approx(loop.COMB_SPAN + 1.2e-9)
    assert loop.comp_off_span(0.0, 70e-6) == pytest.approx(loop.COMB_SPAN)
    with pytest.raises(BenchError):
        loop.comp_off_span(1e-6, 0.0)


# decks
def deck_env():
    return {"corner": "tt", "vdd": "1.8", "temp": "27", "ratio": 25, "dir": "."}


@pytest.fixture
def plain_preamble(monkeypatch):
    monkeypatch.setattr(blocks, "preamble", lambda env, title: f"* {title}\n")


def test_spur_deck_with_the_compensation_off(plain_preamble):
    point = {"code": 4, "vctrl": 0.85, "vcl": 0.95, "lag": 500e-12}
    deck = spur.spur_deck(deck_env() | {"comp": False, "leak": 1e-6}, point, 1e-6, "spur.txt")
    assert "vlv_comp_en" not in deck and "vlv_pfd_en" in deck
    core = next(line for line in deck.splitlines() if line.startswith("xcore "))
    # icp[4:0] at core code 4, pfd_en, comp_en, ota_en, lim
    assert core.split()[3:12] == ["logic_low", "logic_low", "logic_high", "logic_low", "logic_low", "pfd_en",
                                  "logic_low", "logic_low", "logic_high"]
    assert f"{-500e-12 * FREF:.9e}" in deck
    on = spur.spur_deck(deck_env() | {"comp": True, "leak": 2e-6}, point | {"lag": -20e-12}, 1e-6, "spur.txt")
    assert "vlv_comp_en" in on and "ileakref vddb leakg 2e-06" in on


def test_holdover_deck_with_the_compensation_off(plain_preamble):
    point = {"code": 0, "vctrl": 0.85, "vcl": 0.95, "lag": 480e-12}
    deck = holdover.holdover_deck(deck_env() | {"comp": False, "leak": 1e-6}, point, holdover.holdover_times(), "h.txt")
    assert "vlv_comp_en" not in deck and "vlv_lim" in deck and "vlv_pfd_en" in deck
    core = next(line for line in deck.splitlines() if line.startswith("xcore "))
    assert core.split()[9:11] == ["logic_low", "logic_low"]
    assert f"{-480e-12 * FREF:.9e}" in deck


def test_settling_deck_with_the_compensation_off(plain_preamble):
    fit = np.array([0.0, 4.7e8, 625e6 - 4.7e8 * 0.85])
    env = deck_env() | {"comp": False, "leak": 0.0}
    deck = loop.settling_deck(env, fit, 6, 1, 0.85, 0.95, loop.COMB_SPAN + 0.5e-9)
    core = next(line for line in deck.splitlines() if line.startswith("xcore "))
    assert core.split()[9:11] == ["logic_low", "logic_low"]
    assert "ileakref vddb leakg 0\n" in deck
    corners = next(line for line in deck.splitlines() if line.startswith("vcomb "))
    times = [float(value) for value in corners.split("pwl(0 0 ")[1].split(")")[0].split()[::2]]
    first = min(moment for moment in times if moment > PERIOD / 4)
    assert first == pytest.approx(PERIOD / 2 - loop.COMB_SPAN - 0.5e-9)


# settling time
def test_settling_time_is_the_first_edge_after_the_last_miss():
    times = np.arange(10) * PERIOD
    errors = np.array([500, 300, 100, 20, 6, -4, 1, 0, 0, 0]) * 1e-12
    assert loop.settling_time(times, errors, 0.0) == pytest.approx(5 * PERIOD)
    assert loop.settling_time(times, errors, 0.0, band=30e-12) == pytest.approx(3 * PERIOD)


def test_settling_time_of_a_run_in_band_from_the_start_and_of_one_still_moving():
    times = np.arange(4) * PERIOD + 1e-6
    assert loop.settling_time(times, np.zeros(4), 1e-12) == pytest.approx(1e-6)
    assert loop.settling_time(times, np.array([0, 0, 0, 9e-12]), 0.0) is None


def test_settling_time_needs_a_record_and_a_band():
    with pytest.raises(BenchError):
        loop.settling_time([], [], 0.0)
    with pytest.raises(BenchError):
        loop.settling_time([0, 1], [0], 0.0)
    with pytest.raises(BenchError):
        loop.settling_time([0, 1], [0, 0], 0.0, band=0.0)
    with pytest.raises(BenchError):
        loop.settling_time([0, 1], [0, 0], float("nan"))
