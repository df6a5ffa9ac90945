#!/usr/bin/env python3
"""Stohold linear loop model"""

import copy
import json
import math
import sys
from pathlib import Path

import control
import numpy as np
from scipy.optimize import brentq

# Append rather than insert, so a bench that loads this file by path keeps its own
# modules (the whole-loop bench has one named loop) ahead of the model's.
sys.path.append(str(Path(__file__).resolve().parent))
import params as parameters  # noqa: E402

PADE_ORDER = 4
SETTLE_BAND = 0.02
# Loop-gain calibration: the pump's code range in quarter units, the gain's curvature in
# 64ths, vB as a share of vdd, the count window in reference cycles and the crossover that
# K centres
LOW_QUARTERS = 16
HIGH_QUARTERS = 47
OLD_LOW_QUARTERS = 20
CURVE = 11
HIGH_SHARE = 11 / 19
WINDOW = 32
TARGET_HZ = 1.2e6
# The crossover's budget about the target, and the range of K that the centring scans
TARGET_SPREAD = 0.2
CONSTANTS = range(10, 1001)


class LoopError(ValueError):
    pass


def checked(params):
    try:
        return parameters.validate(params)
    except parameters.ParamsError as error:
        raise LoopError(str(error)) from None


def tune_hz(params, band, volts):
    """The band's tuning curve, straight beyond its ends and never below zero."""
    table = params["bands"][band]
    if table is None:
        raise LoopError(f"band {band} has no tuning table")
    x, y = table["volts"], table["hz"]
    index = int(np.clip(np.searchsorted(x, volts, side="right") - 1, 0, len(x) - 2))
    slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
    return max(0.0, y[index] + slope * (volts - x[index]))


def band_index(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < parameters.BANDS:
        raise LoopError(f"band {band!r} is not 0 to {parameters.BANDS - 1}")
    return int(band)


def ratio(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise LoopError(f"N = {n!r} is not a positive integer")
    return int(n)


def locked_point(params, n, band):
    """vctrl where the band runs at N fref, and the tuning slope there (Hz/V).

    Only the measured span of the table counts, and the curve must rise through the target."""
    params = checked(params)
    n, band = ratio(n), band_index(band)
    target = n * params["fref"]
    if params["bands"][band] is None:
        raise LoopError(f"band {band} has no tuning table")
    return table_point(params["bands"][band]["volts"], params["bands"][band]["hz"], target, band)


def table_point(x, y, target, band=None):
    """vctrl where a tuning table reaches target, and the table's slope there (Hz/V)."""
    for index in range(len(x) - 1):
        low, high = y[index], y[index + 1]
        if high > low and low <= target <= high:
            volts = x[index] + (target - low) * (x[index + 1] - x[index]) / (high - low)
            slope = (high - low) / (x[index + 1] - x[index])

            # take the mean slope when the point falls on a breakpoint
            if volts == x[index + 1] and index + 2 < len(x):
                slope = 0.5 * (slope + (y[index + 2] - high) / (x[index + 2] - x[index + 1]))
            return volts, slope
    name = "the band" if band is None else f"band {band}"
    raise LoopError(f"{name} never reaches {target / 1e6:.1f} MHz between "
                    f"{x[0]:g} and {x[-1]:g} V on a rising part of its curve")


def nearest_band(params, n):
    """The band whose frequency at vcm lies nearest N fref by ratio, as the band search ends."""
    params = checked(params)
    target = ratio(n) * params["fref"]
    error = [abs(math.log(max(tune_hz(params, band, params["vcm"]), 1.0) / target)) for band in range(parameters.BANDS)]
    return int(np.argmin(error))


def bracketing_bands(params, n):
    """The bands whose frequencies at vcm lie either side of N fref, either of which the search
    can end on, or the end band alone when N fref lies beyond it."""
    params = checked(params)
    target = ratio(n) * params["fref"]
    at_vcm = [tune_hz(params, band, params["vcm"]) if params["bands"][band] is not None else None
              for band in range(parameters.BANDS)]
    below = [band for band, hz in enumerate(at_vcm) if hz is not None and hz <= target]
    above = [band for band, hz in enumerate(at_vcm) if hz is not None and hz > target]
    found = ([max(below, key=lambda band: at_vcm[band])] if below else []) + \
            ([min(above, key=lambda band: at_vcm[band])] if above else [])
    return sorted(found)


def pump_amps(params, code):
    """The main pump's current at a code of the table, 5-bit or 3-bit as the table was measured."""
    codes = len(params["icp"])
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < codes:
        raise LoopError(f"pump code {code!r} is not 0 to {codes - 1}")
    return params["icp"][code]


def quarter_amps(params):
    """The main pump's quarter unit (A), the mean over the codes of the table."""
    params = checked(params)
    if len(params["icp"]) == parameters.CODES:
        quarters = [LOW_QUARTERS + code for code in range(parameters.CODES)]
    else:
        quarters = [OLD_LOW_QUARTERS + 4 * code for code in range(parameters.OLD_CODES)]
    return float(np.mean([amps / count for amps, count in zip(params["icp"], quarters)]))


def gain_count(params, band, window=WINDOW):
    """Ring periods that a window at vB holds beyond one at vcm, from the band's table."""
    params = checked(params)
    band = band_index(band)
    high = HIGH_SHARE * params["vdd"]
    return window * (tune_hz(params, band, high) - tune_hz(params, band, params["vcm"])) / params["fref"]


def pump_for_crossover(params, n, band, target=TARGET_HZ):
    """The main pump current (A) at which the loop crosses unity at target, with the band's gain at its lock point."""
    params = checked(params)
    _, kvco = locked_point(params, n, band)

    def excess(amps):
        k = loop_terms(amps, kvco, params["r1"], params["c1"], params["c2"], params["gcl"], params["alpha"],
                       params["ccl"], n, params["fref"])
        return math.log(unity(k, params["fref"]) / target)

    low, high = 1e-7, 1e-2
    if excess(low) >= 0 or excess(high) <= 0:
        raise LoopError(f"no pump current between {low:g} and {high:g} A gives a crossover at {target:g} Hz")
    return brentq(excess, low, high, xtol=1e-12)


def calibrated_code(n, high_count, low_sum, constant, window=WINDOW):
    """The controller's pump code from its counts: K N over the gain at the lock point in
    quarter units, rounded with halves up and clamped to 16 to 47, less 16. That gain is the
    chord (the vB count less the mean of the two vcm counts) times 1 + kappa / 2, less kappa
    times the lock's count above vcm, with kappa = CURVE / 64. A chord or gain that is not
    positive gives None."""
    gain_twice = 2 * high_count - low_sum
    scaled = (128 + CURVE) * gain_twice - 2 * CURVE * (2 * window * ratio(n) - low_sum)
    if gain_twice <= 0 or scaled <= 0:
        return None
    quarters = (512 * constant * ratio(n) + scaled) // (2 * scaled)
    return min(max(quarters, LOW_QUARTERS), HIGH_QUARTERS) - LOW_QUARTERS


def window_readings(expected):
    """The counts that a window can read: its expected count rounded down or up."""
    if not math.isfinite(expected) or expected <= 0:
        raise LoopError(f"a window cannot expect {expected} ring periods")
    return sorted({math.floor(expected), math.ceil(expected)})


def calibration_counts(params, band, window=WINDOW):
    """Ring periods that a window expects at vcm and at vB on the band."""
    params = checked(params)
    band = band_index(band)
    low = window * tune_hz(params, band, params["vcm"]) / params["fref"]
    high = window * tune_hz(params, band, HIGH_SHARE * params["vdd"]) / params["fref"]
    return low, high


def calibration_readings(params, band, window=WINDOW):
    """Every (vB count, sum of the two vcm counts) that the three windows can read."""
    low, high = calibration_counts(params, band, window)
    lows = window_readings(low)
    return sorted({(count, first + again) for count in window_readings(high) for first in lows for again in lows})


def calibration_codes(params, n, band, constant, window=WINDOW):
    """Every code that the calibration can set on the band, {code: [(vB count, vcm sum), ...]}."""
    codes = {}
    for high, low_sum in calibration_readings(params, band, window):
        code = calibrated_code(n, high, low_sum, constant)
        if code is None:
            raise LoopError(f"band {band} reads no gain: {high} periods at vB against {low_sum / 2:g} at vcm")
        codes.setdefault(code, []).append((high, low_sum))
    return dict(sorted(codes.items()))


def likely_code(params, n, band, constant, window=WINDOW):
    """The code with every window at its nearest count."""
    low, high = calibration_counts(params, band, window)
    code = calibrated_code(n, round(high), 2 * round(low), constant)
    if code is None:
        raise LoopError(f"band {band} reads no gain at vB")
    return code


def scaled_ring(params, scale):
    """The parameters with every band scale times as fast, a part off the table by mismatch."""
    if not math.isfinite(scale) or scale <= 0:
        raise LoopError(f"a ring scale of {scale} is not positive")
    params = copy.deepcopy(checked(params))
    params["bands"] = [None if table is None else {"volts": table["volts"], "hz": [scale * hz for hz in table["hz"]]}
                       for table in params["bands"]]
    return params


def crossover_window(target=TARGET_HZ, spread=TARGET_SPREAD):
    return target * (1 - spread), target * (1 + spread)


def window_margin(value, low, high):
    """How far value lies inside [low, high], negative outside."""
    return min(value - low, high - value)


def constant_spread(points, constant):
    """Lowest and highest crossover (Hz) over points with the constant K.

    Each point holds its N, every (vB count, vcm sum) that its windows can read, and its
    crossover at every code (fc_hz)."""
    found = []
    for point in points:
        for high, low_sum in point["readings"]:
            code = calibrated_code(point["n"], high, low_sum, constant)
            if code is None:
                raise LoopError(f"a point at N = {point['n']} reads no gain")
            found.append(point["fc_hz"][code])
    if not found:
        raise LoopError("no points to spread the crossover over")
    return min(found), max(found)


def centred_constant_of(points, target=TARGET_HZ, constants=CONSTANTS):
    """The K that keeps the crossover furthest inside target +- 20 % over points, with the
    windows' rounding and the code's clamp, and the spread that it gives.

    Equal margins go to the K whose extremes centre best on the target."""
    low, high = crossover_window(target)

    def score(constant):
        least, most = constant_spread(points, constant)
        return min(window_margin(least, low, high), window_margin(most, low, high)), -abs(least + most - 2 * target)

    best = max(constants, key=score)
    return best, constant_spread(points, best)


def gain_constant(params, n, band, target=TARGET_HZ, window=WINDOW):
    """K = q Δ / N that puts the crossover at target for one N and band.

    q is the pump current that does so in quarter units, and Δ the window count
    difference between vB and vcm in ring periods."""
    delta = gain_count(params, band, window)
    if not delta > 0:
        raise LoopError(f"band {band} runs no faster at vB than at vcm")
    return pump_for_crossover(params, n, band, target) / quarter_amps(params) * delta / ratio(n)


def centred_constant(constants):
    """The K that centres the crossover over {N: K}, the geometric mean of the extremes."""
    values = list(constants.values())
    if not values or min(values) <= 0:
        raise LoopError("no positive gain constants to centre")
    return math.sqrt(min(values) * max(values))


def terms(params, n, band, code, compensation=True, delay=True):
    """The loop's constants: Icp, Kvco, vctrl, filter time constants, ωz and the PFD delay."""
    params = checked(params)
    vctrl, kvco = locked_point(params, n, band)
    k = loop_terms(pump_amps(params, code), kvco, params["r1"], params["c1"], params["c2"], params["gcl"],
                   params["alpha"], params["ccl"], n, params["fref"], compensation, delay)
    return k | {"vctrl": vctrl}


def loop_terms(icp, kvco, r1, c1, c2, gcl, alpha, ccl, n, fref, compensation=True, delay=True):
    """The loop's constants from measured values alone, as terms() gives them."""
    if min(icp, kvco, r1, c1, c2, fref) <= 0 or (compensation and min(gcl, alpha, ccl) <= 0):
        raise LoopError("the loop needs positive pump current, gain, filter, OTA and reference values")
    return {
        "icp": icp,
        "kvco": kvco,
        "n": ratio(n),
        "r1": r1,
        "c1": c1,
        "c_total": c1 + c2,
        "tau_zero": r1 * c1,
        "tau_pole": r1 * c1 * c2 / (c1 + c2),
        "omega_z": gcl / (alpha * ccl) if compensation else 0.0,
        "delay": 0.5 / fref if delay else 0.0,
    }


def noise_transfers(k, frequency):
    """Closed-loop transfers to the output phase (rad) at the frequencies, from the open loop of k.

    "vco": from the oscillator's own phase; "reference": from the reference's phase;
    "current": from a current (A) into vctrl, such as the pump's, the OTA's or the
    leakage's noise; "resistor": from a voltage (V) in series with R1; "open": the open loop
    itself. The delay is exact."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if np.any(omega <= 0):
        raise LoopError("noise transfers need positive frequencies")
    s = 1j * omega
    impedance = (1 + s * k["tau_zero"]) / (s * k["c_total"] * (1 + s * k["tau_pole"]))
    oscillator = 2 * np.pi * k["kvco"] / s
    detector = k["icp"] / (2 * np.pi) * (1 + k["omega_z"] / s)
    loop = detector * impedance * oscillator / k["n"] * np.exp(-s * k["delay"])
    current = impedance * oscillator / (1 + loop)
    return {
        "vco": 1 / (1 + loop),
        "reference": k["n"] * loop / (1 + loop),
        "current": current,
        "resistor": current / (k["r1"] + 1 / (s * k["c1"])),
        "open": loop,
    }


def response(params, n, band, code, frequency, compensation=True, delay=True):
    """Open-loop gain magnitude and phase (rad) at the frequencies, with the delay exact.

    The phase is summed factor by factor so it never wraps."""
    return open_response(terms(params, n, band, code, compensation, delay), frequency)


def open_response(k, frequency):
    """Open-loop gain magnitude and phase (rad) of the loop's constants k, as response() gives them."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega

    detector = k["icp"] / (2 * np.pi) * (1 + k["omega_z"] / s)
    filter_ = (1 + s * k["tau_zero"]) / (s * k["c_total"] * (1 + s * k["tau_pole"]))
    oscillator = 2 * np.pi * k["kvco"] / s
    divider = 1 / k["n"]

    magnitude = np.abs(detector * filter_ * oscillator) * divider

    # add the phase of the compensation path, filter, oscillator and delay
    phase = (np.angle(1 + k["omega_z"] / s)
             + np.angle(1 + s * k["tau_zero"]) - np.pi / 2 - np.angle(1 + s * k["tau_pole"])
             - np.pi / 2
             - omega * k["delay"])
    return magnitude, phase


def open_loop(params, n, band, code, compensation=True, delay=True, pade_order=PADE_ORDER, unit=1.0):
    """The open-loop gain as a transfer function, with a Padé approximant of the delay.

    With unit set, s is counted in radians per unit of time, which keeps the
    polynomial coefficients near one for time responses."""
    k = terms(params, n, band, code, compensation, delay)
    s = control.tf("s") / unit
    detector = k["icp"] / (2 * np.pi) * (1 + k["omega_z"] / s) if compensation else k["icp"] / (2 * np.pi)
    filter_ = (1 + s * k["tau_zero"]) / (s * k["c_total"] * (1 + s * k["tau_pole"]))
    oscillator = 2 * np.pi * k["kvco"] / s
    gain = detector * filter_ * oscillator / k["n"]
    if delay:
        gain = gain * control.tf(*control.pade(k["delay"] / unit, pade_order))
    return control.minreal(gain, verbose=False)


def crossover(params, n, band, code, compensation=True, delay=True):
    """The unity-gain frequency. |L| falls monotonically, so the root is unique."""
    return unity(terms(params, n, band, code, compensation, delay), checked(params)["fref"])


def unity(k, fref):
    """The unity-gain frequency of the loop's constants k."""
    def excess(log_frequency):
        magnitude, _ = open_response(k, 10 ** log_frequency)
        return math.log10(float(magnitude))

    low, high = math.log10(fref) - 6, math.log10(fref) + 4
    if excess(low) <= 0 or excess(high) >= 0:
        raise LoopError("the open-loop gain does not cross unity between "
                        f"{10 ** low:g} and {10 ** high:g} Hz")
    return 10 ** brentq(excess, low, high, xtol=1e-12)


def stability(k, fref):
    """Crossover (Hz) and phase margin (degrees) of the loop's constants k."""
    fc = unity(k, fref)
    _, phase = open_response(k, fc)
    return fc, 180 + math.degrees(float(phase))


def settling(params, n, band, code, delay=True):
    """Time for the OTA current to stay within 2% of a leakage step drawn from vctrl.

    The compensation path takes ωz/(s + ωz) of the pump current, and the pump current
    follows the leakage through the closed loop L/(1 + L)."""
    k = terms(params, n, band, code, True, delay)

    # count time in microseconds to keep the state matrices well scaled
    unit = 1e-6
    s = control.tf("s") / unit
    loop = open_loop(params, n, band, code, True, delay, unit=unit)
    share = k["omega_z"] / (s + k["omega_z"])
    system = control.ss(share * control.feedback(loop, 1))

    # simulate out to well past the slow pole's time constant
    span = 20 / k["omega_z"] / unit
    time = np.linspace(0, span, 40001)
    _, current = control.step_response(system, time)
    current = np.ravel(current)
    if not np.all(np.isfinite(current)) or abs(current[-1] - 1) > SETTLE_BAND / 10:
        raise LoopError(f"the OTA current ends at {current[-1]:.3f} of the leakage, not 1")
    outside = np.flatnonzero(np.abs(current - 1) > SETTLE_BAND)
    return (time[outside[-1] + 1] if outside.size else 0.0) * unit


def margins(params, n, band, code, compensation=True, delay=True):
    """Crossover, phase margin and compensation figures in SI units (margin in degrees)."""
    params = checked(params)
    k = terms(params, n, band, code, compensation, delay)
    fc, margin = stability(k, params["fref"])
    fz = k["omega_z"] / (2 * np.pi) if compensation else None
    return {
        "fc_hz": fc,
        "phase_margin_deg": margin,
        "fz_hz": fz,
        "comp_ratio": fc / fz if compensation else None,
        "comp_settle_s": float(settling(params, n, band, code, delay)) if compensation else None,
        "kvco_hz_v": k["kvco"],
        "icp_a": k["icp"],
        "vctrl_v": k["vctrl"],
    }


def gain_main(argv):
    """K at every N from 20 to 28 on both bands that the search can end on, and the centred K."""
    try:
        params = parameters.load(argv[1])
        target = float(argv[3]) * 1e6 if len(argv) == 4 else TARGET_HZ
        constants = {}
        for n in range(20, 29):
            for band in bracketing_bands(params, n):
                try:
                    constants[(n, band)] = gain_constant(params, n, band, target)
                except LoopError as error:
                    print(f"loop: N = {n}, band {band} left out: {error}", flush=True)
                    continue
                print(f"loop: N = {n}, band {band}, gain count {gain_count(params, band):.2f} ring periods, "
                      f"pump {pump_for_crossover(params, n, band, target) * 1e6:.2f} uA", flush=True)
        centre = centred_constant(constants)
    except (ValueError, parameters.ParamsError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for (n, band), value in constants.items():
        print(f"gain_constant_n{n}_band{band} = {value:.4g}")
    print(f"gain_constant = {centre:.4g}")
    return 0


def load_points(path):
    """The calibration points that the model bench writes, each with its readings and crossovers by code."""
    try:
        points = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LoopError(f"cannot read the points of {path}: {error}") from None
    if not isinstance(points, list) or not points:
        raise LoopError(f"{path} holds no points")
    for index, point in enumerate(points):
        where = f"{path}, point {index}"
        if not isinstance(point, dict) or {"n", "readings", "fc_hz"} - set(point):
            raise LoopError(f"{where} lacks n, readings or fc_hz")
        ratio(point["n"])
        try:
            fc = parameters.numbers(point["fc_hz"], f"{where}.fc_hz", parameters.CODES)
        except parameters.ParamsError as error:
            raise LoopError(str(error)) from None
        if min(fc) <= 0:
            raise LoopError(f"{where} has a crossover that is not positive")
        readings = point["readings"]
        if not isinstance(readings, list) or not readings or any(
                not isinstance(pair, list) or len(pair) != 2 or any(isinstance(count, bool) or not isinstance(count, int)
                                                                   for count in pair) for pair in readings):
            raise LoopError(f"{where} has readings that are not pairs of counts")
    return points


def centre_main(argv):
    """K centred over the points of every file, and the crossover's spread with it."""
    try:
        points = [point for path in argv[2:] for point in load_points(path)]
        constant, (least, most) = centred_constant_of(points)
    except (ValueError, parameters.ParamsError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: {len(points)} points from {len(argv) - 2} files", flush=True)
    print(f"gain_constant = {constant}")
    print(f"fc_low_mhz = {least / 1e6:.4g}")
    print(f"fc_high_mhz = {most / 1e6:.4g}")
    return 0


def main(argv):
    if len(argv) >= 3 and argv[1] == "centre":
        return centre_main(argv)
    if len(argv) in (3, 4) and argv[2] == "gain":
        return gain_main(argv)
    if len(argv) != 5:
        print("usage: loop.py PARAMS.json N BAND|nearest CODE, loop.py PARAMS.json gain [TARGET_MHZ], "
              "or loop.py centre POINTS.json...",
              file=sys.stderr)
        return 2
    try:
        params = parameters.load(argv[1])
        n, code = int(argv[2]), int(argv[4])
        band = nearest_band(params, n) if argv[3] == "nearest" else int(argv[3])
        result = margins(params, n, band, code)
    except (ValueError, parameters.ParamsError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: {params['corner']} corner, divide ratio {n}, band {band}, pump code {code}", flush=True)
    lines = {
        "fc_mhz": result["fc_hz"] / 1e6,
        "phase_margin_deg": result["phase_margin_deg"],
        "fz_khz": result["fz_hz"] / 1e3,
        "comp_ratio": result["comp_ratio"],
        "comp_settle_est_us": result["comp_settle_s"] * 1e6,
        "kvco_mhz_v": result["kvco_hz_v"] / 1e6,
        "icp_ua": result["icp_a"] * 1e6,
        "vctrl_v": result["vctrl_v"],
    }
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
