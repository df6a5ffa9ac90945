#!/usr/bin/env python3
"""Lock transient plot of the loop bench"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run, out):
    run = Path(run)
    wave = np.loadtxt(run / "loop.txt", ndmin=2)
    errors = np.loadtxt(run / "phase_error.txt", ndmin=2)
    figures = dict(line.split(" = ") for line in (run / "command.log").read_text().splitlines() if " = " in line)

    # control voltage and phase error against time
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(wave[:, 0] * 1e6, wave[:, 7], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".-", ms=3, lw=0.8)
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("time (µs)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Whole loop on transistors (schematic), tt, N = 25, 1 µA leakage: "
                  f"locked = {figures.get('locked', '?')}, |SPE| = {figures.get('spe_ps', '?')} ps", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
