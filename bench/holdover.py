#!/usr/bin/env python3
"""Stohold holdover bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import (BenchError, ENABLE_ON, FIRST_EDGE, FREF, PERIOD, RESET_WINDOW, TARGET,  # noqa: E402
                    core_lines, core_pins, lock_point, run_ngspice, step_comb)

LOCK_EDGES = 6
SETTLED_AFTER = 4 * PERIOD
DRIFT_FROM = 0.5e-6
DRIFT_SPAN = 10e-6
# fb stops after four edges have reached the gated PFD, which ignores them, because its
# edges would hold the time step near a fiftieth of a period for the rest of the run.
GATED_FB_EDGES = 4
HOLD_STEP = PERIOD
CUT_WINDOW = 6e-9


def holdover_times(lag=0.0):
    """Clock edges, the missing edge, gating, the ends of both clocks and the end of the run.

    The controller gates at fb's first falling edge after the missing reference edge, half a
    period after fb's rising edge, which lags the reference's grid by lag."""
    missing = FIRST_EDGE + LOCK_EDGES * PERIOD
    gate = missing + lag + PERIOD / 2
    edges = FIRST_EDGE + PERIOD * np.arange(LOCK_EDGES + 1 + GATED_FB_EDGES)
    return {"ref": edges[:LOCK_EDGES], "fb": edges, "missing": missing, "gate": gate,
            "ref_hold": edges[LOCK_EDGES - 1] + 0.75 * PERIOD, "fb_hold": edges[-1] + 0.75 * PERIOD,
            "dense": edges[-1] + PERIOD, "stop": gate + DRIFT_FROM + DRIFT_SPAN + PERIOD}


def pulse_windows(edges, missing, gate, lag=0.0):
    """Windows about each fb edge for the fine steps, long enough for a cut pulse after the
    missing edge; edges are the reference's grid, and fb lags them by lag.

    fb is early by tens of picoseconds at the compensation null, within the windows' lead,
    and late by the main pump's own lock with the compensation off, which each window's end follows."""
    if lag < -0.4e-9:
        raise BenchError(f"fb leads by {-lag * 1e12:.0f} ps, more than the fine steps' lead of 0.4 ns")
    late = max(lag, 0.0)
    return [(edge - 0.5e-9, edge + late + (CUT_WINDOW if missing - PERIOD / 4 < edge < gate else RESET_WINDOW))
            for edge in edges]


def holdover_deck(env, point, times, table):
    """With the compensation off (env's comp), comp_en and ota_en stay low and fb lags by
    the main pump's own lock."""
    comp = env.get("comp", True)
    pins = core_pins(point["code"], moving={"pfd_en", "comp_en", "lim"} if comp else {"pfd_en", "lim"}, comp=comp)
    enable = [(0, 0), (ENABLE_ON, 0), (ENABLE_ON + 100e-12, 1), (times["gate"], 1), (times["gate"] + 100e-12, 0)]
    limit = [(0, 1), (times["gate"], 1), (times["gate"] + 100e-12, 0)]
    enables = [blocks.logic_pwl("pfd_en", enable)] + ([blocks.logic_pwl("comp_en", enable)] if comp else [])
    return "".join([
        blocks.preamble(env, "Stohold holdover: stopped reference, pumps gated at fb's next falling edge"),
        blocks.static_levels(), core_lines(pins, point, env.get("leak", blocks.LEAK)),
        "* clocks: inv_2 as in the pump charge runs, the reference stopping after its last edge\n",
        blocks.smooth_clock("ref", 0.0, times["ref_hold"]),
        blocks.smooth_clock("fb", -point["lag"] * FREF, times["fb_hold"]),
        "* enables as the controller drives them: pfd_en and comp_en open at the start, and lim follows lock\n"
        if comp else "* enables: pfd_en opens at the start and lim follows lock; comp_en and ota_en stay low\n",
        *enables, blocks.logic_pwl("lim", limit),
        step_comb(pulse_windows(times["fb"], times["missing"], times["gate"], point["lag"]), times["dense"]),
        blocks.options(env),
        ".control\nset num_threads=1\nsave v(vctrl) v(vcl) v(xcore.dn) v(xcore.comp_on)\n",
        f"tran 10p {times['stop']:.4e} 0 {HOLD_STEP:.4e}\n",
        f"wrdata {table} v(vctrl) v(vcl) v(xcore.dn) v(xcore.comp_on)\n",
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


def vcl_step(time, vcl, missing, gate):
    """vcl's step from its mean over the period that ends at the missing edge to its mean over
    the quarter period before gating, when the cut pulse has long ended."""
    if not missing < gate - PERIOD / 4:
        raise BenchError("the pumps are gated within a quarter period of the missing edge")
    return window_mean(time, vcl, gate - PERIOD / 4, gate) - window_mean(time, vcl, missing - PERIOD, missing)


def hold_times(time, enable, output, level, start, stop):
    """Delay from the start of the one pulse of output that starts between start and stop to
    the fall of enable, and from that pulse's end to enable's return."""
    rises, falls = (measure.crossings(time, output, level, rising=rising) for rising in (True, False))
    drops, returns = (measure.crossings(time, enable, level, rising=rising) for rising in (False, True))
    begins = rises[(rises >= start) & (rises < stop)]
    if begins.size != 1:
        raise BenchError(f"{begins.size} pulses start between {start:g} and {stop:g} s, not one")
    ends, held = falls[falls > begins[0]], drops[(drops > begins[0]) & (drops < stop)]
    if not ends.size or not held.size:
        raise BenchError("the pulse never ends or the compensation pump is never held")
    back = returns[returns > held[0]]
    if not back.size:
        raise BenchError("the compensation pump is never released")
    return float(held[0] - begins[0]), float(back[0] - ends[0])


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
    # bench prints it with the null. With the compensation off, fb lags by the main pump's
    # own lock.
    point, seconds = lock_point(env)

    # replay the missing edge and the hold
    times = holdover_times(point["lag"])
    deck = holdover_deck(env, point, times, "holdover.txt")
    _, spent = run_ngspice(env, "holdover", deck, timeout=1800)
    seconds += spent
    time, (vctrl, vcl, dn, comp_on) = blocks.read_table(Path(env["dir"]) / "holdover.txt", 4)

    # check the cut pulses, then read vctrl
    cuts = pulses(time, dn, vdd / 2, times["missing"] - PERIOD / 4, times["gate"] + PERIOD)
    print("dn pulses after the missing edge: " + ", ".join(f"{width * 1e9:.2f} ns" for width in cuts), flush=True)
    figures = holdover_figures(time, vctrl, times["missing"], times["gate"], point["gain"], point["ratio"] * FREF)
    print(f"vcl {value_at(time, vcl, times['missing']):.4f} V before the missing edge, "
          f"{value_at(time, vcl, times['gate'] + DRIFT_FROM):.4f} V at the drift's start", flush=True)

    # vcl's step and the OTA current that it leaves over the leakage
    step = vcl_step(time, vcl, times["missing"], times["gate"])
    held = value_at(time, vcl, times["gate"] + DRIFT_FROM) - window_mean(time, vcl, times["missing"] - PERIOD, times["missing"])
    print(f"vcl steps {step * 1e3:+.2f} mV from the missing edge to gating and {held * 1e3:+.2f} mV to the drift's start, "
          f"{point['gcl'] * held * 1e9:+.1f} nA of OTA current at {point['gcl'] * 1e6:.2f} uS", flush=True)

    # how long the compensation pump took the cut pulse
    if env["comp"]:
        delay, release = hold_times(time, comp_on, dn, vdd / 2, times["missing"] - PERIOD / 4, times["gate"])
        print(f"cp_comp held {delay * 1e9:.2f} ns after the cut pulse's start and released "
              f"{release * 1e9:.2f} ns after its end", flush=True)

    results = {
        "drift_pct": figures["drift_pct"],
        "step_pct": figures["step_pct"],
        "vctrl_lock_v": figures["lock"],
        "vctrl_gated_v": figures["gated"],
        "vctrl_drift_start_v": figures["start"],
        "vctrl_drift_end_v": figures["end"],
        "vcl_step_mv": step * 1e3,
        "vcl_held_mv": held * 1e3,
        "ota_step_na": point["gcl"] * held * 1e9,
        "gain_mhz_v": point["gain"] / 1e6,
        "ratio": point["ratio"],
        "band": point["band"],
        "icp_code": point["code"],
        "icp_quarters": point["quarters"],
        "cut_pulses": len(cuts),
        "fb_lag_ps": point["lag"] * 1e12,
        "leak_ua": point["leak"] * 1e6,
        "comp": int(env["comp"]),
    }
    blocks.report(results, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "holdover")
