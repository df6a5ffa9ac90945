"""Figures of the model and loop bench against inputs with known answers"""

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
