#!/usr/bin/env python3
"""Stohold ring bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchError, FREF  # noqa: E402

WINDOW_LOW = 0.5
WINDOW_HIGH = 1.2
RATIOS = range(20, 29)
TEMPERATURE_ENDS = (-40.0, 125.0)
# The frequency is read over 8 to 22 ns as in the model's band tables, 3 ns after the kick
# ends, which holds three cycles down to 215 MHz. The tail is still settling there (time
# constant about 6.5 ns), so the figures lie up to 1 % under the settled frequency.
STOP = 22e-9
START = 8e-9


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

    blocks.report({
        "f_low_mhz": spans[0][0] / 1e6,
        "f_high_mhz": spans[-1][1] / 1e6,
        "overlap_pct": overlap(spans),
        "tuning_ratio": tuning_ratio(spans),
        "band_step": band_step(at_vcm),
        "search_misses": len(set(cal_fails) | set(here)),
        "reach_misses": len(there),
        "vcm_v": vcm,
    }, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "ring")
