#!/usr/bin/env python3
"""The datasheet's tables of the loop with its compensation on and off, from make comp-off's runs"""

import argparse
import re
import sys
from pathlib import Path

BENCHES = ("settle", "spur", "holdover")
CORNERS = ("tt", "ss", "ff")
SWEEP = (0.0, 1e-6, 2e-6)
# printed figures that each bench must give
NEEDED = {
    "settle": ("settle_locked", "settle_moved_ps", "error_ps", "settle_in_band", "settle_time_us", "run_us",
               "leak_ua", "comp"),
    "spur": ("ref_spur_dbc", "fb_lag_ps", "leak_ua", "comp"),
    "holdover": ("drift_pct", "step_pct", "fb_lag_ps", "leak_ua", "comp"),
}
HEADER = ("Corner", "Compensation", "Leakage (µA)", "Static phase error (ps)", "Within 5 ps from (µs)",
          "Reference spur (dBc)", "Holdover drift (%)", "Step at gating (%)")
LIMITS = ("Limit", "", "", "≤ 100", "", "≤ −35", "< 1", "reported")


class TableError(ValueError):
    pass


def run_key(folder):
    """Corner, compensation and set leakage of a run folder named as signoff sim names it,
    such as ss, ss_comp_0.0 or ss_leak_2e-06."""
    parts = folder.split("_")
    corner, rest = parts[0], parts[1:]
    if corner not in CORNERS or len(rest) % 2:
        raise TableError(f"run folder {folder!r} is not a corner and parameter pairs")
    params = {"comp": 1.0, "leak": 1e-6}
    for name, value in zip(rest[::2], rest[1::2]):
        if name not in params:
            raise TableError(f"run folder {folder!r} sets an unknown parameter {name}")
        try:
            params[name] = float(value)
        except ValueError:
            raise TableError(f"run folder {folder!r} gives {name} as {value!r}") from None
    if params["comp"] not in (0.0, 1.0):
        raise TableError(f"run folder {folder!r} sets comp to {params['comp']:g}")
    return corner, bool(params["comp"]), params["leak"]


def figures_of(text, bench, where="log"):
    """The bench's printed figures, or the reason that it gave none: its failure line."""
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in NEEDED[bench] if name not in found]
    if missing:
        failed = re.findall(rf"^{bench if bench != 'settle' else 'loop'} bench failed: (.+)$", text, re.M)
        if failed:
            return {"failed": failed[-1].strip()}
        raise TableError(f"{where} lacks {', '.join(missing)} and gives no failure line")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise TableError(f"{where} prints a figure that is not a number: {error}") from None


def read_runs(root):
    """{(corner, comp, leak): {bench: figures}} from every run folder under root/BENCH*/spec/BENCH/."""
    runs = {}
    for bench in BENCHES:
        logs = sorted(Path(root).glob(f"{bench}*/spec/{bench}/*/command.log"))
        if not logs:
            raise TableError(f"no {bench} run under {root}")
        for log in logs:
            key = run_key(log.parent.name)
            figures = figures_of(log.read_text(errors="replace"), bench, str(log))
            if "comp" in figures and bool(figures["comp"]) != key[1]:
                raise TableError(f"{log} prints comp = {figures['comp']:g} in a run folder of {key}")
            if runs.setdefault(key, {}).get(bench):
                raise TableError(f"two {bench} runs of {key}")
            runs[key][bench] = figures
    return runs


def cells(figures):
    """One row's figure cells; a bench that gave no figure says so with its reason."""
    missing = [bench for bench in BENCHES if bench not in figures]
    if missing:
        raise TableError(f"no {', '.join(missing)} run beside the others of a row")
    settle, spur, hold = (figures[bench] for bench in BENCHES)
    row = []
    if "failed" in settle:
        row += [f"no figure: {settle['failed']}", ""]
    else:
        error = f"{settle['error_ps']:+.1f}"
        if not settle["settle_locked"]:
            error += f", not settled by {settle['run_us']:.1f} µs (moved {settle['settle_moved_ps']:.1f} ps)"
        row.append(error)
        row.append(f"{settle['settle_time_us']:.2f}" if settle["settle_in_band"]
                   else f"not within 5 ps by {settle['run_us']:.1f} µs")
    for bench, text in ((spur, lambda f: [f"{f['ref_spur_dbc']:.1f}"]),
                        (hold, lambda f: [f"{f['drift_pct']:.3f}", f"{f['step_pct']:.3f}"])):
        width = 1 if bench is spur else 2
        if "failed" in bench:
            row += [f"no figure: {bench['failed']}"] + [""] * (width - 1)
        else:
            row += text(bench)
    return row


def leakage(figures):
    """The leakage that the runs measured at the lock, in µA, as the benches print it."""
    values = [bench["leak_ua"] for bench in figures.values() if "leak_ua" in bench]
    return f"{sum(values) / len(values):.3f}" if values else "not measured"


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def tables(runs):
    """Compensation on against off at each corner at 1 µA, and the leakage sweep at ss with it on."""
    side = []
    for corner in CORNERS:
        for comp in (True, False):
            figures = runs.get((corner, comp, 1e-6))
            if figures is None:
                raise TableError(f"no run at {corner} with the compensation {'on' if comp else 'off'}")
            side.append([corner, "on" if comp else "off", leakage(figures)] + cells(figures))
    sweep = []
    for amps in SWEEP:
        figures = runs.get(("ss", True, amps))
        if figures is None:
            raise TableError(f"no run at ss with {amps * 1e6:g} µA of leakage")
        sweep.append(["ss", "on", leakage(figures)] + cells(figures))
    return rst_table(side + [list(LIMITS)]), rst_table(sweep + [list(LIMITS)])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="make comp-off's run folder, build/comp_off")
    args = parser.parse_args()
    try:
        side, sweep = tables(read_runs(args.root))
    except (TableError, OSError) as error:
        print(f"comp_table: {error}", file=sys.stderr)
        return 1
    print("Compensation on against off, 1 µA of leakage:\n")
    print(side)
    print("\nLeakage at ss, compensation on:\n")
    print(sweep)
    if "no figure:" in side + sweep:
        print("comp_table: a bench gave no figure, as the tables say", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
