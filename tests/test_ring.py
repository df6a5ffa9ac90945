"""Ring bench measurements against tuning curves with known answers"""

import numpy as np
import pytest

import ring
from blocks import BenchError, FREF

STEP = 1.09


def ladder(lowest, ratio=1.5, step=STEP, bands=8):
    """Bands a fixed step apart, each tuning by ratio over the window."""
    return {band: (lowest * step ** band, lowest * step ** band * ratio) for band in range(bands)}


# window ends
def test_spans_come_in_band_order():
    spans = ring.band_spans({1: (420e6, 600e6), 0: (400e6, 560e6)})
    assert spans == [(400e6, 560e6), (420e6, 600e6)]


def test_spans_need_every_band():
    with pytest.raises(BenchError):
        ring.band_spans({0: (400e6, 560e6), 2: (420e6, 600e6)})


def test_stopped_band_fails():
    with pytest.raises(BenchError):
        ring.band_spans({0: (0.0, 560e6), 1: (420e6, 600e6)})
    with pytest.raises(BenchError):
        ring.band_spans({0: (float("nan"), 560e6), 1: (420e6, 600e6)})


# tuning ratio
def test_tuning_ratio_is_the_least_band():
    assert ring.tuning_ratio([(400e6, 600e6), (500e6, 650e6)]) == pytest.approx(1.3)
    assert ring.tuning_ratio([(500e6, 650e6), (400e6, 600e6)]) == pytest.approx(1.3)


# overlap
def test_overlap_of_a_known_pair():
    # bands 400-600 and 550-700: 50 MHz shared, narrower span 150 MHz
    assert ring.overlap([(400e6, 600e6), (550e6, 700e6)]) == pytest.approx(100 * 50 / 150)


def test_overlap_picks_the_worst_pair_in_either_order():
    assert ring.overlap([(400e6, 600e6), (580e6, 780e6), (680e6, 880e6)]) == pytest.approx(10.0)
    assert ring.overlap([(400e6, 600e6), (500e6, 700e6), (680e6, 880e6)]) == pytest.approx(10.0)


def test_gap_between_bands_is_negative():
    assert ring.overlap([(400e6, 500e6), (550e6, 650e6)]) == pytest.approx(-50.0)


def test_band_that_does_not_tune_fails():
    with pytest.raises(BenchError):
        ring.overlap([(400e6, 400e6), (450e6, 600e6)])


# band step
def test_band_step_is_the_largest():
    assert ring.band_step([500e6, 550e6, 577.5e6]) == pytest.approx(1.1)
    assert ring.band_step([500e6, 525e6, 577.5e6]) == pytest.approx(1.1)


def test_band_step_needs_running_bands():
    with pytest.raises(BenchError):
        ring.band_step([500e6])
    with pytest.raises(BenchError):
        ring.band_step([500e6, 0.0])


# search and reach
def test_search_chooses_the_nearest_band_at_every_ratio():
    at_vcm = [470e6 * STEP ** band for band in range(8)]
    chosen, failed = ring.chosen_bands(at_vcm)
    assert failed == []
    for ratio, band in chosen.items():
        assert abs(at_vcm[band] / (ratio * FREF) - 1) < 0.05


def test_an_end_band_goes_on_to_acquisition():
    # band 0 at 560 MHz counts 35.8 at N = 20, long, and band 7 at 330 x 1.09^7 = 603 MHz
    # counts 27.6 at N = 28, short: neither fails at the search, and reach decides
    chosen, failed = ring.chosen_bands([560e6 * STEP ** band for band in range(8)])
    assert chosen[20] == 0 and 20 not in failed
    chosen, failed = ring.chosen_bands([330e6 * STEP ** band for band in range(8)])
    assert chosen[28] == 7 and 28 not in failed


def test_search_fails_between_bands_out_of_tolerance():
    # a gap of 1.3x between bands 3 (543.9 MHz) and 4 (707.1 MHz) leaves N = 25 counting
    # 27.8 on band 3, which is no end band
    at_vcm = [420e6 * STEP ** band * (1.3 / STEP if band >= 4 else 1.0) for band in range(8)]
    chosen, failed = ring.chosen_bands(at_vcm, ratios=[25])
    assert chosen[25] == 3 and failed == [25]


def test_reach_misses_name_the_ratios():
    spans = {3: (500e6, 610e6), 4: (560e6, 700e6)}
    assert ring.reach_misses({24: 3, 25: 3, 26: 4}, spans) == [25]
    assert ring.reach_misses({24: 4, 25: 4}, spans) == []


def test_reach_misses_at_the_bottom_too():
    spans = {2: (520e6, 640e6)}
    assert ring.reach_misses({20: 2, 21: 2, 22: 2}, spans) == [20]


# supply pushing
def edges(segments, start=5e-9):
    """Rising edges from a list of (until, frequency) pieces."""
    times, now = [], start
    for until, freq in segments:
        while now < until:
            times.append(now)
            now += 1 / freq
    return times


def steady(freq, stop=90e-9):
    return edges([(stop, freq)])


def test_pushing_known_answer_under_the_limit():
    # 700 MHz falling to 698.5 MHz after a 30 mV drop: 50 MHz/V
    step = edges([(ring.PUSH_AT, 700e6), (90e-9, 698.5e6)])
    result = ring.supply_pushing(step, steady(700e6))
    assert result["mhz_per_v"] == pytest.approx(50, abs=0.5)
    assert ring.worst_pushing([result["mhz_per_v"]]) < 60


def test_pushing_known_answer_over_the_limit():
    # 700 MHz falling to 697.9 MHz: 70 MHz/V
    step = edges([(ring.PUSH_AT, 700e6), (90e-9, 697.9e6)])
    result = ring.supply_pushing(step, steady(700e6))
    assert result["mhz_per_v"] == pytest.approx(70, abs=0.5)
    assert ring.worst_pushing([10.0, result["mhz_per_v"]]) > 60


def test_pushing_takes_off_the_ring_drift():
    # the same 1.2 MHz rise in both runs is drift, not pushing
    step = edges([(ring.PUSH_AT, 700e6), (90e-9, 701.2e6)])
    reference = edges([(ring.PUSH_AT, 700e6), (90e-9, 701.2e6)])
    assert ring.supply_pushing(step, reference)["mhz_per_v"] == pytest.approx(0, abs=0.5)


def test_pushing_flipped_sign_counts_by_magnitude():
    # frequency rising as vdd falls gives a negative figure, and the row judges its magnitude
    step = edges([(ring.PUSH_AT, 700e6), (90e-9, 702.1e6)])
    value = ring.supply_pushing(step, steady(700e6))["mhz_per_v"]
    assert value == pytest.approx(-70, abs=0.5)
    assert ring.worst_pushing([value, 20.0]) == pytest.approx(70, abs=0.5)


def test_pushing_needs_edges_after_the_step():
    # the ring stopped at the step
    step = edges([(ring.PUSH_AT, 700e6)])
    with pytest.raises(ValueError):
        ring.supply_pushing(step, steady(700e6))


def test_pushing_refuses_garbled_edges():
    garbled = steady(700e6)
    garbled[40] = float("nan")
    with pytest.raises(BenchError):
        ring.supply_pushing(garbled, steady(700e6))
    with pytest.raises(BenchError):
        ring.supply_pushing(steady(700e6)[::-1], steady(700e6))


def test_pushing_refuses_a_missing_step_or_windows_out_of_order():
    with pytest.raises(BenchError):
        ring.supply_pushing(steady(700e6), steady(700e6), step=0.0)
    with pytest.raises(BenchError):
        ring.supply_pushing(steady(700e6), steady(700e6), after=(ring.PUSH_AT - 5e-9, ring.PUSH_AT + 30e-9))


def test_worst_pushing_needs_figures():
    with pytest.raises(BenchError):
        ring.worst_pushing([])
    with pytest.raises(BenchError):
        ring.worst_pushing([12.0, float("nan")])


# lock points
def test_lock_point_lies_on_the_chosen_band():
    volts = np.array([0.5, 0.85, 1.2])
    tuning = {3: (volts, np.array([450e6, 520e6, 600e6])), 7: (volts, np.array([600e6, 690e6, 790e6]))}
    points = ring.lock_points({20: 3, 28: 7}, tuning)
    assert points[20][0] == 3 and 0.5 < points[20][1] < 0.85
    assert points[28][0] == 7 and 0.85 < points[28][1] < 1.2


def test_lock_point_outside_the_window_fails():
    volts = np.array([0.5, 0.85, 1.2])
    with pytest.raises(BenchError):
        ring.lock_points({20: 3, 28: 3}, {3: (volts, np.array([450e6, 520e6, 600e6]))})


# gain measurement schedule
def test_schedule_follows_the_controller_counts():
    plan = ring.preset_schedule(32, 25, 3, period=40e-9, release=2)
    assert plan["low1"] == (0.0, pytest.approx(1.28e-6))
    assert plan["rise"] == pytest.approx(1.28e-6)
    assert plan["high"] == (pytest.approx(2.28e-6), pytest.approx(3.56e-6))
    assert plan["fall"] == pytest.approx(3.56e-6)
    assert plan["low2"] == (pytest.approx(3.68e-6), pytest.approx(4.96e-6))
    assert plan["release"] == pytest.approx(5.04e-6)


def test_schedule_needs_positive_counts():
    with pytest.raises(BenchError):
        ring.preset_schedule(32, 0, 3)
    with pytest.raises(BenchError):
        ring.preset_schedule(32, 25, 3, period=0)


def test_settling_counts_come_from_the_rtl(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("  localparam int HIGH_SETTLE = 25;\n  localparam int LOW_SETTLE = 3;\n")
    assert ring.gain_settling(source) == (25, 3)
    source.write_text("  localparam int HIGH_SETTLE = 25;\n")
    with pytest.raises(BenchError):
        ring.gain_settling(source)


# window means
def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    assert ring.window_mean(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)


def test_window_mean_weights_uneven_steps():
    time = np.concatenate((np.linspace(0, 0.5e-6, 200, endpoint=False), np.linspace(0.5e-6, 1e-6, 11)))
    level = np.where(time < 0.5e-6, 0.0, 1.0)
    assert ring.window_mean(time, level, 0, 1e-6) == pytest.approx(0.5, abs=0.01)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        ring.window_mean(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(BenchError):
        ring.window_mean(time, np.full(101, np.nan), 0.2e-6, 0.8e-6)


# preset gap
def preset_record(high, low2, vcm=0.85, vb=1.04, plan=None):
    """vctrl at vcm, high over the vB window and low2 over the second vcm window."""
    plan = plan or ring.preset_schedule(32, 25, 3)
    time = np.linspace(0, plan["release"] + 20e-9, 6001)
    vctrl = np.full(time.size, vcm)
    vctrl[(time >= plan["rise"]) & (time < plan["fall"])] = high
    vctrl[(time >= plan["low2"][0]) & (time <= plan["low2"][1])] = low2
    return time, vctrl, np.full(time.size, vcm), np.full(time.size, vb), plan


def test_exact_preset_has_no_error():
    time, vctrl, vcm, vb, plan = preset_record(1.04, 0.85)
    result = ring.preset_gap(time, vctrl, vcm, vb, plan)
    assert result["taps"] == pytest.approx(0.19)
    assert result["error_pct"] == pytest.approx(0.0, abs=0.05)


def test_short_vb_level_reads_low():
    # 1.9 mV short of vB is 1 % of the gap
    time, vctrl, vcm, vb, plan = preset_record(1.04 - 0.0019, 0.85)
    assert ring.preset_gap(time, vctrl, vcm, vb, plan)["error_pct"] == pytest.approx(-1.0, abs=0.05)


def test_second_vcm_window_counts_half():
    # 3.8 mV left over in the second vcm window takes half of it off the gap
    time, vctrl, vcm, vb, plan = preset_record(1.04, 0.85 + 0.0038)
    assert ring.preset_gap(time, vctrl, vcm, vb, plan)["error_pct"] == pytest.approx(-1.0, abs=0.05)


def test_swapped_taps_fail():
    time, vctrl, vcm, vb, plan = preset_record(1.04, 0.85)
    with pytest.raises(BenchError):
        ring.preset_gap(time, vctrl, vb, vcm, plan)


def test_short_record_fails():
    time, vctrl, vcm, vb, plan = preset_record(1.04, 0.85)
    keep = time < plan["low2"][1] - 100e-9
    with pytest.raises(BenchError):
        ring.preset_gap(time[keep], vctrl[keep], vcm[keep], vb[keep], plan)


def test_largest_magnitude_in_either_order():
    assert ring.largest_magnitude([0.2, -0.7, 0.5], "errors") == pytest.approx(0.7)
    assert ring.largest_magnitude([0.5, -0.7, 0.2], "errors") == pytest.approx(0.7)
    assert ring.largest_magnitude([-0.2, 0.9], "errors") == pytest.approx(0.9)
    with pytest.raises(BenchError):
        ring.largest_magnitude([], "errors")
    with pytest.raises(BenchError):
        ring.largest_magnitude([0.2, float("nan")], "errors")


# calibration's gain against the local gain
def quadratic_band(volts, offset=100e6, slope=500e6, bend=-100e6):
    volts = np.asarray(volts, float)
    return offset + slope * volts + bend * volts ** 2


def test_chord_of_a_quadratic():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    error, where, chord = ring.gain_error(volts, quadratic_band(volts), 0.85, 1.04, 0.0)
    # chord 500 - 100 x 1.89 = 311 MHz/V against 380 MHz/V at 0.6 V and 280 MHz/V at 1.1 V
    assert chord == pytest.approx(311e6, rel=1e-6)
    assert where == pytest.approx(0.6)
    assert error == pytest.approx(100 * (311 / 380 - 1), rel=1e-4)


def test_chord_picks_the_high_end_with_low_taps():
    volts = [0.5, 0.6, 0.7, 0.8, 1.04, 1.15, 1.2]
    error, where, chord = ring.gain_error(volts, quadratic_band(volts), 0.6, 0.8, 0.0)
    # chord 360 MHz/V: -5.3 % at 0.6 V and +28.6 % at 1.1 V
    assert chord == pytest.approx(360e6, rel=1e-6)
    assert where == pytest.approx(1.1)
    assert error == pytest.approx(100 * (360 / 280 - 1), rel=1e-4)


def test_chord_picks_the_low_end_when_the_curve_bends_up():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    error, where, _ = ring.gain_error(volts, quadratic_band(volts, bend=100e6), 0.85, 1.04, 0.0)
    # chord 689 MHz/V; the lowest local gain is 620 MHz/V at 0.6 V
    assert where == pytest.approx(0.6)
    assert error == pytest.approx(100 * (689 / 620 - 1), rel=1e-4)


def test_chord_takes_points_in_any_order():
    volts = [1.2, 0.85, 0.5, 1.04, 0.6, 1.15, 0.7]
    assert ring.gain_error(volts, quadratic_band(volts), 0.85, 1.04, 0.0)[0] == pytest.approx(100 * (311 / 380 - 1), rel=1e-4)


def test_straight_band_has_no_chord_error():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    assert ring.gain_error(volts, quadratic_band(volts, bend=0.0), 0.85, 1.04, 0.0)[0] == pytest.approx(0.0, abs=1e-6)


def test_chord_needs_a_band_that_tunes_over_the_lock_range():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    with pytest.raises(BenchError):
        ring.gain_error(volts, quadratic_band(volts)[::-1], 0.85, 1.04, 0.0)
    with pytest.raises(BenchError):
        ring.gain_error(volts[:5], quadratic_band(volts[:5]), 0.85, 1.04, 0.0)
    with pytest.raises(BenchError):
        ring.gain_error(volts, np.append(quadratic_band(volts[:-1]), np.nan), 0.85, 1.04, 0.0)
    with pytest.raises(BenchError):
        ring.gain_error([0.5, 0.6, 0.6, 1.2], [1e8, 2e8, 2e8, 3e8], 0.85, 1.04, 0.0)


def test_chord_errors_at_given_points():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    errors, chord = ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [1.1, 0.6], 0.0)
    assert chord == pytest.approx(311e6, rel=1e-6)
    assert errors == pytest.approx([100 * (311 / 280 - 1), 100 * (311 / 380 - 1)], rel=1e-4)
    with pytest.raises(BenchError):
        ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [1.3], 0.0)
    with pytest.raises(BenchError):
        ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [], 0.0)


# 311 (1 + kappa / 2) = 330 MHz/V, the gain at vcm, and 311 (1 - kappa / 2) = 292 MHz/V at vB
KAPPA = 38 / 311


def test_corrected_gain_at_the_taps_and_beyond():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    errors, chord = ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [0.85, 1.04, 1.1, 0.6], KAPPA)
    assert chord == pytest.approx(311e6, rel=1e-6)
    # 76.25 MHz above vcm at 1.1 V and 88.75 MHz below it at 0.6 V, over a gap of 0.19 V
    at_high = 330 - KAPPA * 76.25 / 0.19
    at_low = 330 + KAPPA * 88.75 / 0.19
    assert errors == pytest.approx([0.0, 0.0, 100 * (at_high / 280 - 1), 100 * (at_low / 380 - 1)], abs=1e-6)
    assert errors[2] == pytest.approx(0.343, abs=0.01) and errors[3] == pytest.approx(1.86, abs=0.01)


def test_correction_lowers_the_gain_above_vcm_and_raises_it_below():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    plain, _ = ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [1.1, 0.6], 0.0)
    corrected, _ = ring.gain_errors(volts, quadratic_band(volts), 0.85, 1.04, [1.1, 0.6], KAPPA)
    assert corrected[0] < plain[0] and corrected[1] > plain[1]
    # with the chord alone the worst is 18.2 % low at 0.6 V; the correction puts it at 1.1 V or 0.6 V within 2 %
    error, where, _ = ring.gain_error(volts, quadratic_band(volts), 0.85, 1.04, KAPPA)
    assert abs(error) < 2.0 and where in (pytest.approx(0.6), pytest.approx(1.1))
    assert ring.gain_error(volts, quadratic_band(volts), 0.85, 1.04, 0.0)[0] == pytest.approx(100 * (311 / 380 - 1), rel=1e-4)


def test_correction_against_a_gain_that_rises_makes_the_error_worse():
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    plain = ring.gain_error(volts, quadratic_band(volts, bend=100e6), 0.85, 1.04, 0.0)[0]
    corrected = ring.gain_error(volts, quadratic_band(volts, bend=100e6), 0.85, 1.04, KAPPA)[0]
    assert abs(corrected) > abs(plain)


@pytest.mark.parametrize("kappa", [-0.1, float("nan"), float("inf")])
def test_garbled_curvature_fails(kappa):
    volts = [0.5, 0.6, 0.7, 0.85, 1.04, 1.15, 1.2]
    with pytest.raises(BenchError):
        ring.gain_error(volts, quadratic_band(volts), 0.85, 1.04, kappa)
