#!/usr/bin/env python3
"""Stohold pump currents and compensation null at every core code"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import pfd  # noqa: E402
from blocks import BenchError  # noqa: E402

# The lock points of the search lie within 0.6 to 1.1 V.
LEVELS = (0.6, 0.85, 1.1)
FIXED = blocks.FIXED_QUARTERS


def code_table(codes, dc, charge):
    """Each code's quarter units, currents, alpha and the main pump's net current at the
    compensation null, from the DC run dc (lists in the order of codes) and the charge runs
    {code: {"main": ..., "comp": ...}}.

    The unit is the main pump's current of one quarter unit fitted through zero over every
    code, as the PFD bench fits it, so the error of a code is its current's distance from q units."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise BenchError(f"the codes {codes} are empty or repeat")
    lengths = {len(dc[name]) for name in ("icp", "icomp", "main_up", "main_dn")}
    if lengths != {len(codes)}:
        raise BenchError(f"the DC run holds {sorted(lengths)} currents for {len(codes)} codes")
    missing = [code for code in codes if code not in charge]
    if missing:
        raise BenchError(f"no charge run at codes {missing}")
    icp, icomp = np.asarray(dc["icp"], float), np.asarray(dc["icomp"], float)
    if not np.all(np.isfinite(icp)) or not np.all(np.isfinite(icomp)) or icp.min() <= 0 or icomp.min() <= 0:
        raise BenchError("a code gives no current or an unreadable one")
    quarters = FIXED + np.asarray(codes, float)
    unit = pfd.code_unit(quarters, icp)
    rows = []
    for index, code in enumerate(codes):
        _, net = blocks.comp_null(charge[code]["main"], charge[code]["comp"])
        up, dn = dc["main_up"][index], dc["main_dn"][index]
        rows.append({"code": code, "q": FIXED + code, "icp": float(icp[index]), "icomp": float(icomp[index]),
                     "alpha": float(icp[index] / icomp[index]),
                     "unit_error": float(icp[index] / (quarters[index] * unit) - 1),
                     "mismatch": float((up - dn) / ((up + dn) / 2)),
                     "q_main": charge[code]["main"][0], "q_comp": charge[code]["comp"][0], "net": float(net)})
    return rows, unit


def worst(rows):
    """The table's worst figures: alpha's extremes and the largest errors by magnitude."""
    if not rows:
        raise BenchError("no codes to judge")
    return {"alpha_min": min(row["alpha"] for row in rows), "alpha_max": max(row["alpha"] for row in rows),
            "unit_error_pct": 100 * max(abs(row["unit_error"]) for row in rows),
            "mismatch_pct": 100 * max(abs(row["mismatch"]) for row in rows),
            "main_net_na": 1e9 * max(abs(row["net"]) for row in rows)}


def main():
    env = blocks.environment()
    seconds = 0.0
    every = []
    for level in LEVELS:
        # currents of every code, then both pumps' charge through the PFD at each
        dc, spent = blocks.dc_presets(env, level, hold=blocks.SMALL_GROUP_HOLD, codes=blocks.CORE_CODES)
        seconds += spent
        vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"])
        charge, spent = blocks.pump_charge(env, {code: level for code in blocks.CORE_CODES}, vcl, dc,
                                           core=lambda code: code)
        seconds += spent
        rows, unit = code_table(blocks.CORE_CODES, dc, charge)
        print(f"vctrl {level:.2f} V, quarter unit {unit * 1e6:.4f} uA", flush=True)
        print("  code   q   Icp uA  Icomp uA   alpha  error %  up-dn %  main fC  comp fC  net nA", flush=True)
        for row in rows:
            print(f"  {row['code']:4d} {row['q']:3d} {row['icp'] * 1e6:8.3f} {row['icomp'] * 1e6:9.4f} "
                  f"{row['alpha']:7.4f} {100 * row['unit_error']:+8.3f} {100 * row['mismatch']:+8.3f} "
                  f"{row['q_main'] * 1e15:+8.3f} {row['q_comp'] * 1e15:+8.3f} {row['net'] * 1e9:+7.3f}", flush=True)
        every += rows
    blocks.report(worst(every), seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "pump code")
