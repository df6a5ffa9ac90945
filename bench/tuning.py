#!/usr/bin/env python3
"""Stohold tuning curves bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError  # noqa: E402

VOLTS = tuple(round(0.3 + 0.1 * step, 1) for step in range(13))
TAG = "tuning"
# The frequency is read over 8 to 22 ns, the ring bench's window, so the curves meet its
# figures. The tail is still settling there, so they lie up to 1 % under the settled frequency.
START = 8e-9
STOP = 22e-9
# A ring that runs steadily has every period within a fifth of the mean and edges up to
# both ends of the window; one that stops or stalls leaves a longer gap.
PERIOD_SPREAD = 0.2
END_GAP = 1.5


def running_frequency(edges, start=START, stop=STOP):
    """Mean frequency of a ring that runs through the whole window from start to stop."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise BenchError(f"the ring does not run: {inside.size} rising edges between "
                         f"{start * 1e9:g} and {stop * 1e9:g} ns")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    spread = float(np.max(np.abs(np.diff(inside) / period - 1)))
    if spread > PERIOD_SPREAD:
        raise BenchError(f"the ring does not run steadily: a period lies {spread:.0%} from the mean")
    if inside[0] - start > END_GAP * period or stop - inside[-1] > END_GAP * period:
        raise BenchError(f"the ring stops inside the window: edges from {inside[0] * 1e9:.2f} to "
                         f"{inside[-1] * 1e9:.2f} ns at a {period * 1e12:.0f} ps period")
    return 1 / period


def table_lines(temp, volts, table):
    """The header and one line a band of MHz, as the plot reads them."""
    lines = [f"at {temp:g} C, MHz against vctrl " + ", ".join(f"{level:.2f}" for level in volts) + " V:"]
    for band in sorted(table):
        lines.append(f"band {band}: " + ", ".join(f"{value / 1e6:.1f}" for value in table[band]))
    return lines


def checked_table(env, tuning, vdd):
    """Each band's frequencies, every point read again from its waveform and checked to run."""
    table = {}
    for band, (volts, freqs) in tuning.items():
        checked = []
        for index, (level, value) in enumerate(zip(volts, freqs)):
            path = Path(env["dir"]) / f"{TAG}_b{band}_{index}.txt"
            time, (clock,) = blocks.read_table(path, 1)
            try:
                running = running_frequency(measure.crossings(time, clock, vdd / 2))
            except BenchError as error:
                raise BenchError(f"band {band} at vctrl {level:.2f} V: {error}") from None
            if not np.isclose(running, value, rtol=1e-9):
                raise BenchError(f"band {band} at vctrl {level:.2f} V reads {running / 1e6:.3f} MHz "
                                 f"from its waveform, not {value / 1e6:.3f} MHz")
            checked.append(running)
        table[band] = checked
    return table


def main():
    env = blocks.environment()
    os.nice(5)
    if not env["temp"]:
        raise BenchError("SIGNOFF_TEMP is unset, so the corner's temperature is unknown")
    temp = float(env["temp"])
    vdd = float(env["vdd"])
    print(f"{env['corner']} at {temp:g} C and {vdd:g} V: every band at {len(VOLTS)} points of vctrl "
          f"from {VOLTS[0]} to {VOLTS[-1]} V", flush=True)

    # every band at every point
    tuning, seconds = blocks.ring_tuning(env, bands=blocks.BANDS, volts=VOLTS, temp=temp, tag=TAG,
                                         stop=STOP, start=START)
    table = checked_table(env, tuning, vdd)

    # table and figures
    print("\n".join(table_lines(temp, VOLTS, table)), flush=True)
    values = np.array([table[band] for band in sorted(table)])
    blocks.report({"f_low_mhz": values.min() / 1e6, "f_high_mhz": values.max() / 1e6}, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "tuning")
