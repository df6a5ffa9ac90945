#!/usr/bin/env python3
"""Stohold ring phase-spacing bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError  # noqa: E402

TARGET = 625e6
TOLERANCE = 0.005
BAND = 4
KICK_OFF = 5e-9
STOP = 32e-9
WINDOW_START = 16e-9
STEP = 1 / TARGET / 100
ATTEMPTS = 6
# The tail's gate that gives about 625 MHz lies near 0.72 V at every corner, and the
# frequency rises by about 9 % for each 10 mV that it falls.
FIRST_GATE = 0.72
SECOND_STEP = 0.03


def deck(env, gate):
    """The ring alone on a kit PMOS tail whose gate is held at gate volts."""
    vdd = float(env["vdd"])
    phases = " ".join(f"p{k}" for k in range(8))
    levels = "\n".join(f"vband{bit} band[{bit}] 0 {{vdd*{(BAND >> bit) & 1}}}" for bit in range(3))
    return "\n".join([
        f"Stohold ring phase spacing, tail gate {gate:.4f} V",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f".param vdd={vdd}",
        "vdd vdd 0 {vdd}",
        f"vgate gate 0 {gate:.5f}",
        "* kit-device tail, the size of the tail block's output source",
        "xtail vtail gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=7 m=50",
        levels,
        f"vkick kick 0 pwl(0 {{vdd}} {KICK_OFF:.3e} {{vdd}} {KICK_OFF + 100e-12:.3e} 0)",
        f"xring vtail band[2] band[1] band[0] kick {phases} 0 vco_ring",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}",
        "wrdata spacing.txt " + " ".join(f"v(p{k})" for k in range(8)),
        ".endc",
        ".end",
        "",
    ])


def phase_edges(time, waves, start):
    """Rising edges of each phase node at the middle of its own swing after start."""
    edges = []
    for wave in waves:
        inside = time >= start
        level = 0.5 * (wave[inside].min() + wave[inside].max())
        edges.append(measure.crossings(time, wave, level))
    return edges


def run(env, gate, name):
    _, seconds = blocks.run_ngspice(env, name, deck(env, gate))
    time, waves = blocks.read_table(Path(env["dir"]) / "spacing.txt", 8)
    edges = phase_edges(time, waves, WINDOW_START)
    worst, period, order = measure.phase_spacing(edges, WINDOW_START, STOP)
    return 1 / period, worst, order, seconds


def main():
    env = blocks.environment()
    vdd = float(env["vdd"])
    seconds = 0.0

    # search the tail's gate for 625 MHz, secant on the log of frequency
    points = []
    gate = FIRST_GATE
    for attempt in range(ATTEMPTS):
        freq, worst, order, spent = run(env, gate, f"spacing_{attempt}")
        seconds += spent
        print(f"tail gate {gate:.4f} V: {freq / 1e6:.1f} MHz, spacing error {worst * 1e12:+.2f} ps", flush=True)
        points.append((gate, math.log(freq)))
        if abs(freq / TARGET - 1) < TOLERANCE:
            break
        if len(points) == 1:
            gate += SECOND_STEP if freq > TARGET else -SECOND_STEP
            continue
        (gate_a, log_a), (gate_b, log_b) = points[-2:]
        if log_a == log_b:
            raise BenchError("the ring's frequency does not follow its tail")
        gate = gate_b + (math.log(TARGET) - log_b) * (gate_b - gate_a) / (log_b - log_a)
        gate = min(max(gate, 0.0), vdd)
    else:
        raise BenchError(f"no tail gate within {ATTEMPTS} runs gives {TARGET / 1e6:.0f} MHz")

    print(f"phase order {order}", flush=True)
    blocks.report({"error_ps": abs(worst) * 1e12, "frequency_mhz": freq / 1e6, "tail_gate_v": gate}, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "spacing")
