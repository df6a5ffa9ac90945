#!/usr/bin/env python3
"""Stohold buffered phase-spacing bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError  # noqa: E402

TARGET = blocks.TARGET
TOLERANCE = 0.005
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
    band_step, window = blocks.controller_constants()
    vcm, seconds = blocks.common_mode(env)

    # Search the band in every sample, as the part does with its own mismatch, because the
    # mismatch moves parts near a band's count bound to the next band (at tt 3 of 30 samples
    # end on band 7, the rest on band 6). The search costs 10 to 16 s of CPU a sample, about
    # 1,200 s over the three corners. A search without mismatch would save nothing, since
    # every sample runs in its own process and would repeat it.
    band, at_vcm, spent = blocks.searched_band(env, vcm, band_step, window)
    seconds += spent

    # Search vctrl by secant from the centre that the lock point's local tuning takes. It
    # replaces local_tuning's 75 ns three-point run, since two or three 20 ns runs reach the
    # target within 0.5 % on this deck.
    vctrl = vcm + (TARGET / at_vcm - 1) / blocks.TUNING_GUESS
    points = []
    for attempt in range(ATTEMPTS):
        if not WINDOW_LOW <= vctrl <= WINDOW_HIGH:
            raise BenchError(f"band {band} reaches {TARGET / 1e6:.0f} MHz only at vctrl {vctrl:.3f} V, "
                             f"outside {WINDOW_LOW} to {WINDOW_HIGH} V")
        freq, worst, order, spent = run(env, band, vctrl, f"phases_{attempt}")
        seconds += spent
        print(f"band {band}, vctrl {vctrl:.4f} V: {freq / 1e6:.1f} MHz, spacing error {worst * 1e12:+.2f} ps", flush=True)
        points.append((vctrl, freq))
        if abs(freq / TARGET - 1) < TOLERANCE:
            break
        if len(points) == 1:
            vctrl += (TARGET / freq - 1) / blocks.TUNING_GUESS
        else:
            (volts_a, freq_a), (volts_b, freq_b) = points[-2:]
            if freq_a == freq_b:
                raise BenchError("the ring's frequency does not follow vctrl")
            vctrl = volts_b + (TARGET - freq_b) * (volts_b - volts_a) / (freq_b - freq_a)
    else:
        raise BenchError(f"no vctrl within {ATTEMPTS} runs gives {TARGET / 1e6:.0f} MHz")

    print(f"phase order {order}", flush=True)
    blocks.report({"spacing_error_ps": abs(worst) * 1e12, "frequency_mhz": freq / 1e6, "vctrl_v": vctrl,
                   "band": band}, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "phases")
