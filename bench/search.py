#!/usr/bin/env python3
"""Stohold band search at the ends of the range, with mismatch"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchError, FREF  # noqa: E402

WINDOW_LOW = 0.5
WINDOW_HIGH = 1.2
# Band 7 runs slowest against N = 28 when cold, and band 0 fastest against N = 20 when hot.
TOP = {"band": 7, "ratio": 28, "temp": -40.0, "far": WINDOW_HIGH}
BOTTOM = {"band": 0, "ratio": 20, "temp": 125.0, "far": WINDOW_LOW}
STOP = 22e-9
START = 8e-9


def count(freq, ratio, window):
    """fb edges that the controller expects over its window with the ring at freq."""
    return window * freq / (ratio * FREF)


def end_band_reject(end, at_vcm, far, window, band_step):
    """Whether the controller rejects a part whose search ends on this end band although the
    band reaches N fref within the control window.

    end is TOP or BOTTOM, at_vcm the band's frequency at vcm and far its frequency at the
    window's end in the direction of the target. The search ends on band 7 when band 7 is
    not too fast for the bound floor(W sqrt(s)), and on band 0 when band 0 runs above the
    target, since every faster band then counts above that bound. Returns
    (ends there, rejected, reaches)."""
    band, ratio = end["band"], end["ratio"]
    if at_vcm <= 0 or far <= 0:
        raise BenchError(f"band {band} does not run: {at_vcm} Hz at vcm, {far} Hz at the window's end")
    target = ratio * FREF
    if band == max(blocks.BANDS):
        ends = blocks.keeps_bit(at_vcm, ratio, window, band_step)
        reaches = far >= target or at_vcm >= target
    elif band == min(blocks.BANDS):
        ends = at_vcm > target
        reaches = far <= target
    else:
        raise BenchError(f"band {band} is no end of the range")
    rejected = ends and not blocks.search_accepts(band, at_vcm, ratio, window, band_step)
    return ends, rejected, reaches


def main():
    env = blocks.environment()
    os.nice(5)
    band_step, window = blocks.controller_constants()
    vcm, seconds = blocks.common_mode(env)

    # each end band at vcm and at the window's end towards its target, at its own temperature end
    rejects, figures = 0, {}
    for name, end in (("top", TOP), ("bottom", BOTTOM)):
        volts = tuple(sorted((vcm, end["far"])))
        tuning, spent = blocks.ring_tuning(env, bands=[end["band"]], volts=volts, tag=name, stop=STOP, start=START,
                                           temp=end["temp"])
        seconds += spent
        freqs = dict(zip(volts, tuning[end["band"]][1]))
        at_vcm, far = float(freqs[vcm]), float(freqs[end["far"]])
        ends, rejected, reaches = end_band_reject(end, at_vcm, far, window, band_step)
        expected = count(at_vcm, end["ratio"], window)
        print(f"band {end['band']} at {end['temp']:g} C: {at_vcm / 1e6:.1f} MHz at vcm {vcm:.3f} V, count "
              f"{expected:.2f} of {window} at N = {end['ratio']}, {far / 1e6:.1f} MHz at {end['far']} V; "
              + (f"the search ends there and {'rejects' if rejected else 'accepts'} it" if ends
                 else "the search ends on another band")
              + f"; the band {'reaches' if reaches else 'misses'} {end['ratio'] * FREF / 1e6:.0f} MHz", flush=True)
        rejects += int(rejected and reaches)
        figures |= {f"{name}_count": expected, f"{name}_far_mhz": far / 1e6}
    blocks.report({"rejects": rejects} | figures, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "search")
