#!/usr/bin/env python3
"""Stohold model and whole-loop bench"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
from blocks import BenchError, FREF, PERIOD, ROOT, run_ngspice  # noqa: E402

RATIOS = (20, 25, 28)
ALL_RATIOS = range(20, 29)
RATIO = 25
# The calibration's spread: both ends of the temperature range, the ring two sigma of
# mismatch either way (design review, R3), and the crossover's budget about 1.2 MHz
TEMPERATURE_ENDS = (-40.0, 125.0)
RING_SCALES = (0.95, 1.0, 1.05)
CAL_CROSSOVER_MHZ = (0.96, 1.44)
# The plan's loop gain, 100 uA at 260 MHz/V over N = 25
PLAN_PRODUCT = 100e-6 * 260e6 / 25
# A calibration run stops a little after lock, which comes by 13 us at most.
CAL_STOP_US = 20.0
STEP = 0.5e-9
NUDGE = 150e-12
LOCAL_SPAN = 0.05
COLD_STOP_US = 80.0
SETTLE_CYCLES = 10
SETTLE_MOVE = 2e-12
# The settle bench times the run until the error stays within 1 % of the phase step of its settled value.
SETTLE_BAND = 5e-12
FIT_GRID = np.round(np.arange(0.40, 1.3001, 0.05), 3)
# The settling run pauses after the 3 us that the model is compared over, and then every
# ten reference cycles, judges the phase error as settled() does, and goes on until it has
# settled or reached the limit.
SETTLE_FIRST = 3e-6
SETTLE_EVERY = 10 * PERIOD
SETTLE_LIMIT = 8e-6
# The core's pumps act only within the comb about each reference edge, and between edges
# the filter's fastest pole (R1 C2, about 28 ns) and the behavioural phase move smoothly,
# so the settling run's steps there may be 1.6 ns.
SETTLE_STEP = PERIOD / 25
# ngspice's meas and the bench's edge finder differ by a few tenths of a picosecond, so the
# run goes on until the error has moved less than three quarters of the bench's limit.
JUDGE_MOVE = 0.75 * SETTLE_MOVE
TRANSISTOR_CYCLES = 10
COMB_SPAN = 0.7e-9
COMB_SPACING = 25e-12
# A step of 1.6 ns over a falling clock edge once flipped the dn flip-flop without a
# clock (ff, res and cap high): its latches switched in the wrong order within the one
# step, so the comb also holds points about the falling edges.
FALL_SPAN = 0.6e-9
FALL_SPACING = 100e-12
FULL_TIME = 6e-6
PFD_ON = 12e-9
# The whole deck's maximum step, a fiftieth of an output cycle. The ring's simulated
# frequency moves by about 0.1 % with the step and trtol, so the local fit that the
# settling run's oscillator follows uses the whole deck's step and options. The tail's
# output settles after the kick with a time constant of about 6.5 ns, and the ring runs
# 0.1 to 0.2 % slow over 20 to 40 ns, so the fit reads 40 to 70 ns, eighteen cycles.
WHOLE_STEP = 1 / (RATIO * FREF) / 50
LOCAL_START = 40e-9
LOCAL_STOP = 70e-9
# The compensation return run starts in lock with vcl this far above its settled value,
# about 0.1 uA of OTA current. The main loop absorbs that step within 1.5 us, and vcl's
# slope is read after it, from the first reference edge on.
COMP_OFFSET = 12e-3
RETURN_START = 1.5e-6
RETURN_STOP = 3e-6
RETURN_CYCLES = round(RETURN_STOP / PERIOD) + 1
# The return run has no phase step: the vcl offset shifts the phase by about 80 ps at most
# (0.1 uA over the main pump's 50 uA, for 40 ns), so its fine steps span 0.35 ns.
RETURN_COMB_SPAN = 0.35e-9
# vcl's slope is all that the return run reads, and the pumps act only within the comb, so
# its steps between edges may be 2 ns.
RETURN_STEP = PERIOD / 20


model_params = blocks.load_module("model_params", ROOT / "model" / "params.py")
model_loop = blocks.load_module("model_loop", ROOT / "model" / "loop.py")
model_sim = blocks.load_module("model_sim", ROOT / "model" / "sim.py")


# Block characterisation

def characterise(env):
    """Every block figure that the model needs but the pumps' charge, simulated at env's temperature.

    Every band runs at 0.5 V, vcm, vB and 1.2 V, as the search and the calibration read it,
    so the search takes its band from the same runs and the model's chord from vcm to vB is
    the ring's own. The pumps run at code 0 and each bit alone, which give every code. The
    bands run side by side with the pump and OTA run and the filter and divider runs, each
    ngspice run in one thread."""
    vcm, vb, seconds = blocks.bias_taps(env)
    volts = (blocks.TUNE_VOLTS[0], vcm, vb, blocks.TUNE_VOLTS[-1])
    with ThreadPoolExecutor(max_workers=3) as pool:
        ring = pool.submit(blocks.search_tuning, env, blocks.BANDS, vcm, volts)
        chain = pool.submit(blocks.superposed_presets, env, 0.85)
        passive = pool.submit(blocks.passives, env)
        delay = pool.submit(blocks.divider_delay, env)
        (tuning, spent_ring), (dc, spent_pumps) = ring.result(), chain.result()
        (passives, spent_passives), (div_delay, spent_delay) = passive.result(), delay.result()

    where = f"at {temperature(env):g} C"
    print(f"band frequencies (MHz) {where} at vctrl " + ", ".join(f"{level:.3f}" for level in volts) + ":", flush=True)
    for band, (_, freqs) in tuning.items():
        print(f"  band {band}: " + " ".join(f"{value / 1e6:7.1f}" for value in freqs), flush=True)
    print(f"divider delay {where} {div_delay * 1e12:.0f} ps", flush=True)
    print(f"pump currents (uA) {where} by code: " + " ".join(f"{value * 1e6:.1f}" for value in dc["icp"]), flush=True)
    seconds += spent_ring + spent_pumps + spent_passives + spent_delay
    bands = {band: tuning_table(*tuning[band]) for band in tuning}
    at_vcm = {band: float(freqs[1]) for band, (_, freqs) in tuning.items()}
    return {"bands": bands, "at_vcm": at_vcm, "dc": dc, "passives": passives, "div_delay": div_delay,
            "charge": {}}, seconds


def temperature(env):
    return float(env["temp"] or 27)


def temperatures(env):
    """The corner's own temperature, then each end of the range other than it."""
    own = temperature(env)
    return [own] + [end for end in TEMPERATURE_ENDS if end != own]


def at_temperature(env, temp):
    """env for block runs at temp, in a folder of its own; env itself at its own temperature.

    The folder's header sets temp after the corner's header, as the ring bench's other end does."""
    if temp == temperature(env):
        return env
    folder = Path(env["dir"]) / f"temp_{temp:g}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'.include "{env["header"]}"\n.temp {temp:g}\n')
    return env | {"header": str(header), "dir": str(folder), "temp": f"{temp:g}"}


def pump_charges(env, chars, points, vcl):
    """Both pumps' charge at each core code of points {code: vctrl} that has none yet, at that code's own vctrl."""
    missing = {code: vctrl for code, vctrl in points.items() if code not in chars["charge"]}
    if not missing:
        return 0.0
    found, seconds = blocks.pump_charge(env, missing, vcl, chars["dc"])
    for code, charge in found.items():
        lag, net = blocks.comp_null(charge["main"], charge["comp"])
        chars["charge"][code] = charge | {"lag": lag, "net": net, "vctrl": missing[code]}
        print(f"code {code} at {temperature(env):g} C, vctrl {missing[code]:.3f} V: main "
              f"{charge['main'][0] * 1e15:+.2f} fC, compensation {charge['comp'][0] * 1e15:+.2f} fC a cycle; "
              f"compensation nulls at {lag * 1e12:+.1f} ps, where the main pump nets {net * 1e9:+.2f} nA", flush=True)
    return seconds


def tuning_table(volts, freqs):
    """A band's curve as the model reads it: its cubic fit, sampled finely over the window and beyond."""
    fit = np.polyfit(volts, freqs, min(3, len(volts) - 1))
    return {"volts": FIT_GRID.tolist(), "hz": np.polyval(fit, FIT_GRID).tolist()}


def parameter_set(env, chars, code=None, charged=True):
    """The model's parameters at a core code. Without a code, or without charged, the pumps'
    charge and PFD timing are left at nominal values, which is enough for the band search,
    the calibration and the linear loop; without a code alpha is the mean over the codes.

    A band that was not measured has no table, and the model stops if it selects it."""
    dc = chars["dc"]
    nominal = {"main": (0.0, 0.0), "comp": (0.0, 0.0), "timing": {"t_reset": 200e-12, "t_cut": 3e-9}}
    charge = chars["charge"][code] if code is not None and charged else nominal
    vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"])
    alphas = [main / comp for main, comp in zip(dc["icp"], dc["icomp"])]
    return {
        "source": f"{env.get('bench', 'model')} bench at {env['corner']}, {temperature(env):g} C",
        "corner": env["corner"],
        "vdd": float(env["vdd"]),
        "temp": temperature(env),
        "fref": FREF,
        **chars["passives"],
        "icp": list(dc["icp"]),
        "alpha": float(alphas[code] if code is not None else np.mean(alphas)),
        "q_main": charge["main"][0],
        "q_comp": charge["comp"][0],
        "t_reset": charge["timing"]["t_reset"],
        "t_cut": charge["timing"]["t_cut"],
        "gcl": blocks.transconductance(dc["ota_vcl"], dc["ota_amps"], vcl),
        "ota": {"vcl": list(map(float, dc["ota_vcl"])), "amps": list(map(float, dc["ota_amps"]))},
        "leak": dc["leak"],
        "vcm": dc["vcm"],
        "div_delay": chars["div_delay"],
        "bands": [chars["bands"].get(band) for band in blocks.BANDS],
    }


def write_params(env, params, name):
    """The parameter set and its include, in a folder of their own that the model compiles against."""
    folder = Path(env["dir"]) / name
    folder.mkdir(exist_ok=True)
    model_params.validate(params)
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    model_params.write_svh(params, folder / "params.svh")
    return folder


def gain_constant(path=ROOT / "rtl" / "stohold_ctrl.sv"):
    """The controller's K, the default of its GAIN_CONSTANT."""
    found = re.findall(r"parameter\s+int\s+GAIN_CONSTANT\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} defaults of GAIN_CONSTANT, not one")
    return int(found[0])


def search_plan(params, constant, ratios=ALL_RATIOS, at_vcm=None):
    """Band, likelier pump code and locked vctrl at each N, from the controller's search at vcm
    and its calibration with every window at its nearest count.

    The search reads at_vcm {band: Hz}, the ring runs' own frequencies at vcm, or without
    them the model's tables at the model's vcm. Returns {N: (band, code, vctrl)}."""
    band_step, window = blocks.controller_constants()
    if at_vcm is None:
        at_vcm = {band: model_loop.tune_hz(params, band, params["vcm"]) for band in blocks.BANDS}
    plan = {}
    for ratio in ratios:
        band, _ = blocks.search_result(lambda band: at_vcm[band], ratio, window, band_step)
        try:
            vctrl, _ = model_loop.locked_point(params, ratio, band)
            code = model_loop.likely_code(params, ratio, band, constant, window)
        except model_loop.LoopError as error:
            raise BenchError(f"at N = {ratio}: {error}") from None
        plan[ratio] = (band, code, vctrl)
    return plan


def reachable(params, ratio, constant):
    """{band: {code: readings}} of every band on which the search can land at N with each of
    its windows read either way, and every code that the calibration can set there."""
    band_step, window = blocks.controller_constants()
    landing = blocks.landing_bands(lambda one: model_loop.tune_hz(params, one, params["vcm"]), ratio, window,
                                   band_step)
    if not landing:
        raise BenchError(f"at N = {ratio} the search lands on no band")
    try:
        return {band: model_loop.calibration_codes(params, ratio, band, constant, window) for band in sorted(landing)}
    except model_loop.LoopError as error:
        raise BenchError(f"at N = {ratio}: {error}") from None


def judge_calibration(params, ratio, constant, figures, where):
    """Check a model run's band, code and counts against every reading that the copy allows.

    The controller's band must be one on which the search can land, its counts within a
    period of what the band's table expects, and its code the one that those counts give."""
    band, code = int(figures["band"]), int(figures["cal_code"])
    high, low_sum = int(figures["cal_high_count"]), int(figures["cal_low_sum"])
    if int(figures["gain_constant"]) != constant:
        raise BenchError(f"{where}: the model's controller runs with K = {figures['gain_constant']:.0f}, "
                         f"the RTL's default is {constant}")
    options = reachable(params, ratio, constant)
    if band not in options:
        raise BenchError(f"{where}: the model's controller ended on band {band}, where the search cannot land "
                         f"(bands {sorted(options)})")
    if [high, low_sum] not in [list(pair) for pairs in options[band].values() for pair in pairs]:
        low, expected = model_loop.calibration_counts(params, band)
        raise BenchError(f"{where}: the calibration read {high} periods at vB and {low_sum} over both vcm windows, "
                         f"against {expected:.2f} and twice {low:.2f} on band {band}'s table")
    if model_loop.calibrated_code(ratio, high, low_sum, constant) != code:
        raise BenchError(f"{where}: the controller set code {code} from counts {high} and {low_sum}")
    return band, code


def code_points(plan):
    """Each code that the plan uses, at the mean locked vctrl of the ratios that use it."""
    levels = {}
    for _, code, vctrl in plan.values():
        levels.setdefault(code, []).append(vctrl)
    return {code: float(np.mean(volts)) for code, volts in sorted(levels.items())}


def model_runs(env, jobs):
    """Cold starts of the model through the real controller, {name: (parameter folder, N, stop_us, options)},
    side by side on the bench's run tokens. Returns {name: figures}."""
    def one(name, include, ratio, stop_us, options):
        with blocks.core_token(env.get("urgent", False)):
            return model_sim.run(Path(env["dir"]) / f"model_{name}", include, "cold", ratio, stop_us=stop_us,
                                 **options)

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), env["jobs"]))) as pool:
        runs = {name: pool.submit(one, name, *job) for name, job in jobs.items()}
    result = {}
    for name, run in runs.items():
        figures = run.result()
        if figures["lock_losses"] != 0 or figures["assert_failures"] != 0:
            raise BenchError(f"model run {name} lost lock or broke an assertion")
        result[name] = figures
    return result


def settled_compensation(figures, include, name):
    """The OTA's settling time in us of a full cold start; a run whose OTA never stays within
    2 % of the leakage is given the run's length."""
    leak = json.loads((Path(include) / "params.json").read_text())["leak"]
    try:
        return measure.settle_time(figures["ota_time_s"], figures["ota_amps"], leak) * 1e6
    except measure.MeasureError as error:
        print(f"compensation in {name} not settled in {COLD_STOP_US:.0f} us: {error}", flush=True)
        return COLD_STOP_US


def cold_starts(env, includes):
    """The controller's cold start through the model at each ratio of includes {N: parameter folder}."""
    runs = model_runs(env, {f"cold_n{ratio}": (include, ratio, COLD_STOP_US, {}) for ratio, include in includes.items()})
    result = {}
    for ratio, include in includes.items():
        figures = runs[f"cold_n{ratio}"]
        figures["comp_settle_us"] = settled_compensation(figures, include, f"the cold start at N = {ratio}")
        result[ratio] = figures
        print(f"model cold start, N = {ratio}: band {figures['band']:.0f}, code {figures['icp']:.0f}, "
              f"lock {figures['cold_lock_us']:.2f} us, compensation settled {figures['comp_settle_us']:.2f} us, "
              f"vctrl {figures['vctrl_v']:.4f} V, vcl {figures['vcl_v']:.4f} V", flush=True)
    return result


def window_margin(value, low, high):
    """Distance of value inside [low, high] by ratio, negative outside."""
    return min(np.log(value / low), np.log(high / value))


def worst_of(figures, pick):
    """The worst value of {N: figure} under pick (min or max, with an optional key), and its N.

    N may also be (N, band) or any other sortable key. Equal values go to the lowest key."""
    if not figures:
        raise BenchError("no figures to take the worst of")
    if any(not np.isfinite(value) for value in figures.values()):
        raise BenchError(f"a figure is not finite: {figures}")
    ratio = pick(sorted(figures), key=lambda n: figures[n])
    return figures[ratio], ratio


def window_worst(figures, low, high):
    """The figure of {key: value} least inside [low, high], and its key."""
    return worst_of(figures, lambda keys, key: min(keys, key=lambda one: window_margin(key(one), low, high)))


def point_loop(params, ratio, band, code):
    """Crossover (Hz), phase margin (deg) and Icp Kvco / N (A/(V s)) of the linear loop at a point."""
    try:
        terms = model_loop.terms(params, ratio, band, code)
        fc, margin = model_loop.stability(terms, params["fref"])
    except model_loop.LoopError as error:
        raise BenchError(f"the linear loop at N = {ratio}, band {band}, code {code}: {error}") from None
    return fc, margin, terms["icp"] * terms["kvco"] / ratio


def spread_points(sets, constant):
    """Every point of the calibration's spread: each temperature's parameters of sets
    {temp: {code: params}}, each ring scale, each N of RATIOS, each band on which the search
    can land and each code that the calibration can set there.

    Returns the points, each with its linear loop, and for the centring of K each (temp,
    scale, N, band) with its readings and its crossover at every code."""
    points, tables = [], []
    for temp, by_code in sets.items():
        for scale in RING_SCALES:
            scaled = {code: model_loop.scaled_ring(params, scale) for code, params in by_code.items()}
            for ratio in RATIOS:
                for band, codes in reachable(scaled[0], ratio, constant).items():
                    crossovers = [point_loop(scaled[code], ratio, band, code)[0] for code in blocks.CORE_CODES]
                    tables.append({"temp": temp, "scale": scale, "n": ratio, "band": band,
                                   "readings": [list(pair) for pairs in codes.values() for pair in pairs],
                                   "fc_hz": crossovers})
                    for code in codes:
                        fc, margin, product = point_loop(scaled[code], ratio, band, code)
                        points.append({"temp": temp, "scale": scale, "n": ratio, "band": band, "code": code,
                                       "fc_hz": fc, "margin_deg": margin, "product": product})
    return points, tables


def point_name(point):
    return (f"{point['temp']:g} C, ring x{point['scale']:g}, N = {point['n']}, band {point['band']}, "
            f"code {point['code']}")


def model_stage(env):
    """The model's parameters and runs: the linear loop at every N, cold starts at N = 20, 25 and 28,
    and the calibration's spread over temperature, the windows' rounding and the ring's mismatch."""
    constant = gain_constant()
    temps = temperatures(env)
    envs = {temp: at_temperature(env, temp) for temp in temps}
    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        found = {temp: pool.submit(characterise, envs[temp]) for temp in temps}
        found = {temp: run.result() for temp, run in found.items()}
    seconds = sum(spent for _, spent in found.values())
    every = {temp: chars for temp, (chars, _) in found.items()}
    own = temps[0]
    chars = every[own]
    dc = chars["dc"]
    alphas = [main / comp for main, comp in zip(dc["icp"], dc["icomp"])]
    print("alpha by code: " + " ".join(f"{value:.3f}" for value in alphas), flush=True)

    # the band and likelier code at every N, then each code's charge at its own lock point
    params = parameter_set(env, chars)
    plan = search_plan(params, constant, at_vcm=chars["at_vcm"])
    vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"])
    seconds += pump_charges(env, chars, code_points({ratio: plan[ratio] for ratio in RATIOS}), vcl)

    # cold starts, each with its likelier code's charge; a cold start that sets another code
    # runs again with that code's charge
    colds = cold_starts(env, {ratio: write_params(env, parameter_set(env, chars, plan[ratio][1]), f"params_n{ratio}")
                              for ratio in RATIOS})
    set_by = {ratio: judge_calibration(params, ratio, constant, figures, f"the cold start at N = {ratio}")
              for ratio, figures in colds.items()}
    recode = {ratio: code for ratio, (_, code) in set_by.items() if code != plan[ratio][1]}
    if recode:
        print("the model's controller set other codes than the likelier ones: "
              + ", ".join(f"N = {ratio} code {code}" for ratio, code in recode.items()), flush=True)
        seconds += pump_charges(env, chars, {code: colds[ratio]["vctrl_v"] for ratio, code in recode.items()}, vcl)
        colds |= cold_starts(env, {ratio: write_params(env, parameter_set(env, chars, code), f"params_n{ratio}_again")
                                   for ratio, code in recode.items()})
        set_by |= {ratio: judge_calibration(params, ratio, constant, colds[ratio], f"the cold start at N = {ratio}")
                   for ratio in recode}

    # the controller's calibration at every other N, and at every temperature and ring scale
    nominal = {temp: write_params(envs[temp], parameter_set(envs[temp], every[temp]), "params_nominal")
               for temp in temps}
    jobs = {f"cal_n{ratio}": (nominal[own], ratio, CAL_STOP_US, {}) for ratio in ALL_RATIOS if ratio not in RATIOS}
    jobs |= {f"cal_{temp:g}C_x{scale:g}_n{ratio}": (nominal[temp], ratio, CAL_STOP_US, {"ring_scale": scale})
             for temp in temps for scale in RING_SCALES for ratio in RATIOS if (temp, scale) != (own, 1.0)}
    calibrations = model_runs(env, jobs)
    for ratio in ALL_RATIOS:
        if ratio not in RATIOS:
            set_by[ratio] = judge_calibration(params, ratio, constant, calibrations[f"cal_n{ratio}"],
                                              f"the calibration at N = {ratio}")
    controller = {(own, 1.0, ratio): set_by[ratio] for ratio in RATIOS}
    for temp in temps:
        base = parameter_set(envs[temp], every[temp])
        for scale in RING_SCALES:
            for ratio in RATIOS:
                if (temp, scale) == (own, 1.0):
                    continue
                where = f"the calibration at {temp:g} C, ring x{scale:g}, N = {ratio}"
                controller[(temp, scale, ratio)] = judge_calibration(
                    model_loop.scaled_ring(base, scale), ratio, constant,
                    calibrations[f"cal_{temp:g}C_x{scale:g}_n{ratio}"], where)
    for (temp, scale, ratio), (band, code) in controller.items():
        print(f"the model's controller at {temp:g} C, ring x{scale:g}, N = {ratio}: band {band}, code {code}", flush=True)

    # the linear loop at every N with the controller's band and code
    loops = {}
    for ratio, (band, code) in sorted(set_by.items()):
        loops[(ratio, band)] = model_loop.margins(parameter_set(env, chars, code, charged=False), ratio, band, code)
        entry = loops[(ratio, band)]
        print(f"loop, N = {ratio}, band {band}, code {code}: fc {entry['fc_hz'] / 1e6:.3f} MHz, "
              f"margin {entry['phase_margin_deg']:.1f} deg, fz {entry['fz_hz'] / 1e3:.1f} kHz, "
              f"fc/fz {entry['comp_ratio']:.1f}, Kvco {entry['kvco_hz_v'] / 1e6:.0f} MHz/V, "
              f"Icp {entry['icp_a'] * 1e6:.1f} uA, Icp Kvco / N {entry['icp_a'] * entry['kvco_hz_v'] / ratio:.0f} A/(V s)",
              flush=True)

    # the calibration's spread: every temperature, ring scale, N, landing band and reading
    sets = {temp: {code: parameter_set(envs[temp], every[temp], code, charged=False) for code in blocks.CORE_CODES}
            for temp in temps}
    points, tables = spread_points(sets, constant)
    for point in points:
        print(f"spread, {point_name(point)}: fc {point['fc_hz'] / 1e6:.3f} MHz, margin {point['margin_deg']:.1f} deg, "
              f"Icp Kvco / N {point['product'] / PLAN_PRODUCT:.3f} of the plan's", flush=True)
    (Path(env["dir"]) / "gain_points.json").write_text(json.dumps(tables, indent=1))
    best, (least, most) = model_loop.centred_constant_of(tables)
    print(f"K centred over this corner's points: {best}, crossover {least / 1e6:.3f} to {most / 1e6:.3f} MHz "
          f"(K = {constant} in the RTL)", flush=True)
    keyed = {index: point for index, point in enumerate(points)}
    crossover, at_crossover = window_worst({index: point["fc_hz"] / 1e6 for index, point in keyed.items()},
                                           *CAL_CROSSOVER_MHZ)
    margin, at_margin = worst_of({index: point["margin_deg"] for index, point in keyed.items()}, min)
    products = [point["product"] / PLAN_PRODUCT for point in points]

    # compensation settling at the lowest and highest code of the spread, each forced at a point that sets it
    codes = [point["code"] for point in points]
    extremes = {}
    for code in (min(codes), max(codes)):
        point = next(point for point in points if point["code"] == code)
        extremes[code] = point
        temp = point["temp"]
        vctrl, _ = model_loop.locked_point(model_loop.scaled_ring(sets[temp][code], point["scale"]), point["n"],
                                           point["band"])
        at_vcl = blocks.ota_null(every[temp]["dc"]["ota_vcl"], every[temp]["dc"]["ota_amps"], every[temp]["dc"]["leak"])
        seconds += pump_charges(envs[temp], every[temp], {code: vctrl}, at_vcl)
    includes = {code: write_params(envs[point["temp"]], parameter_set(envs[point["temp"]], every[point["temp"]], code),
                                   f"params_code{code}") for code, point in extremes.items()}
    forced = model_runs(env, {f"code{code}": (includes[code], point["n"], COLD_STOP_US,
                                              {"ring_scale": point["scale"], "force_icp": code})
                              for code, point in extremes.items()})
    code_settle = {}
    for code, point in extremes.items():
        figures = forced[f"code{code}"]
        code_settle[code] = settled_compensation(figures, includes[code], f"the run at code {code}")
        print(f"compensation with code {code} forced at {point['temp']:g} C, ring x{point['scale']:g}, "
              f"N = {point['n']}: band {figures['band']:.0f}, lock {figures['cold_lock_us']:.2f} us, "
              f"settled {code_settle[code]:.2f} us", flush=True)

    worst = {
        "bandwidth_mhz": window_worst({n: loops[n]["fc_hz"] / 1e6 for n in loops}, 0.5, 2.0),
        "phase_margin_deg": worst_of({n: loops[n]["phase_margin_deg"] for n in loops}, min),
        "comp_ratio": worst_of({n: loops[n]["comp_ratio"] for n in loops}, min),
        "comp_settle_us": worst_of({n: colds[n]["comp_settle_us"] for n in colds}, max),
        "cold_lock_us": worst_of({n: colds[n]["cold_lock_us"] for n in colds}, max),
        "comp_settle_codes_us": worst_of(code_settle, max),
    }
    print("worst over N: " + ", ".join(f"{name} {value:.4g} at N = {key[0]}, band {key[1]}" if isinstance(key, tuple)
                                       else f"{name} {value:.4g} at {key}" for name, (value, key) in worst.items()),
          flush=True)
    print(f"calibration spread over {len(points)} points: crossover {min(p['fc_hz'] for p in points) / 1e6:.3f} to "
          f"{max(p['fc_hz'] for p in points) / 1e6:.3f} MHz, worst {crossover:.4g} MHz at {point_name(keyed[at_crossover])}; "
          f"least margin {margin:.2f} deg at {point_name(keyed[at_margin])}; Icp Kvco / N {min(products):.3f} to "
          f"{max(products):.3f} of the plan's; codes {min(codes)} to {max(codes)}", flush=True)
    nets = [abs(entry["net"]) for entry in chars["charge"].values()]
    report = {
        "cal_crossover_mhz": crossover,
        "cal_phase_margin_deg": margin,
        "cal_code_low": min(codes),
        "cal_code_high": max(codes),
        "cal_product_low": min(products),
        "cal_product_high": max(products),
        "cal_centred_constant": best,
        "main_net_na": max(nets) * 1e9,
        "alpha_min": min(alphas),
        "alpha_max": max(alphas),
        "icp_code_n25": set_by[RATIO][1],
        "band_n25": plan[RATIO][0],
        "cold_band_n25": int(colds[RATIO]["band"]),
    }
    return colds, {name: value for name, (value, _) in worst.items()} | report, seconds


# Lock point of the loop bench

def loop_characterise(env, model=True):
    """What the loop's runs and the model's step need at N = 25 alone.

    The band comes from the controller's search at vcm on the ring's own deck and the code
    from its calibration at vcm and vB; the chosen band is then fitted near the lock on the
    whole deck's step, and the pumps, OTA, filter, integrator and divider are measured as
    for the model.
    Without model, the filter, integrator, divider and first fb edge, which only the model
    and the transistor run need, are left out."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        if model:
            passive = pool.submit(blocks.passives, env)
            delay = pool.submit(blocks.divider_delay, env)
        seconds = 0.0

        # band search at vcm and the calibration's code, then the local fit about the lock
        band_step, window = blocks.controller_constants()
        readings = blocks.SearchReadings()
        vcm, spent = readings.common_mode(env)
        seconds += spent
        band, at_vcm, spent = blocks.searched_band(env, vcm, band_step, window, RATIO, readings)
        seconds += spent
        cal, spent = blocks.calibrated_code(env, band, at_vcm, RATIO, readings)
        seconds += spent
        code = cal["code"]
        fit, vctrl, spent = local_fit(env, band, vcm + (RATIO * FREF / at_vcm - 1) / blocks.TUNING_GUESS)
        seconds += spent

        # the transistor run's first fb edge needs only the band and vctrl, so it runs beside the rest
        if model:
            first = pool.submit(first_fb_edge, env, band, {"vctrl": vctrl})

        # pumps and OTA at the lock, then the pumps' charge through the PFD
        # The lock's own code goes first, from the run's operating point, and is kept as measured.
        dc, spent = blocks.superposed_presets(env, vctrl, own=code)
        seconds += spent
        chars = {"bands": {band: {"volts": FIT_GRID.tolist(), "hz": np.polyval(fit, FIT_GRID).tolist()}}, "dc": dc,
                 "charge": {}, "calibration": cal}
        vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"])
        seconds += pump_charges(env, chars, {code: vctrl}, vcl)
        if model:
            (chars["passives"], spent_passives), (chars["div_delay"], spent_delay) = passive.result(), delay.result()
            seconds += spent_passives + spent_delay
            chars["first_edge"] = first.result()

    # the model's settled point: the fitted ring at N fref, and the OTA returning the
    # leakage less the main pump's net current at the compensation null
    vcl = blocks.ota_null(dc["ota_vcl"], dc["ota_amps"], dc["leak"] - chars["charge"][code]["net"])
    print(f"lock at N = {RATIO}: band {band}, code {code} (q = {cal['quarters']}), vctrl {vctrl:.4f} V, "
          f"vcl {vcl:.4f} V", flush=True)
    return chars, band, code, fit, vctrl, vcl, seconds


# Settling run: transistor core, behavioural oscillator and divider

def static_pins(band, code, moving=(), comp=True):
    """Node of every controller output in lock, on the shared static drivers; without comp,
    comp_en and ota_en low, as a user who disables compensation holds them."""
    levels = {f"n[{4 - i}]": bit for i, bit in enumerate(blocks.bits(RATIO, 5))}
    levels |= {f"band[{2 - i}]": bit for i, bit in enumerate(blocks.bits(band, 3))}
    levels |= {f"icp[{blocks.PUMP_BITS - 1 - i}]": bit for i, bit in enumerate(blocks.code_bits(code))}
    levels |= {"ring_en": 1, "kick": 0, "pfd_en": 1, "comp_en": int(comp), "ota_en": int(comp), "lim": 1,
               "comp_rst": 0, "vc_rst": 0, "psel": 0}
    return {pin: (pin if pin in moving else ("logic_high" if level else "logic_low")) for pin, level in levels.items()}


def edge_comb(span=COMB_SPAN, spacing=COMB_SPACING):
    """A source whose corners are breakpoints every spacing within span of each rising
    reference edge, and every FALL_SPACING within FALL_SPAN of each falling one.

    The behavioural clocks' edges make no breakpoints of their own, and steps of a
    fiftieth of a period would step over them, so the comb holds the solver's time points
    dense where both edges fall once the loop is near lock."""
    rising = PERIOD / 2 + np.arange(-span, span + spacing / 2, spacing)
    falling = np.arange(FALL_SPACING, FALL_SPAN + FALL_SPACING / 2, FALL_SPACING)
    moments = np.concatenate([falling, rising, PERIOD - falling[::-1]])
    corners = " ".join(f"{moment:.5e} {index % 2}" for index, moment in enumerate(moments, start=1))
    return f"vcomb comb 0 pwl(0 0 {corners} {PERIOD:.5e} 0) r=0\nrcomb comb 0 1meg\n"


def start_phase(fit, vctrl, step):
    """Oscillator phase that puts the first fb edge exactly step ahead of the first reference
    edge, although the preset vctrl leaves the oscillator a little off frequency."""
    drift = np.polyval(fit, vctrl) / RATIO / FREF - 1
    return step * FREF - drift * (0.5 - step * FREF)


def settle_judge(vdd):
    """Control lines that run the settling transient with pauses, pair the last reference
    edges with their fb edges at each pause, and stop once the error has stopped moving.

    Pausing and resuming keeps the whole state, where a second run from preset voltages
    kicked the phase error by 15 ps. Each error is one trig-targ measure, because a measured
    time is kept to seven digits, which is a picosecond at 3 us. The bench judges the
    finished record again itself, and its verdict is the one reported."""
    count = SETTLE_CYCLES + 1
    return f"""let half = {vdd / 2}
let period = {PERIOD:.6e}
let next = {SETTLE_FIRST:.6e}
let done = 0
stop when time > {SETTLE_FIRST:.6e}
tran 100p {SETTLE_LIMIT:.6e} 0 {SETTLE_STEP:.4e}
while done = 0
  let errs = vector({count}) * 0
  let last = floor(next / period + 0.01) - 1
  let i = 0
  while i < {count}
    let from_ref = (last - {count - 1} + i + 0.5) * period - 5e-9
    let from_fb = (last - {count - 1} + i) * period
    meas tran judge_error trig v(ref) val=$&half rise=1 td=$&from_ref targ v(fb) val=$&half rise=1 td=$&from_fb
    let errs[i] = judge_error
    let i = i + 1
  end
  let moved = maximum(errs) - minimum(errs)
  echo judge at $&next s: moved $&moved s
  if moved < {JUDGE_MOVE:.3e}
    let done = 1
  else
    if next > {SETTLE_LIMIT - PERIOD / 2:.6e}
      let done = 1
    else
      let next = next + {SETTLE_EVERY:.6e}
      if next > {SETTLE_LIMIT:.6e}
        let next = {SETTLE_LIMIT:.6e}
      end
      delete all
      stop when time > $&next
      resume
    end
  end
end
"""


def core_deck(env, title, fit, band, code, vctrl, vcl, step, comb_span=COMB_SPAN):
    """Transistor core with a behavioural oscillator and divider fitted at this corner, from
    vctrl and vz at vctrl, vcl at vcl and fb early by step.

    The node phase holds the fb clock's phase against the reference's, in reference
    cycles, so it stays small and keeps its accuracy over a long run. Both clocks' rising
    edges fall at (k + 1/2) reference periods, fb early by the phase step."""
    terms = " + ".join(f"{coefficient:.9e} * pow(v(vctrl), {power})" for power, coefficient in enumerate(fit[::-1]))
    pins = blocks.core_pins(code, comp=env.get("comp", True))
    phase = start_phase(fit, vctrl, step)
    return "".join([
        blocks.preamble(env, title),
        blocks.static_levels(), blocks.core_instance(pins), blocks.leakage(amps=env.get("leak", blocks.LEAK)),
        blocks.held_tail(),
        "* behavioural oscillator and divider: the ring's fitted frequency over N, less the reference\n",
        f"bosc 0 phase i = ({terms}) / {RATIO} - {FREF:.6e}\n",
        "cphase phase 0 1\n",
        blocks.smooth_clock("fb", "v(phase)"), blocks.smooth_clock("ref", 0), edge_comb(comb_span),
        f".ic v(vctrl)={vctrl:.5f} v(xcore.xlpf.vz)={vctrl:.5f} v(vcl)={vcl:.5f} v(phase)={phase:.8e}\n",
        ".option method=trap klu\n",
    ])


def settling_deck(env, fit, band, code, vctrl, vcl, comb_span=COMB_SPAN):
    ends = " ".join(f"v({node})[length(v(vctrl))-1]" for node in ("vctrl", "vcl", "xcore.xlpf.vz"))
    return "".join([
        core_deck(env, "Stohold settling run: transistor core, behavioural oscillator and divider",
                  fit, band, code, vctrl, vcl, STEP, comb_span),
        ".control\nset num_threads=1\nsave v(ref) v(fb) v(vctrl) v(vcl) v(xcore.xlpf.vz)\n",
        settle_judge(float(env["vdd"])),
        "wrdata settle.txt v(ref) v(fb) v(vctrl) v(vcl)\n",
        f"print {ends}\n",
        ".endc\n.end\n",
    ])


def local_fit(env, band, centre):
    """The chosen band's tuning about centre, for the behavioural oscillator, recentred once
    if N fref lies outside it. Returns the fit, the vctrl at which it gives N fref, and the CPU seconds."""
    seconds = 0.0
    for attempt in range(2):
        volts = (centre - LOCAL_SPAN, centre, centre + LOCAL_SPAN)
        tuning, spent = blocks.ring_tuning(env, bands=[band], volts=volts, start=LOCAL_START, stop=LOCAL_STOP,
                                           tag=f"local{attempt}", max_step=WHOLE_STEP, split=True)
        seconds += spent
        freqs = tuning[band][1]
        fit = np.polyfit(volts, freqs, 2)
        print(f"band {band} at " + ", ".join(f"{level:.3f}" for level in volts) + " V: "
              + ", ".join(f"{value / 1e6:.2f}" for value in freqs)
              + f" MHz, gain {np.polyval(np.polyder(fit), centre) / 1e6:.1f} MHz/V", flush=True)
        if freqs[0] <= RATIO * FREF <= freqs[-1]:
            return fit, fit_lock(fit, centre), seconds
        slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
        if slope <= 0:
            raise BenchError(f"band {band} does not tune upwards near {centre:.3f} V")
        centre += (RATIO * FREF - freqs[1]) / slope
    raise BenchError(f"band {band} misses {RATIO * FREF / 1e6:.0f} MHz near {centre:.3f} V")


def settling_run(env, fit, band, code, vctrl, vcl, comb_span=COMB_SPAN):
    text, seconds = run_ngspice(env, "settle", settling_deck(env, fit, band, code, vctrl, vcl, comb_span),
                                timeout=7200, allowed="judge_")
    for line in text.splitlines():
        if line.startswith("judge at"):
            print(f"settling run, {line}", flush=True)
    vdd = float(env["vdd"])
    time, (ref, fb, vctrl_wave, vcl_wave) = blocks.read_table(Path(env["dir"]) / "settle.txt", 4)
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    times, errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    np.savetxt(Path(env["dir"]) / "settle_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    final = {"vctrl": float(vctrl_wave[-1]), "vcl": float(vcl_wave[-1]),
             "vz": blocks.printed(text, "v(xcore.xlpf.vz)[length(v(vctrl))-1]")[0]}
    return times, errors, ref_edges, final, settled(errors, ref_edges, times), seconds


def return_deck(env, fit, band, code, vctrl, vcl):
    """The settling run's circuit in lock, with no phase step and vcl preset above settled."""
    stop = (RETURN_CYCLES + 0.6) * PERIOD
    return "".join([
        core_deck(env, "Stohold compensation return run: transistor core, behavioural oscillator and divider",
                  fit, band, code, vctrl, vcl + COMP_OFFSET, 0.0, RETURN_COMB_SPAN),
        ".control\nset num_threads=1\nsave v(ref) v(vcl)\n",
        f"tran 100p {stop:.6e} 0 {RETURN_STEP:.4e}\n",
        "wrdata comp_return.txt v(ref) v(vcl)\n",
        ".endc\n.end\n",
    ])


def mid_cycle(ref_edges, time, wave):
    """wave half a period after each reference edge, timed from the first edge."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 3:
        raise BenchError(f"only {ref_edges.size} reference edges to sample at")
    samples = ref_edges[ref_edges + PERIOD / 2 <= time[-1]] + PERIOD / 2
    return samples - ref_edges[0], np.interp(samples, time, wave)


def return_run(env, fit, band, code, vctrl, vcl):
    """vcl's slope in the return run towards its settled value vcl, in V/s, and the run's CPU seconds."""
    _, seconds = run_ngspice(env, "comp_return", return_deck(env, fit, band, code, vctrl, vcl), timeout=7200)
    time, (ref, vcl_wave) = blocks.read_table(Path(env["dir"]) / "comp_return.txt", 2)
    times, values = mid_cycle(measure.crossings(time, ref, float(env["vdd"]) / 2), time, vcl_wave)
    np.savetxt(Path(env["dir"]) / "comp_return_vcl.txt", np.column_stack([times, values]), header="time_s vcl_v")
    return measure.return_rate(times, values, vcl, RETURN_START, RETURN_STOP), seconds


def model_return(env, include, band, code, vctrl, vcl):
    """vcl's slope in the model towards its settled value vcl, from the return run's presets, in V/s."""
    figures = model_sim.run(Path(env["dir"]) / "model_return", include, "step", RATIO,
                            stop_us=RETURN_CYCLES * PERIOD * 1e6 + 1, band=band, icp=code, vctrl=float(vctrl),
                            vcl=float(vcl + COMP_OFFSET), step_ps=0.0, cycles=RETURN_CYCLES)
    if figures["assert_failures"] != 0:
        raise BenchError(f"the model's return run broke an assertion: {figures['assert_failures']:.0f}")
    times = figures["vcl_time_s"] - figures["time_s"][0]
    return measure.return_rate(times, figures["vcl_volts"], vcl, RETURN_START, RETURN_STOP)


def settled(errors, ref_edges, times):
    """Lock of the settling run: every late reference edge paired, and the error still within SETTLE_MOVE."""
    if times.size < SETTLE_CYCLES + 1 or ref_edges.size < SETTLE_CYCLES + 1:
        raise BenchError("the settling run is shorter than its judging window")
    window = ref_edges[-(SETTLE_CYCLES + 1):]
    paired = bool(np.all(np.isin(window, times)))
    tail = errors[np.isin(times, window)]
    moved = float(np.ptp(tail)) if tail.size else float("inf")
    return paired and moved < SETTLE_MOVE, moved, float(np.mean(tail)) if tail.size else float("inf")


def settling_time(times, errors, final, band=SETTLE_BAND):
    """Time of the first reference edge from which every later error lies within band of
    final, the settled error; None when the last error is still outside it."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.size == 0 or times.shape != errors.shape:
        raise BenchError("a settling time needs as many errors as edge times, and at least one")
    if not band > 0 or not np.isfinite(final):
        raise BenchError(f"a settling time needs a positive band and a finite settled error, not {band}, {final}")
    outside = np.flatnonzero(np.abs(errors - final) > band)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def comp_off_span(leak, icp):
    """The edge comb's span about each reference edge with the compensation off, where fb
    settles late by the lag at which the main pump returns the leakage, leak / icp periods."""
    if not icp > 0 or leak < 0:
        raise BenchError(f"a comb span needs a positive pump current and a leakage, not {icp}, {leak}")
    return COMB_SPAN + math.ceil(leak / icp * PERIOD / 0.1e-9) * 0.1e-9


def settle_stage(env):
    """The loop bench's settling run alone, with env's comp and leak: the same presets and
    phase step as the loop bench, so that with the compensation on it repeats the loop
    bench's own run, and with it off the loop settles to its own static phase error."""
    chars, band, code, fit, vctrl, vcl, seconds = loop_characterise(env, model=False)
    icp = blocks.at_code(chars["dc"], "icp", code)
    span = COMB_SPAN if env["comp"] else comp_off_span(chars["dc"]["leak"], icp)
    times, errors, ref_edges, final, (locked, moved, mean_error), spent = settling_run(
        env, fit, band, code, vctrl, vcl, span)
    seconds += spent
    settle = settling_time(times, errors, mean_error)
    settle_text = f"{settle * 1e6:.2f} us" if settle is not None else "never within the band"
    print(f"settling run ({'compensation on' if env['comp'] else 'compensation off'}, leakage "
          f"{chars['dc']['leak'] * 1e6:.3f} uA, comb {span * 1e9:.1f} ns): {times.size} cycles, "
          f"error {errors[0] * 1e12:+.1f} ps first, {mean_error * 1e12:+.2f} ps last, moved {moved * 1e12:.2f} ps "
          f"over the last {SETTLE_CYCLES} cycles, within {SETTLE_BAND * 1e12:.0f} ps of it from {settle_text}, "
          f"vctrl {final['vctrl']:.4f} V, vcl {final['vcl']:.4f} V", flush=True)
    return {
        "settle_locked": int(locked),
        "settle_moved_ps": moved * 1e12,
        "spe_ps": abs(mean_error) * 1e12,
        "error_ps": mean_error * 1e12,
        "settle_in_band": int(settle is not None),
        "settle_time_us": (settle if settle is not None else times[-1]) * 1e6,
        "run_us": times[-1] * 1e6,
        "vctrl_settled_v": final["vctrl"],
        "vcl_settled_v": final["vcl"],
        "leak_ua": chars["dc"]["leak"] * 1e6,
        "icp_ua": icp * 1e6,
        "comp": int(env["comp"]),
        "band_n25": band,
        "icp_code_n25": code,
        "icp_quarters_n25": chars["calibration"]["quarters"],
    }, seconds


# Phase-step comparison with the model

def agreement(sim_errors, model_errors, step, cycles):
    """Largest difference of two phase-error records, cycle by cycle, as a percentage of the step."""
    sim_errors, model_errors = np.asarray(sim_errors, float), np.asarray(model_errors, float)
    if step == 0:
        raise BenchError("a zero step has no agreement")
    if sim_errors.size < cycles or model_errors.size < cycles:
        raise BenchError(f"records of {sim_errors.size} and {model_errors.size} cycles, fewer than {cycles}")
    return float(np.max(np.abs(sim_errors[:cycles] - model_errors[:cycles])) / abs(step) * 100)


# Ten reference cycles on transistors

def transistor_deck(env, band, code, final, first_ref, stop, record, table):
    pins = static_pins(band, code, moving={"kick", "pfd_en"})
    order = (["n[4]", "n[3]", "n[2]", "n[1]", "n[0]", "band[2]", "band[1]", "band[0]"]
             + [f"icp[{bit}]" for bit in reversed(range(blocks.PUMP_BITS))]
             + ["ring_en", "kick", "pfd_en", "comp_en", "ota_en", "lim", "comp_rst", "vc_rst", "psel"])
    phases = " ".join(f"ck{k}" for k in range(8))
    high = PERIOD / 2 - 100e-12
    return "".join([
        blocks.preamble(env, "Stohold whole loop on transistors, from lock"),
        blocks.static_levels(),
        f"xdut ref {' '.join(pins[pin] for pin in order)} iref {phases} fb pre1 pre0 vctrl vcl vdd 0 stohold\n",
        f"iiref vddb iref {blocks.IREF}\n",
        "* lane samplers on their own ground, so their current is counted in the supply\n",
        "vvss_load vss_load 0 0\n",
        "".join(f"xload{k} ck{k} vdd vss_load stohold_phase_load_merged\n" for k in range(8)),
        blocks.leakage(amps=env.get("leak", blocks.LEAK)),
        f"vrefsrc refsrc 0 pulse({{vdd}} 0 {first_ref - 40e-12:.6e} 100p 100p {high:.6e} {PERIOD:.6e})\n",
        "xrefinv refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2\n",
        blocks.logic_pwl("kick", [(0, 1), (blocks.KICK_OFF, 1), (blocks.KICK_OFF + 100e-12, 0)]),
        blocks.logic_pwl("pfd_en", [(0, 0), (PFD_ON, 0), (PFD_ON + 100e-12, 1)]),
        f".ic v(vctrl)={final['vctrl']:.5f} v(xdut.xcore.xlpf.vz)={final['vz']:.5f} v(vcl)={final['vcl']:.5f}\n",
        blocks.options(env),
        ".control\nset num_threads=1\n",
        f"save {record}\n",
        f"tran 10p {stop:.4e} 0 {WHOLE_STEP:.3e}\n",
        f"wrdata {table} {record}\n",
        ".endc\n.end\n",
    ])


def first_fb_edge(env, band, final):
    """Time of the divider's first fb edge after kick.

    Until the PFD is enabled the core only holds vctrl, so the run holds the bias, the
    oscillator with its loads and the divider of the whole deck, on the same step and
    options, with vctrl at its preset."""
    stop = blocks.KICK_OFF + (RATIO + 3) / (RATIO * FREF) + 8e-9
    pins = static_pins(band, 0, moving={"kick"})
    deck = "".join([
        blocks.preamble(env, "Stohold first fb edge after kick"), blocks.static_levels(), blocks.bias_block(),
        blocks.oscillator(band_nodes=[pins[f"band[{bit}]"] for bit in (2, 1, 0)], load_ck0=False),
        f"xdiv ck0 {' '.join(pins[f'n[{bit}]'] for bit in (4, 3, 2, 1, 0))} kick fb clkd vdd 0 divider\n",
        "xpre clkd kick pre1 pre0 vdd 0 prescaler\n",
        blocks.logic_pwl("kick", [(0, 1), (blocks.KICK_OFF, 1), (blocks.KICK_OFF + 100e-12, 0)]),
        f"vvctrl vctrl 0 {final['vctrl']:.5f}\n", blocks.options(env),
        ".control\nset num_threads=1\nsave v(fb)\n",
        f"tran 10p {stop:.4e} 0 {WHOLE_STEP:.3e}\n",
        "wrdata first.txt v(fb)\n.endc\n.end\n",
    ])
    _, seconds = run_ngspice(env, "first_edge", deck)
    time, (fb,) = blocks.read_table(Path(env["dir"]) / "first.txt", 1)
    edges = measure.crossings(time, fb, float(env["vdd"]) / 2)
    if edges.size == 0:
        raise BenchError("the divider gave no fb edge before the reference starts")
    return edges[0], seconds


def whole_run(env, name, band, code, final, first_ref, cycles):
    """The whole transistor loop over cycles reference periods; returns its edges and supply current."""
    stop = first_ref + (cycles + 0.5) * PERIOD
    record = "v(ref) v(fb) v(ck0) v(vctrl) i(vdd)"
    deck = transistor_deck(env, band, code, final, first_ref, stop, record, f"{name}.txt")
    _, seconds = run_ngspice(env, name, deck, timeout=4 * 3600)
    vdd = float(env["vdd"])
    time, (ref, fb, ck0, vctrl, supply) = blocks.read_table(Path(env["dir"]) / f"{name}.txt", 5)
    edges = [measure.crossings(time, wave, vdd / 2) for wave in (ref, fb, ck0)]
    return time, edges, vctrl, supply, seconds


def transistor_run(env, band, code, start, first_edge=None):
    """Ten reference cycles of the whole transistor loop from the model's settled point, nudged off lock.

    The reference is placed NUDGE later than the divider's first fb edge, which a short run
    finds first unless first_edge gives it with its CPU seconds. The settling run ends less
    than a millivolt from the same point, so the ten cycles run beside it rather than after
    it, and are judged against its settled error."""
    first, seconds = first_edge if first_edge is not None else first_fb_edge(env, band, start)
    time, edges, _, supply, spent = whole_run(env, "transistor", band, code, start, first + NUDGE, TRANSISTOR_CYCLES)
    return {"time": time, "edges": edges, "supply": supply}, seconds + spent


def judge_transistor(env, run, settled_error):
    """Count, direction of correction against the settled error, and power of the transistor run."""
    result = measure.step_correction(*run["edges"], PERIOD, RATIO, settled_error)
    result["power"] = measure.mean_power(run["time"], -run["supply"], float(env["vdd"]), run["edges"][0][0],
                                         run["edges"][0][-1])
    np.savetxt(Path(env["dir"]) / "transistor_error.txt", np.column_stack(result["errors"]), header="time_s error_s")
    return result


def full_stage(env, colds):
    """The whole transistor loop from the model's presets and the phase step, until it settles."""
    band, code = int(colds[RATIO]["band"]), int(colds[RATIO]["icp"])
    final = {"vctrl": colds[RATIO]["vctrl_v"], "vz": colds[RATIO]["vctrl_v"], "vcl": colds[RATIO]["vcl_v"]}
    first, seconds = first_fb_edge(env, band, final)
    time, (ref_edges, fb_edges, out_edges), _, supply, spent = whole_run(
        env, "full", band, code, final, first + STEP, int(FULL_TIME / PERIOD))
    seconds += spent
    figures = measure.lock_figures(ref_edges, fb_edges, out_edges, PERIOD, RATIO)
    times, errors = figures["errors"]
    np.savetxt(Path(env["dir"]) / "full_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    locked, moved, mean_error = settled(errors, ref_edges, times)
    window = ref_edges[-(SETTLE_CYCLES + 1)], ref_edges[-1]
    return {
        "full_locked": int(locked and figures["locked"]),
        "full_moved_ps": moved * 1e12,
        "full_spe_ps": abs(mean_error) * 1e12,
        "full_f_out_mhz": figures["frequency"] / 1e6,
        "full_power_mw": measure.mean_power(time, -supply, float(env["vdd"]), *window) * 1e3,
        "full_cpu_s": spent,
    }, seconds


def fit_lock(fit, near):
    """vctrl at which a fitted tuning curve gives N fref, the root nearest to near."""
    roots = np.roots(np.polysub(fit, [RATIO * FREF]))
    found = [root.real for root in roots if abs(root.imag) < 1e-9 and abs(root.real - near) < 2 * LOCAL_SPAN]
    if not found:
        raise BenchError(f"the local fit does not reach {RATIO * FREF / 1e6:.0f} MHz near {near:.3f} V")
    return float(min(found, key=lambda root: abs(root - near)))


def loop_stage(env):
    chars, band, code, fit, vctrl, vcl, seconds = loop_characterise(env)

    # the model's parameters with the fitted oscillator curve, and its compensation return
    step_include = write_params(env, parameter_set(env, chars, code), "params_step")
    model_rate = model_return(env, step_include, band, code, vctrl, vcl)
    if model_rate <= 0:
        raise BenchError(f"vcl leaves its settled value in the model's return run ({model_rate * 1e-3:+.3f} mV/us)")

    # The ten transistor cycles and the return run go beside the settling run, each in a
    # thread of its own, so the stage holds three ngspice runs at once.
    start = {"vctrl": vctrl, "vz": vctrl, "vcl": vcl}
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(transistor_run, env, band, code, start, chars["first_edge"])
        returning = pool.submit(return_run, env, fit, band, code, vctrl, vcl)
        figures, spent = loop_runs(env, step_include, fit, band, code, vctrl, vcl, transistor)
        seconds += spent
        rate, spent = returning.result()
        seconds += spent
    print(f"compensation return over {RETURN_START * 1e6:.1f} to {RETURN_STOP * 1e6:.1f} us: vcl {rate * 1e-3:+.3f} mV/us "
          f"towards settled on transistors, {model_rate * 1e-3:+.3f} mV/us in the model", flush=True)
    figures |= {"comp_return_ratio": rate / model_rate, "comp_return_mv_per_us": rate * 1e-3,
                "main_net_na": chars["charge"][code]["net"] * 1e9, "band_n25": band, "icp_code_n25": code,
                "icp_quarters_n25": chars["calibration"]["quarters"], "cal_gain_n25": chars["calibration"]["delta"]}
    return figures, seconds


def loop_runs(env, step_include, fit, band, code, vctrl, vcl, transistor):
    """The settling run, the model's step, and the judgement of the ten transistor cycles,
    whose run is the future transistor."""
    seconds = 0.0
    times, errors, ref_edges, final, (locked, moved, mean_error), spent = settling_run(
        env, fit, band, code, vctrl, vcl)
    seconds += spent
    print(f"settling run: {times.size} cycles, error {errors[0] * 1e12:+.1f} ps first, {mean_error * 1e12:+.2f} ps last, "
          f"moved {moved * 1e12:.2f} ps over the last {SETTLE_CYCLES} cycles, vctrl {final['vctrl']:.4f} V, "
          f"vcl {final['vcl']:.4f} V", flush=True)

    # the same step in the model, from the same presets
    figures = model_sim.run(Path(env["dir"]) / "model_step", step_include, "step", RATIO,
                             stop_us=times.size * PERIOD * 1e6 + 1, band=band, icp=code, vctrl=float(vctrl),
                             vcl=float(vcl), step_ps=STEP * 1e12, cycles=int(times.size))
    if figures["assert_failures"] != 0:
        raise BenchError(f"the model's step run broke an assertion: {figures['assert_failures']:.0f}")
    model_errors = figures["error_s"]
    compare = min(times.size, len(model_errors), int(3e-6 / PERIOD))
    agree = agreement(errors, model_errors, STEP, compare)
    print(f"model against the settling run over {compare} cycles: largest difference {agree:.1f} % of the step", flush=True)

    run, spent = transistor.result()
    seconds += spent
    step = judge_transistor(env, run, mean_error)
    print(f"transistor run: counts {step['counts']}, error {step['first'] * 1e12:+.1f} ps to {step['last'] * 1e12:+.1f} ps "
          f"against {mean_error * 1e12:+.1f} ps settled, correction {'right' if step['right_sign'] else 'wrong'}", flush=True)
    return {
        "settle_locked": int(locked),
        "settle_moved_ps": moved * 1e12,
        "spe_ps": abs(mean_error) * 1e12,
        "agreement_pct": agree,
        "transistor_count_ok": int(step["count_ok"]),
        "transistor_right_sign": int(step["right_sign"]),
        "locked": int(locked and step["count_ok"] and step["right_sign"]),
        "power_mw": step["power"] * 1e3,
        "vctrl_settled_v": final["vctrl"],
        "vcl_settled_v": final["vcl"],
    }, seconds


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop", "full", "settle"):
        raise BenchError("usage: loop.py model|loop|full|settle")
    env = blocks.environment()
    env["bench"] = sys.argv[1]
    if sys.argv[1] in ("loop", "full", "settle") and env["ratio"] != RATIO:
        raise BenchError(f"the whole-loop runs are built for N = {RATIO} alone")
    if sys.argv[1] != "settle":
        blocks.require_lock_defaults(env, f"loop {sys.argv[1]}")

    # The loop benches are the longest path of a sign-off run, so their runs take the free
    # cores first, the model bench yields to them, and the other loop corners yield a little
    # to ff, the slowest.
    if sys.argv[1] == "model":
        os.nice(10)
    elif env["corner"] != "ff":
        os.nice(3)
    env["urgent"] = sys.argv[1] != "model"
    if sys.argv[1] == "loop":
        figures, seconds = loop_stage(env)
    elif sys.argv[1] == "settle":
        figures, seconds = settle_stage(env)
    else:
        colds, figures, seconds = model_stage(env)
        if sys.argv[1] == "full":
            more, spent = full_stage(env, colds)
            figures |= more
            seconds += spent
    blocks.report(figures, seconds)


if __name__ == "__main__":
    blocks.run_bench(main, "loop")
