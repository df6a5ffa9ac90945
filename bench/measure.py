"""Stohold waveform measurements"""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    # ngspice can repeat a time point at a breakpoint
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in the given direction."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges, period):
    """fb edge minus its reference edge, one a reference cycle (positive when fb lags).

    Each reference edge is paired with the fb edge nearest to it, which must lie
    within half a period; a reference edge with no such partner ends the pairing.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges to pair")
    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            break
        times.append(edge)
        errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no fb edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def mean_frequency(edges, start, stop):
    """Mean frequency of the rising edges between start and stop, from the first to the last edge."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"only {inside.size} edges between {start:g} and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def lock_figures(ref_edges, fb_edges, out_edges, period, ratio, cycles=10, freq_tol=1e-3, spread_tol=20e-12):
    """Lock decision and static phase error over the last reference cycles of a run.

    Locked means that the last `cycles` reference edges each have an fb partner,
    the output's mean frequency over them is ratio / period within freq_tol, and
    the phase error spans less than spread_tol over them.
    """
    times, errors = phase_errors(ref_edges, fb_edges, period)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"the run has {ref_edges.size} reference edges, fewer than {cycles + 1}")
    window = ref_edges[-(cycles + 1):]
    paired = np.isin(window, times)
    tail = errors[np.isin(times, window)]
    frequency = mean_frequency(out_edges, window[0], window[-1])
    target = ratio / period
    spread = float(np.ptp(tail)) if tail.size else float("inf")
    locked = bool(paired.all() and abs(frequency / target - 1) <= freq_tol and spread < spread_tol)
    static = float(abs(np.mean(tail))) if tail.size else float("inf")
    return {"locked": int(locked), "spe": static, "spread": spread, "frequency": frequency, "errors": (times, errors)}


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over a window, from the current that the supply delivers."""
    time, current = _checked(time, current)
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return vdd * np.trapezoid(values, grid) / (stop - start)


def step_correction(ref_edges, fb_edges, out_edges, period, ratio, settled, freq_tol=1e-3, share=1 / 3):
    """Count and direction of a short run started off its settled phase error.

    The count is right when every reference edge has an fb partner and the output runs at
    ratio / period within freq_tol between the first and last reference edges. The
    correction has the right sign when the error moves towards settled by more than
    share of its first offset."""
    times, errors = phase_errors(ref_edges, fb_edges, period)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 3:
        raise MeasureError(f"the run has {ref_edges.size} reference edges, fewer than 3")
    paired = bool(np.all(np.isin(ref_edges, times)))
    frequency = mean_frequency(out_edges, ref_edges[0], ref_edges[-1])
    count_ok = paired and abs(frequency * period / ratio - 1) <= freq_tol
    offset = errors[0] - settled
    if offset == 0:
        raise MeasureError("the run starts at its settled error, so no correction can be seen")
    moved = errors[-1] - errors[0]
    right_sign = bool(-moved * np.sign(offset) > share * abs(offset))
    out_edges = np.asarray(out_edges, dtype=float)
    counts = [int(np.sum((out_edges >= start) & (out_edges < stop))) for start, stop in zip(ref_edges[:-1], ref_edges[1:])]
    return {"count_ok": count_ok, "right_sign": right_sign, "first": float(errors[0]), "last": float(errors[-1]),
            "frequency": frequency, "counts": counts, "errors": (times, errors)}


def settle_time(time, value, target, share=0.02):
    """Time from the first sample until value stays within share of target to the end.

    A record that ends outside the band has not settled and raises."""
    time, value = _checked(time, value)
    if target == 0 or share <= 0:
        raise MeasureError("settling needs a nonzero target and a positive band")
    outside = np.nonzero(np.abs(value - target) > share * abs(target))[0]
    if outside.size and outside[-1] == value.size - 1:
        raise MeasureError(f"the record ends {value[-1] / target - 1:+.2%} from its target, outside the band")
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1] + 1] - time[0])


def return_rate(time, value, settled, start, stop):
    """Slope of value over [start, stop] by least squares, positive when it moves towards settled.

    The direction towards settled is taken from the first sample, the run's preset."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"slope window {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"only {inside.sum()} samples between {start:g} and {stop:g} s")
    offset = value[0] - settled
    if offset == 0:
        raise MeasureError("the record starts at its settled value, so it has no direction to return in")
    slope = np.polyfit(time[inside], value[inside], 1)[0]
    return float(-slope * np.sign(offset))


def phase_spacing(edges_by_phase, start, stop):
    """Mean spacing of adjacent phases of a multiphase clock, against an even share of its period.

    edges_by_phase holds each phase's rising edges. Between start and stop the edges of
    all phases, in time order, must visit the phases in one fixed cyclic order. Returns
    the worst spacing error (signed, largest magnitude), the mean period and that order."""
    phases = len(edges_by_phase)
    if phases < 2:
        raise MeasureError("phase spacing needs two or more phases")
    merged = []
    for phase, edges in enumerate(edges_by_phase):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise MeasureError(f"phase {phase} has edges that are not a list of finite times")
        merged += [(edge, phase) for edge in edges if start <= edge <= stop]
    merged.sort()
    if len(merged) < 3 * phases + 1:
        raise MeasureError(f"only {len(merged)} edges between {start:g} and {stop:g} s, fewer than three cycles")

    # one cyclic order, every phase once a cycle
    order = [phase for _, phase in merged[:phases]]
    if sorted(order) != list(range(phases)):
        raise MeasureError(f"the first {phases} edges come from phases {order}, not from every phase once")
    sequence = [phase for _, phase in merged]
    if any(phase != order[index % phases] for index, phase in enumerate(sequence)):
        raise MeasureError("the phases do not keep one order from cycle to cycle")

    # spacing after each phase, averaged over whole cycles
    times = np.array([time for time, _ in merged])
    cycles = (times.size - 1) // phases
    times = times[: cycles * phases + 1]
    period = (times[-1] - times[0]) / cycles
    gaps = np.diff(times).reshape(cycles, phases).mean(axis=0)
    errors = gaps - period / phases
    worst = errors[np.argmax(np.abs(errors))]
    return float(worst), float(period), order


# Phase noise of an oscillator from its impulse sensitivity

def fine_crossings(time, value, level, rising=True):
    """Crossing times as in crossings(), each refined on the cubic through the four samples about it.

    Linear interpolation misplaces a ring's edge by up to a quarter of a picosecond at 200
    steps a cycle, which is as large as the shift of a small charge kick."""
    time, value = _checked(time, value)
    coarse = crossings(time, value, level, rising)
    refined = []
    for edge in coarse:
        index = int(np.searchsorted(time, edge)) - 1
        if index < 1 or index + 2 >= time.size:
            refined.append(edge)
            continue
        span = time[index - 1:index + 3] - time[index]
        fit = np.polyfit(span, value[index - 1:index + 3] - level, 3)
        width = time[index + 1] - time[index]
        roots = [root.real for root in np.roots(fit) if abs(root.imag) <= 1e-6 * width and -1e-9 * width <= root.real <= width * (1 + 1e-9)]
        refined.append(time[index] + min(roots, key=lambda root: abs(time[index] + root - edge)) if roots else edge)
    return np.array(refined)


def kick_shift(edges, kick, start, stop, period, settle=1.5, guard=0.0):
    """Shift of one edge train across a kick at time kick, later edges positive.

    The edges in (start, kick - guard) and in (kick + settle periods, stop) take one smooth
    drift (a quadratic in the cycle count) and a step at the kick, fitted together, so a
    slow settling of the frequency is not read as a shift. guard keeps out an edge that
    the kick's own pulse overlaps."""
    edges = np.asarray(edges, dtype=float)
    if period <= 0 or not start < kick < stop:
        raise MeasureError("a kick needs a positive period and a window about it")
    before = edges[(edges > start) & (edges < kick - guard)]
    after = edges[(edges > kick + settle * period) & (edges < stop)]
    if before.size < 2 or after.size < 2:
        raise MeasureError(f"too few edges about the kick at {kick:g} s: {before.size} before, {after.size} after")
    times = np.concatenate([before, after])
    cycles = np.round((times - before[-1]) / period)
    if np.unique(cycles).size != cycles.size:
        raise MeasureError(f"two edges fall in one cycle about the kick at {kick:g} s")
    step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
    columns = [np.ones_like(cycles), cycles, step] + ([cycles ** 2] if times.size >= 5 else [])
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), times, rcond=None)
    return float(solution[2])


def isf_from_kicks(edge_trains, origins, kicks, charge, period, windows, guard=0.0):
    """Impulse sensitivity per unit charge, h(x) = 2 pi dt / (T dq), at each kick's place x in the cycle.

    dt is the advance of the edges that a kick of charge dq into the node gives, the median
    over the edge trains, and x is the kick's delay after the last origin edge before it,
    as a fraction of the period. windows holds each kick's (start, stop) for kick_shift.
    The impulse sensitivity function is h times the node's charge swing q_max."""
    if charge == 0 or period <= 0:
        raise MeasureError("kicks need a charge and a period")
    origins = np.asarray(origins, dtype=float)
    if not edge_trains:
        raise MeasureError("no edge trains to read the kicks from")
    places, values = [], []
    for kick, (start, stop) in zip(kicks, windows):
        earlier = origins[origins <= kick]
        if earlier.size == 0:
            raise MeasureError(f"no origin edge before the kick at {kick:g} s")
        places.append(((kick - earlier[-1]) / period) % 1.0)
        delay = np.median([kick_shift(edges, kick, start, stop, period, guard=guard) for edges in edge_trains])
        values.append(-2 * np.pi * delay / (period * charge))
    order = np.argsort(places)
    return np.array(places)[order], np.array(values)[order]


def periodic_interp(places, values, grid):
    """Linear interpolation of samples of a function of period 1, at any points of grid."""
    places, values = np.asarray(places, dtype=float), np.asarray(values, dtype=float)
    if places.ndim != 1 or places.shape != values.shape or places.size < 2:
        raise MeasureError("periodic samples need two or more places with one value each")
    if not (np.all(np.isfinite(places)) and np.all(np.isfinite(values))):
        raise MeasureError("periodic samples hold a value that is not finite")
    places = places % 1.0
    order = np.argsort(places)
    places, values = places[order], values[order]
    return np.interp(np.asarray(grid, dtype=float) % 1.0, places, values, period=1.0)


def white_term(sensitivity, density):
    """Mean of h^2 S over one cycle, on an even grid: S is a white current density (A^2/Hz, one-sided)."""
    sensitivity, density = np.asarray(sensitivity, float), np.asarray(density, float)
    if sensitivity.shape != density.shape or sensitivity.size < 2 or np.any(density < 0):
        raise MeasureError("a white term needs a sensitivity and a non-negative density on one grid")
    return float(np.mean(sensitivity ** 2 * density))


def flicker_term(sensitivity, density):
    """Square of the mean of h sqrt(S) over one cycle: only the cycle's mean of the effective
    sensitivity turns low-frequency noise into phase noise."""
    sensitivity, density = np.asarray(sensitivity, float), np.asarray(density, float)
    if sensitivity.shape != density.shape or sensitivity.size < 2 or np.any(density < 0):
        raise MeasureError("a flicker term needs a sensitivity and a non-negative density on one grid")
    return float(np.mean(sensitivity * np.sqrt(density)) ** 2)


def current_phase_noise(term, offsets):
    """Single-sideband phase noise L(f) of a term from white_term or flicker_term (rad^2/C^2 A^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0) or np.any(np.asarray(term) < 0):
        raise MeasureError("phase noise needs positive offsets and a non-negative term")
    return np.asarray(term) / (2 * (2 * np.pi * offsets) ** 2)


def frequency_phase_noise(gain, density, offsets):
    """Single-sideband phase noise L(f) of a current that moves the frequency by gain (Hz/A),
    from its one-sided density (A^2/Hz): L = gain^2 S / (2 f^2)."""
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    if np.any(offsets <= 0) or np.any(density < 0):
        raise MeasureError("frequency noise needs positive offsets and a non-negative density")
    return gain ** 2 * density / (2 * offsets ** 2)


def integrated_jitter(offsets, ssb, low, high, carrier, points=2000):
    """rms phase (rad) and time (s) jitter of a single-sideband phase noise L(f), integrated from low to high.

    sigma_phi^2 = 2 times the integral of L(f), interpolated log-log between the given offsets."""
    offsets, ssb = np.asarray(offsets, dtype=float), np.asarray(ssb, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ssb.shape or offsets.size < 2:
        raise MeasureError("phase noise needs offsets and values of one length, two or more")
    if not (np.all(np.isfinite(ssb)) and np.all(ssb > 0)) or np.any(np.diff(offsets) <= 0):
        raise MeasureError("phase noise must be positive and finite, on rising offsets")
    if not 0 < low < high or offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9) or carrier <= 0:
        raise MeasureError(f"the offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, points)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(ssb)))
    phase = float(np.sqrt(2 * np.trapezoid(values, grid)))
    return phase, phase / (2 * np.pi * carrier)


def read_ascii_raw(text):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError("not an ngspice ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(names) != count or count < 1 or points < 1 or len(numbers) != points * (count + 1):
        raise MeasureError(f"the raw file holds {len(numbers)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError("the raw file holds a value that is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}
