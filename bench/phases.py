#!/usr/bin/env python3
"""Stohold buffered phase-spacing bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError  # noqa: E402

TARGET = 625e6
TOLERANCE = 0.005
BAND = 5
# The search starts where band 5 gives 625 MHz at tt without mismatch, and steps by the
# ring's relative gain there (370 MHz/V, 0.59 per volt, in the tt loop bench's local fit),
# so most samples need one step.
START_VCTRL = 0.885
GAIN_GUESS = 0.59
STOP = 20e-9
WINDOW_START = 12e-9
ATTEMPTS = 7
WINDOW_LOW, WINDOW_HIGH = 0.5, 1.2


def deck(env, band, vctrl):
    """Tail, ring, phase buffers and their lane loads at one band and vctrl, every phase recorded.

    Only the band's levels and vctrl differ between a sample's runs, so every run draws the
    same mismatch."""
    band_nodes = ["logic_high" if bit else "logic_low" for bit in blocks.bits(band, 3)]
    phases = " ".join(f"v(ck{k})" for k in range(8))
    return "".join([
        blocks.preamble(env, f"Stohold phase spacing, band {band}"), blocks.bias_block(), blocks.static_levels(),
        blocks.oscillator(band_nodes=band_nodes),
        blocks.logic_pwl("kick", [(0, 1), (blocks.KICK_OFF, 1), (blocks.KICK_OFF + 100e-12, 0)]),
        f"vvctrl vctrl 0 {vctrl:.5f}\n", blocks.options(env),
        ".control\nset num_threads=1\n",
        f"tran 10p {STOP:.4e} 0 {1 / 1.2e9 / 50:.3e}\n",
        f"wrdata phases.txt {phases}\n",
        ".endc\n.end\n",
    ])


def run(env, band, vctrl, name):
    _, seconds = blocks.run_ngspice(env, name, deck(env, band, vctrl))
    time, waves = blocks.read_table(Path(env["dir"]) / "phases.txt", 8)
    vdd = float(env["vdd"])
    edges = [measure.crossings(time, wave, vdd / 2) for wave in waves]
    worst, period, order = measure.phase_spacing(edges, WINDOW_START, STOP)
    return 1 / period, worst, order, seconds


def main():
    env = blocks.environment()
    seconds = 0.0

    # search vctrl for 625 MHz, secant after a first guess from a typical gain, and move to
    # the next band when the target lies outside the control window
    band, points = BAND, []
    vctrl = START_VCTRL
    for attempt in range(ATTEMPTS):
        freq, worst, order, spent = run(env, band, vctrl, f"phases_{attempt}")
        seconds += spent
        print(f"band {band}, vctrl {vctrl:.4f} V: {freq / 1e6:.1f} MHz, spacing error {worst * 1e12:+.2f} ps", flush=True)
        points.append((vctrl, freq))
        if abs(freq / TARGET - 1) < TOLERANCE:
            break
        if len(points) == 1:
            vctrl += (TARGET / freq - 1) / GAIN_GUESS
        else:
            (volts_a, freq_a), (volts_b, freq_b) = points[-2:]
            if freq_a == freq_b:
                raise BenchError("the ring's frequency does not follow vctrl")
            vctrl = volts_b + (TARGET - freq_b) * (volts_b - volts_a) / (freq_b - freq_a)
        if not WINDOW_LOW <= vctrl <= WINDOW_HIGH:
            step = 1 if vctrl > WINDOW_HIGH else -1
            if not 0 <= band + step <= 7:
                raise BenchError(f"no band reaches {TARGET / 1e6:.0f} MHz within the control window")
            band, points, vctrl = band + step, [], START_VCTRL
    else:
        raise BenchError(f"no vctrl within {ATTEMPTS} runs gives {TARGET / 1e6:.0f} MHz")

    print(f"phase order {order}", flush=True)
    blocks.report({"spacing_error_ps": abs(worst) * 1e12, "frequency_mhz": freq / 1e6, "vctrl_v": vctrl,
                   "band": band}, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "phases")
