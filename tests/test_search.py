"""The search bench's judgement of the end bands against known answers"""

import pytest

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
