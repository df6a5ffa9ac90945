"""Measurements of the loop bench against signals with known answers"""

import numpy as np
import pytest

import measure

PERIOD = 40e-9


def square(frequency, stop, delay=0.0, points=200):
    time = np.linspace(0, stop, int(stop * frequency * points) + 1)
    return time, np.where(np.sin(2 * np.pi * frequency * (time - delay)) >= 0, 1.8, 0.0)


def edges(frequency, count, delay=0.0):
    return delay + np.arange(count) / frequency


# crossings
def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 20001)
    wave = 0.9 - 0.9 * np.cos(2 * np.pi * 10e6 * time)
    found = measure.crossings(time, wave, 0.9)
    assert found[:3] == pytest.approx([0.25e-7, 1.25e-7, 2.25e-7], abs=1e-12)


def test_falling_crossings_are_half_a_period_later():
    time = np.linspace(0, 1e-6, 20001)
    wave = 0.9 - 0.9 * np.cos(2 * np.pi * 10e6 * time)
    found = measure.crossings(time, wave, 0.9, rising=False)
    assert found[0] == pytest.approx(0.75e-7, abs=1e-12)


def test_crossing_interpolates_between_points():
    found = measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.45)
    assert found == pytest.approx([1.25])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.9)


# frequency
def test_frequency_of_a_known_clock():
    time, wave = square(625e6, 200e-9)
    found = measure.crossings(time, wave, 0.9)
    assert measure.mean_frequency(found, 10e-9, 190e-9) == pytest.approx(625e6, rel=1e-4)


def test_frequency_tells_half_rate():
    found = edges(312.5e6, 60)
    assert measure.mean_frequency(found, 0, 1) == pytest.approx(312.5e6, rel=1e-9)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9, 2e-9], 0, 1)


# phase error
def test_late_fb_reads_positive():
    ref = edges(25e6, 20)
    times, errors = measure.phase_errors(ref, ref + 150e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, 150e-12))


def test_early_fb_reads_negative():
    ref = edges(25e6, 20, delay=5e-9)
    _, errors = measure.phase_errors(ref, ref - 300e-12, PERIOD)
    assert errors == pytest.approx(np.full(20, -300e-12))


def test_pairing_stops_where_fb_runs_away():
    ref = edges(25e6, 10)
    fb = ref.copy()
    fb[5:] += 30e-9
    times, _ = measure.phase_errors(ref, fb, PERIOD)
    assert times.size == 5


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [30e-9], PERIOD)


# lock decision
def lock_case(fb_offset, out_frequency=625e6, drift=0.0, count=80):
    ref = edges(25e6, count, delay=10e-9)
    fb = ref + fb_offset + drift * np.arange(count)
    out = edges(out_frequency, count * 25, delay=10e-9)
    return measure.lock_figures(ref, fb, out, PERIOD, 25)


def test_locked_with_static_error():
    figures = lock_case(-40e-12)
    assert figures["locked"] == 1
    assert figures["spe"] == pytest.approx(40e-12)


def test_static_error_is_a_magnitude_of_either_sign():
    assert lock_case(40e-12)["spe"] == pytest.approx(lock_case(-40e-12)["spe"])


def test_wrong_output_frequency_is_not_locked():
    assert lock_case(0.0, out_frequency=625e6 * 1.002)["locked"] == 0
    assert lock_case(0.0, out_frequency=625e6 / 2)["locked"] == 0


def test_drifting_phase_is_not_locked():
    assert lock_case(0.0, drift=5e-12)["locked"] == 0


def test_spread_is_taken_over_the_last_cycles_only():
    ref = edges(25e6, 80, delay=10e-9)
    fb = ref.copy()
    fb[:60] += 400e-12
    out = edges(625e6, 2000, delay=10e-9)
    figures = measure.lock_figures(ref, fb, out, PERIOD, 25)
    assert figures["locked"] == 1
    assert figures["spread"] == pytest.approx(0, abs=1e-15)


def test_lock_needs_ten_cycles():
    ref = edges(25e6, 5)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(ref, ref, edges(625e6, 125), PERIOD, 25)


# power
def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 101)
    assert measure.mean_power(time, np.full(101, 5e-3), 1.8, 0.2e-6, 0.8e-6) == pytest.approx(9e-3)


def test_power_of_a_half_duty_current():
    time, wave = square(25e6, 1e-6, points=4000)
    current = wave / 1.8 * 2e-3
    assert measure.mean_power(time, current, 1.8, 0, 0.8e-6) == pytest.approx(1.8e-3, rel=1e-2)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.ones(101), 1.8, 0.5e-6, 2e-6)


# step correction of the short transistor run
def run_edges(errors, ratio=25, period=PERIOD):
    ref = 50e-9 + np.arange(len(errors)) * period
    fb = ref + np.asarray(errors)
    out = np.arange(0, ref[-1] + period, period / ratio)
    return ref, fb, out


def test_correction_towards_the_settled_error():
    ref, fb, out = run_edges(-150e-12 * np.exp(-np.arange(11) / 3))
    found = measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)
    assert found["count_ok"] and found["right_sign"]
    assert found["counts"] == [25] * 10


def test_correction_of_either_sign():
    ref, fb, out = run_edges(150e-12 * np.exp(-np.arange(11) / 3))
    assert measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)["right_sign"]
    # settled at +20 ps: the same record starts 130 ps above it and still corrects
    assert measure.step_correction(ref, fb, out, PERIOD, 25, 20e-12)["right_sign"]


def test_error_running_away_has_the_wrong_sign():
    ref, fb, out = run_edges(-150e-12 * (1 + np.arange(11) / 10))
    assert not measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)["right_sign"]


def test_too_little_correction_has_the_wrong_sign():
    ref, fb, out = run_edges(-150e-12 + 3e-12 * np.arange(11))
    assert not measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)["right_sign"]


def test_wrong_count_is_caught():
    ref, fb, _ = run_edges(-150e-12 * np.exp(-np.arange(11) / 3))
    out = np.arange(0, ref[-1] + PERIOD, PERIOD / 26)
    found = measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)
    assert not found["count_ok"]
    assert found["counts"][0] == 26


def test_correction_needs_an_offset_and_edges():
    ref, fb, out = run_edges(np.zeros(11))
    with pytest.raises(measure.MeasureError):
        measure.step_correction(ref, fb, out, PERIOD, 25, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.step_correction(ref[:2], fb[:2], out, PERIOD, 25, 0.0)


# settling time
def test_settling_of_a_known_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 1e-6 * (1 - np.exp(-time / 6e-6))
    assert measure.settle_time(time, value, 1e-6) == pytest.approx(6e-6 * np.log(50), abs=0.02e-6)
    assert measure.settle_time(time, value, 1e-6, share=0.04) == pytest.approx(6e-6 * np.log(25), abs=0.02e-6)


def test_settling_from_above_and_below_alike():
    time = np.linspace(0, 100e-6, 10001)
    above = 1e-6 * (1 + 0.5 * np.exp(-time / 6e-6))
    below = 1e-6 * (1 - 0.5 * np.exp(-time / 6e-6))
    assert measure.settle_time(time, above, 1e-6) == pytest.approx(measure.settle_time(time, below, 1e-6))
    assert measure.settle_time(time, above, 1e-6) == pytest.approx(6e-6 * np.log(25), abs=0.02e-6)


def test_record_that_ends_outside_the_band_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1.05e-6 * np.ones(1001), 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.ones(1001), 0.0)


# phase spacing
def eight_phases(period=1.6e-9, cycles=6, moved=None, shift=0.0):
    edges = []
    for phase in range(8):
        times = (phase + 8 * np.arange(cycles)) * period / 8 + 1e-9
        if phase == moved:
            times = times + shift
        edges.append(times)
    return edges


def test_even_phases_have_no_spacing_error():
    worst, period, order = measure.phase_spacing(eight_phases(), 0, 1)
    assert abs(worst) < 1e-15
    assert period == pytest.approx(1.6e-9)
    assert order == list(range(8))


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_moved_phase_gives_its_shift_in_either_direction(shift):
    worst, _, _ = measure.phase_spacing(eight_phases(moved=3, shift=shift), 0, 1)
    assert abs(worst) == pytest.approx(5e-12, rel=0.05)


def test_spacing_picks_the_worst_phase_in_either_order():
    first = eight_phases(moved=2, shift=3e-12)
    first[6] = first[6] + 7e-12
    second = eight_phases(moved=6, shift=3e-12)
    second[2] = second[2] + 7e-12
    for edges in (first, second):
        worst, _, _ = measure.phase_spacing(edges, 0, 1)
        assert abs(worst) == pytest.approx(7e-12, rel=0.05)


def test_phase_order_is_read_from_the_edges():
    edges = eight_phases()
    shuffled = [edges[(5 * phase) % 8] for phase in range(8)]
    worst, _, order = measure.phase_spacing(shuffled, 0, 1)
    assert abs(worst) < 1e-15
    assert [(5 * phase) % 8 for phase in order] == list(range(8))


def test_missing_phase_or_broken_order_fails():
    edges = eight_phases()
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing(edges[:7] + [np.array([])], 0, 1)
    edges[4] = edges[4][::2]
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing(edges, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing(eight_phases(cycles=2), 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.phase_spacing([[1e-9, float("nan")]] * 8, 0, 1)
