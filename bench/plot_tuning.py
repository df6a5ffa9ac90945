#!/usr/bin/env python3
"""Tuning curves at every corner and temperature"""

import argparse
import io
import math
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# signoff names a run of --at temp=-40 "CORNER_temp_-40.0"
TEMPS = (-40.0, 27.0, 125.0)
BANDS = range(8)
WINDOW = (0.5, 1.2)
TARGET = (500, 700)
HEADER = re.compile(r"^at (\S+) C, MHz against vctrl (.+) V:$")
BAND = re.compile(r"^band (\d+): (.+)$")


class TableError(RuntimeError):
    pass


def numbers(text, where):
    """Comma-separated finite numbers."""
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{where}: {text!r} holds a value that is not finite")
    return values


def read_table(text, where="log"):
    """Temperature, volts and {band: MHz} of the table that the tuning bench prints."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.startswith("at ")]
    if len(headers) != 1:
        raise TableError(f"{where}: {len(headers)} table headers, not one")
    found = HEADER.match(lines[headers[0]])
    if not found:
        raise TableError(f"{where}: cannot read the table header {lines[headers[0]]!r}")
    temp = numbers(found.group(1), where)[0]
    volts = numbers(found.group(2), where)
    if len(volts) < 2 or any(high <= low for low, high in zip(volts, volts[1:])):
        raise TableError(f"{where}: vctrl points {volts} do not rise")
    table = {}
    for line in lines[headers[0] + 1:]:
        if not line.startswith("band"):
            continue
        found = BAND.match(line)
        if not found:
            raise TableError(f"{where}: cannot read {line!r}")
        band = int(found.group(1))
        freqs = numbers(found.group(2), f"{where}, band {band}")
        if band in table:
            raise TableError(f"{where}: band {band} appears twice")
        if len(freqs) != len(volts):
            raise TableError(f"{where}: band {band} has {len(freqs)} values for {len(volts)} points")
        if min(freqs) <= 0:
            raise TableError(f"{where}: band {band} has a frequency that is not positive")
        table[band] = freqs
    if sorted(table) != list(BANDS):
        raise TableError(f"{where}: the table holds bands {sorted(table)}, not {BANDS[0]} to {BANDS[-1]}")
    return temp, volts, table


def read_runs(runs):
    """{(corner, temp): (volts, table)} from every run's log under runs."""
    results = {}
    for corner in CORNERS:
        for temp in TEMPS:
            log = Path(runs) / "spec" / "tuning" / f"{corner}_temp_{temp}" / "command.log"
            if not log.parent.is_dir():
                raise TableError(f"no run folder {log.parent}")
            if not log.is_file():
                raise TableError(f"no log {log}")
            logged, volts, table = read_table(log.read_text(), str(log))
            if logged != temp:
                raise TableError(f"{log}: the table is at {logged:g} C, not {temp:g} C")
            results[(corner, temp)] = (volts, table)
    return results


def plot(results, out, run):
    figure, axes = plt.subplots(len(CORNERS), len(TEMPS), figsize=(9, 7.6), sharex=True, sharey=True)
    colours = plt.cm.viridis([band / (len(BANDS) - 1) for band in BANDS])
    for row, corner in enumerate(CORNERS):
        for column, temp in enumerate(TEMPS):
            axis = axes[row][column]
            volts, table = results[(corner, temp)]
            axis.axhspan(*TARGET, color="grey", alpha=0.15, lw=0)
            for level in WINDOW:
                axis.axvline(level, color="black", ls=":", lw=0.8)
            for band in BANDS:
                axis.plot(volts, table[band], marker="o", ms=2.5, lw=1, color=colours[band], label=f"band {band}")
            axis.set_title(f"{corner}, {temp:g} °C", fontsize=9)
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
            if row == len(CORNERS) - 1:
                axis.set_xlabel("vctrl (V)", fontsize=9)
            if column == 0:
                axis.set_ylabel("frequency (MHz)", fontsize=9)
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles[::-1], labels[::-1], loc="center right", fontsize=8, frameon=False)
    figure.suptitle("Stohold tuning curves, extracted ring with schematics", fontsize=11)
    figure.text(0.01, 0.01, f"Shaded: {TARGET[0]} to {TARGET[1]} MHz; dotted: control window "
                f"{WINDOW[0]} to {WINDOW[1]} V. Source: {run}.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 0.89, 0.97))

    # write a palette image, under a third of the full-colour one's size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(out, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff sim output folder of bench/tuning.toml")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", default="signoff sim of bench/tuning.toml", help="the runs' source, for the footnote")
    args = parser.parse_args()
    try:
        results = read_runs(args.runs)
    except (TableError, OSError) as error:
        raise SystemExit(f"plot_tuning: {error}") from None
    for (corner, temp), (_, table) in results.items():
        values = [value for freqs in table.values() for value in freqs]
        print(f"{corner} at {temp:g} C: {min(values):.1f} to {max(values):.1f} MHz")
    plot(results, args.out, args.run)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
