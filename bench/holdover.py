#!/usr/bin/env python3
"""Stohold holdover bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError, FREF, PERIOD, ROOT, run_ngspice  # noqa: E402

RATIO = 25
TARGET = RATIO * FREF
# Relative tuning per volt near 625 MHz, only to centre the local tuning (0.40 at ss to 0.66 at ff).
TUNING_GUESS = 0.5
LOCAL_SPAN = 0.05
FIRST_EDGE = PERIOD / 2
ENABLE_ON = 5e-9
LOCK_EDGES = 6
# The enables fall 2 ns short of two reference periods after the missing edge, so they are
# low when fb's third edge arrives and exactly two cut pulses reach the pumps.
GATE_DELAY = 2 * PERIOD - 2e-9
SETTLED_AFTER = 4 * PERIOD
DRIFT_FROM = 0.5e-6
DRIFT_SPAN = 10e-6
# fb stops after four edges have reached the gated PFD, which ignores them, because its
# edges would hold the time step near a fiftieth of a period for the rest of the run.
GATED_FB_EDGES = 4
HOLD_STEP = PERIOD
# Fine steps about each clock edge resolve the reset overlap and the pulse limit's cut,
# which the coarse steps shorten by up to a quarter.
FINE_STEP = 50e-12
RESET_WINDOW = 1.5e-9
CUT_WINDOW = 6e-9


# Lock point at N = 25

def controller_constants(path=ROOT / "rtl" / "stohold_ctrl.sv"):
    """Band step and search window of the controller's parameters."""
    text = Path(path).read_text()
    step = re.search(r"parameter\s+real\s+BAND_STEP\s*=\s*([\d.]+)", text)
    window = re.search(r"parameter\s+int\s+WINDOW\s*=\s*(\d+)", text)
    if not step or not window:
        raise BenchError(f"{path} lost BAND_STEP or WINDOW")
    return float(step.group(1)), int(window.group(1))


def keeps_bit(freq, ratio, window, band_step):
    """Whether the search keeps a band bit with the ring at freq.

    The controller keeps it while its count is at most floor(W sqrt(s)). Its count over W
    reference cycles is the expected count rounded up or down by the phase of the window,
    so the bit is taken as kept when the expected count lies below that bound plus one half."""
    if freq <= 0 or ratio <= 0:
        raise BenchError(f"a band search needs a running ring and a ratio, not {freq} Hz and N = {ratio}")
    expected = window * freq / (ratio * FREF)
    return expected < math.floor(window * math.sqrt(band_step)) + 0.5


def search_band(frequency, ratio, window, band_step):
    """Band that the controller's binary search ends on, from the top bit down.

    frequency(band) gives the ring's output frequency at vcm. Returns the band and the
    frequencies measured on the way."""
    band, measured = 0b100, {}
    for bit in (2, 1, 0):
        band |= 1 << bit
        measured[band] = frequency(band)
        if not keeps_bit(measured[band], ratio, window, band_step):
            band &= ~(1 << bit)
    return band, measured


def calibrated(freq, ratio, window, band_step):
    """Whether the final count lies within the controller's calibration tolerance of W."""
    tolerance = math.ceil(window * (math.sqrt(band_step) - 1)) + 1
    return abs(window * freq / (ratio * FREF) - window) <= tolerance


def pump_code(ratio, band, path=ROOT / "rtl" / "icp_table.svh"):
    """Pump code of the controller's committed (N, band) table."""
    found = re.findall(rf"\{{5'd{ratio},\s*3'd{band}\}}:\s*icp_lookup\s*=\s*3'd(\d)\s*;", Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} entries for N = {ratio}, band {band}")
    return int(found[0])


def common_mode(env):
    """vcm of the bias block on its own."""
    deck = [blocks.preamble(env, "Stohold common-mode level"), blocks.bias_block(),
            ".control\nset num_threads=1\nop\nprint v(vcm)\n.endc\n.end\n"]
    text, seconds = run_ngspice(env, "vcm", "".join(deck))
    return blocks.printed(text, "v(vcm)")[0], seconds


def local_tuning(env, band, centre):
    """Locked vctrl and ring gain of the band from three points about centre, recentred once if needed."""
    seconds = 0.0
    for attempt in range(2):
        volts = (centre - LOCAL_SPAN, centre, centre + LOCAL_SPAN)
        tuning, spent = blocks.ring_tuning(env, bands=[band], volts=volts, tag=f"local{attempt}")
        seconds += spent
        volts, freqs = tuning[band]
        print(f"band {band} at " + ", ".join(f"{level:.3f}" for level in volts) + " V: "
              + ", ".join(f"{value / 1e6:.1f}" for value in freqs) + " MHz", flush=True)
        if freqs[0] <= TARGET <= freqs[-1]:
            level, gain, _ = blocks.locked_vctrl(volts, freqs, TARGET)
            return level, gain, seconds
        slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
        if slope <= 0:
            raise BenchError(f"band {band} does not tune upwards near {centre:.3f} V")
        centre += (TARGET - freqs[1]) / slope
    raise BenchError(f"band {band} misses {TARGET / 1e6:.0f} MHz near {centre:.3f} V")


def lock_point(env, null=False):
    """Band, pump code, vctrl, ring gain and vcl of the loop in lock at N = 25.

    With null, fb lags by the compensation pump's null and vcl is set so that the OTA
    returns the leakage less the main pump's net current there."""
    band_step, window = controller_constants()
    vcm, seconds = common_mode(env)

    # band search at vcm, one ring run a bit
    def frequency(band):
        nonlocal seconds
        tuning, spent = blocks.ring_tuning(env, bands=[band], volts=(vcm,), tag="search")
        seconds += spent
        freq = float(tuning[band][1][0])
        print(f"band {band} at vcm {vcm:.3f} V: {freq / 1e6:.1f} MHz", flush=True)
        return freq

    band, measured = search_band(frequency, RATIO, window, band_step)
    # band 0 is the only end of the search that it never runs, so it is estimated from band 1
    at_vcm = measured[band] if band in measured else measured[band + 1] / band_step
    if not calibrated(at_vcm, RATIO, window, band_step):
        raise BenchError(f"band {band} gives {at_vcm / 1e6:.1f} MHz at vcm, where the controller raises cal_fail")
    code = pump_code(RATIO, band)

    # locked vctrl and gain
    level, gain, spent = local_tuning(env, band, vcm + (TARGET / at_vcm - 1) / TUNING_GUESS)
    seconds += spent

    # vcl at which the OTA returns the leakage
    dc, spent = blocks.dc_presets(env, level)
    seconds += spent
    sweep, current, leak = dc["ota_vcl"], dc["ota_amps"], dc["leak"]
    point = {"band": band, "code": code, "vcm": vcm, "vctrl": level, "gain": gain, "leak": leak,
             "lag": 0.0, "net": 0.0, "vcl": blocks.ota_null(sweep, current, leak)}

    # compensation null, where the OTA also makes up the main pump's net current
    if null:
        main, comp, _, spent = blocks.pump_charge(env, code, level, point["vcl"])
        seconds += spent
        point["lag"], point["net"] = blocks.comp_null(main, comp)
        point["vcl"] = blocks.ota_null(sweep, current, leak - point["net"])
    null_text = f"fb lag {point['lag'] * 1e12:+.1f} ps, main pump net {point['net'] * 1e9:+.2f} nA, " if null else ""
    print(f"lock at N = {RATIO}: band {band}, code {code}, vctrl {level:.4f} V, gain {gain / 1e6:.1f} MHz/V, "
          f"leakage {leak * 1e6:.3f} uA, {null_text}vcl {point['vcl']:.4f} V", flush=True)
    return point, seconds


# Transistor core

def core_pins(code, moving=()):
    """Node of every controller input of the core in lock, on the shared static drivers."""
    levels = {f"icp[{2 - i}]": bit for i, bit in enumerate(blocks.bits(code, 3))}
    levels |= {"pfd_en": 1, "comp_en": 1, "ota_en": 1, "lim": 1, "comp_rst": 0, "vc_rst": 0}
    return {pin: (re.sub(r"\W", "", pin) if pin in moving else ("logic_high" if level else "logic_low"))
            for pin, level in levels.items()}


def core_lines(pins, point):
    """Core, its reference current, the leakage and the ring's tail on vctrl, from the lock point."""
    return "".join([
        blocks.core_instance(pins), blocks.leakage(), blocks.held_tail(),
        f".ic v(vctrl)={point['vctrl']:.6f} v(xcore.xlpf.vz)={point['vctrl']:.6f} v(vcl)={point['vcl']:.6f}\n",
    ])


def holdover_times():
    """Clock edges, the missing edge, gating, the ends of both clocks and the end of the run."""
    missing = FIRST_EDGE + LOCK_EDGES * PERIOD
    gate = missing + GATE_DELAY
    edges = FIRST_EDGE + PERIOD * np.arange(LOCK_EDGES + 2 + GATED_FB_EDGES)
    return {"ref": edges[:LOCK_EDGES], "fb": edges, "missing": missing, "gate": gate,
            "ref_hold": edges[LOCK_EDGES - 1] + 0.75 * PERIOD, "fb_hold": edges[-1] + 0.75 * PERIOD,
            "dense": edges[-1] + PERIOD, "stop": gate + DRIFT_FROM + DRIFT_SPAN + PERIOD}


def step_comb(windows, coarse_stop=0.0, fine=FINE_STEP, coarse=PERIOD / 50):
    """A source whose corners are breakpoints every fine step within each (start, stop)
    window, every coarse step until coarse_stop, and none after.

    ngspice's maximum step holds for a whole run, so it is set long for the hold, and the
    comb keeps fifty points a period while the clocks run and resolves the PFD's pulses.
    Every corner lies on one grid, so no two breakpoints crowd each other."""
    corners = [np.arange(coarse, coarse_stop, coarse)] + [np.arange(start, end, fine) for start, end in windows]
    corners = np.unique(np.round(np.concatenate(corners) / fine) * fine)
    corners = corners[corners > 0]
    pairs = " ".join(f"{moment:.5e} {index % 2}" for index, moment in enumerate(corners, start=1))
    return f"vcomb comb 0 pwl(0 0 {pairs})\nrcomb comb 0 1meg\n"


def pulse_windows(edges, missing, gate):
    """Windows about each fb edge for the fine steps, long enough for a cut pulse after the missing edge."""
    return [(edge - 0.5e-9, edge + (CUT_WINDOW if missing - PERIOD / 4 < edge < gate else RESET_WINDOW))
            for edge in edges]


def holdover_deck(env, point, times, table):
    pins = core_pins(point["code"], moving={"pfd_en", "comp_en", "lim"})
    enable = [(0, 0), (ENABLE_ON, 0), (ENABLE_ON + 100e-12, 1), (times["gate"], 1), (times["gate"] + 100e-12, 0)]
    limit = [(0, 1), (times["gate"], 1), (times["gate"] + 100e-12, 0)]
    return "".join([
        blocks.preamble(env, "Stohold holdover: stopped reference, pumps gated two reference periods later"),
        blocks.static_levels(), core_lines(pins, point),
        "* clocks: inv_2 as in the pump charge runs, the reference stopping after its last edge\n",
        blocks.smooth_clock("ref", 0.0, times["ref_hold"]), blocks.smooth_clock("fb", 0.0, times["fb_hold"]),
        "* enables as the controller drives them: pfd_en and comp_en open at the start, and lim follows lock\n",
        blocks.logic_pwl("pfd_en", enable), blocks.logic_pwl("comp_en", enable), blocks.logic_pwl("lim", limit),
        step_comb(pulse_windows(times["fb"], times["missing"], times["gate"]), times["dense"]), blocks.options(env),
        ".control\nset num_threads=1\nsave v(vctrl) v(vcl) v(xcore.dn)\n",
        f"tran 10p {times['stop']:.4e} 0 {HOLD_STEP:.4e}\n",
        f"wrdata {table} v(vctrl) v(vcl) v(xcore.dn)\n",
        ".endc\n.end\n",
    ])


# Figures

def window_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal on its own points."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise BenchError("a waveform needs rising times and as many values")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def value_at(time, value, moment):
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:g} s lies outside the record")
    return float(np.interp(moment, time, value))


def holdover_figures(time, vctrl, missing, gate, gain, target=TARGET):
    """Drift over 10 us from 0.5 us after gating, and the step at gating, as shares of the target.

    The level in lock is vctrl's mean over the reference period that ends at the missing
    edge. The level just after gating is its mean over the fifth reference period after
    gating, once C2 has shared the cut pulses' charge with C1."""
    if gain <= 0 or target <= 0:
        raise BenchError(f"the ring gain {gain} and target {target} must be positive")
    if not missing < gate:
        raise BenchError("the pumps are gated before the missing edge")
    levels = {
        "lock": window_mean(time, vctrl, missing - PERIOD, missing),
        "gated": window_mean(time, vctrl, gate + SETTLED_AFTER, gate + SETTLED_AFTER + PERIOD),
        "start": value_at(time, vctrl, gate + DRIFT_FROM),
        "end": value_at(time, vctrl, gate + DRIFT_FROM + DRIFT_SPAN),
    }
    return levels | {
        "drift_pct": gain * abs(levels["end"] - levels["start"]) / target * 100,
        "step_pct": gain * abs(levels["gated"] - levels["lock"]) / target * 100,
    }


def pulses(time, value, level, start, stop):
    """Widths of the pulses of value above level that start between start and stop."""
    rises = measure.crossings(time, value, level)
    falls = measure.crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        widths.append(float(after[0] - rise) if after.size else float("inf"))
    return widths


def main():
    env = blocks.environment()

    # yield the cores to the loop benches, the longest path of a sign-off run
    os.nice(10)
    vdd = float(env["vdd"])

    # lock with the edges together and the OTA returning the leakage
    # The main pump's net current at the compensation null is left out here, and the spur
    # bench prints it with the null.
    point, seconds = lock_point(env)

    # replay the missing edge and the hold
    times = holdover_times()
    deck = holdover_deck(env, point, times, "holdover.txt")
    _, spent = run_ngspice(env, "holdover", deck, timeout=1800)
    seconds += spent
    time, (vctrl, vcl, dn) = blocks.read_table(Path(env["dir"]) / "holdover.txt", 3)

    # check the cut pulses, then read vctrl
    cuts = pulses(time, dn, vdd / 2, times["missing"] - PERIOD / 4, times["gate"] + PERIOD)
    print("dn pulses after the missing edge: " + ", ".join(f"{width * 1e9:.2f} ns" for width in cuts), flush=True)
    figures = holdover_figures(time, vctrl, times["missing"], times["gate"], point["gain"])
    print(f"vcl {value_at(time, vcl, times['missing']):.4f} V before the missing edge, "
          f"{value_at(time, vcl, times['gate'] + DRIFT_FROM):.4f} V at the drift's start", flush=True)

    results = {
        "drift_pct": figures["drift_pct"],
        "step_pct": figures["step_pct"],
        "vctrl_lock_v": figures["lock"],
        "vctrl_gated_v": figures["gated"],
        "vctrl_drift_start_v": figures["start"],
        "vctrl_drift_end_v": figures["end"],
        "gain_mhz_v": point["gain"] / 1e6,
        "band": point["band"],
        "icp_code": point["code"],
        "cut_pulses": len(cuts),
    }
    blocks.report(results, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "holdover")
