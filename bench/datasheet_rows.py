#!/usr/bin/env python3
"""The datasheet's table of every row, from a sign-off run's values"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
# what each bench simulates
SOURCES = {
    "loop": "loop bench, extracted ring with schematics",
    "holdover": "holdover bench, extracted ring with schematics",
    "spur": "spur bench, extracted ring with schematics",
    "ring": "ring bench, extracted ring with schematics",
    "phases": "phases bench, extracted ring with schematics, 30 mismatch samples",
    "search": "search bench, extracted ring with schematics, 4 mismatch samples",
    "divider": "divider bench, extracted ring with schematics",
    "jitter": "jitter bench, extracted ring with schematics (estimate)",
    "margin": "margin bench, block runs of the extracted ring and schematics through the linear model",
    "model": "model, on block runs of the extracted ring and schematics",
    "pfd": "PFD bench, schematic",
    "logic": "controller RTL around the model",
    "flow": "controller through the stock flow, routed",
}
UNITS = {"us": "µs", "deg": "°"}


class RowsError(ValueError):
    pass


def read_rows(config, root="."):
    """Every [[spec]] row of a configuration and the files that it includes, in order.
    Included paths are relative to the project's root, as signoff reads them."""
    rows, seen = [], set()

    def visit(path):
        if path in seen:
            raise RowsError(f"{path} is included twice")
        seen.add(path)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            visit(Path(root) / data["include"])
        rows.extend(data.get("spec", []))

    visit(Path(config))
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RowsError("a row name appears twice")
    return rows


def read_values(path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path} has no row, where and value columns")
        for record in reader:
            # a statistic row's place reads "tt, 3sigma of 30 samples" and gives mean - 3 sigma and mean + 3 sigma
            corner = record["where"].split()[0].rstrip(",") if record["where"] else ""
            if corner not in CORNERS:
                raise RowsError(f"{path}: row {record['row']} at {record['where']!r}, not at a corner")
            try:
                value = float(record["value"])
            except ValueError:
                raise RowsError(f"{path}: row {record['row']} gives {record['value']!r}") from None
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def margin(row, value):
    """Distance of one figure from the row's nearer limit, positive where it holds."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def worst(row, values):
    """The figure with the least margin, or for a row with no limit the largest."""
    if "min" not in row and "max" not in row:
        return max(values)
    return min(values, key=lambda value: margin(row, value))


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    text = " and ".join(parts) if parts else "reported"
    if unit and parts:
        text += f" {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def table(rows, values):
    """List-table lines: each row's worst figure at each corner, its least margin and source."""
    header = ["Row", "Limit", "tt", "ss", "ff", "Least margin", "Source"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 20 12 9 9 9 11 30", ""]
    body = []
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise RowsError(f"row {row['name']} has no value in the run")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise RowsError(f"row {row['name']} comes from bench {bench}, which has no source text")
        cells, least = [], None
        for corner in CORNERS:
            if corner not in found:
                cells.append("")
                continue
            figure = worst(row, found[corner])
            samples = len(found[corner])
            cells.append(number(figure) + (f" (worst of {samples})" if samples > 1 else ""))
            distance = margin(row, figure)
            if distance is not None and (least is None or distance < least):
                least = distance
        unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
        counts = not unit and all(value == int(value) for corner in found.values() for value in corner)
        if least is None:
            spare = ""
        elif counts:
            spare = "count or flag"
        elif unit:
            spare = f"{number(least)} {unit}"
        else:
            spare = number(least)
        about = row.get("about", "")
        body.append([f"``{row['name']}``: {about}", limit_text(row)] + cells + [spare, SOURCES[bench]])
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="the sign-off configuration, signoff/stohold.toml")
    parser.add_argument("values", help="the run's spec/values.csv")
    parser.add_argument("out", help="the rst file to write")
    parser.add_argument("--run", required=True, help="the words that name the run")
    args = parser.parse_args()
    try:
        text = table(read_rows(args.config), read_values(args.values))
    except (RowsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    head = (".. Generated by bench/datasheet_rows.py from a sign-off run's values.csv; do not edit.\n\n"
            f"Every row of the sign-off from {args.run}. Each corner's figure is the worst over the "
            "temperature ends, divide ratios or mismatch samples that the row runs there, and the least "
            "margin is the distance of the worst figure from its nearer limit, in the row's unit.\n\n")
    Path(args.out).write_text(head + text)
    print(f"datasheet_rows: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
