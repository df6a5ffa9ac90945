#!/usr/bin/env python3
"""Stohold divider bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchError, environment, logic_level, logic_pwl, options  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "stohold.spice"

IREF = 20e-6
KICK_OFF = 2e-9
TIMEOUT_S = 900
STEPS_PER_CYCLE = 50
TEMPERATURE_ENDS = {"cold": -40.0, "hot": 125.0}

# Every copy starts from a forced bad state of its flip-flops (p1 to p7, and in some the
# divide by 2 or 3) and of its calibration prescaler (s1 and s0), and a run lasts `cycles`
# clock cycles after rst falls. N = 22 gives the lowest fb duty of the range (5 of 11 pclk
# periods). A copy on a phase other than ck0 adds its clock input (about 7 fF) to the dummy
# that stohold_osc hangs there, next to roughly 250 fF of phase load.
RUNS = {
    "nominal": {
        "band": 4, "vctrl": 0.85, "cycles": 36,
        "copies": [
            {"phase": 0, "ratio": 25, "state": {"p": "1111111", "s": "10"}},
            {"phase": 3, "ratio": 20, "state": {"p": "0110001", "s": "01"}},
            {"phase": 6, "ratio": 28, "state": {"p": "1001011", "mc_n": 0, "s": "11"}},
        ],
    },
    "top_band": {
        "band": 7, "vctrl": "vdd", "cycles": 34,
        "copies": [
            {"phase": 0, "ratio": 27, "state": {"p": "0011001", "pb": 1, "mc_n": 0, "s": "11"}},
            {"phase": 4, "ratio": 22, "state": {"p": "1100110", "pa": 1, "s": "10"}},
        ],
    },
}

# Range of the ck0 frequency in MHz by corner and run, the crossings' corners included. The
# low end sets a run's length and the high end its maximum time step, so the bench stops when
# ck0 leaves the range. Move the range to the printed frequency when the ring changes. The
# top band also runs at each temperature end other than the corner's own.
CLOCK_MHZ = {
    "tt": {"nominal": (520, 610), "top_band": (820, 1050), "top_band_cold": (760, 1000), "top_band_hot": (800, 1050)},
    "ss": {"nominal": (490, 580), "top_band": (720, 920), "top_band_cold": (680, 900)},
    "ff": {"nominal": (520, 610), "top_band": (840, 1100), "top_band_hot": (720, 1100)},
    "ss_cold": {"nominal": (440, 540), "top_band": (640, 920), "top_band_hot": (720, 920)},
    "ff_hot": {"nominal": (590, 690), "top_band": (800, 1100), "top_band_cold": (700, 1100)},
    "ff_rc_high": {"nominal": (460, 560), "top_band": (740, 1050), "top_band_hot": (700, 1100)},
    "ss_rc_low": {"nominal": (540, 640), "top_band": (720, 980), "top_band_cold": (660, 980)},
}
FIRST_EDGE_CYCLES = 6

# Gray count of the prescaler's state (q[1], q[0]) from its reset state 00. A bit within a
# fifth of the supply of neither rail at a clock edge has not settled.
GRAY_ORDER = (0b00, 0b01, 0b11, 0b10)
GRAY_NEXT = {state: GRAY_ORDER[(index + 1) % 4] for index, state in enumerate(GRAY_ORDER)}
SETTLED = 0.2


# Measurements

def fb_periods(clock_edges, rising, falling, start, stop):
    """Clock edges and high share of every full fb period between start and stop.

    A period runs from one fb rising edge to the next. Its count is the number of clock
    rising edges at or after its first edge and before its second, so a divider that
    counts N gives N whatever the delay from its clock to fb."""
    clock_edges, rising, falling = (np.asarray(edges, dtype=float) for edges in (clock_edges, rising, falling))
    for name, edges in (("clock", clock_edges), ("rising", rising), ("falling", falling)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise measure.MeasureError(f"{name} edges are not a finite list")
        if np.any(np.diff(edges) <= 0):
            raise measure.MeasureError(f"{name} edges do not rise strictly")
    if not start < stop:
        raise measure.MeasureError("window is empty")
    if clock_edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges")
    rising = rising[(rising >= max(start, clock_edges[0])) & (rising <= min(stop, clock_edges[-1]))]
    counts, duty = [], []
    for first, second in zip(rising[:-1], rising[1:]):
        counts.append(int(np.count_nonzero((clock_edges >= first) & (clock_edges < second))))
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise measure.MeasureError(f"fb period at {first:.4e} s has {inside.size} falling edges")
        duty.append((inside[0] - first) / (second - first))
    return np.array(counts, dtype=int), np.array(duty)


def count_errors(counts, ratio, expected):
    """Periods that do not count ratio, plus periods missing from the expected number."""
    counts = np.asarray(counts, dtype=int)
    if ratio <= 0 or expected < 0:
        raise measure.MeasureError("ratio must be positive and the expected count not negative")
    return int(np.count_nonzero(counts != ratio)) + max(0, expected - counts.size)


def expected_periods(frequency, ratio, start, stop):
    """Full fb periods that a correct divider must give between start and stop.

    Its first fb edge may come up to FIRST_EDGE_CYCLES clock cycles after start."""
    if frequency <= 0 or ratio <= 0 or not start < stop:
        raise measure.MeasureError("frequency and ratio must be positive and the window not empty")
    return max(0, int(np.floor(((stop - start) * frequency - FIRST_EDGE_CYCLES) / ratio)))


def prescaler_states(time, high, low, instants, vdd):
    """Prescaler state (q[1], q[0]) at each instant, or None where a bit has not settled."""
    time, high = measure._checked(time, high)
    _, low = measure._checked(time, low)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)) or np.any(np.diff(instants) <= 0):
        raise measure.MeasureError("sampling instants are not a rising list")
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise measure.MeasureError("a sampling instant lies outside the waveform")
    if vdd <= 0:
        raise measure.MeasureError("vdd must be positive")
    states = []
    for upper, lower in zip(np.interp(instants, time, high) / vdd, np.interp(instants, time, low) / vdd):
        if all(level <= SETTLED or level >= 1 - SETTLED for level in (upper, lower)):
            states.append(2 * int(upper > 0.5) + int(lower > 0.5))
        else:
            states.append(None)
    return states


def gray_errors(states, expected, from_reset=True):
    """Samples that break the Gray count, plus samples missing from the expected number.

    Every sample must hold the successor of the one before, and with from_reset the first,
    at the first clock edge after rst falls, must hold the reset state. A sample after an
    unsettled one is not judged."""
    if expected < 0:
        raise measure.MeasureError("the expected number of samples is negative")
    errors, previous = 0, None
    for index, state in enumerate(states):
        if state is not None and state not in GRAY_NEXT:
            raise measure.MeasureError(f"{state!r} is not a two-bit state")
        if index == 0:
            wanted = GRAY_ORDER[0] if from_reset else state
        else:
            wanted = GRAY_NEXT[previous] if previous is not None else state
        if state is None or state != wanted:
            errors += 1
        previous = state
    return errors + max(0, expected - len(states))


def expected_edges(frequency, start, stop):
    """Clock edges that must follow start, less the ring's first cycles after kick."""
    if frequency <= 0 or not start < stop:
        raise measure.MeasureError("frequency must be positive and the window not empty")
    return max(0, int(np.floor((stop - start) * frequency)) - FIRST_EDGE_CYCLES)


def figures(nominal, top, ends=()):
    """Figures of the bench from the copies of the nominal and top-band runs.

    Each copy is a dict with its miscounted periods (errors), the high share of each of its
    periods (duty) and its prescaler's count errors (prescaler). ends holds the copies of the
    top band at the temperature ends other than the corner's own."""
    copies = list(nominal) + list(top)
    if not nominal or not top:
        raise measure.MeasureError("a run has no divider copy")
    duty = np.concatenate([np.asarray(copy["duty"], dtype=float) for copy in copies])
    if duty.size == 0:
        raise measure.MeasureError("no full fb period to take the duty from")
    return {
        "count_errors": sum(copy["errors"] for copy in nominal),
        "duty_min_pct": 100 * float(duty.min()),
        "duty_max_pct": 100 * float(duty.max()),
        "bad_starts": len(copies),
        "bad_start_errors": sum(1 for copy in copies if copy["errors"] > 0),
        "top_band_count_errors": sum(copy["errors"] for copy in top),
        "top_band_ends_count_errors": sum(copy["errors"] for copy in ends),
        "prescaler_errors": sum(copy["prescaler"] for copy in nominal),
        "prescaler_top_band_errors": sum(copy["prescaler"] for copy in list(top) + list(ends)),
    }


# Deck

def initial_state(index, state, vdd):
    """.ic lines that force a divider copy's flip-flops, and its prescaler's, to a state."""
    nodes = {f"xdiv{index}.p{k + 1}": int(bit) for k, bit in enumerate(state["p"])}
    nodes |= {f"xdiv{index}.{name}": state[name] for name in ("pa", "pb", "mc_n") if name in state}
    if "s" in state:
        nodes |= {f"xpre{index}.s{1 - k}": int(bit) for k, bit in enumerate(state["s"])}
    return "".join(f".ic v({node})={vdd * level:g}\n" for node, level in nodes.items())


def runs(env):
    """Runs at the bench's corner: (name, clock setting, temperature or None for the corner's own).

    The top band runs at the corner's own temperature and at each temperature end."""
    own = float(env.get("temp") or 27)
    found = [("nominal", "nominal", None), ("top_band", "top_band", None)]
    found += [(f"top_band_{name}", "top_band", end) for name, end in TEMPERATURE_ENDS.items() if end != own]
    return found


def clocks(run):
    """Phases to record: ck0 first, then those of the copies."""
    phases = [0] + [copy["phase"] for copy in RUNS[run]["copies"]]
    return [f"ck{phase}" for phase in dict.fromkeys(phases)]


def clock_range(env, run):
    """ck0's range in MHz at the bench's corner."""
    if env["corner"] not in CLOCK_MHZ:
        raise BenchError(f"no clock range for corner {env['corner']}")
    if run not in CLOCK_MHZ[env["corner"]]:
        raise BenchError(f"no clock range for the {run} run at corner {env['corner']}")
    return CLOCK_MHZ[env["corner"]][run]


def window(env, run, setting=None):
    """Stop time and maximum time step of a run at the bench's corner."""
    low, high = (value * 1e6 for value in clock_range(env, run))
    return KICK_OFF + RUNS[setting or run]["cycles"] / low, 1 / (high * STEPS_PER_CYCLE)


def deck(env, run, vdd, setting=None, temp=None):
    setting = setting or run
    settings = RUNS[setting]
    vctrl = vdd if settings["vctrl"] == "vdd" else settings["vctrl"]
    band = " ".join("high" if (settings["band"] >> bit) & 1 else "low" for bit in reversed(range(3)))
    phases = " ".join(f"ck{phase}" for phase in range(8))
    lines = [
        f"Stohold divider clocked by the ring, {run} run",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{TOP}"',
        f'.include "{blocks.merged_loads(env)}"',
        f".param vdd={vdd}",
        "" if temp is None else f".temp {temp:g}",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        f"iiref vddb iref {IREF}",
        f"vvctrl vctrl 0 {vctrl}",
        "",
        "* oscillator and lane loads as in the top level",
        "xbias iref vcm vb ibias_cp ibias_cc ibias_amp ibias_ota ibias_tail vdd 0 bias",
        f"xosc vctrl high ibias_tail {band} kick {phases} vdd 0 stohold_osc",
    ]
    lines += [f"xload{phase} ck{phase} vdd 0 stohold_phase_load_merged" for phase in range(8)]
    lines += ["", "* dividers and their prescalers, held in reset by kick as in the top level",
              "* Each prescaler bit drives the D input of a kit flip-flop, as the controller's counter."]
    for index, copy in enumerate(settings["copies"]):
        pins = " ".join("high" if (copy["ratio"] >> bit) & 1 else "low" for bit in reversed(range(5)))
        lines.append(f"xdiv{index} ck{copy['phase']} {pins} kick fb{index} clkd{index} vdd 0 divider")
        lines.append(f"xpre{index} clkd{index} kick q{index}_1 q{index}_0 vdd 0 prescaler")
        lines += [f"xcount{index}_{bit} low q{index}_{bit} 0 0 vdd vdd count{index}_{bit} sky130_fd_sc_hd__dfxtp_1"
                  for bit in (1, 0)]
    lines += ["", "* controller outputs"]
    text = "\n".join(lines) + "\n"
    text += "* static outputs share one inverter for each level\n"
    text += logic_level("high", 1) + logic_level("low", 0)
    text += logic_pwl("kick", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)])
    text += "\n* forced bad states\n"
    copies = settings["copies"]
    for index, copy in enumerate(copies):
        text += initial_state(index, copy["state"], vdd)
    record = [f"v({clock})" for clock in clocks(setting)] + [f"v(fb{index})" for index in range(len(copies))]
    record += [f"v(q{index}_{bit})" for index in range(len(copies)) for bit in (1, 0)] + ["v(vb)", "v(vcm)"]
    stop, step = window(env, run, setting)
    text += options(env)
    text += "\n".join([".control", "set num_threads=1", "save " + " ".join(record),
                       f"tran 10p {stop:.4e} 0 {step:.4e}",
                       f"wrdata {run}.txt " + " ".join(record), ".endc", ".end", ""])
    return text


# Runs

def run_ngspice(env, name, text):
    folder = Path(env["dir"])
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        with blocks.core_token():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or b""
        log.write_text(partial.decode(errors="replace") if isinstance(partial, bytes) else partial)
        raise BenchError(f"ngspice run {name} passed its {TIMEOUT_S} s time-out; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    log.write_text(output)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error|Unable to open|unknown subckt", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {bad[:2] or done.returncode}; see {log}")
    print(f"  {name}: {seconds:.0f} s CPU", flush=True)
    return seconds


def judge(env, run, vdd, setting=None):
    """Counts and duty of every copy in one run, and its prescaler's count."""
    copies = RUNS[setting or run]["copies"]
    names = clocks(setting or run)
    time, waves = blocks.read_table(Path(env["dir"]) / f"{run}.txt", len(names) + 3 * len(copies) + 2)
    start, stop = KICK_OFF, time[-1]
    edges = {name: measure.crossings(time, wave, vdd / 2) for name, wave in zip(names, waves)}
    frequency = measure.mean_frequency(edges["ck0"], start, stop)
    low, high = clock_range(env, run)
    if not low <= frequency / 1e6 <= high:
        raise BenchError(f"ck0 runs at {frequency / 1e6:.1f} MHz in the {run} run, outside the "
                         f"{low} to {high} MHz that set its length and time step")
    result = []
    for index, copy in enumerate(copies):
        fb = waves[len(names) + index]
        rising = measure.crossings(time, fb, vdd / 2)
        falling = measure.crossings(time, fb, vdd / 2, rising=False)
        counts, duty = fb_periods(edges[f"ck{copy['phase']}"], rising, falling, start, stop)
        expected = expected_periods(frequency, copy["ratio"], start, stop)
        if expected < 1:
            raise BenchError(f"the {run} run is too short for a period of N = {copy['ratio']} at {frequency / 1e6:.0f} MHz")
        errors = count_errors(counts, copy["ratio"], expected)
        first = rising[rising >= start][0] - start if np.any(rising >= start) else float("nan")
        print(f"  {run} copy {index} (ck{copy['phase']}, N = {copy['ratio']}, "
              f"from {copy['state']['p']}): counts {counts.tolist()}, "
              f"duty {', '.join(f'{100 * value:.1f}' for value in duty)} %, first fb edge {first * 1e9:.2f} ns after rst", flush=True)

        # prescaler state at every clock edge of the copy's phase
        # rst sets the prescaler only while its clock is low, as ck0 is under kick in the top
        # level, so the reset state is judged only on a phase that is low when rst falls.
        clock = edges[f"ck{copy['phase']}"]
        instants = clock[clock >= start]
        high, low = waves[len(names) + len(copies) + 2 * index: len(names) + len(copies) + 2 * index + 2]
        states = prescaler_states(time, high, low, instants, vdd)
        from_reset = bool(np.interp(start, time, waves[names.index(f"ck{copy['phase']}")]) < vdd / 2)
        prescaler = gray_errors(states, expected_edges(frequency, start, stop), from_reset)
        shown = "".join("x" if state is None else str(GRAY_ORDER.index(state)) for state in states)
        print(f"  {run} prescaler {index} (from {copy['state']['s']}, reset {'judged' if from_reset else 'not judged'}): "
              f"{len(states)} clock edges, {prescaler} count errors, count {shown}", flush=True)
        result.append({"errors": errors, "duty": duty, "prescaler": prescaler})
    return frequency, result, {"vb": float(waves[-2][-1]), "vcm": float(waves[-1][-1])}


# Highest clock, outside CI

SPEED_RATIO = 25
SPEED_CYCLES = 40
SPEED_START_MHZ = 1000.0
SPEED_STEP = 1.25
SPEED_RESOLUTION = 1.02
SPEED_TRIES = 14
# A clock that stays a tenth of the supply short of either rail voids the run.
SWING_SHARE = 0.1


def speed_deck(env, frequency):
    """Divider and prescaler on ck0 with its lane load, driven by kit inverters.

    The phase buffer itself loses its swing above about 1.1 GHz at ff, below the prescaler's
    limit, so two kit inverters drive ck0 here. ck0 stays low until
    after rst falls, as the ring does under kick."""
    period = 1 / frequency
    stop = KICK_OFF + SPEED_CYCLES * period
    pins = " ".join("logic_high" if (SPEED_RATIO >> bit) & 1 else "logic_low" for bit in reversed(range(5)))
    return "".join([
        blocks.preamble(env, f"Stohold divider and prescaler at {frequency / 1e6:.0f} MHz"), blocks.static_levels(),
        f"vsrc src 0 pulse(0 {{vdd}} {KICK_OFF + 0.5e-9:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})\n",
        "xdrive src 0 0 vddb vddb tap sky130_fd_sc_hd__inv_4\n",
        "xbuffer tap 0 0 vddb vddb ck0 sky130_fd_sc_hd__inv_16\n",
        "xload ck0 vdd 0 stohold_phase_load_merged\n",
        f"xdiv ck0 {pins} rst fb clkd vdd 0 divider\n",
        "xpre clkd rst q1 q0 vdd 0 prescaler\n",
        "xcount1 logic_low q1 0 0 vdd vdd count1 sky130_fd_sc_hd__dfxtp_1\n",
        "xcount0 logic_low q0 0 0 vdd vdd count0 sky130_fd_sc_hd__dfxtp_1\n",
        blocks.logic_pwl("rst", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)]),
        blocks.options(env),
        ".control\nset num_threads=1\nsave v(ck0) v(fb) v(q1) v(q0)\n",
        f"tran 10p {stop:.4e} 0 {period / STEPS_PER_CYCLE:.3e}\nwrdata speed.txt v(ck0) v(fb) v(q1) v(q0)\n.endc\n.end\n",
    ])


def judge_speed(time, clock, fb, high, low, vdd, frequency):
    """Prescaler and divider count errors at one clock, or None where the clock misses a rail."""
    start, stop = KICK_OFF, time[-1]
    settled = time > start + FIRST_EDGE_CYCLES / frequency
    if clock[settled].max() < (1 - SWING_SHARE) * vdd or clock[settled].min() > SWING_SHARE * vdd:
        return None
    rising = measure.crossings(time, clock, vdd / 2)
    instants = rising[rising >= start]
    from_reset = bool(np.interp(start, time, clock) < vdd / 2)
    prescaler = gray_errors(prescaler_states(time, high, low, instants, vdd), expected_edges(frequency, start, stop),
                            from_reset)
    fb_rising = measure.crossings(time, fb, vdd / 2)
    fb_falling = measure.crossings(time, fb, vdd / 2, rising=False)
    counts, _ = fb_periods(rising, fb_rising, fb_falling, start, stop)
    divider = count_errors(counts, SPEED_RATIO, expected_periods(frequency, SPEED_RATIO, start, stop))
    return prescaler, divider


def next_speed(passed, failed):
    """Next clock of the search: up in steps until a failure, then halving the bracket."""
    if failed is None:
        return passed * SPEED_STEP
    if passed is None:
        return failed / SPEED_STEP
    if failed / passed <= SPEED_RESOLUTION:
        return None
    return (passed * failed) ** 0.5


def speed(env):
    """Highest clock at which the prescaler keeps its Gray count, found by a bracketing search."""
    vdd = float(env["vdd"])
    total, frequency = 0.0, SPEED_START_MHZ * 1e6
    passed = failed = None
    driver = None
    for _ in range(SPEED_TRIES):
        name = f"speed_{frequency / 1e6:.0f}"
        total += run_ngspice(env, name, speed_deck(env, frequency))
        time, (clock, fb, high, low) = blocks.read_table(Path(env["dir"]) / "speed.txt", 4)
        found = judge_speed(time, clock, fb, high, low, vdd, frequency)
        if found is None:
            print(f"  {frequency / 1e6:.0f} MHz: the clock driver's output misses a rail", flush=True)
            driver, failed = frequency if driver is None else min(driver, frequency), frequency
        else:
            print(f"  {frequency / 1e6:.0f} MHz: prescaler {found[0]} count errors, divider {found[1]}", flush=True)
            if found[0] == 0:
                passed = frequency if passed is None else max(passed, frequency)
            else:
                failed = frequency if failed is None else min(failed, frequency)
        frequency = next_speed(passed, failed)
        if frequency is None:
            break
    if passed is None or failed is None or failed / passed > SPEED_RESOLUTION:
        raise BenchError("the search did not bracket the prescaler's highest clock")
    results = {"prescaler_max_mhz": passed / 1e6, "prescaler_fails_mhz": failed / 1e6,
               "driver_limited": int(driver is not None and driver <= failed)}
    for key, value in results.items():
        print(f"{key} = {value:.1f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {total:.0f}")


def main():
    env = environment()
    if sys.argv[1:] == ["speed"]:
        speed(env)
        return

    # Leave the cores to the loop bench's transistor runs, the longest path of a sign-off
    os.nice(5)
    vdd = float(env["vdd"])
    total = 0.0
    found = {}
    # run both clock settings, the top band also at the other temperature ends
    for run, setting, temp in runs(env):
        total += run_ngspice(env, run, deck(env, run, vdd, setting, temp))
        found[run] = judge(env, run, vdd, setting)

    # gather the figures, with the bias block's preset levels
    frequency, nominal, levels = found["nominal"]
    top_frequency, top, _ = found["top_band"]
    ends = [copy for run, _, temp in runs(env) if temp is not None for copy in found[run][1]]
    results = {"clock_mhz": frequency / 1e6, **figures(nominal, top, ends), "top_band_mhz": top_frequency / 1e6}
    results |= {f"{run}_mhz": found[run][0] / 1e6 for run, _, temp in runs(env) if temp is not None}
    results |= {"vb_v": levels["vb"], "vcm_v": levels["vcm"], "vb_share": levels["vb"] / vdd}
    for run, _, temp in runs(env):
        if temp is not None:
            results |= {f"vb_{run.removeprefix('top_band_')}_v": found[run][2]["vb"],
                        f"vcm_{run.removeprefix('top_band_')}_v": found[run][2]["vcm"]}
    for name, value in results.items():
        digits = 4 if name.endswith(("_v", "_share")) else 2
        print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
