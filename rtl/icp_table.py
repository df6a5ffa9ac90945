#!/usr/bin/env python3
"""Pump code table of stohold_ctrl"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
import blocks  # noqa: E402
import loop as bench_loop  # noqa: E402

model_loop = bench_loop.model_loop

REFERENCE_HZ = 25e6
RATIOS = range(20, 29)
BANDS = range(8)
CODES = range(8)
# The ring's frequency bends with temperature: at ff, 27 C a straight line between the ends
# read every band 2.5 % slow. Each quantity is therefore a parabola through three nodes.
NODES = (-40.0, 27.0, 125.0)
COLD, HOT = NODES[0], NODES[-1]
TEMP_STEP = 5.0
# A part's ring differs from the table's by its mismatch, about 2.5 % sigma of each band's
# frequency in the search bench's samples, and every search window reads its count rounded
# down or up. A band counts as reached wherever the search can land on it with the whole
# ring up to two sigma fast or slow.
MISMATCH_SIGMA = 0.025
MISMATCH_SPAN = 2 * MISMATCH_SIGMA
FC_LOW, FC_HIGH, MARGIN_MIN = 0.5e6, 2.0e6, 50.0
# Every chosen point keeps 5 % inside the crossover window and one degree above the margin,
# for the model bench's own block reads and the interpolation between the temperature ends.
FC_GUARD = 0.05
MARGIN_GUARD = 1.0
# The crossover that an entry's points are centred on, the window's middle by ratio
TARGET_FC = 1.0e6
# Where no code keeps every point inside the guards, a degree of margin counts as much as
# a tenth of an e-fold of crossover.
DEGREES_PER_NEPER = 10.0
# The model bench judges every N at these temperatures alone
SIGNOFF_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
# Icp Kvco / N of the plan, printed as the spread's reference
PLAN_PRODUCT = 100e-6 * 260e6 / 25
HEADER = ["quantity", "corner", "temp", "index", "value"]
SIZES = {"vdd_v": 1, "tune_v": 3, "band_low_hz": 8, "band_vcm_hz": 8, "band_high_hz": 8, "pump_a": 8, "comp_a": 8,
         "vcm_v": 1, "r1_ohm": 1, "c1_f": 1, "c2_f": 1, "ccl_f": 1, "gcl_s": 1}


class TableError(ValueError):
    pass


def read_data(path):
    """{(corner, temp): record} from the data file, every quantity in SI units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    if next(reader, None) != HEADER:
        raise TableError(f"{path}: header must be {','.join(HEADER)}")
    raw = {}
    for row in reader:
        try:
            quantity, corner, temp, index, value = row
            temp, index, value = float(temp), int(index), float(value)
        except ValueError:
            raise TableError(f"{path}: bad row {row}") from None
        if quantity not in SIZES or not 0 <= index < SIZES[quantity] or not math.isfinite(value):
            raise TableError(f"{path}: bad row {row}")
        if quantity != "tune_v" and not value > 0:
            raise TableError(f"{path}: {quantity} must be positive in row {row}")
        values = raw.setdefault((corner, temp), {}).setdefault(quantity, {})
        if index in values:
            raise TableError(f"{path}: {quantity} at {corner}, {temp:g} C, index {index} given twice")
        values[index] = value
    if not raw:
        raise TableError(f"{path}: no data")

    # every quantity whole at every corner and temperature
    data = {}
    for key, quantities in raw.items():
        for quantity, size in SIZES.items():
            if sorted(quantities.get(quantity, {})) != list(range(size)):
                raise TableError(f"{path}: {quantity} at {key[0]}, {key[1]:g} C needs indices 0 to {size - 1}")
        get = {quantity: [quantities[quantity][index] for index in range(size)] for quantity, size in SIZES.items()}
        if not get["tune_v"][0] < get["tune_v"][1] < get["tune_v"][2]:
            raise TableError(f"{path}: tune_v at {key[0]}, {key[1]:g} C does not rise")
        data[key] = {
            "vdd": get["vdd_v"][0], "volts": np.array(get["tune_v"]),
            "bands": np.array([get["band_low_hz"], get["band_vcm_hz"], get["band_high_hz"]]).T,
            "pump": np.array(get["pump_a"]), "comp": np.array(get["comp_a"]), "vcm": get["vcm_v"][0],
            "r1": get["r1_ohm"][0], "c1": get["c1_f"][0], "c2": get["c2_f"][0], "ccl": get["ccl_f"][0],
            "gcl": get["gcl_s"][0],
        }
    for corner in {corner for corner, _ in data}:
        missing = [f"{temp:g}" for temp in NODES if (corner, temp) not in data]
        if missing:
            raise TableError(f"{path}: {corner} lacks the nodes at {', '.join(missing)} C")
    return data


def corners_of(data):
    order = {"tt": 0, "ss": 1, "ff": 2}
    return sorted({corner for corner, _ in data}, key=lambda corner: (order.get(corner, 9), corner))


def at_temperature(data, corner, temp):
    """A corner's record at temp, every quantity on the parabola through its three nodes."""
    if not COLD <= temp <= HOT:
        raise TableError(f"{temp:g} C lies outside {COLD:g} to {HOT:g} C")
    records = [data[(corner, node)] for node in NODES]
    weights = [math.prod((temp - other) / (node - other) for other in NODES if other != node) for node in NODES]
    return {name: sum(weight * record[name] for weight, record in zip(weights, records)) for name in records[0]}


def searched_bands(record, ratio, window, band_step):
    """Bands on which the search can end and go on to acquisition with the ring as measured."""
    return blocks.landing_bands(lambda band: record["bands"][band][1], ratio, window, band_step)


def landing_scales(record, ratio, window, band_step, span=MISMATCH_SPAN):
    """{band: (slowest, fastest)} of the ring's scale, within 1 - span to 1 + span, over
    which the search can land on each band for N.

    The bands that the search can reach change only where a band's expected count passes a
    whole number, so the search is followed once between each two such scales."""
    at_vcm = np.asarray(record["bands"], float)[:, 1]
    if at_vcm.size != len(BANDS) or not np.all(at_vcm > 0):
        raise TableError(f"a record needs every band running at vcm, not {at_vcm}")
    low, high = 1 - span, 1 + span
    edges = {low, high}
    for freq in at_vcm:
        unit = ratio * REFERENCE_HZ / (window * freq)
        edges |= {count * unit for count in range(math.ceil(low / unit), math.floor(high / unit) + 1)}
    edges = sorted(edges)
    found = {}
    for start, stop in zip(edges, edges[1:]):
        if stop - start < 1e-12:
            continue
        scale = (start + stop) / 2
        for band in blocks.landing_bands(lambda band: scale * at_vcm[band], ratio, window, band_step):
            slowest, fastest = found.get(band, (start, stop))
            found[band] = (min(slowest, start), max(fastest, stop))
    return found


def scaled(record, scale):
    """The record with every band's frequency times scale."""
    return record | {"bands": record["bands"] * scale}


def loop_point(record, ratio, band, code):
    """The linear loop of one code at one record's lock point for N: crossover, margin and Icp Kvco / N.

    The band's curve is read as the model reads it, the cubic fit of its three points."""
    table = bench_loop.tuning_table(record["volts"], record["bands"][band])
    vctrl, kvco = model_loop.table_point(table["volts"], table["hz"], ratio * REFERENCE_HZ, band)
    icp = record["pump"][code]
    terms = model_loop.loop_terms(icp, kvco, record["r1"], record["c1"], record["c2"], record["gcl"],
                                  icp / record["comp"][code], record["ccl"], ratio, REFERENCE_HZ)
    fc, margin = model_loop.stability(terms, REFERENCE_HZ)
    return {"fc": fc, "margin": margin, "product": icp * kvco / ratio, "kvco": kvco, "icp": icp, "vctrl": vctrl}


def shortfall(result):
    """How far a point lies outside the guarded window and margin, in e-folds; at most 0 inside."""
    return max(math.log(FC_LOW * (1 + FC_GUARD) / result["fc"]), math.log(result["fc"] * (1 + FC_GUARD) / FC_HIGH),
               (MARGIN_MIN + MARGIN_GUARD - result["margin"]) / DEGREES_PER_NEPER)


def choose(results):
    """The code for one entry from {code: [result at each point]}, and whether it keeps every guard.

    Of the codes that keep every point inside the guards, the one whose points lie nearest
    TARGET_FC at their worst; with none, the one whose worst point lies least outside."""
    if not results or any(not points for points in results.values()):
        raise TableError("an entry needs results at one or more points for every code")
    inside = [code for code, points in results.items() if max(map(shortfall, points)) <= 0]
    if inside:
        return min(inside, key=lambda code: (max(abs(math.log(point["fc"] / TARGET_FC)) for point in results[code]),
                                             code)), True
    return min(results, key=lambda code: (max(map(shortfall, results[code])), code)), False


def entry_points(data, temps, window, band_step):
    """{(N, band): [(corner, temp, scale)]} of every corner, temperature and ring scale at
    which the search can end on that band for N: the slowest and fastest ring that lands
    there, and the nominal ring where it does."""
    points = {}
    for corner in corners_of(data):
        for temp in temps:
            record = at_temperature(data, corner, temp)
            for ratio in RATIOS:
                for band, (slowest, fastest) in sorted(landing_scales(record, ratio, window, band_step).items()):
                    scales = sorted({slowest, fastest} | ({1.0} if slowest <= 1.0 <= fastest else set()))
                    points.setdefault((ratio, band), []).extend((corner, temp, scale) for scale in scales)
    return points


def stand_in(data, temps, ratio, band):
    """For an entry that no corner reaches, the record whose band lies nearest N fref at vcm,
    its curve scaled to cross N fref at vcm."""
    target = ratio * REFERENCE_HZ
    candidates = [(corner, temp) for corner in corners_of(data) for temp in temps]
    corner, temp = min(candidates, key=lambda key: abs(math.log(
        at_temperature(data, *key)["bands"][band][1] / target)))
    record = at_temperature(data, corner, temp)
    record["bands"] = record["bands"].copy()
    record["bands"][band] = record["bands"][band] * target / record["bands"][band][1]
    return corner, temp, record


def build(data, temps=None):
    """Every (N, band) entry: its code, whether it keeps the guards, its points' results, and
    the points at which the landing band misses N fref on its curve."""
    temps = list(np.arange(COLD, HOT + TEMP_STEP / 2, TEMP_STEP)) if temps is None else temps
    band_step, window = blocks.controller_constants()
    reached = entry_points(data, temps, window, band_step)
    records = {}
    table = {}
    for ratio in RATIOS:
        for band in BANDS:
            if (ratio, band) in reached:
                keys = reached[(ratio, band)]
                for corner, temp, _ in keys:
                    if (corner, temp) not in records:
                        records[(corner, temp)] = at_temperature(data, corner, temp)
                chosen = [scaled(records[(corner, temp)], scale) for corner, temp, scale in keys]
                reach = "reached"
            else:
                corner, temp, record = stand_in(data, temps, ratio, band)
                keys, chosen, reach = [(corner, temp, 1.0)], [record], "stand-in"
            results, misses = {}, []
            for code in CODES:
                results[code] = []
                for key, record in zip(keys, chosen):
                    try:
                        results[code].append(loop_point(record, ratio, band, code)
                                             | {"corner": key[0], "temp": key[1], "scale": key[2]})
                    except model_loop.LoopError:
                        if code == CODES[0]:
                            misses.append(key)
            if not results[CODES[0]]:
                # the band's curve misses N fref everywhere; the ring bench's reach rows judge that
                corner, temp, record = stand_in(data, temps, ratio, band)
                results = {code: [loop_point(record, ratio, band, code) | {"corner": corner, "temp": temp, "scale": 1.0}]
                           for code in CODES}
                reach = "stand-in"
            code, kept = choose(results)
            table[(ratio, band)] = {"code": code, "kept": kept, "reach": reach, "points": results[code],
                                    "misses": misses if reach == "reached" else []}
    return table


def check(data, table):
    """The interpolated record against each direct run between the ends: band frequencies
    at vcm, gains there, and the table's loop at every N that the search sends to a band."""
    band_step, window = blocks.controller_constants()
    lines = []
    for corner, temp in sorted(key for key in data if key[1] not in NODES):
        direct, between = data[(corner, temp)], at_temperature(data, corner, temp)
        lines.append(f"check at {corner}, {temp:g} C: direct run against the interpolation between the nodes")
        for band in BANDS:
            gains = []
            for record in (direct, between):
                fit = np.polyfit(record["volts"], record["bands"][band], 2)
                gains.append(np.polyval(np.polyder(fit), record["volts"][1]))
            lines.append(f"  band {band} at vcm: {direct['bands'][band][1] / 1e6:7.1f} against "
                         f"{between['bands'][band][1] / 1e6:7.1f} MHz, gain {gains[0] / 1e6:5.0f} against "
                         f"{gains[1] / 1e6:5.0f} MHz/V")
        for ratio in RATIOS:
            for band in sorted(searched_bands(direct, ratio, window, band_step) | searched_bands(between, ratio, window,
                                                                                                      band_step)):
                code = table[(ratio, band)]["code"]
                try:
                    one, two = (loop_point(record, ratio, band, code) for record in (direct, between))
                except model_loop.LoopError as error:
                    lines.append(f"  N = {ratio}, band {band}, code {code}: {error}")
                    continue
                lines.append(f"  N = {ratio}, band {band}, code {code}: fc {one['fc'] / 1e6:.3f} against "
                             f"{two['fc'] / 1e6:.3f} MHz, margin {one['margin']:.1f} against {two['margin']:.1f} deg")
    return lines


def summary(table):
    """The spread of Icp Kvco / N, of the crossover and of the margin over every reached
    point, and the point of each extreme."""
    points = [point | {"ratio": ratio, "band": band, "code": entry["code"]}
              for (ratio, band), entry in table.items() if entry["reach"] == "reached" for point in entry["points"]]
    if not points:
        raise TableError("no entry is reached at any corner")
    nominal = [point for point in points if point["scale"] == 1.0]
    return {
        "product_low": min(point["product"] for point in points) / PLAN_PRODUCT,
        "product_high": max(point["product"] for point in points) / PLAN_PRODUCT,
        "fc_low": min(point["fc"] for point in points),
        "fc_high": max(point["fc"] for point in points),
        "margin_low": min(point["margin"] for point in points),
        "least": max(points, key=shortfall),
        "least_nominal": max(nominal, key=shortfall),
        "least_between": max((point for point in points if SIGNOFF_TEMPS.get(point["corner"]) != point["temp"]),
                             key=shortfall),
        "highest_product": max(points, key=lambda point: point["product"]),
        "lowest_product": min(points, key=lambda point: point["product"]),
        "highest_fc": max(points, key=lambda point: point["fc"]),
        "highest_fc_nominal": max(nominal, key=lambda point: point["fc"]),
        "lowest_fc": min(points, key=lambda point: point["fc"]),
        "lowest_margin": min(points, key=lambda point: point["margin"]),
        "lowest_margin_nominal": min(nominal, key=lambda point: point["margin"]),
    }


def where(point):
    """A point's place and loop in words."""
    ring = "nominal ring" if point["scale"] == 1.0 else f"ring {100 * (point['scale'] - 1):+.2f} %"
    return (f"{point['corner']}, {point['temp']:g} C, N = {point['ratio']}, band {point['band']}, {ring}, code "
            f"{point['code']}: fc {point['fc'] / 1e6:.3f} MHz, margin {point['margin']:.1f} deg, Icp Kvco / N "
            f"{point['product'] / PLAN_PRODUCT:.2f} of the plan's")


def svh_lines(table):
    lines = ["// Generated by rtl/icp_table.py from rtl/icp_table.csv; do not edit",
             "function automatic logic [2:0] icp_lookup(input logic [4:0] divide, input logic [2:0] bank);",
             "  case ({divide, bank})"]
    for (ratio, band), entry in sorted(table.items()):
        lines.append(f"    {{5'd{ratio}, 3'd{band}}}: icp_lookup = 3'd{entry['code']};")
    return lines + ["    default: icp_lookup = 3'd0;", "  endcase", "endfunction", ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default=HERE / "icp_table.csv")
    parser.add_argument("--out", default=HERE / "icp_table.svh")
    args = parser.parse_args()

    # read the measured figures
    print(f"icp_table: reading {args.data}", flush=True)
    try:
        data = read_data(args.data)
    except TableError as error:
        print(f"icp_table: {error}", file=sys.stderr)
        return 1
    print("icp_table: corners " + ", ".join(corners_of(data)) + f", {COLD:g} to {HOT:g} C in {TEMP_STEP:g} C steps, "
          f"every search window's count rounded down or up, the ring within +-{100 * MISMATCH_SPAN:g} % "
          f"({MISMATCH_SPAN / MISMATCH_SIGMA:g} sigma of mismatch)", flush=True)

    # choose every entry's code
    table = build(data)
    for (ratio, band), entry in sorted(table.items()):
        points = entry["points"]
        fcs = [point["fc"] / 1e6 for point in points]
        products = [point["product"] / PLAN_PRODUCT for point in points]
        status = "" if entry["kept"] else ", OUTSIDE THE GUARDS"
        print(f"icp_table: N = {ratio} band {band}: code {entry['code']}, {entry['reach']} at {len(points)} points, "
              f"fc {min(fcs):.3f} to {max(fcs):.3f} MHz, margin {min(point['margin'] for point in points):.1f} deg "
              f"or more, Icp Kvco / N {min(products):.2f} to {max(products):.2f} of the plan's{status}", flush=True)

    # spread, extremes and the check against the direct runs
    spread = summary(table)
    print(f"icp_table: Icp Kvco / N over every reached point {spread['product_low']:.2f} to "
          f"{spread['product_high']:.2f} of the plan's; crossover {spread['fc_low'] / 1e6:.3f} to "
          f"{spread['fc_high'] / 1e6:.3f} MHz; margin {spread['margin_low']:.1f} deg or more", flush=True)
    for name in ("least", "least_nominal", "least_between", "highest_product", "lowest_product", "highest_fc",
                 "highest_fc_nominal", "lowest_fc", "lowest_margin", "lowest_margin_nominal"):
        print(f"icp_table: {name.replace('_', ' ')}: {where(spread[name])}", flush=True)
    for line in check(data, table):
        print(f"icp_table: {line}", flush=True)
    misses = {key: entry["misses"] for key, entry in table.items() if entry["misses"]}
    for (ratio, band), keys in sorted(misses.items()):
        print(f"icp_table: N = {ratio} band {band} misses N fref on its curve at {len(keys)} landing points, such as "
              + ", ".join(f"{corner} {temp:g} C ring {100 * (scale - 1):+.2f} %" for corner, temp, scale in keys[:3]),
              flush=True)
    outside = [key for key, entry in table.items() if not entry["kept"] and entry["reach"] == "reached"]
    if outside:
        print(f"icp_table: {len(outside)} reached entries keep no guard at every point: {sorted(outside)}", flush=True)

    # write the include
    Path(args.out).write_text("\n".join(svh_lines(table)))
    print(f"icp_table: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
