"""Measurements of the divider bench against edges with known answers"""

import numpy as np
import pytest

import divider
import measure

CLOCK = 1e-9


def clock_edges(count=200):
    return np.arange(count) * CLOCK


def fb_edges(ratio, high, delay=0.3e-9, count=200):
    """fb rising every ratio clock edges and falling high edges later, both delay after their clock edge."""
    rising = np.arange(0, count - ratio, ratio) * CLOCK + delay
    return rising, rising + high * CLOCK


# periods and duty
def test_counts_and_duty_of_a_known_divider():
    rising, falling = fb_edges(25, 12)
    counts, duty = divider.fb_periods(clock_edges(), rising, falling, 0, 200e-9)
    assert counts.tolist() == [25] * 6
    assert duty == pytest.approx(np.full(6, 0.48))


def test_swapped_edges_give_the_complement():
    rising, falling = fb_edges(25, 12)
    _, duty = divider.fb_periods(clock_edges(), falling, rising, 0, 200e-9)
    assert duty == pytest.approx(np.full(6, 0.52))


def test_half_rate_divider_counts_twice():
    rising, falling = fb_edges(50, 25)
    counts, _ = divider.fb_periods(clock_edges(), rising, falling, 0, 200e-9)
    assert counts.tolist() == [50, 50]


def test_count_does_not_depend_on_the_delay():
    for delay in (0.01e-9, 0.5e-9, 0.99e-9):
        rising, falling = fb_edges(20, 10, delay=delay)
        counts, _ = divider.fb_periods(clock_edges(), rising, falling, 0, 200e-9)
        assert counts.tolist() == [20] * 8


def test_only_full_periods_inside_the_window_count():
    rising, falling = fb_edges(25, 12)
    counts, _ = divider.fb_periods(clock_edges(), rising, falling, 10e-9, 120e-9)
    assert counts.tolist() == [25] * 3


def test_a_wrong_cycle_shows_in_the_counts():
    rising = np.array([0.3, 7.3, 12.3, 19.3, 24.3]) * CLOCK
    falling = rising[:-1] + 2 * CLOCK
    counts, _ = divider.fb_periods(clock_edges(), rising, falling, 0, 200e-9)
    assert counts.tolist() == [7, 5, 7, 5]


def test_periods_past_the_last_clock_edge_are_left_out():
    rising, falling = fb_edges(25, 12, count=200)
    counts, _ = divider.fb_periods(clock_edges(120), rising, falling, 0, 200e-9)
    assert counts.tolist() == [25] * 4


@pytest.mark.parametrize("clock, rising, falling", [
    (clock_edges(), [1e-9, 3e-9, 2e-9], [1.5e-9, 2.5e-9]),
    (clock_edges(), [1e-9, np.nan], [1.5e-9]),
    (clock_edges(), [1e-9, 26e-9], []),
    ([], [1e-9, 26e-9], [13e-9]),
    (clock_edges()[::-1], [1e-9, 26e-9], [13e-9]),
])
def test_garbled_edges_fail(clock, rising, falling):
    with pytest.raises(measure.MeasureError):
        divider.fb_periods(clock, rising, falling, 0, 200e-9)


def test_empty_window_fails():
    rising, falling = fb_edges(25, 12)
    with pytest.raises(measure.MeasureError):
        divider.fb_periods(clock_edges(), rising, falling, 50e-9, 50e-9)


# errors
def test_count_errors_counts_wrong_and_missing_periods():
    assert divider.count_errors([25, 25, 25], 25, 3) == 0
    assert divider.count_errors([25, 24, 25], 25, 3) == 1
    assert divider.count_errors([25], 25, 3) == 2
    assert divider.count_errors([], 25, 2) == 2
    assert divider.count_errors([12, 13, 12, 13], 25, 2) == 4


def test_count_errors_refuses_a_bad_ratio():
    with pytest.raises(measure.MeasureError):
        divider.count_errors([25], 0, 1)
    with pytest.raises(measure.MeasureError):
        divider.count_errors([25], 25, -1)


def test_expected_periods_allow_for_the_first_edge():
    assert divider.expected_periods(1e9, 28, 0, 36e-9) == 1
    assert divider.expected_periods(1e9, 20, 0, 36e-9) == 1
    assert divider.expected_periods(1e9, 20, 0, 46e-9) == 2
    assert divider.expected_periods(1e9, 28, 0, 30e-9) == 0
    assert divider.expected_periods(0.5e9, 20, 0, 46e-9) == 0


def test_expected_periods_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        divider.expected_periods(0, 25, 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        divider.expected_periods(1e9, 25, 1e-6, 0)


# figures
def copy(errors, duty, prescaler=0):
    return {"errors": errors, "duty": np.array(duty), "prescaler": prescaler}


def test_figures_take_the_worst_duty_in_either_order():
    for nominal in ([copy(0, [0.48, 0.52]), copy(0, [0.41])], [copy(0, [0.41]), copy(0, [0.52, 0.48])]):
        found = divider.figures(nominal, [copy(0, [0.59])])
        assert found["duty_min_pct"] == pytest.approx(41)
        assert found["duty_max_pct"] == pytest.approx(59)


def test_figures_keep_the_runs_apart():
    found = divider.figures([copy(2, [0.5]), copy(0, [0.5]), copy(1, [0.5])], [copy(3, [0.5])])
    assert found["count_errors"] == 3
    assert found["top_band_count_errors"] == 3
    assert found["bad_starts"] == 4
    assert found["bad_start_errors"] == 3


def test_figures_sum_the_prescaler_over_the_top_band_and_its_ends():
    found = divider.figures([copy(0, [0.5], 1)], [copy(0, [0.5], 2)], [copy(4, [0.5], 3), copy(0, [0.5], 0)])
    assert found["prescaler_errors"] == 1
    assert found["prescaler_top_band_errors"] == 5
    assert found["top_band_count_errors"] == 0
    assert found["top_band_ends_count_errors"] == 4
    assert found["bad_starts"] == 2


def test_figures_need_the_prescaler_count():
    with pytest.raises(KeyError):
        divider.figures([copy(0, [0.5])], [{"errors": 0, "duty": np.array([0.5])}])


def test_figures_need_both_runs_and_a_period():
    with pytest.raises(measure.MeasureError):
        divider.figures([], [copy(0, [0.5])])
    with pytest.raises(measure.MeasureError):
        divider.figures([copy(1, [])], [copy(1, [])])


# deck
def test_initial_state_forces_every_named_node():
    lines = divider.initial_state(2, {"p": "1000001", "mc_n": 0}, 1.8).splitlines()
    assert lines[0] == ".ic v(xdiv2.p1)=1.8"
    assert lines[1] == ".ic v(xdiv2.p2)=0"
    assert lines[6] == ".ic v(xdiv2.p7)=1.8"
    assert lines[7] == ".ic v(xdiv2.mc_n)=0"
    assert len(lines) == 8


def test_initial_state_forces_the_prescaler_msb_first():
    lines = divider.initial_state(1, {"p": "0000000", "s": "10"}, 1.8).splitlines()
    assert lines[-2:] == [".ic v(xpre1.s1)=1.8", ".ic v(xpre1.s0)=0"]


def test_top_band_runs_at_the_other_temperature_ends():
    runs = {name: temp for name, _, temp in divider.runs({"temp": "27"})}
    assert runs == {"nominal": None, "top_band": None, "top_band_cold": -40.0, "top_band_hot": 125.0}
    runs = {name: temp for name, _, temp in divider.runs({"temp": "125"})}
    assert runs == {"nominal": None, "top_band": None, "top_band_cold": -40.0}
    for corner in ("tt", "ss", "ff"):
        temp = {"tt": "27", "ss": "125", "ff": "-40"}[corner]
        for name, _, _ in divider.runs({"temp": temp}):
            assert divider.clock_range({"corner": corner}, name)


def test_every_run_clocks_its_first_copy_from_ck0_of_the_oscillator(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt sampler_load clk vdd vss\nXM1 x clk vss vss nfet W=1 L=0.15 mult=2 m=2\n.ends\n")
    env = {"header": "h.spice", "netlist": str(netlist), "corner": "tt", "vdd": "1.8", "dir": str(tmp_path)}
    for run in divider.RUNS:
        lines = divider.deck(env, run, 1.8).splitlines()
        assert sum(line.endswith(" stohold_osc") for line in lines) == 1
        copies = [line.split()[1] for line in lines if line.startswith("xdiv")]
        assert copies[0] == "ck0"
        assert len(copies) == len(divider.RUNS[run]["copies"])


def test_every_copy_clocks_a_loaded_prescaler_from_its_buffer(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt sampler_load clk vdd vss\nXM1 x clk vss vss nfet W=1 L=0.15 mult=2 m=2\n.ends\n")
    env = {"header": "h.spice", "netlist": str(netlist), "corner": "tt", "vdd": "1.8", "dir": str(tmp_path)}
    lines = divider.deck(env, "top_band_cold", 1.8, "top_band", -40).splitlines()
    assert ".temp -40" in lines
    dividers = [line.split() for line in lines if line.startswith("xdiv")]
    prescalers = [line.split() for line in lines if line.startswith("xpre")]
    assert [words[1] for words in prescalers] == [words[9] for words in dividers]
    loads = [line.split()[2] for line in lines if line.startswith("xcount")]
    assert sorted(loads) == sorted(word for words in prescalers for word in words[3:5])


def test_run_length_follows_the_slowest_clock():
    stop, step = divider.window({"corner": "ss"}, "nominal")
    low, high = divider.CLOCK_MHZ["ss"]["nominal"]
    assert stop == pytest.approx(divider.KICK_OFF + divider.RUNS["nominal"]["cycles"] / (low * 1e6))
    assert step == pytest.approx(1 / (high * 1e6 * 50))
    with pytest.raises(divider.BenchError):
        divider.window({"corner": "fs"}, "nominal")


# prescaler count
def gray_waves(states, period=1e-9, delay=0.3e-9, vdd=1.8):
    """q[1] and q[0] that take each next state a delay after a clock edge, and the clock edges.

    Sampled at the clock edges, the waves give every state but the last."""
    edges = (np.arange(len(states) - 1) + 1) * period
    time, levels = [0.0], [states[0]]
    for edge, old, new in zip(edges, states[:-1], states[1:]):
        time += [edge + delay, edge + delay + 20e-12]
        levels += [old, new]
    time.append(edges[-1] + period)
    levels.append(states[-1])
    levels = np.array(levels)
    return np.array(time), vdd * ((levels >> 1) & 1), vdd * (levels & 1), edges


def test_a_gray_count_from_reset_has_no_error():
    states = [0, 1, 3, 2] * 4
    time, high, low, edges = gray_waves(states)
    found = divider.prescaler_states(time, high, low, edges, 1.8)
    assert found == states[:len(edges)]
    assert divider.gray_errors(found, len(found)) == 0


def test_a_skipped_state_is_caught():
    states = [0, 1, 3, 2, 0, 3, 2, 0, 1, 3]
    time, high, low, edges = gray_waves(states)
    found = divider.prescaler_states(time, high, low, edges, 1.8)
    assert divider.gray_errors(found, len(found)) == 1


def test_a_repeated_state_is_caught():
    states = [0, 1, 3, 3, 2, 0, 1, 3, 2]
    time, high, low, edges = gray_waves(states)
    assert divider.gray_errors(divider.prescaler_states(time, high, low, edges, 1.8), 8) == 1


def test_a_reversed_count_is_caught():
    assert divider.gray_errors([0, 2, 3, 1, 0, 2], 6) == 5


def test_swapped_bits_count_backwards():
    states = [0, 1, 3, 2] * 3
    time, high, low, edges = gray_waves(states)
    found = divider.prescaler_states(time, low, high, edges, 1.8)
    assert divider.gray_errors(found, len(found)) == len(found) - 1


def test_the_reset_state_is_judged_only_when_asked():
    assert divider.gray_errors([3, 2, 0, 1, 3], 5) == 1
    assert divider.gray_errors([3, 2, 0, 1, 3], 5, from_reset=False) == 0


def test_an_unsettled_bit_counts_as_an_error():
    states = [0, 1, 3, 2, 0, 1]
    time, high, low, edges = gray_waves(states, delay=0.0)
    edges[2] += 10e-12
    found = divider.prescaler_states(time, high, low, edges, 1.8)
    assert found == [0, 1, None, 2, 0]
    assert divider.gray_errors(found, len(found)) == 1
    assert divider.gray_errors([None] * 4, 4) == 4


def test_missing_samples_count_as_errors():
    assert divider.gray_errors([0, 1, 3, 2], 6) == 2
    assert divider.gray_errors([], 3) == 3


def test_expected_edges_allow_for_the_ring_start():
    assert divider.expected_edges(1e9, 0, 36e-9) == 30
    assert divider.expected_edges(1e9, 0, 5e-9) == 0
    with pytest.raises(measure.MeasureError):
        divider.expected_edges(0, 0, 36e-9)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "outside", "unsorted", "vdd"])
def test_garbled_prescaler_waves_fail(change):
    time, high, low, edges = gray_waves([0, 1, 3, 2, 0])
    vdd = 1.8
    if change == "short":
        low = low[:-1]
    elif change == "nan":
        high = high.copy()
        high[3] = np.nan
    elif change == "backwards":
        time = time[::-1]
    elif change == "outside":
        edges = np.append(edges, time[-1] + 1e-9)
    elif change == "unsorted":
        edges = edges[::-1]
    else:
        vdd = 0
    with pytest.raises(measure.MeasureError):
        divider.prescaler_states(time, high, low, edges, vdd)


def test_a_state_outside_two_bits_fails():
    with pytest.raises(measure.MeasureError):
        divider.gray_errors([0, 1, 4], 3)
    with pytest.raises(measure.MeasureError):
        divider.gray_errors([0, 1], -1)
