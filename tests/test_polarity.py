"""Compensation return rate against ramps with known slopes"""

import numpy as np
import pytest

import loop
import measure

SETTLED = 0.978


def ramp(start, slope, stop=3e-6, points=76):
    time = np.linspace(0, stop, points)
    return time, start + slope * time


# slope towards the settled value
def test_falling_ramp_from_above_returns():
    time, value = ramp(SETTLED + 12e-3, -2e3)
    assert measure.return_rate(time, value, SETTLED, 1.5e-6, 3e-6) == pytest.approx(2e3)


def test_rising_ramp_from_below_returns():
    time, value = ramp(SETTLED - 12e-3, 1.5e3)
    assert measure.return_rate(time, value, SETTLED, 1.5e-6, 3e-6) == pytest.approx(1.5e3)


def test_ramp_away_from_settled_reads_negative():
    above = ramp(SETTLED + 12e-3, 2e3)
    below = ramp(SETTLED - 12e-3, -0.5e3)
    assert measure.return_rate(*above, SETTLED, 1.5e-6, 3e-6) == pytest.approx(-2e3)
    assert measure.return_rate(*below, SETTLED, 1.5e-6, 3e-6) == pytest.approx(-0.5e3)


def test_transient_before_the_window_is_ignored():
    time, value = ramp(SETTLED + 12e-3, -1e3)
    value = value + 3e-3 * np.exp(-time / 0.2e-6)
    assert measure.return_rate(time, value, SETTLED, 1.5e-6, 3e-6) == pytest.approx(1e3, rel=1e-3)
    assert measure.return_rate(time, value, SETTLED, 0, 3e-6) > 1.3e3


def test_window_picks_its_own_part_of_a_bent_record():
    time = np.linspace(0, 3e-6, 301)
    value = SETTLED + 12e-3 - np.where(time < 1.5e-6, 3e3 * time, 4.5e-3 + 1e3 * (time - 1.5e-6))
    assert measure.return_rate(time, value, SETTLED, 1.5e-6, 3e-6) == pytest.approx(1e3)
    assert measure.return_rate(time, value, SETTLED, 0, 1.5e-6) == pytest.approx(3e3)


@pytest.mark.parametrize("start, stop", [(1.5e-6, 3.5e-6), (-0.1e-6, 1e-6), (2e-6, 1.5e-6), (4e-6, 5e-6)])
def test_window_outside_the_record_fails(start, stop):
    with pytest.raises(measure.MeasureError):
        measure.return_rate(*ramp(SETTLED + 12e-3, -2e3), SETTLED, start, stop)


def test_window_with_too_few_samples_fails():
    with pytest.raises(measure.MeasureError):
        measure.return_rate(*ramp(SETTLED + 12e-3, -2e3, points=4), SETTLED, 1.1e-6, 1.9e-6)


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 3e-6, 76), np.full(75, SETTLED)),
    (np.linspace(0, 3e-6, 76)[::-1], np.full(76, SETTLED + 1e-3)),
    (np.linspace(0, 3e-6, 76), np.where(np.arange(76) == 40, np.nan, SETTLED + 1e-3)),
    ([0.0], [SETTLED + 1e-3]),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.return_rate(time, value, SETTLED, 1.5e-6, 3e-6)


def test_record_starting_at_settled_has_no_direction():
    with pytest.raises(measure.MeasureError):
        measure.return_rate(*ramp(SETTLED, -2e3), SETTLED, 1.5e-6, 3e-6)


# sampling between reference edges
def test_mid_cycle_samples_are_timed_from_the_first_edge():
    time = np.linspace(0, 3.06e-6, 30601)
    wave = 1.0 - 2e3 * time
    edges = (np.arange(76) + 0.5) * loop.PERIOD
    times, values = loop.mid_cycle(edges, time, wave)
    assert times[0] == pytest.approx(loop.PERIOD / 2)
    assert np.diff(times) == pytest.approx(np.full(75, loop.PERIOD))
    assert values == pytest.approx(1.0 - 2e3 * (edges + loop.PERIOD / 2))


def test_mid_cycle_drops_a_sample_past_the_record():
    time = np.linspace(0, 1.0e-7, 1001)
    times, _ = loop.mid_cycle([20e-9, 60e-9, 100e-9], time, np.zeros(1001))
    assert times == pytest.approx([20e-9, 60e-9])


def test_mid_cycle_needs_edges():
    with pytest.raises(loop.BenchError):
        loop.mid_cycle([20e-9], np.linspace(0, 1e-7, 11), np.zeros(11))


# the model's return from the stand-in parameters
@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    values = loop.model_params.load(loop.ROOT / "tests" / "cases" / "params_stand_in.json")
    loop.model_params.write_svh(values, folder / "params.svh")
    settled = loop.blocks.ota_null(values["ota"]["vcl"], values["ota"]["amps"], values["leak"])
    band = values["bands"][4]
    vctrl = float(np.interp(loop.RATIO * loop.FREF, band["hz"], band["volts"]))
    return folder, vctrl, settled


@pytest.mark.parametrize("sign", [1, -1])
def test_model_vcl_returns_from_either_side(tmp_path, stand_in, sign, monkeypatch):
    include, vctrl, settled = stand_in
    monkeypatch.setattr(loop, "COMP_OFFSET", sign * 12e-3)
    rate = loop.model_return({"dir": tmp_path}, include, 4, 12, vctrl, settled)
    # 12 mV over the compensation's 6 us time constant is 2 mV/us, and the main loop's
    # slow settling tail leaves about 1.4 mV/us in the window
    assert 1.1e3 < rate < 1.7e3


def test_model_logs_vcl_half_a_period_after_each_reference_edge(tmp_path, stand_in):
    include, vctrl, settled = stand_in
    figures = loop.model_sim.run(tmp_path, include, "step", 25, 3, band=4, icp=12, vctrl=vctrl, vcl=settled + 12e-3,
                                 step_ps=0.0, cycles=40)
    assert figures["vcl_time_s"] - figures["time_s"] == pytest.approx(np.full(40, loop.PERIOD / 2), abs=1e-15)
    assert figures["vcl_volts"][0] == pytest.approx(settled + 12e-3, abs=1e-3)
    assert figures["vcl_volts"][-1] < figures["vcl_volts"][0] - 1e-3
