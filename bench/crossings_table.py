#!/usr/bin/env python3
"""The crossings' results table, from make crossings' runs"""

import argparse
import re
import sys
from pathlib import Path

BENCHES = ("pfd", "ring", "divider", "holdover", "spur", "model", "loop")
CORNERS = ("ss_cold", "ff_hot", "ff_rc_high", "ss_rc_low")
CORNER_TEXT = {
    "ss_cold": "ss, 1.71 V, −40 °C, res and cap high",
    "ff_hot": "ff, 1.71 V, 125 °C, res and cap low",
    "ff_rc_high": "ff, 1.89 V, −40 °C, res and cap high",
    "ss_rc_low": "ss, 1.71 V, 125 °C, res and cap low",
}
ROW = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the (\w+))?: (.+)$")
VERDICT = re.compile(r"^(\S+)(?: ([^\s(]+))? \(([^)]*)\) at ([^;]+?)(?:;.*)?$")
RUN = re.compile(r"^(\w+) ([^:]+): (.+)$")
SPAN = re.compile(r"^\d+\.\.\d+$")
FAILED = re.compile(r"^the command of bench \w+ exited with \d+: (.+?)(?:; see \S+)?$")


class TableError(ValueError):
    pass


def read_log(text, bench, corner, where="log"):
    """Rows as signoff judged them, each run's figures or failure, and the bench's CPU seconds."""
    rows, runs = {}, {}
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            name, status, netlist, rest = row.groups()
            if name in rows:
                raise TableError(f"{where} judges row {name} twice")
            rows[name] = judged(status, netlist, rest, corner, where)
            continue
        run = RUN.match(line)
        if not run or run.group(1) != bench:
            continue
        folder, body = run.group(2), run.group(3)
        if folder != corner and not folder.startswith(corner + " "):
            raise TableError(f"{where} holds a {bench} run at {folder}, not at {corner}")
        failed = FAILED.match(body)
        if failed:
            runs[folder] = {"failed": failed.group(1).strip()}
            continue
        try:
            runs[folder] = {key: value if SPAN.match(value) else float(value) for key, value in
                            (pair.split("=", 1) for pair in body.split(", "))}
        except ValueError:
            raise TableError(f"{where} has an unreadable run line: {line!r}") from None
    if not runs:
        raise TableError(f"{where} holds no {bench} run at {corner}")
    if not rows:
        raise TableError(f"{where} judges no row")
    failed = [folder for folder, figures in runs.items() if "failed" in figures]
    if len(failed) < len(runs):
        missing = [folder for folder, figures in runs.items() if "failed" not in figures and "cpu_s" not in figures]
        if missing:
            raise TableError(f"{where}: the {bench} run at {', '.join(missing)} prints no cpu_s")
    cpu = sum(figures.get("cpu_s", 0.0) for figures in runs.values())
    return rows, runs, cpu


def judged(status, netlist, rest, corner, where):
    """One row's status, figure with its unit, limit and place, as signoff printed them."""
    if status == "not measured":
        return {"status": status, "text": rest}
    verdict = VERDICT.match(rest)
    if not verdict:
        raise TableError(f"{where} has a row line that cannot be read: {rest!r}")
    value, unit, limit, place = verdict.groups()
    if place != corner and not place.startswith(corner + " "):
        raise TableError(f"{where} judges a row at {place}, not at {corner}")
    try:
        float(value)
    except ValueError:
        raise TableError(f"{where} gives a row's figure as {value!r}") from None
    return {"status": status, "value": value, "unit": unit or "", "limit": limit, "place": place,
            "netlist": netlist}


def read_runs(root):
    """{bench: {corner: (rows, runs, cpu)}} from root/BENCH/CORNER.log."""
    results = {}
    for bench in BENCHES:
        for corner in CORNERS:
            log = Path(root) / bench / f"{corner}.log"
            if not log.is_file():
                raise TableError(f"no {bench} run at {corner}: {log} is missing")
            results.setdefault(bench, {})[corner] = read_log(log.read_text(errors="replace"), bench, corner, str(log))
    return results


def cell(row):
    if row["status"] == "not measured":
        return f"not measured: {row['text']}"
    place = row["place"].split(" temp=")
    at = f" at {place[1]} °C" if len(place) == 2 else ""
    return f"{row['value']} {row['unit']}".strip() + f", {row['status']}{at}"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" if text else "     -" for text in row[1:]]
    return "\n".join(lines)


def tables(results):
    """The rows of every bench at every crossing, the failed runs and the CPU time."""
    rows, failures, misses = [], [], []
    for bench in BENCHES:
        names = []
        for corner in CORNERS:
            names += [name for name in results[bench][corner][0] if name not in names]
        for name in names:
            limit = next((found[0][name]["limit"] for found in results[bench].values()
                          if name in found[0] and "limit" in found[0][name]), "")
            line = [f"``{name}``", bench, limit]
            for corner in CORNERS:
                row = results[bench][corner][0].get(name)
                if row is None:
                    line.append("not judged")
                    misses.append(f"{name} at {corner}: not judged")
                    continue
                line.append(cell(row))
                if row["status"] in ("missed", "not measured"):
                    misses.append(f"{name} at {corner}: {cell(row)}")
            rows.append(line)
        for corner in CORNERS:
            for folder, figures in results[bench][corner][1].items():
                if "failed" in figures:
                    failures.append([bench, folder, figures["failed"]])
    cpu = [[bench] + [f"{results[bench][corner][2]:.0f} s" for corner in CORNERS]
           + [f"{sum(results[bench][corner][2] for corner in CORNERS):.0f} s"] for bench in BENCHES]
    total = sum(results[bench][corner][2] for bench in BENCHES for corner in CORNERS)
    header = ["Row", "Bench", "Limit"] + list(CORNERS)
    text = rst_table(header, rows)
    if failures:
        text += "\n\nRuns that failed:\n\n" + rst_table(["Bench", "Run", "Reason"], failures)
    text += ("\n\nCPU time of each bench, as it printed it:\n\n"
             + rst_table(["Bench"] + list(CORNERS) + ["All"], cpu)
             + f"\n\nThe benches took {total:,.0f} s of CPU in all.\n")
    return text, misses + [f"{bench} failed at {folder}: {reason}" for bench, folder, reason in failures]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="make crossings' run folder, build/crossings")
    parser.add_argument("out", help="the table's rst file")
    parser.add_argument("--run", required=True, help="the words that name the run, such as its commit")
    args = parser.parse_args()
    try:
        text, misses = tables(read_runs(args.root))
    except (TableError, OSError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    corners = "\n".join(f"* ``{corner}``: {CORNER_TEXT[corner]}" for corner in CORNERS)
    head = (".. Generated by bench/crossings_table.py from make crossings' logs; do not edit.\n\n"
            f"Results of ``make crossings`` ({args.run}). The corners:\n\n{corners}\n\n"
            "Each cell is the figure and signoff's verdict on it at that corner, for the ring "
            "the worse of −40 and 125 °C with the temperature it was read at. The loop, holdover, spur, "
            "ring and divider benches simulate the extracted ring with the schematics of the other "
            "blocks, the PFD bench the schematics, and the model bench the model on block runs of "
            "the same netlists.\n\n")
    Path(args.out).write_text(head + text)
    print(f"crossings_table: wrote {args.out}")
    for miss in misses:
        print(f"crossings_table: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
