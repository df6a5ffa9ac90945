#!/usr/bin/env python3
"""Stohold loop margin bench"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import FREF, ROOT  # noqa: E402

model_loop = blocks.load_module("model_loop", ROOT / "model" / "loop.py")


def loop_margins(point, filters):
    """Crossover and phase margin of the linear loop at a lock point, compensation active."""
    terms = model_loop.loop_terms(point["icp"], point["gain"], filters["r1"], filters["c1"], filters["c2"],
                                  point["gcl"], point["icp"] / point["icomp"], filters["ccl"], point["ratio"], FREF)
    fc, margin = model_loop.stability(terms, FREF)
    return {"fc": fc, "margin": margin, "fz": terms["omega_z"] / (2 * math.pi)}


def main():
    env = blocks.environment()
    blocks.require_lock_defaults(env, "margin")

    # yield the cores to the loop benches, the longest path of a sign-off run
    os.nice(10)

    # lock point as the controller finds it, and the filter beside it
    with ThreadPoolExecutor(max_workers=1) as pool:
        passive = pool.submit(blocks.passives, env)
        point, seconds = blocks.lock_point(env)
        filters, spent = passive.result()
    seconds += spent

    # the linear loop there
    result = loop_margins(point, filters)
    print(f"loop at N = {point['ratio']}, band {point['band']}, code {point['code']} (q = {point['quarters']}): fc {result['fc'] / 1e6:.3f} MHz, "
          f"margin {result['margin']:.1f} deg, Icp {point['icp'] * 1e6:.1f} uA, gain {point['gain'] / 1e6:.0f} MHz/V, "
          f"R1 {filters['r1'] / 1e3:.2f} kOhm", flush=True)
    blocks.report({
        "fc_mhz": result["fc"] / 1e6,
        "phase_margin_deg": result["margin"],
        "fc_over_fz": result["fc"] / result["fz"],
        "icp_ua": point["icp"] * 1e6,
        "gain_mhz_v": point["gain"] / 1e6,
        "product_a_per_v_s": point["icp"] * point["gain"] / point["ratio"],
        "r1_kohm": filters["r1"] / 1e3,
        "vctrl_v": point["vctrl"],
        "ratio": point["ratio"],
        "band": point["band"],
        "ring_scale": env["ring"],
        "icp_code": point["code"],
        "icp_quarters": point["quarters"],
        "cal_gain": point["delta"],
    }, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "margin")
