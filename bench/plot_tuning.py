#!/usr/bin/env python3
"""Tuning curves of the ring bench, schematic against extracted ring"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning_table(log):
    """{band: (volts, MHz)} from the table that the ring bench prints first."""
    text = Path(log).read_text()
    header = re.search(r"MHz at vctrl ([\d.]+), vcm ([\d.]+) and ([\d.]+) V:", text)
    if not header:
        raise SystemExit(f"{log} holds no tuning table")
    volts = [float(value) for value in header.groups()]
    table = {}
    for band, values in re.findall(r"^\s+band (\d): ([\d., ]+)$", text[header.end():], re.M)[:8]:
        table[int(band)] = (volts, [float(value) for value in values.split(",")])
    if sorted(table) != list(range(8)):
        raise SystemExit(f"{log} lacks some bands: {sorted(table)}")
    return table


def main(schematic, extracted, title, out):
    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    for log, style, label in ((schematic, "--", "schematic"), (extracted, "-", "extracted")):
        for band, (volts, freqs) in tuning_table(log).items():
            axes.plot(volts, freqs, style, marker="o", ms=3, lw=1, color=plt.cm.viridis(band / 7),
                      label=f"{label}" if band == 7 else None)
    axes.axhspan(500, 700, color="grey", alpha=0.12, label="500 to 700 MHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py SCHEMATIC_LOG EXTRACTED_LOG TITLE OUT.png")
    main(*sys.argv[1:])
