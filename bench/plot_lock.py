#!/usr/bin/env python3
"""Lock transient plot of the loop bench"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def figures_of(log):
    found = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            found[name] = value
    return found


def main(run, out):
    run = Path(run)
    wave = np.loadtxt(run / "settle.txt", ndmin=2)
    settle = np.loadtxt(run / "settle_error.txt", ndmin=2)
    transistor = np.loadtxt(run / "transistor_error.txt", ndmin=2)
    figures = figures_of(run / "command.log")

    # control voltage, and phase error of both runs, against time
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(wave[:, 0] * 1e6, wave[:, 5], lw=0.6, label="vctrl")
    top.plot(wave[:, 0] * 1e6, wave[:, 7], lw=0.6, label="vcl")
    top.set_ylabel("volts")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(settle[:, 0] * 1e6, settle[:, 1] * 1e12, ".-", ms=2, lw=0.6, label="settling run")
    shift = settle[-1, 0] - transistor[0, 0] + 0.2e-6
    bottom.plot((transistor[:, 0] + shift) * 1e6, transistor[:, 1] * 1e12, "o-", ms=3, lw=0.8,
                label="ten cycles on transistors (shifted in time)")
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("time (µs)")
    bottom.set_ylim(-550, 150)
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title("Loop bench at tt, N = 25, 1 µA leakage, extracted ring with schematics\n"
                  "(behavioural oscillator in the settling run): "
                  f"locked = {figures.get('locked', '?')}, |SPE| = {figures.get('spe_ps', '?')} ps, "
                  f"model agreement {figures.get('agreement_pct', '?')} %", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
