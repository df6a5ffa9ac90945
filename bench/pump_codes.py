#!/usr/bin/env python3
"""Stohold pump currents by code and the pump unit against R1"""

import re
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
TEMPERATURE_ENDS = (-40.0, 125.0)
R1_VOLTS = 0.1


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


def filter_resistor(netlist):
    """(model, length) of R1 in the filter's subcircuit."""
    found = re.search(r"^\.subckt lpf\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no lpf")
    device = re.search(r"^XR1\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_\w+)\s.*?\bL=(\S+)", found.group(0), re.M | re.I)
    if not device:
        raise BenchError("the filter holds no kit resistor R1")
    return device.group(1), float(device.group(2))


def unit_deck(env, temp, resistor):
    """cp_main at code 0 on its own bias block, up and down, beside R1's device at R1_VOLTS, at temp."""
    model, length = resistor
    nodes = blocks.pump_nodes(0)
    return "".join([blocks.preamble(env, f"Stohold pump unit against R1 at {temp:g} C"), f".temp {temp:g}\n",
                    blocks.static_levels(),
                    blocks.pump_deck_lines(env, "up", 1, 0, nodes, 0.85, comp=False),
                    blocks.pump_deck_lines(env, "dn", 0, 1, nodes, 0.85, comp=False),
                    f"xr1 r1a r1b 0 {model} L={length:g} mult=1 m=1\nvr1a r1a 0 {R1_VOLTS}\nvr1b r1b 0 0\n",
                    ".control\nset num_threads=1\nop\n",
                    "print i(vout_up) i(vout_dn) i(vr1b)\n.endc\n.end\n"])


def unit_reading(text, vdd):
    """The quarter unit, R1 and the unit times R1 over vdd from a run of unit_deck."""
    found = {}
    for name, value in re.findall(r"^(i\(v(?:out_up|out_dn|r1b)\))\s*=\s*(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} reads {value!r}") from None
    missing = [name for name in ("i(vout_up)", "i(vout_dn)", "i(vr1b)") if name not in found]
    if missing:
        raise BenchError(f"the unit run printed no {missing}")
    # Pumped-in current reads positive through the held node's source, and R1's current
    # enters vr1b's + node, so both pump sides and R1 come back positive.
    up, dn, r1_current = found["i(vout_up)"], -found["i(vout_dn)"], found["i(vr1b)"]
    if min(up, dn, r1_current) <= 0:
        raise BenchError(f"the unit run gives up {up:g} A, down {dn:g} A and {r1_current:g} A through R1")
    unit = (up + dn) / 2 / FIXED
    r1 = R1_VOLTS / r1_current
    return {"unit": unit, "r1": r1, "unit_r1_per_vdd": unit * r1 / vdd}


def unit_main():
    env = blocks.environment()
    vdd = float(env["vdd"])
    resistor = filter_resistor(Path(env["netlist"]).read_text())
    temps = sorted({*TEMPERATURE_ENDS, float(env["temp"] or 27)})
    seconds, figures = 0.0, {}
    for temp in temps:
        text, spent = blocks.run_ngspice(env, f"unit_{temp:g}".replace("-", "m"), unit_deck(env, temp, resistor))
        seconds += spent
        found = unit_reading(text, vdd)
        print(f"at {temp:g} C: quarter unit {found['unit'] * 1e6:.4f} uA, R1 {found['r1']:.1f} Ohm, "
              f"unit x R1 {found['unit'] * found['r1'] * 1e3:.4f} mV, over vdd {found['unit_r1_per_vdd'] * 1e3:.5f} m", flush=True)
        name = "cold" if temp == TEMPERATURE_ENDS[0] else "hot" if temp == TEMPERATURE_ENDS[1] else "own"
        figures[f"unit_ua_{name}"] = found["unit"] * 1e6
        figures[f"unit_r1_mv_{name}"] = found["unit"] * found["r1"] * 1e3
        figures[f"unit_r1_per_vdd_{name}"] = found["unit_r1_per_vdd"] * 1e3
    blocks.report(figures, seconds)


def main():
    env = blocks.environment()
    seconds = 0.0
    every = []
    for level in LEVELS:
        # currents of every code, then both pumps' charge through the PFD at each
        dc, spent = blocks.dc_presets(env, level, hold=blocks.SMALL_GROUP_HOLD, codes=blocks.CORE_CODES)
        seconds += spent
        vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"])
        charge, spent = blocks.pump_charge(env, {code: level for code in blocks.CORE_CODES}, vcl, dc)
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
    if sys.argv[1:] == ["unit"]:
        blocks.run_bench(unit_main, "pump unit")
    else:
        blocks.run_bench(main, "pump code")
