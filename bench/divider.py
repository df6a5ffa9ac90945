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

# Every copy starts from a forced bad state of its flip-flops (p1 to p7, and in some the
# prescaler), and a run lasts `cycles` clock cycles after rst falls. N = 22 gives the
# lowest fb duty of the range (5 of 11 pclk periods). A copy on a phase other
# than ck0 adds its clock input (about 7 fF) to the dummy that stohold_osc hangs there,
# next to roughly 250 fF of phase load.
RUNS = {
    "nominal": {
        "band": 4, "vctrl": 0.85, "cycles": 36,
        "copies": [
            {"phase": 0, "ratio": 25, "state": {"p": "1111111"}},
            {"phase": 3, "ratio": 20, "state": {"p": "0110001"}},
            {"phase": 6, "ratio": 28, "state": {"p": "1001011", "mc_n": 0}},
        ],
    },
    "top_band": {
        "band": 7, "vctrl": "vdd", "cycles": 34,
        "copies": [
            {"phase": 0, "ratio": 27, "state": {"p": "0011001", "pb": 1, "mc_n": 0}},
            {"phase": 4, "ratio": 22, "state": {"p": "1100110", "pa": 1}},
        ],
    },
}

# Range of the ck0 frequency in MHz by corner and run, the crossings' corners included. The
# low end sets a run's length and the high end its maximum time step, so the bench stops when
# ck0 leaves the range. Move the range to the printed frequency when the ring changes.
CLOCK_MHZ = {
    "tt": {"nominal": (520, 610), "top_band": (820, 1050)},
    "ss": {"nominal": (490, 580), "top_band": (720, 920)},
    "ff": {"nominal": (520, 610), "top_band": (840, 1100)},
    "ss_cold": {"nominal": (440, 540), "top_band": (640, 920)},
    "ff_hot": {"nominal": (590, 690), "top_band": (800, 1100)},
    "ff_rc_high": {"nominal": (460, 560), "top_band": (740, 1050)},
    "ss_rc_low": {"nominal": (540, 640), "top_band": (720, 980)},
}
FIRST_EDGE_CYCLES = 6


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


def figures(nominal, top):
    """Figures of the bench from the copies of the nominal and top-band runs.

    Each copy is a dict with its miscounted periods (errors) and the high share of each
    of its periods (duty)."""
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
    }


# Deck

def initial_state(index, state, vdd):
    """.ic lines that force a divider copy's flip-flops to a state."""
    nodes = {f"p{k + 1}": int(bit) for k, bit in enumerate(state["p"])}
    nodes |= {name: state[name] for name in ("pa", "pb", "mc_n") if name in state}
    return "".join(f".ic v(xdiv{index}.{node})={vdd * level:g}\n" for node, level in nodes.items())


def clocks(run):
    """Phases to record: ck0 first, then those of the copies."""
    phases = [0] + [copy["phase"] for copy in RUNS[run]["copies"]]
    return [f"ck{phase}" for phase in dict.fromkeys(phases)]


def clock_range(env, run):
    """ck0's range in MHz at the bench's corner."""
    if env["corner"] not in CLOCK_MHZ:
        raise BenchError(f"no clock range for corner {env['corner']}")
    return CLOCK_MHZ[env["corner"]][run]


def window(env, run):
    """Stop time and maximum time step of a run at the bench's corner."""
    low, high = (value * 1e6 for value in clock_range(env, run))
    return KICK_OFF + RUNS[run]["cycles"] / low, 1 / (high * STEPS_PER_CYCLE)


def deck(env, run, vdd):
    settings = RUNS[run]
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
        "",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        f"iiref vddb iref {IREF}",
        f"vvctrl vctrl 0 {vctrl}",
        "",
        "* oscillator and lane loads as in the top level",
        "xbias iref vcm ibias_cp ibias_cc ibias_amp ibias_ota ibias_tail vdd 0 bias",
        f"xosc vctrl high ibias_tail {band} kick {phases} vdd 0 stohold_osc",
    ]
    lines += [f"xload{phase} ck{phase} vdd 0 stohold_phase_load_merged" for phase in range(8)]
    lines += ["", "* dividers, held in reset by kick as in the top level"]
    for index, copy in enumerate(settings["copies"]):
        pins = " ".join("high" if (copy["ratio"] >> bit) & 1 else "low" for bit in reversed(range(5)))
        lines.append(f"xdiv{index} ck{copy['phase']} {pins} kick fb{index} vdd 0 divider")
    lines += ["", "* controller outputs"]
    text = "\n".join(lines) + "\n"
    text += "* static outputs share one inverter for each level\n"
    text += logic_level("high", 1) + logic_level("low", 0)
    text += logic_pwl("kick", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)])
    text += "\n* forced bad states\n"
    copies = settings["copies"]
    for index, copy in enumerate(copies):
        text += initial_state(index, copy["state"], vdd)
    record = [f"v({clock})" for clock in clocks(run)] + [f"v(fb{index})" for index in range(len(copies))]
    stop, step = window(env, run)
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


def judge(env, run, vdd):
    """Counts and duty of every copy in one run."""
    copies = RUNS[run]["copies"]
    names = clocks(run)
    time, waves = blocks.read_table(Path(env["dir"]) / f"{run}.txt", len(names) + len(copies))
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
        result.append({"errors": errors, "duty": duty})
    return frequency, result


def main():
    env = environment()

    # Leave the cores to the loop bench's transistor runs, the longest path of a sign-off
    os.nice(5)
    vdd = float(env["vdd"])
    total = 0.0
    found = {}
    # run both clock settings
    for run in RUNS:
        total += run_ngspice(env, run, deck(env, run, vdd))
        found[run] = judge(env, run, vdd)

    # gather the figures
    frequency, nominal = found["nominal"]
    top_frequency, top = found["top_band"]
    results = {"clock_mhz": frequency / 1e6, **figures(nominal, top), "top_band_mhz": top_frequency / 1e6}
    for name, value in results.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
