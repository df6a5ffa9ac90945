#!/usr/bin/env python3
"""Stohold reference spur bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchError, FREF, PERIOD, run_ngspice  # noqa: E402

# The ripple is read over the last twelve of twenty cycles, once the filter's fast pole has
# settled from the presets; the straight-line fit removes the slow drift of C1.
CYCLES = 20
READ_CYCLES = 12
HARMONICS = 4
POINTS_PER_CYCLE = 1000


def spur_windows(edges, lag):
    """Windows of fine steps about each reference edge, whose end follows fb when it lags.

    fb is early by tens of picoseconds at the compensation null, within the windows' lead,
    and late by the main pump's own lock with the compensation off."""
    if lag < -0.4e-9:
        raise BenchError(f"fb leads by {-lag * 1e12:.0f} ps, more than the fine steps' lead of 0.4 ns")
    return [(edge - 0.5e-9, edge + max(lag, 0.0) + blocks.RESET_WINDOW) for edge in edges]


def spur_deck(env, point, stop, table):
    """With the compensation off (env's comp), comp_en and ota_en stay low and fb lags by
    the main pump's own lock in place of the compensation null."""
    comp = env.get("comp", True)
    pins = blocks.core_pins(point["code"], moving={"pfd_en", "comp_en"} if comp else {"pfd_en"}, comp=comp)
    edges = blocks.FIRST_EDGE + PERIOD * np.arange(CYCLES + 1)
    enable = [(0, 0), (blocks.ENABLE_ON, 0), (blocks.ENABLE_ON + 100e-12, 1)]
    enables = [blocks.logic_pwl("pfd_en", enable)] + ([blocks.logic_pwl("comp_en", enable)] if comp else [])
    return "".join([
        blocks.preamble(env, "Stohold reference spur: core in lock at the compensation null" if comp
                        else "Stohold reference spur: core in lock on the main pump alone, compensation off"),
        blocks.static_levels(), blocks.core_lines(pins, point, env.get("leak", blocks.LEAK)),
        "* clocks: inv_2 as in the pump charge runs, fb late by the compensation null\n" if comp
        else "* clocks: inv_2 as in the pump charge runs, fb late by the main pump's own lock\n",
        blocks.smooth_clock("ref", 0.0), blocks.smooth_clock("fb", -point["lag"] * FREF),
        "* pfd_en and comp_en open just before the first edges, so the PFD starts cleared\n" if comp
        else "* pfd_en opens just before the first edges, so the PFD starts cleared; comp_en and ota_en stay low\n",
        *enables,
        blocks.step_comb(spur_windows(edges, point["lag"])), blocks.options(env),
        ".control\nset num_threads=1\nsave v(vctrl) v(vcl)\n",
        f"tran 10p {stop:.4e} 0 {PERIOD / 50:.4e}\n",
        f"wrdata {table} v(vctrl) v(vcl)\n",
        ".endc\n.end\n",
    ])


def tone_amplitudes(time, value, freq, start, cycles, harmonics=HARMONICS, points=POINTS_PER_CYCLE):
    """Amplitudes of the first harmonics of freq in value over whole cycles from start.

    The waveform is resampled on a uniform grid and its straight-line fit removed first,
    because a slow ramp over whole cycles has components at every harmonic."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise BenchError("a tone needs matching time and value records")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise BenchError("the record holds a value that is not finite or a time that runs backwards")
    if freq <= 0 or cycles < 1 or harmonics < 1:
        raise BenchError("a tone needs a positive frequency, cycles and harmonics")
    stop = start + cycles / freq
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:g} to {stop:g} s lies outside the record")
    count = int(cycles * points)
    grid = start + np.arange(count) / (freq * points)
    samples = np.interp(grid, time, value)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    return np.array([2 * abs(np.mean(samples * np.exp(-2j * np.pi * order * freq * (grid - start))))
                     for order in range(1, harmonics + 1)])


def spur_dbc(amplitude, gain, fref=FREF):
    """Sideband of a narrow-band FM at fref, from the control ripple's amplitude and the ring's gain."""
    if not amplitude > 0 or not gain > 0 or not fref > 0:
        raise BenchError(f"a spur needs a positive amplitude, gain and reference, not {amplitude}, {gain}, {fref}")
    return 20 * math.log10(gain * amplitude / (2 * fref))


def main():
    env = blocks.environment()

    # yield the cores to the loop benches, the longest path of a sign-off run
    os.nice(10)
    point, seconds = blocks.lock_point(env, null=True)

    # run the core in lock
    stop = blocks.FIRST_EDGE + (CYCLES + 0.5) * PERIOD
    _, spent = run_ngspice(env, "spur", spur_deck(env, point, stop, "spur.txt"), timeout=1800)
    seconds += spent
    time, (vctrl, vcl) = blocks.read_table(Path(env["dir"]) / "spur.txt", 2)

    # read the ripple over the last cycles
    start = stop - PERIOD / 2 - READ_CYCLES * PERIOD
    amplitudes = tone_amplitudes(time, vctrl, FREF, start, READ_CYCLES)
    late = time >= start
    slopes = [np.polyfit(time[late], wave[late], 1)[0] for wave in (vctrl, vcl)]
    print("vctrl components (uV) at " + ", ".join(f"{order * FREF / 1e6:.0f}" for order in range(1, HARMONICS + 1))
          + " MHz: " + ", ".join(f"{value * 1e6:.2f}" for value in amplitudes), flush=True)
    print(f"slopes over the window: vctrl {slopes[0] * 1e-3:+.3f} mV/us, vcl {slopes[1] * 1e-3:+.3f} mV/us", flush=True)

    results = {
        "ref_spur_dbc": spur_dbc(amplitudes[0], point["gain"]),
        "ripple_25mhz_uv": amplitudes[0] * 1e6,
        "ripple_50mhz_uv": amplitudes[1] * 1e6,
        "gain_mhz_v": point["gain"] / 1e6,
        "ratio": point["ratio"],
        "vctrl_v": point["vctrl"],
        "vcl_v": point["vcl"],
        "fb_lag_ps": point["lag"] * 1e12,
        "band": point["band"],
        "icp_code": point["code"],
        "icp_quarters": point["quarters"],
        "leak_ua": point["leak"] * 1e6,
        "comp": int(env["comp"]),
    }
    blocks.report(results, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "spur")
