#!/usr/bin/env python3
"""Stohold ring bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError, FREF, PERIOD  # noqa: E402

WINDOW_LOW = 0.5
WINDOW_HIGH = 1.2
RATIOS = range(20, 29)
TEMPERATURE_ENDS = (-40.0, 125.0)
# The frequency is read over 8 to 22 ns as in the model's band tables, 3 ns after the kick
# ends, which holds three cycles down to 215 MHz. The tail is still settling there (time
# constant about 6.5 ns), so the figures lie up to 1 % under the settled frequency.
STOP = 22e-9
START = 8e-9

# Supply pushing at the lock points: vdd steps down 30 mV with a 0.5 ns edge, and the frequency
# over 30 ns after the step is compared with a run without the step. vref and ibias are filtered
# within the tail with time constants near 1 us and 0.6 us, so that read stands for 25 MHz
# ripple, which those filters also keep out. Both runs drift alike as the slow nodes recover
# from the kick, so the step comes 20 ns after it, where the tail's fast settling is over.
PUSH_RATIOS = (20, 28)
PUSH_STEP = -0.03
PUSH_AT = 25e-9
PUSH_EDGE = 0.5e-9
PUSH_BEFORE = (15e-9, 25e-9)
PUSH_AFTER = (27e-9, 57e-9)
TAIL_DEVICES = {"output": "xmt", "cascode": "xmc"}

# Gain measurement's preset: the controller's schedule on the core with the pumps and OTA off,
# 1 uA of leakage and the ring's tail on vctrl. The run at the cold end also runs at 27 C, so
# every corner covers its own temperature and both ends.
ROOM = 27.0
PRESET_STEP = 2e-9
RELEASE_CYCLES = 2
EDGE = 100e-12

# The calibration's gain on the search's lowest and highest band against the band's own gain
# at lock points from 0.6 to 1.1 V, from a spline through the window's ends, vcm, vB and the
# points below. The bands between share the curve's shape within about 0.5 % (every band at
# tt, ss and ff), so the two ends stand for them at a third of the runs.
LOCK_LOW = 0.6
LOCK_HIGH = 1.1
CHORD_VOLTS = (0.6, 0.7, 1.15)
CHORD_GRID = 51


def band_spans(table):
    """Each band's frequency at the bottom and top of the control window, in band order."""
    if sorted(table) != list(range(len(table))) or len(table) < 2:
        raise BenchError(f"the tuning table holds bands {sorted(table)}, not 0 to N - 1")
    spans = []
    for band in sorted(table):
        low, high = table[band]
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0:
            raise BenchError(f"band {band} has no frequency at the window's ends: {low}, {high}")
        spans.append((float(low), float(high)))
    return spans


def tuning_ratio(spans):
    """Least ratio of a band's frequency at the top of the window to its frequency at the bottom."""
    return min(high / low for low, high in spans)


def overlap(spans):
    """Least overlap of adjacent bands, as a share of the narrower band's span in percent.

    A gap between two bands gives a negative overlap, and a band that does not tune upwards fails."""
    worst = None
    for (low, high), (next_low, next_high) in zip(spans, spans[1:]):
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise BenchError(f"a band does not tune upwards over the window: {spans}")
        share = 100 * (high - next_low) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def band_step(at_vcm):
    """Largest ratio of adjacent bands' frequencies at vcm."""
    freqs = np.asarray(at_vcm, float)
    if freqs.size < 2 or np.any(freqs <= 0):
        raise BenchError(f"band steps need two or more running bands, not {freqs}")
    return float(np.max(freqs[1:] / freqs[:-1]))


def chosen_bands(at_vcm, ratios=RATIOS):
    """Band that the controller's search ends on at each N, from each band's frequency at vcm.

    Returns {N: band}, and the ratios at which the search would raise cal_fail."""
    step, window = blocks.controller_constants()
    chosen, failed = {}, []
    for ratio in ratios:
        band, _ = blocks.search_band(lambda band: at_vcm[band], ratio, window, step)
        chosen[ratio] = band
        if not blocks.search_accepts(band, at_vcm[band], ratio, window, step):
            failed.append(ratio)
    return chosen, failed


def reach_misses(chosen, spans):
    """Ratios whose band misses N fref within the window, given the window's ends {band: (low, high)}."""
    return [ratio for ratio, band in sorted(chosen.items())
            if not spans[band][0] <= ratio * FREF <= spans[band][1]]


def lock_points(chosen, tuning, ratios=PUSH_RATIOS):
    """Band and vctrl of the lock point at each ratio, from the chosen band's own tuning points.

    tuning is {band: (volts, hz)}. Returns {N: (band, vctrl)}."""
    points = {}
    for ratio in ratios:
        if ratio not in chosen:
            raise BenchError(f"the search chose no band for N = {ratio}")
        band = chosen[ratio]
        volts, freqs = tuning[band]
        level, _, _ = blocks.locked_vctrl(volts, freqs, ratio * FREF)
        points[ratio] = (band, level)
    return points


def supply_pushing(step_edges, reference_edges, step=PUSH_STEP, at=PUSH_AT, before=PUSH_BEFORE, after=PUSH_AFTER):
    """Frequency change per volt of supply, from the rising edges of a run with the step and of one without.

    The ring's own drift between the two windows, read from the run without the step, is taken off.
    Returns the four frequencies and the change in MHz/V."""
    if not step or not np.isfinite(step):
        raise BenchError(f"the supply step must be a finite, non-zero voltage, not {step}")
    if not before[0] < before[1] <= at < after[0] < after[1]:
        raise BenchError(f"the windows {before} and {after} do not lie before and after the step at {at:g} s")
    runs = {}
    for name, edges in (("step", step_edges), ("reference", reference_edges)):
        edges = np.asarray(edges, float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise BenchError(f"the {name} run's edges are not a rising list of finite times")
        runs[name] = [measure.mean_frequency(edges, *window) for window in (before, after)]
    (step_before, step_after), (reference_before, reference_after) = runs["step"], runs["reference"]
    change = (step_after - step_before) - (reference_after - reference_before)
    return {"before": step_before, "after": step_after, "reference_before": reference_before,
            "reference_after": reference_after, "mhz_per_v": change / 1e6 / step}


def worst_pushing(values):
    """Largest magnitude of the points' pushing figures."""
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"pushing figures missing or not finite: {values}")
    return float(np.max(np.abs(values)))


def pushing_deck(env, name, band, vctrl, step):
    """The oscillator at one band and vctrl, with vdd stepped by step at PUSH_AT (none if step is 0)."""
    vdd = float(env["vdd"])
    band_nodes = ["logic_high" if bit else "logic_low" for bit in blocks.bits(band, 3)]
    source = (f"vdd vdd 0 pwl(0 {vdd} {PUSH_AT:.4e} {vdd} {PUSH_AT + PUSH_EDGE:.4e} {vdd + step:.4f})"
              if step else f"vdd vdd 0 {vdd}")
    head = blocks.preamble(env, f"Stohold ring supply pushing, band {band}, vctrl {vctrl:.4f} V")
    if "vdd vdd 0 {vdd}\n" not in head:
        raise BenchError("the preamble's supply line changed, so the step cannot replace it")
    head = head.replace("vdd vdd 0 {vdd}\n", source + "\n")
    probes = " ".join(f"@m.xosc.xtail.{device}.msky130_fd_pr__pfet_01v8[{quantity}]"
                      for device in TAIL_DEVICES.values() for quantity in ("vds", "vdsat"))
    return "".join([
        head, blocks.bias_block(), blocks.static_levels(), blocks.oscillator(band_nodes=band_nodes),
        blocks.logic_pwl("kick", [(0, 1), (blocks.KICK_OFF, 1), (blocks.KICK_OFF + 100e-12, 0)]),
        f"vvctrl vctrl 0 {vctrl:.5f}\n", blocks.options(env),
        ".control\nset num_threads=1\n",
        f"save v(ck0) v(xosc.vtail) v(vdd) {probes}\n",
        f"tran 10p {blocks.run_end(PUSH_AFTER[1], blocks.RING_STEP):.5e} 0 {blocks.RING_STEP:.3e}\n",
        f"wrdata {name}.txt v(ck0) v(xosc.vtail) v(vdd) {probes}\n",
        ".endc\n.end\n"])


def headroom(time, columns, window=PUSH_AFTER):
    """Mean vdd - vtail and each tail device's |Vds| and Vdsat over the window, in the run without the step."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 10:
        raise BenchError("too few points in the window to read the tail's headroom")
    vtail, vdd = columns[1][inside], columns[2][inside]
    result = {"headroom": float(np.mean(vdd - vtail))}
    for k, name in enumerate(TAIL_DEVICES):
        result[name] = (float(np.mean(np.abs(columns[3 + 2 * k][inside]))), float(np.mean(np.abs(columns[4 + 2 * k][inside]))))
    return result


def pushing_runs(env, points):
    """Pushing figure and tail headroom at each lock point: a run with the step and one without."""
    vdd = float(env["vdd"])
    jobs = [(f"push_n{ratio}_{kind}", pushing_deck(env, f"push_n{ratio}_{kind}", band, level,
                                                     PUSH_STEP if kind == "step" else 0.0))
            for ratio, (band, level) in points.items() for kind in ("step", "reference")]
    _, seconds = blocks.run_many(env, jobs)
    results = {}
    for ratio, (band, level) in points.items():
        edges, columns = {}, None
        for kind in ("step", "reference"):
            time, waves = blocks.read_table(Path(env["dir"]) / f"push_n{ratio}_{kind}.txt", 3 + 2 * len(TAIL_DEVICES))
            edges[kind] = measure.crossings(time, waves[0], vdd / 2)
            if kind == "reference":
                columns = (time, waves)
        result = supply_pushing(edges["step"], edges["reference"])
        results[ratio] = result | headroom(*columns) | {"band": band, "vctrl": level}
    return results, seconds


def gain_settling(path=blocks.ROOT / "rtl" / "stohold_ctrl.sv"):
    """Reference cycles from a psel edge to the window that follows it, at vB and at vcm."""
    text = Path(path).read_text()
    found = {name: re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text) for name in ("HIGH_SETTLE", "LOW_SETTLE")}
    if not all(found.values()):
        raise BenchError(f"{path} lost HIGH_SETTLE or LOW_SETTLE")
    return int(found["HIGH_SETTLE"].group(1)), int(found["LOW_SETTLE"].group(1))


def preset_schedule(window, high_settle, low_settle, period=PERIOD, release=RELEASE_CYCLES):
    """Times of the gain measurement: the search's last window at vcm, psel high, the vB window,
    psel low, the second vcm window and vc_rst's fall, in seconds from the first window's start."""
    if min(window, high_settle, low_settle, release) <= 0 or not period > 0:
        raise BenchError(f"the gain measurement needs positive counts, not W = {window}, "
                         f"settling {high_settle} and {low_settle}, release {release}")
    rise = window * period
    high = (rise + high_settle * period, rise + (high_settle + window) * period)
    second = (high[1] + low_settle * period, high[1] + (low_settle + window) * period)
    return {"low1": (0.0, rise), "high": high, "low2": second, "rise": rise, "fall": high[1],
            "release": second[1] + release * period}


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, which the record must cover."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise BenchError("a preset record is not two equal lists of finite numbers")
    if np.any(np.diff(time) < 0):
        raise BenchError("a preset record's time runs backwards")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise BenchError(f"the window {start:.4e} to {stop:.4e} s lies outside the record, "
                         f"{time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < 10:
        raise BenchError(f"too few points in the window {start:.4e} to {stop:.4e} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def preset_gap(time, vctrl, vcm, vb, schedule):
    """The gap that the ring sees against the taps' gap.

    The seen gap is the mean vctrl over the vB window less the mean of its means over the two
    vcm windows, the taps' gap the same of the vB tap and the vcm tap. Returns both in volts,
    the window means and the error in percent."""
    means = {name: window_mean(time, vctrl, *schedule[name]) for name in ("low1", "high", "low2")}
    taps = (window_mean(time, vb, *schedule["high"])
            - (window_mean(time, vcm, *schedule["low1"]) + window_mean(time, vcm, *schedule["low2"])) / 2)
    if not taps > 0:
        raise BenchError(f"the vB tap does not lie above the vcm tap: {taps:.4g} V")
    seen = means["high"] - (means["low1"] + means["low2"]) / 2
    return means | {"seen": seen, "taps": taps, "error_pct": 100 * (seen / taps - 1)}


def largest_magnitude(values, what):
    """Largest magnitude of the values, none of which may be missing or not finite."""
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"{what} missing or not finite: {values}")
    return float(np.max(np.abs(values)))


def preset_deck(env, name, temp, schedule):
    """The core in calibration: pumps, PFD and OTA off, integrator in reset, psel and vc_rst
    moving on the controller's schedule."""
    levels = {f"icp[{bit}]": "logic_low" for bit in range(blocks.PUMP_BITS)}
    levels |= {"pfd_en": "logic_low", "comp_en": "logic_low", "ota_en": "logic_low", "lim": "logic_low",
               "comp_rst": "logic_high", "vc_rst": "vc_rst", "psel": "psel"}
    stop = schedule["release"] + 10 * PRESET_STEP
    return "".join([
        blocks.preamble(env, f"Stohold gain measurement preset at {temp:g} C"), f".temp {temp:g}\n",
        blocks.static_levels(), blocks.core_instance(levels),
        blocks.logic_level("ref", 0), blocks.logic_level("fb", 0),
        blocks.leakage(), blocks.held_tail(),
        blocks.logic_pwl("psel", [(0, 0), (schedule["rise"], 0), (schedule["rise"] + EDGE, 1),
                                  (schedule["fall"], 1), (schedule["fall"] + EDGE, 0)]),
        blocks.logic_pwl("vc_rst", [(0, 1), (schedule["release"], 1), (schedule["release"] + EDGE, 0)]),
        blocks.options(env),
        ".control\nset num_threads=1\n",
        f"tran {PRESET_STEP / 2:.3e} {stop:.5e} 0 {PRESET_STEP:.3e}\n",
        f"wrdata {name}.txt v(vctrl) v(xcore.vcm) v(xcore.vb) v(xcore.xlpf.vz)\n",
        ".endc\n.end\n"])


def preset_runs(env, temps):
    """Gap figures and C1's offset from the vcm tap at vc_rst's fall, at each temperature."""
    schedule = preset_schedule(blocks.controller_constants()[1], *gain_settling())
    jobs = [(f"preset_{index}", preset_deck(env, f"preset_{index}", temp, schedule)) for index, temp in enumerate(temps)]
    _, seconds = blocks.run_many(env, jobs)
    results = {}
    for index, temp in enumerate(temps):
        time, (vctrl, vcm, vb, vz) = blocks.read_table(Path(env["dir"]) / f"preset_{index}.txt", 4)
        result = preset_gap(time, vctrl, vcm, vb, schedule)
        release = schedule["release"]
        result["vz_offset"] = float(np.interp(release, time, vz) - np.interp(release, time, vcm))
        result["vb_tap"] = window_mean(time, vb, *schedule["high"])
        results[temp] = result
    return results, seconds


def gain_errors(volts, freqs, low, high, at, kappa):
    """Error of the calibration's gain against the local gain at each lock point in at, in
    percent, and the chord from low to high.

    The calibration's gain at a lock point is the chord times 1 + kappa / 2, less kappa times
    the lock's frequency above low over the gap, as the controller forms it from its counts.
    The local gain is the slope of a not-a-knot cubic spline through the band's points, which
    must tune upwards."""
    volts, freqs, at = np.asarray(volts, float), np.asarray(freqs, float), np.asarray(at, float)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 4:
        raise BenchError("a chord needs four or more tuning points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs)) and np.all(np.isfinite(at))):
        raise BenchError("a tuning point is not finite")
    if not (np.isfinite(kappa) and kappa >= 0):
        raise BenchError(f"the gain's curvature {kappa} is not a number of zero or more")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise BenchError(f"the band does not tune upwards over distinct points: {volts}, {freqs / 1e6} MHz")
    if at.size == 0 or not volts[0] <= at.min() <= at.max() <= volts[-1] or not volts[0] <= low < high <= volts[-1]:
        raise BenchError(f"the points {volts[0]:.3f} to {volts[-1]:.3f} V do not span the lock points and the taps")
    curve = CubicSpline(volts, freqs)
    chord = float((curve(high) - curve(low)) / (high - low))
    used = chord * (1 + kappa / 2) - kappa * (curve(at) - curve(low)) / (high - low)
    local = curve.derivative()(at)
    if np.any(local <= 0):
        raise BenchError("the band's gain is not positive at a lock point")
    return 100 * (used / local - 1), chord


def gain_error(volts, freqs, low, high, kappa, lock=(LOCK_LOW, LOCK_HIGH), points=CHORD_GRID):
    """Worst error of the calibration's gain over the lock range, signed, the vctrl where it
    lies and the chord from low to high."""
    if not lock[0] < lock[1]:
        raise BenchError(f"the lock range {lock} is empty")
    grid = np.linspace(lock[0], lock[1], points)
    errors, chord = gain_errors(volts, freqs, low, high, grid, kappa)
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(grid[worst]), chord


def main():
    env = blocks.environment()
    os.nice(5)
    temp = float(env["temp"] or 27)
    other = next(end for end in TEMPERATURE_ENDS if end != temp) if temp in TEMPERATURE_ENDS else None
    if other is None:
        raise BenchError(f"the ring bench runs at the temperature ends {TEMPERATURE_ENDS}, not {temp:g} C")
    seconds = 0.0

    # every band at the window's ends and at vcm
    vcm, spent = blocks.common_mode(env)
    seconds += spent
    volts = (WINDOW_LOW, vcm, WINDOW_HIGH)
    tuning, spent = blocks.ring_tuning(env, volts=volts, tag="ring", stop=STOP, start=START)
    seconds += spent
    print(f"at {temp:g} C, MHz at vctrl {WINDOW_LOW}, vcm {vcm:.3f} and {WINDOW_HIGH} V:")
    for band, (_, freqs) in tuning.items():
        print(f"  band {band}: " + ", ".join(f"{value / 1e6:7.1f}" for value in freqs))
    spans = band_spans({band: (freqs[0], freqs[2]) for band, (_, freqs) in tuning.items()})
    at_vcm = [float(tuning[band][1][1]) for band in sorted(tuning)]

    # the search's bands here, and their reach at the other end
    chosen, cal_fails = chosen_bands(at_vcm)
    here = reach_misses(chosen, dict(enumerate(spans)))
    bands = sorted(set(chosen.values()))
    far, spent = blocks.ring_tuning(env, bands=bands, volts=(WINDOW_LOW, WINDOW_HIGH), tag="far",
                                    stop=STOP, start=START, temp=other)
    seconds += spent
    far_spans = {band: tuple(float(value) for value in far[band][1]) for band in bands}
    there = reach_misses(chosen, far_spans)
    print(f"bands chosen at {temp:g} C: " + ", ".join(f"N={ratio} band {band}" for ratio, band in chosen.items()))
    for band in bands:
        print(f"  band {band} at {other:g} C: {far_spans[band][0] / 1e6:.1f} to {far_spans[band][1] / 1e6:.1f} MHz")
    print(f"cal_fail at N = {cal_fails or 'none'}; missed here at N = {here or 'none'}, "
          f"at {other:g} C at N = {there or 'none'}", flush=True)

    # preset gap of the gain measurement
    temps = (temp, ROOM) if temp == min(TEMPERATURE_ENDS) else (temp,)
    presets, spent = preset_runs(env, temps)
    seconds += spent
    for at, result in presets.items():
        print(f"preset at {at:g} C: vctrl {result['low1']:.5f}, {result['high']:.5f}, {result['low2']:.5f} V in the "
              f"windows; gap {result['seen'] * 1e3:.2f} mV against the taps' {result['taps'] * 1e3:.2f} mV, "
              f"{result['error_pct']:+.3f} %; C1 {result['vz_offset'] * 1e3:+.2f} mV from vcm at release", flush=True)

    # calibration's gain on the search's end bands against their gain at the lock points
    kappa = blocks.gain_constants()["curve"] / 64
    vb = presets[temp]["vb_tap"]
    chord_volts = tuple(sorted(CHORD_VOLTS + (vb,)))
    chord_bands = sorted({bands[0], bands[-1]})
    extra, spent = blocks.ring_tuning(env, bands=chord_bands, volts=chord_volts, tag="chord", stop=STOP, start=START)
    seconds += spent
    chords = {}
    for band in chord_bands:
        volts = np.concatenate((tuning[band][0], extra[band][0]))
        freqs = np.concatenate((tuning[band][1], extra[band][1]))
        chords[band] = gain_error(volts, freqs, vcm, vb, kappa)
        ends, _ = gain_errors(volts, freqs, vcm, vb, (LOCK_LOW, LOCK_HIGH), kappa)
        plain, _ = gain_errors(volts, freqs, vcm, vb, (LOCK_LOW, LOCK_HIGH), 0.0)
        ratios = [ratio for ratio, chosen_band in chosen.items() if chosen_band == band]
        levels = [blocks.locked_vctrl(volts[np.argsort(volts)], freqs[np.argsort(volts)], ratio * FREF)[0] for ratio in ratios]
        own, _ = gain_errors(volts, freqs, vcm, vb, levels, kappa)
        print(f"band {band}: chord {chords[band][2] / 1e6:.1f} MHz/V from {vcm:.3f} to {vb:.3f} V, kappa {kappa:.4f}; "
              f"the calibration's gain is worst {chords[band][0]:+.2f} % against the gain at {chords[band][1]:.3f} V "
              f"({ends[0]:+.2f} % at {LOCK_LOW} V, {ends[1]:+.2f} % at {LOCK_HIGH} V, the chord alone {plain[0]:+.2f} "
              f"and {plain[1]:+.2f} %); at the lock points " + ", ".join(
                  f"N={ratio} {level:.3f} V {error:+.2f} %" for ratio, level, error in zip(ratios, levels, own)), flush=True)

    # supply pushing at the lock points of the end ratios
    points = lock_points(chosen, tuning)
    pushed, spent = pushing_runs(env, points)
    seconds += spent
    for ratio, result in pushed.items():
        devices = ", ".join(f"{name} Vds {vds * 1e3:.0f} mV against Vdsat {vdsat * 1e3:.0f} mV"
                            for name, (vds, vdsat) in ((name, result[name]) for name in TAIL_DEVICES))
        print(f"N={ratio} band {result['band']} at vctrl {result['vctrl']:.4f} V: {result['before'] / 1e6:.2f} MHz, "
              f"{result['after'] / 1e6:.2f} MHz after {PUSH_STEP * 1e3:+.0f} mV (reference {result['reference_before'] / 1e6:.2f} "
              f"to {result['reference_after'] / 1e6:.2f}), {result['mhz_per_v']:+.1f} MHz/V; vdd - vtail "
              f"{result['headroom'] * 1e3:.0f} mV, {devices}", flush=True)

    blocks.report({
        "f_low_mhz": spans[0][0] / 1e6,
        "f_high_mhz": spans[-1][1] / 1e6,
        "overlap_pct": overlap(spans),
        "tuning_ratio": tuning_ratio(spans),
        "band_step": band_step(at_vcm),
        "search_misses": len(set(cal_fails) | set(here)),
        "reach_misses": len(there),
        "pushing_mhz_per_v": worst_pushing(result["mhz_per_v"] for result in pushed.values()),
        "preset_gap_error_pct": largest_magnitude((result["error_pct"] for result in presets.values()), "preset gap errors"),
        "preset_vz_offset_mv": 1e3 * largest_magnitude((result["vz_offset"] for result in presets.values()), "C1 offsets"),
        "chord_error_pct": largest_magnitude((error for error, _, _ in chords.values()), "chord errors"),
        "vcm_v": vcm,
    }, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "ring")
