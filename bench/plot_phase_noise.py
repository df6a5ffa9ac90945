#!/usr/bin/env python3
"""Phase noise by source from the jitter bench's table"""

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = (10e3, 12.5e6)


def read_table(path):
    """Offsets and {column: dBc/Hz} of the bench's phase_noise.csv."""
    with open(path, newline="") as source:
        rows = list(csv.reader(source))
    if len(rows) < 3 or rows[0][0] != "offset_hz":
        raise SystemExit(f"{path} is not the jitter bench's phase-noise table")
    try:
        columns = list(zip(*[[float(value) for value in row] for row in rows[1:]]))
    except ValueError:
        raise SystemExit(f"{path} holds a value that is not a number") from None
    if len(columns) != len(rows[0]):
        raise SystemExit(f"{path} has rows of unequal length")
    return columns[0], dict(zip(rows[0][1:], columns[1:]))


def main(table, title, out):
    offsets, levels = read_table(table)
    figure, (free, locked) = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axes, prefix in ((free, "free "), (locked, "locked ")):
        # draw the total first and wide, so a source that makes most of it shows on top
        axes.semilogx(offsets, levels[prefix + "total"], color="0.75", lw=4, label="total")
        names = [name for name in levels if name.startswith(prefix) and not name.endswith("total")]
        for index, name in enumerate(names):
            if max(levels[name]) > -200:
                axes.semilogx(offsets, levels[name], lw=1, color=plt.cm.tab10(index), label=name[len(prefix):])
        axes.axvspan(*BAND, color="grey", alpha=0.1)
        axes.set_xlabel("offset (Hz)")
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=7)
    free.set_title("free-running ring", fontsize=9)
    locked.set_title("locked output", fontsize=9)
    free.set_ylabel("L(f) (dBc/Hz)")
    free.set_ylim(-180, 0)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py PHASE_NOISE.csv TITLE OUT.png")
    main(*sys.argv[1:])
