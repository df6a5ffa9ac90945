"""Jitter measurements against inputs with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

import jitter
import measure
from jitter import model_loop
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 625e6
PERIOD = 1 / CARRIER


def kicked_cosine(places, charge, swing, sign=1.0, cycles_apart=4, points=200):
    """A cosine oscillator kicked once every few cycles; each kick moves its phase by
    -sin(x) dq / q_max, as an ideal LC tank's does. Returns the record, kick times and peaks."""
    kicks = [(8 + index * cycles_apart + place) * PERIOD for index, place in enumerate(places)]
    steps = [-sign * math.sin(2 * math.pi * place) * charge / swing for place in places]
    time = np.arange(0, (12 + len(places) * cycles_apart) * points) * PERIOD / points
    phase = np.zeros_like(time)
    for kick, step in zip(kicks, steps):
        phase[time >= kick] += step
    wave = np.cos(2 * np.pi * CARRIER * time + phase)
    # peaks of the cosine: the phase is zero there, shifted by the kicks before them
    peaks = np.arange(0, 12 + len(places) * cycles_apart) * PERIOD
    return time, wave, kicks, peaks


def isf_of(time, wave, kicks, peaks, charge, swing):
    trains = [measure.fine_crossings(time, wave, 0.0, rising) for rising in (True, False)]
    windows = [(kicks[0] - 3.5 * PERIOD, kicks[1])] + [(previous + 1.5 * PERIOD, following) for previous, following
                                                       in zip(kicks[:-1], kicks[2:] + [kicks[-1] + 3.9 * PERIOD])]
    places, values = measure.isf_from_kicks(trains, peaks, kicks, charge, PERIOD, windows)
    return places, values * swing


# impulse sensitivity
def test_cosine_isf_is_minus_sine():
    print("kicking a cosine at 24 places", flush=True)
    places = (np.arange(24) + 0.5) / 24
    time, wave, kicks, peaks = kicked_cosine(places, 1e-15, 100e-15)
    found, isf = isf_of(time, wave, kicks, peaks, 1e-15, 100e-15)
    assert np.allclose(found, places, atol=1e-6)
    assert np.max(np.abs(isf + np.sin(2 * np.pi * found))) < 0.01


def test_isf_catches_factor_of_two_and_sign():
    places = (np.arange(8) + 0.5) / 8
    time, wave, kicks, peaks = kicked_cosine(places, 1e-15, 100e-15, sign=-2.0)
    _, isf = isf_of(time, wave, kicks, peaks, 1e-15, 100e-15)
    assert np.max(np.abs(isf - 2 * np.sin(2 * np.pi * places))) < 0.02
    assert np.max(np.abs(isf + np.sin(2 * np.pi * places))) > 1.0


def test_kick_with_too_few_edges_fails():
    with pytest.raises(MeasureError):
        measure.kick_shift(np.array([1e-9, 2e-9]), 2.5e-9, 0.5e-9, 3e-9, 1e-9)


def test_fine_crossing_of_a_sine_on_a_coarse_grid():
    time = np.arange(0, 400) * PERIOD / 50
    edges = measure.fine_crossings(time, np.sin(2 * np.pi * CARRIER * time + 0.3), 0.0)
    exact = (np.arange(1, edges.size + 1) - 0.3 / (2 * np.pi)) * PERIOD
    assert np.max(np.abs(edges - exact)) < 1e-15


# linear time-variant phase noise
def test_white_noise_of_a_sine_isf():
    grid = np.arange(1000) / 1000
    isf = -np.sin(2 * np.pi * grid)
    swing, density, offset = 100e-15, 1e-22, 1e6
    level = measure.current_phase_noise(measure.white_term(isf / swing, np.full(1000, density)), offset)
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2), with Gamma_rms^2 = 1/2
    assert level == pytest.approx(0.5 * density / (2 * swing ** 2 * (2 * np.pi * offset) ** 2), rel=1e-9)


def test_flicker_term_keeps_only_the_mean():
    grid = np.arange(1000) / 1000
    assert measure.flicker_term(-np.sin(2 * np.pi * grid), np.full(1000, 4.0)) == pytest.approx(0.0, abs=1e-20)
    assert measure.flicker_term(0.5 - np.sin(2 * np.pi * grid), np.full(1000, 4.0)) == pytest.approx(1.0, rel=1e-9)


def test_periodic_interpolation_wraps():
    assert measure.periodic_interp([0.1, 0.9], [1.0, 3.0], [0.05, 1.5])[0] == pytest.approx(1.5)
    assert measure.periodic_interp([0.1, 0.9], [1.0, 3.0], [0.05, 1.5])[1] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.periodic_interp([0.1], [1.0], [0.0])


# integration
def test_flat_profile_integrates_to_known_jitter():
    print("integrating a flat -100 dBc/Hz", flush=True)
    offsets = np.geomspace(1e3, 1e8, 51)
    phase, seconds = measure.integrated_jitter(offsets, np.full(offsets.size, 1e-10), 10e3, 12.5e6, CARRIER)
    assert phase == pytest.approx(math.sqrt(2 * 1e-10 * 12.49e6), rel=1e-6)
    assert phase == pytest.approx(0.04998, abs=1e-5)
    assert seconds * 1e12 == pytest.approx(12.73, abs=0.01)


def test_falling_profile_integrates_log_log():
    offsets = np.geomspace(1e3, 1e8, 11)
    level = 1e-8 * (1e4 / offsets) ** 2
    phase, _ = measure.integrated_jitter(offsets, level, 10e3, 12.5e6, CARRIER)
    assert phase ** 2 == pytest.approx(2 * 1e-8 * 1e8 * (1 / 10e3 - 1 / 12.5e6), rel=1e-4)


def test_profile_short_of_the_band_fails():
    offsets = np.geomspace(1e3, 1e7, 11)
    with pytest.raises(MeasureError):
        measure.integrated_jitter(offsets, np.full(11, 1e-10), 10e3, 12.5e6, CARRIER)
    with pytest.raises(MeasureError):
        measure.integrated_jitter(np.geomspace(1e3, 1e8, 11), np.full(11, -1e-10), 10e3, 12.5e6, CARRIER)


# noise runs
def test_raw_file_is_read():
    raw = measure.read_ascii_raw((CASES / "noise_small_raw.txt").read_text())
    frequency, white, flicker = jitter.ring_densities(raw, 1, [3])
    assert list(frequency) == [1e3, 1e4]
    assert white[0, 3] == pytest.approx(4e-24)
    assert flicker[0, 3][0] == pytest.approx(9e-20)


def test_garbled_raw_file_fails():
    text = (CASES / "noise_small_raw.txt").read_text()
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(text.replace("Values:", "Numbers:"))
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(text.replace("3.000000000000000e-10", "3.0e-1x"))
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(text.rsplit("\n", 3)[0])


def test_resistor_noise_is_listed_by_instance():
    raw = {"frequency": np.array([1e5]),
           "onoise.m.xtail.xmk.msky130_fd_pr__nfet_01v8": np.array([2e-12]),
           "onoise.m.xtail.xmk.msky130_fd_pr__nfet_01v8.id": np.array([1e-12]),
           "onoise_r.xtail.xrf0.x0.rbody": np.array([3e-12]),
           "onoise_r.xtail.xrf0.x0.rbody_thermal": np.array([3e-12]),
           "onoise_r.xtail.xrf0.x0.rhead": np.array([1e-12]),
           "onoise_r.xtail.xrf0.x0.rhead_1overf": np.array([1e-12])}
    sources = jitter.noise_sources(raw, 0)
    assert sources == pytest.approx({"m.xtail.xmk.msky130_fd_pr__nfet_01v8": 4e-24, "xtail.xrf0": 10e-24})


def test_device_missing_from_the_noise_run_fails():
    raw = measure.read_ascii_raw((CASES / "noise_small_raw.txt").read_text())
    with pytest.raises(jitter.BenchError):
        jitter.ring_densities(raw, 2, [3])


def test_ring_devices_are_read_from_the_netlist():
    text = (".subckt vco_ring vtail band[0] p0 p1 vss\n"
            "X1 p0 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.3 mult=2 m=2\n"
            "X2 vtail band[0] a_1# vtail sky130_fd_pr__pfet_01v8 w=1.5\n+ l=0.15 mult=1 m=1\n"
            "X3 p0 a_1# sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5\n"
            "C1 p0 vss 1f\n.ends\n")
    ports, transistors, capacitors = jitter.ring_devices(text)
    assert ports == ["vtail", "band[0]", "p0", "p1", "vss"]
    assert [device["nodes"] for device in transistors] == [["p0", "p1", "vss", "vss"], ["vtail", "band[0]", "a_1#", "vtail"]]
    assert transistors[1]["params"] == ["w=1.5", "l=0.15", "mult=1", "m=1"]
    assert capacitors == [["p0", "a_1#"]]
    with pytest.raises(jitter.BenchError):
        jitter.ring_devices(text.replace("vco_ring", "other"))


def test_tail_current_noise_becomes_frequency_noise():
    # 1e11 Hz/A on 1e-22 A^2/Hz is 1 Hz^2/Hz of frequency noise, so L(1 MHz) = 1 / (2e12)
    assert measure.frequency_phase_noise(1e11, 1e-22, 1e6) == pytest.approx(5e-13, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.frequency_phase_noise(1e11, -1e-22, 1e6)


# loop noise transfers
def loop_terms():
    return model_loop.loop_terms(50e-6, 375e6, 6.8e3, 100e-12, 4.2e-12, 10.3e-6, 4.0, 12e-12, 25, 25e6)


def test_reference_gains_n_in_band_and_vco_passes_out_of_band():
    print("closing the loop at N = 25", flush=True)
    transfer = model_loop.noise_transfers(loop_terms(), [1e3, 1e8])
    assert abs(transfer["reference"][0]) == pytest.approx(25, rel=1e-3)
    assert abs(transfer["vco"][0]) < 1e-3
    assert abs(transfer["vco"][1]) == pytest.approx(1, rel=1e-2)
    assert abs(transfer["reference"][1]) < 0.1


def test_current_and_resistor_transfers_follow_the_filter():
    terms = loop_terms()
    frequency = 1e8
    transfer = model_loop.noise_transfers(terms, [frequency])
    s = 2j * np.pi * frequency
    impedance = (1 + s * terms["tau_zero"]) / (s * terms["c_total"] * (1 + s * terms["tau_pole"]))
    open_current = impedance * 2 * np.pi * terms["kvco"] / s
    assert transfer["current"][0] == pytest.approx(open_current * transfer["vco"][0], rel=1e-9)
    assert transfer["resistor"][0] == pytest.approx(transfer["current"][0] / (6.8e3 + 1 / (s * 100e-12)), rel=1e-9)


def test_loop_crossover_matches_the_model():
    terms = loop_terms()
    offsets = np.geomspace(1e5, 1e7, 2001)
    magnitude = np.abs(model_loop.noise_transfers(terms, offsets)["open"])
    crossing = offsets[np.argmin(np.abs(np.log(magnitude)))]
    # above the zero, |L| is about Icp R1 Kvco / (N 2 pi f)
    assert crossing == pytest.approx(50e-6 * 6.8e3 * 375e6 / 25 / (2 * np.pi), rel=0.1)


def test_loop_with_no_pump_fails():
    with pytest.raises(model_loop.LoopError):
        model_loop.loop_terms(0.0, 375e6, 6.8e3, 100e-12, 4.2e-12, 10.3e-6, 4.0, 12e-12, 25, 25e6)


def test_tail_cut_meets_the_limit_exactly():
    print("sizing the tail's cut for 15 ps", flush=True)
    offsets = jitter.OFFSETS
    # flat levels of 30 ps from the tail and 5 ps from the rest over 10 kHz to 12.5 MHz
    per_ps2 = (2 * np.pi * CARRIER * 1e-12) ** 2 / (2 * (12.5e6 - 10e3))
    closed = {"tail": np.full(offsets.size, 900 * per_ps2), "other": np.full(offsets.size, 25 * per_ps2)}
    phase = math.sqrt(925) * 2 * np.pi * CARRIER * 1e-12
    zeros = np.zeros(offsets.size)
    figures = jitter.remedies(loop_terms(), {"tail": np.full(offsets.size, 1e-10)}, {"pump": zeros, "OTA": zeros, "R1": zeros},
                              closed, phase)
    assert figures["rj_without_tail_ps"] == pytest.approx(5.0, rel=1e-3)
    assert figures["tail_cut_for_limit_db"] == pytest.approx(10 * math.log10(900 / 200), abs=0.01)
    assert figures["icp_for_2mhz_ua"] > 50


# jitter by source and by N
SOURCES = jitter.GROUPS + ("tail", "pump", "OTA", "R1", "reference")


def flat_closed(levels_ps, carrier=CARRIER):
    """Flat locked levels, each integrating to its own ps over 10 kHz to 12.5 MHz at carrier."""
    per_ps2 = (2 * np.pi * carrier * 1e-12) ** 2 / (2 * (12.5e6 - 10e3))
    return {name: np.full(jitter.OFFSETS.size, value ** 2 * per_ps2) for name, value in levels_ps.items()}


def test_jitter_by_source_adds_in_power():
    print("splitting 12.5 ps among ten sources", flush=True)
    levels = dict.fromkeys(SOURCES, 1.0) | {"tail": 12.0, "ring PMOS": 2.0}
    total, by_source = jitter.source_jitter(flat_closed(levels), CARRIER)
    assert by_source["tail"] * 1e12 == pytest.approx(12.0, rel=1e-4)
    assert by_source["ring PMOS"] * 1e12 == pytest.approx(2.0, rel=1e-4)
    assert by_source["ring"] * 1e12 == pytest.approx(math.sqrt(4 + 4), rel=1e-4)
    assert total * 1e12 == pytest.approx(math.sqrt(144 + 4 + 8), rel=1e-4)


def test_same_phase_noise_is_more_jitter_at_a_lower_carrier():
    closed = flat_closed(dict.fromkeys(SOURCES, 1.0))
    total, by_source = jitter.source_jitter(closed, 500e6)
    assert total * 1e12 == pytest.approx(1.25 * math.sqrt(10), rel=1e-4)
    assert by_source["OTA"] * 1e12 == pytest.approx(1.25, rel=1e-4)


def test_source_missing_or_not_a_level_fails():
    closed = flat_closed(dict.fromkeys(SOURCES, 1.0))
    with pytest.raises(jitter.BenchError):
        jitter.source_jitter({name: level for name, level in closed.items() if name != "R1"}, CARRIER)
    for bad in (np.nan, -1e-20, np.inf):
        garbled = closed | {"tail": np.where(jitter.OFFSETS > 1e6, bad, closed["tail"])}
        with pytest.raises(jitter.BenchError):
            jitter.source_jitter(garbled, CARRIER)
    with pytest.raises(jitter.BenchError):
        jitter.source_jitter(closed | {"tail": closed["tail"][:-1]}, CARRIER)


def test_worst_ratio_picks_the_larger_either_way():
    assert jitter.worst_ratio({20: 14e-12, 28: 13e-12}) == (14e-12, 20)
    assert jitter.worst_ratio({20: 13e-12, 28: 14e-12}) == (14e-12, 28)
    assert jitter.worst_ratio({28: 13e-12, 20: 14e-12}) == (14e-12, 20)


@pytest.mark.parametrize("jitters", [{}, {20: float("nan"), 28: 13e-12}, {20: None, 28: 13e-12}, {20: 0.0, 28: 13e-12}])
def test_worst_ratio_of_a_missing_or_bad_jitter_fails(jitters):
    with pytest.raises(jitter.BenchError):
        jitter.worst_ratio(jitters)


def test_figures_are_named_by_n_away_from_25():
    point = {"gain": 472e6, "icp": 50e-6, "gcl": 10e-6, "band": 6, "code": 0, "quarters": 20, "vctrl": 0.85}
    main = jitter.ratio_figures(25, 14e-12, {"tail": 12e-12, "ring NMOS": 1e-12}, 1e6, point)
    other = jitter.ratio_figures(20, 15e-12, {"tail": 13e-12}, 0.9e6, point | {"band": 2})
    assert main["rj_ps"] == pytest.approx(14) and main["rj_tail_ps"] == pytest.approx(12)
    assert main["rj_ring_nmos_ps"] == pytest.approx(1) and main["fc_mhz"] == pytest.approx(1) and main["band"] == 6
    assert other["rj_n20_ps"] == pytest.approx(15) and other["rj_n20_tail_ps"] == pytest.approx(13)
    assert other["fc_n20_mhz"] == pytest.approx(0.9) and other["band_n20"] == 2 and "rj_ps" not in other


def test_every_n_runs_at_tt_and_25_alone_elsewhere():
    assert jitter.corner_ratios("tt") == (20, 25, 28)
    assert jitter.corner_ratios("ss") == (25,) and jitter.corner_ratios("ff") == (25,)


def test_kick_schedule_follows_the_ring_period():
    fast, slow = jitter.schedule(1 / 625e6), jitter.schedule(1 / 500e6)
    assert fast[0][1] - fast[0][0] == pytest.approx((4 + 1 / 32) / 625e6)
    assert slow[0][1] - slow[0][0] == pytest.approx((4 + 1 / 32) / 500e6)
    assert slow[3] - slow[2] == pytest.approx(14.5 / 500e6)
