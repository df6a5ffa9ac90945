"""The search bench's judgement of the end bands against known answers"""

import pytest

import blocks
import search
from blocks import BenchError

STEP = 1.09
WINDOW = 32


def test_count_at_the_target_is_the_window():
    assert search.count(700e6, 28, WINDOW) == pytest.approx(32.0)
    assert search.count(350e6, 28, WINDOW) == pytest.approx(16.0)


def test_top_band_short_but_reaching_is_accepted():
    # 610.9 MHz at vcm counts 27.9 at N = 28, and 747 MHz at 1.2 V reaches 700 MHz
    ends, rejected, reaches = search.end_band_reject(search.TOP, 610.9e6, 747e6, WINDOW, STEP)
    assert ends and reaches and not rejected


def test_top_band_that_cannot_reach_is_left_to_acquisition():
    ends, rejected, reaches = search.end_band_reject(search.TOP, 560e6, 690e6, WINDOW, STEP)
    assert ends and not reaches and not rejected


def test_top_band_too_fast_is_not_where_the_search_ends():
    # 760 MHz counts 34.7 at N = 28, above floor(32 sqrt(1.09)) + 1/2
    ends, rejected, _ = search.end_band_reject(search.TOP, 760e6, 900e6, WINDOW, STEP)
    assert not ends and not rejected


def test_bottom_band_long_but_reaching_is_accepted():
    # 560 MHz at vcm counts 35.8 at N = 20, and 480 MHz at 0.5 V reaches 500 MHz
    ends, rejected, reaches = search.end_band_reject(search.BOTTOM, 560e6, 480e6, WINDOW, STEP)
    assert ends and reaches and not rejected
    ends, _, reaches = search.end_band_reject(search.BOTTOM, 560e6, 520e6, WINDOW, STEP)
    assert ends and not reaches


def test_bottom_band_below_the_target_is_not_the_long_end():
    ends, rejected, _ = search.end_band_reject(search.BOTTOM, 480e6, 380e6, WINDOW, STEP)
    assert not ends and not rejected


def test_a_band_that_does_not_run_fails():
    with pytest.raises(BenchError):
        search.end_band_reject(search.TOP, 0.0, 700e6, WINDOW, STEP)
    with pytest.raises(BenchError):
        search.end_band_reject(search.BOTTOM, 560e6, -1.0, WINDOW, STEP)


def test_only_end_bands_are_judged():
    with pytest.raises(BenchError):
        search.end_band_reject(search.TOP | {"band": 3}, 600e6, 700e6, WINDOW, STEP)


# count quantization of the controller's search
BAND_STEP = 1.09


def rungs(at_target, band=4, ratio=1.07):
    """A ring whose band runs at at_target x 1.07^(b - band)."""
    return lambda one: at_target * ratio ** (one - band)


def test_a_window_reads_the_expected_count_rounded_down_or_up():
    assert blocks.window_counts(625e6 * 33.4 / 32, 25, WINDOW) == [33, 34]
    assert blocks.window_counts(625e6, 25, WINDOW) == [32]
    assert blocks.window_counts(500e6 * 30.2 / 32, 20, WINDOW) == [30, 31]


def test_final_counts_within_the_tolerance_or_open_at_an_end_band_are_accepted():
    # ceil(32 (sqrt(1.09) - 1)) + 1 = 3
    assert all(blocks.count_accepted(4, count, WINDOW, BAND_STEP) for count in range(29, 36))
    assert not blocks.count_accepted(4, 28, WINDOW, BAND_STEP)
    assert not blocks.count_accepted(4, 36, WINDOW, BAND_STEP)
    assert blocks.count_accepted(7, 28, WINDOW, BAND_STEP) and not blocks.count_accepted(7, 36, WINDOW, BAND_STEP)
    assert blocks.count_accepted(0, 36, WINDOW, BAND_STEP) and not blocks.count_accepted(0, 28, WINDOW, BAND_STEP)
    assert not blocks.count_accepted(7, 0, WINDOW, BAND_STEP)


def test_a_band_near_the_keep_bound_lands_on_either_neighbour():
    # band 7 counts 33.89 at N = 25 (661.8 MHz, ss): one window in nine reads 33 and keeps it
    ring = {6: 618.1e6, 7: 661.8e6}
    frequency = lambda band: ring.get(band, 618.1e6 * 1.07 ** (band - 6))  # noqa: E731
    assert blocks.landing_bands(frequency, 25, WINDOW, BAND_STEP) == {6, 7}
    assert blocks.search_result(frequency, 25, WINDOW, BAND_STEP) == (6, pytest.approx(618.1e6))


def test_a_band_far_from_every_bound_is_the_only_landing():
    # band 4 at the target counts 32; band 5 counts 34.24 and band 6 36.6, both read above 33
    assert blocks.landing_bands(rungs(625e6), 25, WINDOW, BAND_STEP) == {4}
    assert blocks.search_result(rungs(625e6), 25, WINDOW, BAND_STEP)[0] == 4


def test_a_count_either_side_of_the_bound_lands_the_same_both_ways():
    # band 5 counts 33.4 and 33.6, each rounding to a kept 33 or a dropped 34
    for count in (33.4, 33.6):
        assert blocks.landing_bands(rungs(625e6 * count / 32, band=5), 25, WINDOW, BAND_STEP) == {4, 5}
    assert blocks.search_result(rungs(625e6 * 33.4 / 32, band=5), 25, WINDOW, BAND_STEP)[0] == 5
    assert blocks.search_result(rungs(625e6 * 33.6 / 32, band=5), 25, WINDOW, BAND_STEP)[0] == 4


def test_a_stopped_or_unread_band_fails_the_landing():
    with pytest.raises(BenchError):
        blocks.landing_bands(lambda band: 0.0 if band == 6 else 625e6, 25, WINDOW, BAND_STEP)
    with pytest.raises(BenchError):
        blocks.landing_bands(lambda band: float("nan"), 25, WINDOW, BAND_STEP)
    with pytest.raises(KeyError):
        blocks.landing_bands({4: 625e6}.__getitem__, 25, WINDOW, BAND_STEP)


def test_a_search_that_ends_in_cal_fail_raises():
    # band 3 counts 28 and band 4 counts 36 at N = 25, so the search ends on band 3 four counts short
    gap = rungs(625e6 * 28 / 32, band=3, ratio=36 / 28)
    assert blocks.landing_bands(gap, 25, WINDOW, BAND_STEP) == set()
    with pytest.raises(BenchError):
        blocks.search_result(gap, 25, WINDOW, BAND_STEP)
