#!/usr/bin/env python3
"""Pump code table of stohold_ctrl"""

import argparse
import csv
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REFERENCE_HZ = 25e6
RATIOS = range(20, 29)
BANDS = range(8)
CODES = range(8)
# A Hz/V per unit of N: the plan's 100 uA x 260 MHz/V / 25. tt and ss choose the same bands
# with gains about 1.3x apart, so one code per (N, band) leaves the product 20 to 30 % off
# at those corners; the crossover moves less, because R1 is high where the gain is low.
TARGET_PRODUCT = 100e-6 * 260e6 / 25
QUANTITIES = ("band_hz", "gain_hz_per_v", "pump_a")


class TableError(ValueError):
    pass


def read_data(path):
    """Return {quantity: {corner: [value by index]}} from the data file."""
    data = {quantity: {} for quantity in QUANTITIES}
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["quantity", "corner", "index", "value"]:
        raise TableError(f"{path}: header must be quantity,corner,index,value")
    for row in reader:
        try:
            quantity, corner = row["quantity"], row["corner"]
            index, value = int(row["index"]), float(row["value"])
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}: bad row {row}") from error
        if quantity not in data or not 0 <= index < 8 or not value > 0:
            raise TableError(f"{path}: bad row {row}")
        data[quantity].setdefault(corner, {})[index] = value
    corners = set(data["band_hz"])
    if not corners:
        raise TableError(f"{path}: no data")
    for quantity in QUANTITIES:
        if set(data[quantity]) != corners:
            raise TableError(f"{path}: {quantity} does not cover the corners {sorted(corners)}")
        for corner, values in data[quantity].items():
            if sorted(values) != list(range(8)):
                raise TableError(f"{path}: {quantity} at {corner} needs indices 0 to 7")
            data[quantity][corner] = [values[i] for i in range(8)]
    return data


def corner_speeds(data):
    """Corners in order of speed, each with its band frequencies relative to tt."""
    typical = data["band_hz"]["tt"]
    speeds = []
    for corner, bands in data["band_hz"].items():
        speed = math.exp(sum(math.log(f / t) for f, t in zip(bands, typical)) / len(bands))
        speeds.append((speed, corner))
    return sorted(speeds)


def interpolate(speeds, values, speed):
    """Piecewise-linear in speed, held at the end corners."""
    if speed <= speeds[0][0]:
        return values[speeds[0][1]]
    for (low, low_corner), (high, high_corner) in zip(speeds, speeds[1:]):
        if speed <= high:
            share = (speed - low) / (high - low)
            return values[low_corner] + share * (values[high_corner] - values[low_corner])
    return values[speeds[-1][1]]


def corner_error(data, corner, ratio, band, code):
    """Icp * Kvco / N error of one code at one corner, the gain scaled to the target."""
    target = ratio * REFERENCE_HZ
    gain = data["gain_hz_per_v"][corner][band] * target / data["band_hz"][corner][band]
    return data["pump_a"][corner][code] * gain / ratio / TARGET_PRODUCT - 1


def entry(data, speeds, ratio, band):
    """Pump code and its Icp * Kvco / N error for one (N, band) entry.

    The controller knows the process only through the band that the search
    chose for N. Where measured corners choose this band for N, the code is the
    one whose worst error over those corners is least. Elsewhere the ring's
    speed is inferred from the target and the band's typical frequency, and the
    gain and pump currents are interpolated between the corners at that speed.
    """
    target = ratio * REFERENCE_HZ
    choosers = [corner for _, corner in speeds if nearest_band(data["band_hz"][corner], target) == band]
    if choosers:
        def worst(code):
            return max(abs(math.log1p(corner_error(data, corner, ratio, band, code))) for corner in choosers)
        code = min(CODES, key=worst)
        return code, max((corner_error(data, corner, ratio, band, code) for corner in choosers), key=abs)
    speed = target / data["band_hz"]["tt"][band]
    slope = {corner: data["gain_hz_per_v"][corner][band] / data["band_hz"][corner][band] for _, corner in speeds}
    gain = interpolate(speeds, slope, speed) * target
    best = None
    for code in CODES:
        current = interpolate(speeds, {c: data["pump_a"][c][code] for _, c in speeds}, speed)
        error = current * gain / ratio / TARGET_PRODUCT - 1
        if best is None or abs(math.log1p(error)) < abs(math.log1p(best[1])):
            best = (code, error)
    return best


def nearest_band(bands, target):
    return min(BANDS, key=lambda band: abs(math.log(bands[band] / target)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default=HERE / "icp_table.csv")
    parser.add_argument("--out", default=HERE / "icp_table.svh")
    args = parser.parse_args()

    # read the measured figures
    print(f"icp_table: reading {args.data}")
    data = read_data(args.data)
    speeds = corner_speeds(data)
    print("icp_table: corner speeds " + ", ".join(f"{c} {s:.3f}" for s, c in speeds))

    # fill every (N, band) entry
    table = {(ratio, band): entry(data, speeds, ratio, band) for ratio in RATIOS for band in BANDS}

    # check the entries that the search reaches at each corner
    worst = 0.0
    for _, corner in speeds:
        for ratio in RATIOS:
            target = ratio * REFERENCE_HZ
            band = nearest_band(data["band_hz"][corner], target)
            code = table[(ratio, band)][0]
            gain = data["gain_hz_per_v"][corner][band] * target / data["band_hz"][corner][band]
            error = data["pump_a"][corner][code] * gain / ratio / TARGET_PRODUCT - 1
            worst = max(worst, abs(error))
            print(f"icp_table: {corner} N = {ratio} band {band} code {code} Icp*Kvco/N error {100 * error:+.1f} %")
    print(f"icp_table: worst Icp*Kvco/N error over corners and N {100 * worst:.1f} %")

    # write the include
    lines = ["// Generated by rtl/icp_table.py from rtl/icp_table.csv; do not edit",
             "function automatic logic [2:0] icp_lookup(input logic [4:0] divide, input logic [2:0] bank);",
             "  case ({divide, bank})"]
    for (ratio, band), (code, _) in table.items():
        lines.append(f"    {{5'd{ratio}, 3'd{band}}}: icp_lookup = 3'd{code};")
    lines += ["    default: icp_lookup = 3'd0;", "  endcase", "endfunction", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"icp_table: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
