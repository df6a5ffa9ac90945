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
