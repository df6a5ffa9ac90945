"""Holdover and spur measurements against inputs with known answers"""

import math

import numpy as np
import pytest

import blocks
import holdover
import spur
from blocks import BenchError, FREF, PERIOD

STEP = 1.09
WINDOW = 32


# band search
def test_keeps_a_bit_up_to_the_nearest_band_bound():
    # floor(32 sqrt(1.09)) = 33, so the expected count may reach 33.5 at N = 25
    assert blocks.keeps_bit(625e6 * 33.4 / 32, 25, WINDOW, STEP)
    assert not blocks.keeps_bit(625e6 * 33.6 / 32, 25, WINDOW, STEP)
    assert blocks.keeps_bit(500e6 * 33.4 / 32, 20, WINDOW, STEP)
    assert not blocks.keeps_bit(500e6 * 33.6 / 32, 20, WINDOW, STEP)


def test_stopped_ring_fails_the_search():
    with pytest.raises(BenchError):
        blocks.keeps_bit(0.0, 25, WINDOW, STEP)


def ladder(lowest):
    return lambda band: lowest * STEP ** band


def test_search_ends_on_the_nearest_band():
    # 540 MHz x 1.09^b: band 2 gives 641.6 MHz, 2.7 % above 625, band 1 5.8 % below
    band, measured = blocks.search_band(ladder(540e6), 25, WINDOW, STEP)
    assert band == 2
    assert sorted(measured) == [2, 3, 4]


def test_search_ends_on_the_lower_band_when_it_is_nearer():
    # 560 MHz x 1.09^b: band 1 gives 610 MHz, 2.4 % below, band 2 665 MHz, 6.4 % above
    band, _ = blocks.search_band(ladder(560e6), 25, WINDOW, STEP)
    assert band == 1


def test_search_at_the_ends_of_the_range():
    band, measured = blocks.search_band(ladder(800e6), 25, WINDOW, STEP)
    assert band == 0
    assert sorted(measured) == [1, 2, 4]
    band, _ = blocks.search_band(ladder(300e6), 25, WINDOW, STEP)
    assert band == 7


def test_calibration_tolerance():
    # ceil(32 (sqrt(1.09) - 1)) + 1 = 3 counts
    assert blocks.calibrated(625e6 * 34.9 / 32, 25, WINDOW, STEP)
    assert not blocks.calibrated(625e6 * 35.1 / 32, 25, WINDOW, STEP)
    assert blocks.calibrated(625e6 * 29.1 / 32, 25, WINDOW, STEP)
    assert not blocks.calibrated(625e6 * 28.9 / 32, 25, WINDOW, STEP)


def test_controller_constants_of_the_design():
    assert blocks.controller_constants() == (pytest.approx(1.09), 32)


def test_garbled_controller_fails(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module stohold_ctrl #(parameter int WINDOW = 32) ();\nendmodule\n")
    with pytest.raises(BenchError):
        blocks.controller_constants(path)


# holdover figures
def holdover_record(lock=0.900, step=-0.005, slope=-1e3, missing=250e-9, gate=328e-9, ripple=2e-3):
    """vctrl with a sawtooth ripple in lock, a step at gating and a straight drift after it."""
    time = np.linspace(0, gate + 11e-6, 400001)
    phase = (time / PERIOD) % 1
    wave = np.where(time < gate, lock + ripple * (phase - 0.5),
                    lock + step + slope * (time - gate))
    return time, wave


def test_drift_and_step_of_a_known_record():
    time, vctrl = holdover_record()
    figures = holdover.holdover_figures(time, vctrl, 250e-9, 328e-9, 300e6)
    assert figures["lock"] == pytest.approx(0.900, abs=2e-6)
    # 1 mV/us over 10 us at 300 MHz/V is 3 MHz, 0.48 % of 625 MHz
    assert figures["drift_pct"] == pytest.approx(0.48, rel=1e-3)
    # 5 mV and 0.18 us of drift, 5.18 mV, at 300 MHz/V
    assert figures["step_pct"] == pytest.approx(300e6 * 5.18e-3 / 625e6 * 100, rel=2e-3)
    assert figures["start"] > figures["end"]


def test_rising_drift_reads_as_a_magnitude():
    time, vctrl = holdover_record(step=0.005, slope=0.5e3)
    figures = holdover.holdover_figures(time, vctrl, 250e-9, 328e-9, 300e6)
    assert figures["drift_pct"] == pytest.approx(0.24, rel=1e-3)
    assert figures["step_pct"] > 0


def test_holdover_figures_need_a_long_enough_record():
    time, vctrl = holdover_record()
    keep = time < 5e-6
    with pytest.raises(BenchError):
        holdover.holdover_figures(time[keep], vctrl[keep], 250e-9, 328e-9, 300e6)


def test_holdover_figures_refuse_bad_inputs():
    time, vctrl = holdover_record()
    with pytest.raises(BenchError):
        holdover.holdover_figures(time, vctrl, 250e-9, 328e-9, -300e6)
    with pytest.raises(BenchError):
        holdover.holdover_figures(time, vctrl, 328e-9, 250e-9, 300e6)
    with pytest.raises(BenchError):
        holdover.window_mean(time[::-1], vctrl, 1e-7, 2e-7)


def test_window_mean_on_uneven_points():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 2.0, 3.0, 8.0])
    # a straight line 2 t, whose mean over [0.5, 3.5] is 4
    assert holdover.window_mean(time, value, 0.5, 3.5) == pytest.approx(4.0)


def test_gating_at_fb_s_next_falling_edge():
    times = holdover.holdover_times()
    assert times["gate"] - times["missing"] == pytest.approx(PERIOD / 2)
    assert holdover.holdover_times(30e-12)["gate"] - times["gate"] == pytest.approx(30e-12)
    # four fb edges reach the gated PFD after the missing one
    assert np.sum(times["fb"] > times["gate"]) == holdover.GATED_FB_EDGES


def test_vcl_step_of_a_known_record():
    time = np.linspace(0, 400e-9, 40001)
    missing, gate = 250e-9, 270e-9
    # a 1 mV ripple in lock, then 1.3 mV down over the cut pulse and flat until gating
    ripple = np.where(time < missing, 1e-3 * np.sin(2 * np.pi * time / PERIOD), 0.0)
    vcl = 0.95 + ripple - 1.3e-3 * np.clip((time - missing) / 1.5e-9, 0, 1)
    assert holdover.vcl_step(time, vcl, missing, gate) == pytest.approx(-1.3e-3, abs=2e-6)
    assert holdover.vcl_step(time, 1.9 - vcl, missing, gate) == pytest.approx(1.3e-3, abs=2e-6)
    with pytest.raises(BenchError):
        holdover.vcl_step(time, vcl, missing, missing + 5e-9)
    with pytest.raises(BenchError):
        holdover.vcl_step(time[::-1], vcl, missing, gate)


def hold_record(hold=(11.55e-9, 13.55e-9)):
    time = np.linspace(0, 30e-9, 30001)
    dn = np.where((time > 10e-9) & (time < 13.04e-9), 1.8, 0.0)
    enable = np.where((time > hold[0]) & (time < hold[1]), 0.0, 1.8)
    return time, enable, dn


def test_hold_times_of_a_known_record():
    time, enable, dn = hold_record()
    delay, release = holdover.hold_times(time, enable, dn, 0.9, 5e-9, 25e-9)
    assert delay == pytest.approx(1.55e-9, abs=3e-12)
    assert release == pytest.approx(0.51e-9, abs=3e-12)


def test_hold_times_fail_without_a_hold_or_a_release():
    time, enable, dn = hold_record()
    with pytest.raises(BenchError):
        holdover.hold_times(time, np.full_like(time, 1.8), dn, 0.9, 5e-9, 25e-9)
    with pytest.raises(BenchError):
        holdover.hold_times(*hold_record((11.55e-9, 40e-9)), 0.9, 5e-9, 25e-9)
    with pytest.raises(BenchError):
        holdover.hold_times(time, enable, dn, 0.9, 15e-9, 25e-9)


def test_pulse_widths():
    time = np.linspace(0, 100e-9, 100001)
    dn = np.where(((time > 10e-9) & (time < 13e-9)) | ((time > 50e-9) & (time < 52e-9)), 1.8, 0.0)
    widths = holdover.pulses(time, dn, 0.9, 5e-9, 60e-9)
    assert widths == pytest.approx([3e-9, 2e-9], abs=2e-12)
    assert holdover.pulses(time, dn, 0.9, 20e-9, 40e-9) == []


def test_step_comb_is_rising_and_ends_at_its_stop():
    text = blocks.step_comb([(10e-9, 12e-9)], 100e-9)
    values = [float(item) for item in text.split("pwl(")[1].split(")")[0].split()]
    corners = np.array(values[0::2])
    assert np.all(np.diff(corners) > 0)
    assert corners[-1] < 100e-9
    assert np.sum((corners >= 10e-9) & (corners < 12e-9)) == 40


# spur
def test_tone_of_a_known_ripple_on_a_ramp():
    # non-uniform points, a ramp of 1 mV a period and a larger second harmonic
    rng = np.random.default_rng(1)
    time = np.sort(rng.uniform(0, 40 * PERIOD, 60000))
    wave = (0.9 + 1e-3 * time / PERIOD + 100e-6 * np.sin(2 * np.pi * FREF * time + 0.3)
            + 300e-6 * np.cos(4 * np.pi * FREF * time))
    amplitudes = spur.tone_amplitudes(time, wave, FREF, 5 * PERIOD, 30)
    assert amplitudes[0] == pytest.approx(100e-6, rel=2e-3)
    assert amplitudes[1] == pytest.approx(300e-6, rel=2e-3)
    assert amplitudes[2] == pytest.approx(0.0, abs=1e-6)


def test_tone_of_a_sawtooth():
    # a sawtooth of peak-to-peak V has a fundamental of V / pi
    time = np.linspace(0, 30 * PERIOD, 300001)
    wave = 2e-3 * ((time / PERIOD) % 1)
    amplitudes = spur.tone_amplitudes(time, wave, FREF, 0.0, 30)
    assert amplitudes[0] == pytest.approx(2e-3 / math.pi, rel=3e-3)
    assert amplitudes[1] == pytest.approx(1e-3 / math.pi, rel=3e-3)


def test_tone_needs_the_whole_window():
    time = np.linspace(0, 20 * PERIOD, 20001)
    wave = np.sin(2 * np.pi * FREF * time)
    with pytest.raises(BenchError):
        spur.tone_amplitudes(time, wave, FREF, 0.0, 30)
    with pytest.raises(BenchError):
        spur.tone_amplitudes(time, wave[:-1], FREF, 0.0, 10)
    wave[5] = np.nan
    with pytest.raises(BenchError):
        spur.tone_amplitudes(time, wave, FREF, 0.0, 10)


def test_spur_of_a_known_ripple():
    # 1 mV at 300 MHz/V is a peak deviation of 0.3 MHz, beta 0.012, sideband -44.4 dBc
    assert spur.spur_dbc(1e-3, 300e6) == pytest.approx(20 * math.log10(0.006), abs=1e-9)
    assert spur.spur_dbc(2e-3, 300e6) - spur.spur_dbc(1e-3, 300e6) == pytest.approx(6.0206, abs=1e-4)


def test_spur_refuses_bad_inputs():
    for amplitude, gain in ((0.0, 300e6), (1e-3, -300e6), (float("nan"), 300e6)):
        with pytest.raises(BenchError):
            spur.spur_dbc(amplitude, gain)


def test_end_bands_go_on_to_acquisition():
    # a count of 28.9 is short of the 29 to 35 that the controller calibrates
    short, long = 625e6 * 28.9 / 32, 625e6 * 35.1 / 32
    assert blocks.search_accepts(7, short, 25, WINDOW, STEP)
    assert not blocks.search_accepts(7, long, 25, WINDOW, STEP)
    assert blocks.search_accepts(0, long, 25, WINDOW, STEP)
    assert not blocks.search_accepts(0, short, 25, WINDOW, STEP)
    for band in range(1, 7):
        assert not blocks.search_accepts(band, short, 25, WINDOW, STEP)
        assert not blocks.search_accepts(band, long, 25, WINDOW, STEP)
        assert blocks.search_accepts(band, 625e6, 25, WINDOW, STEP)
