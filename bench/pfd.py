#!/usr/bin/env python3
"""Stohold PFD bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "stohold.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

TEMPERATURE_ENDS = (-40.0, 125.0)
SLOT = 20e-9
START = 10e-9
LEAD = 1e-9
UNCUT = 8e-9
EN_OFF = 1e-9
EN_HOLD = 12e-9
INPUT_HIGH = 5e-9
EDGE = 100e-12
MAX_STEP = 50e-12
OPTIONS = ".option method=trap klu trtol=1"
OUTPUTS = ("up", "upb", "dn", "dnb")
# low while one output has run alone long enough to hold the compensation pump off
HOLD = "long_n"
# the loop bench's phase step, which every pulse in lock stays within
LOCK_LEAD = 0.5e-9

# slot: (name, ref edge, fb edge, en, lim), edges in seconds from the slot's start
SCHEDULE = (
    ("aligned", 0.0, 0.0, None, 1),
    ("ref_leads", 0.0, LEAD, None, 1),
    ("fb_leads", LEAD, 0.0, None, 1),
    ("lock_up", 0.0, LOCK_LEAD, None, 1),
    ("lock_dn", LOCK_LEAD, 0.0, None, 1),
    ("cut_up", 0.0, None, None, 1),
    ("after_cut_up", LEAD, 0.0, None, 1),
    ("cut_dn", None, 0.0, None, 1),
    ("after_cut_dn", 0.0, LEAD, None, 1),
    ("en_up", 0.0, 5e-9, "off", 1),
    ("after_en_up", LEAD, 0.0, None, 1),
    ("en_dn", 5e-9, 0.0, "off", 1),
    ("after_en_dn", 0.0, LEAD, None, 1),
    ("lim_low", 0.0, UNCUT, None, 0),
)

# pump outputs held in the middle of the lock window for the code rows
PUMP_LEVEL = 0.85

# tolerances of the logical checks, well outside the edge timing that they judge
WIDTH_TOLERANCE = 150e-12
EN_RESPONSE = 1e-9
# the hold must be gone well before the next edge, and it goes within half a nanosecond
HOLD_RELEASE = 1e-9


class BenchError(RuntimeError):
    pass


# waveform measurements
def pulses(time, value, level, high=True):
    """(start, end) of every complete pulse above level (below it when high is False)."""
    rises = measure.crossings(time, value, level, rising=high)
    falls = measure.crossings(time, value, level, rising=not high)
    found = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            found.append((float(start), float(later[0])))
    return found


def pulse_in(found, start, stop):
    """The one pulse that starts between start and stop, or None. Two such pulses raise."""
    inside = [pulse for pulse in found if start <= pulse[0] < stop]
    if len(inside) > 1:
        raise measure.MeasureError(f"{len(inside)} pulses start between {start:g} and {stop:g} s")
    return inside[0] if inside else None


def _present(*pulses_given):
    if any(pulse is None for pulse in pulses_given):
        raise measure.MeasureError("a pulse to be measured is missing")


def overlap(up, dn):
    """Time that both outputs are on together; negative when they never meet."""
    _present(up, dn)
    return min(up[1], dn[1]) - max(up[0], dn[0])


def rise_mismatch(up, dn, ref_edge, fb_edge):
    """Difference between up's delay from the reference edge and dn's from the fb edge."""
    _present(up, dn)
    return abs((up[0] - ref_edge) - (dn[0] - fb_edge))


def fall_mismatch(up, dn):
    _present(up, dn)
    return abs(up[1] - dn[1])


def complement_skew(true_pulse, complement_pulse):
    """Worst distance between an output's edges and its complement's (a low pulse)."""
    _present(true_pulse, complement_pulse)
    return max(abs(true_pulse[0] - complement_pulse[0]), abs(true_pulse[1] - complement_pulse[1]))


def width(pulse):
    _present(pulse)
    return pulse[1] - pulse[0]


def hold_times(output, hold):
    """Delay from a one-sided output's start to the hold's start, and from the output's end to the hold's end."""
    _present(output, hold)
    return hold[0] - output[0], hold[1] - output[1]


def clean_cycle(up, dn, ref_edge, fb_edge, tolerance=WIDTH_TOLERANCE):
    """Whether up and dn both start in this cycle and their widths differ by the input lead, as from clear flip-flops."""
    if ref_edge is None or fb_edge is None:
        raise measure.MeasureError("a clean cycle needs both input edges")
    if up is None or dn is None:
        return False
    lead = fb_edge - ref_edge
    return abs((width(up) - width(dn)) - lead) <= tolerance and abs(up[1] - dn[1]) <= tolerance


def code_unit(quarters, currents):
    """Current of one quarter unit: the least-squares slope through zero of currents against quarters."""
    quarters, currents = np.asarray(quarters, float), np.asarray(currents, float)
    if quarters.size < 2 or quarters.shape != currents.shape:
        raise measure.MeasureError(f"{quarters.size} codes against {currents.size} currents")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(quarters)) or quarters.min() <= 0 or currents.min() <= 0:
        raise measure.MeasureError("a code or its current is missing, zero or unreadable")
    if np.unique(quarters).size != quarters.size:
        raise measure.MeasureError(f"the codes {quarters.tolist()} repeat")
    return float(quarters @ currents / (quarters @ quarters))


def code_figures(quarters, icp, icomp):
    """The main pump's largest error from q units of its own unit, and the spread of
    alpha = Icp / Icomp over the codes, both as fractions, with the unit and every alpha."""
    unit = code_unit(quarters, icp)
    # the same checks on the compensation pump's currents
    code_unit(quarters, icomp)
    quarters, icp, icomp = (np.asarray(values, float) for values in (quarters, icp, icomp))
    errors = icp / (quarters * unit) - 1
    alpha = icp / icomp
    return {"error": float(np.max(np.abs(errors))), "worst_quarters": int(quarters[np.argmax(np.abs(errors))]),
            "spread": float((alpha.max() - alpha.min()) / alpha.mean()), "unit": unit, "alpha": alpha.tolist()}


def span(values):
    """(least, greatest) of a non-empty list."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to take the span of")
    return min(values), max(values)


# bench setup
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def temperatures(corner_temp):
    return sorted({*TEMPERATURE_ENDS, float(corner_temp)})


def subcircuits(text):
    """{name: (ports, element lines)} of a netlist, with continuations joined."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xXcC":
            found[current][1].append(line)
    return found


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix (420000u, 8f, 1e+06u), or None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2], 1.0)


def instance(line):
    """(nodes, cell, {w, l, m: number}) of an X line."""
    head = line.split("=")[0].split()
    if "=" in line:
        head = head[:-1]
    values = {}
    for key, text in re.findall(r"(?<![\w.])([WwLlMm])\s*=\s*(\S+)", line):
        value = number(text)
        if value is not None:
            values[key.lower()] = value
    return head[1:-1], head[-1].lower(), values


def gate_area(cells, cell, nets, scale, total):
    """Add what each PFD output reaches inside cell into total.

    nets maps cell's own nets to PFD outputs. Gate widths add up by (pin, model, length),
    and plain capacitors by (pin, "c", 0). The PFD itself is left out."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlists")
    for line in cells[cell][1]:
        words = line.split()
        if words[0][0] in "cC":
            if len(words) >= 4 and (words[1] in nets or words[2] in nets):
                pin = nets.get(words[1]) or nets[words[2]]
                key = (pin, "c", 0.0)
                value = number(words[3])
                if value is None:
                    raise BenchError(f"{cell}: can't read the capacitance of {words[0]}")
                total[key] = total.get(key, 0.0) + value * scale
            continue
        nodes, model, values = instance(line)
        reached = {index: nets[node] for index, node in enumerate(nodes) if node in nets}
        if not reached or model == "pfd":
            continue
        if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", model):
            if set(reached) != {1}:
                raise BenchError(f"{cell}: {words[0]} takes a PFD output at its channel")
            if "w" not in values or "l" not in values:
                raise BenchError(f"{cell}: can't read the size of {words[0]}")
            key = (reached[1], model, values["l"])
            total[key] = total.get(key, 0.0) + values["w"] * values.get("m", 1.0) * scale
        elif model in cells:
            inner = {cells[model][0][index]: pin for index, pin in reached.items()}
            gate_area(cells, model, inner, scale * values.get("m", 1.0), total)
        else:
            raise BenchError(f"{cell}: {words[0]} ({model}) on a PFD output can't be sized as a gate load")
    return total


def pump_loads(top, netlist, outputs=OUTPUTS):
    """Kit devices with the gate area that the top level hangs on each of the PFD's outputs.

    Each load's channel sits at the rail where the switch's source sits, so it holds
    the same charge when the switch is on. The switch's drain swing is left out."""
    cells = subcircuits(netlist) | subcircuits(top)
    if "pfd" not in cells:
        raise BenchError("the netlist has no subcircuit pfd")
    ports = cells["pfd"][0]
    homes = [(cell, instance(line)[0]) for cell, (_, lines) in cells.items()
             for line in lines if line[0] in "xX" and instance(line)[1] == "pfd"]
    if len(homes) != 1:
        raise BenchError(f"the top level holds {len(homes)} PFDs, not one")
    cell, nodes = homes[0]
    missing = [pin for pin in outputs if pin not in ports]
    if missing:
        raise BenchError(f"the PFD has no output {missing[0]}")
    total = gate_area(cells, cell, {nodes[ports.index(pin)]: pin for pin in outputs}, 1.0, {})
    if {pin for pin, _, _ in total} != set(outputs):
        raise BenchError(f"the top level loads only {sorted({pin for pin, _, _ in total})} of the PFD's outputs")
    lines = []
    for index, ((pin, model, length), size) in enumerate(sorted(total.items())):
        if model == "c":
            lines.append(f"cload{index} {pin} 0 {size:.4g}")
        else:
            rail = "vdd" if "pfet" in model else "0"
            lines.append(f"xload{index} {rail} {pin} {rail} {rail} {model} W={size:.4g} L={length:.4g} nf=1")
    return "\n".join(lines) + "\n"


def logic_level(pin, level):
    """A static controller output, driven through a kit inverter."""
    name = re.sub(r"\W", "", pin)
    return (f"vlv_{name} lv_{name} 0 {{vdd*{1 - level}}}\n"
            f"xlv_{name} lv_{name} 0 0 vddb vddb {pin} sky130_fd_sc_hd__inv_1\n")


def logic_pwl(pin, points, cell="inv_1"):
    """A moving input: a PWL with 100 ps edges at a kit inverter's input, given as (time, level at pin)."""
    name = re.sub(r"\W", "", pin)
    pairs = " ".join(f"{time:.5e} {{vdd*{1 - level}}}" for time, level in points)
    return (f"vlv_{name} lv_{name} 0 pwl({pairs})\n"
            f"xlv_{name} lv_{name} 0 0 vddb vddb {pin} sky130_fd_sc_hd__{cell}\n")


def slot_start(index):
    return START + index * SLOT


def waveforms():
    """Points of ref, fb, en and lim over the schedule, and the run's stop time."""
    ref, fb = [(0.0, 0)], [(0.0, 0)]
    en = [(0.0, 0), (START / 2, 0), (START / 2 + EDGE, 1)]
    lim = [(0.0, 1)]
    for index, (_, ref_edge, fb_edge, en_move, lim_level) in enumerate(SCHEDULE):
        base = slot_start(index)
        for points, edge in ((ref, ref_edge), (fb, fb_edge)):
            if edge is not None:
                points += [(base + edge, 0), (base + edge + EDGE, 1),
                           (base + edge + INPUT_HIGH, 1), (base + edge + INPUT_HIGH + EDGE, 0)]
        if en_move == "off":
            en += [(base + EN_OFF, 1), (base + EN_OFF + EDGE, 0), (base + EN_HOLD, 0), (base + EN_HOLD + EDGE, 1)]
        if lim_level != lim[-1][1]:
            lim += [(base - SLOT / 2, lim[-1][1]), (base - SLOT / 2 + EDGE, lim_level)]
    return {"ref": ref, "fb": fb, "en": en, "lim": lim}, slot_start(len(SCHEDULE))


def stimulus():
    points, stop = waveforms()
    cells = {"ref": "inv_2", "fb": "inv_2", "en": "inv_1", "lim": "inv_1"}
    return "".join(logic_pwl(pin, points[pin], cells[pin]) for pin in cells), stop


def run_ngspice(folder, name, deck, env=None):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with blocks.core_token():
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    log.write_text(text)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"  {name}: {seconds:.1f} s CPU", flush=True)
    return text, done.returncode, seconds


def failures(text):
    return [line for line in text.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|Unable to open|no such (command|parameter)", line)]


def timing_deck(env, temp):
    drive, stop = stimulus()
    record = "v(ref) v(fb) " + " ".join(f"v({pin})" for pin in OUTPUTS + (HOLD,))
    kit = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    return "\n".join([
        f"Stohold PFD timing at {temp:g} C",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f".temp {temp:g}",
        "",
        "* supplies: the IP apart from the bench's drivers",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
        "xpfd ref fb en lim up upb dn dnb long_n vdd 0 pfd",
        "* pump switch gates, and the gate of the compensation pump's enable",
        pump_loads(TOP.read_text(), Path(env["netlist"]).read_text() + kit, OUTPUTS + (HOLD,)),
        drive,
        OPTIONS,
        ".control",
        "set num_threads=1",
        f"save {record}",
        f"tran 2p {stop:.4e} 0 {MAX_STEP:.2e}",
        f"wrdata timing.txt {record}",
        ".endc",
        ".end",
        "",
    ])


def check_deck(env, temps):
    """The PFD alone on the kit's own model library, where ngspice checks every model's parameters."""
    root = os.environ["PDK_ROOT"]
    lines = [
        f"Stohold PFD model check at {env['process']}",
        f".lib {root}/{KIT_MODELS} {env['process']}",
        f'.include "{root}/{KIT_CELLS}"',
        f'.include "{env["netlist"]}"',
        f".param vdd={env['vdd']}",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "xpfd ref fb en lim up upb dn dnb long_n vdd 0 pfd",
        logic_level("ref", 0) + logic_level("fb", 0) + logic_level("en", 1) + logic_level("lim", 1),
        ".control",
        "set num_threads=1",
        "if $?ng_nomodcheck",
        "echo model check switched off",
        "end",
    ]
    # The check runs when the models are set up for a temperature, so every temperature gets an op.
    for temp in temps:
        lines += [f"option temp={temp:g}", "op", f"echo checked at {temp:g} C"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def check_errors(text):
    """BSIM's fatal parameter-check lines in an ngspice log."""
    return [line.strip() for line in text.splitlines() if re.match(r"\s*Fatal: \w+ = ", line)]


def model_check(env, folder, temps):
    """Run the check deck in plain ngspice and return its error lines and CPU time."""
    folder.mkdir(exist_ok=True)
    # signoff's start-up file sets ng_nomodcheck, so this run gets one of its own without it
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    plain = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    text, code, seconds = run_ngspice(folder, "model_check", check_deck(env, temps), env=plain)
    if "model check switched off" in text:
        raise BenchError(f"ng_nomodcheck is still set in the check run; see {folder}/model_check.log")
    errors = check_errors(text)
    done = [float(value) for value in re.findall(r"^checked at (\S+) C", text, re.M)]
    if not errors and (code != 0 or failures(text) or len(done) != len(temps)):
        raise BenchError(f"the check run failed (exit {code}): {failures(text)[:2]}; see {folder}/model_check.log")
    return errors, seconds


def read_timing(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    columns = 3 + len(OUTPUTS)
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise BenchError(f"{path} has shape {data.shape}, not {columns} waveforms")
    time = data[:, 0]
    return time, dict(zip(("ref", "fb") + OUTPUTS + (HOLD,), (data[:, 2 * k + 1] for k in range(columns))))


def judge(time, waves, vdd):
    """Every figure of one temperature's run."""
    level = vdd / 2
    found = {pin: pulses(time, waves[pin], level, high=not pin.endswith("b")) for pin in OUTPUTS}
    found[HOLD] = pulses(time, waves[HOLD], level, high=False)
    inputs = {pin: measure.crossings(time, waves[pin], level) for pin in ("ref", "fb")}
    slots = {}
    for index, (name, ref_edge, fb_edge, _, _) in enumerate(SCHEDULE):
        start = slot_start(index)
        window = (start - SLOT / 4, start + 3 * SLOT / 4)
        edges = {}
        for pin, planned in (("ref", ref_edge), ("fb", fb_edge)):
            seen = inputs[pin][(inputs[pin] >= window[0]) & (inputs[pin] < window[1])]
            if (planned is None) != (seen.size == 0) or seen.size > 1:
                raise BenchError(f"slot {name}: {seen.size} {pin} edges, where {planned} was planned")
            edges[pin] = float(seen[0]) if seen.size else None
        slots[name] = {pin: pulse_in(found[pin], *window) for pin in OUTPUTS + (HOLD,)} | edges

    # The overlap is read in lock. After a 1 ns lead the reset starts from one flip-flop
    # that has long been set, so it comes sooner, and that overlap is reported apart.
    overlaps, mismatches, skews = [], [], []
    for name in ("aligned", "ref_leads", "fb_leads"):
        slot = slots[name]
        overlaps.append(overlap(slot["up"], slot["dn"]))
        mismatches.append(rise_mismatch(slot["up"], slot["dn"], slot["ref"], slot["fb"]))
        skews += [complement_skew(slot["up"], slot["upb"]), complement_skew(slot["dn"], slot["dnb"])]
    # The ends are compared in lock only. After a 1 ns lead the late output has been on for
    # just the overlap, and its end is not a mismatch of the two paths.
    mismatches.append(fall_mismatch(slots["aligned"]["up"], slots["aligned"]["dn"]))
    lead_ends = max(fall_mismatch(slots[name]["up"], slots[name]["dn"]) for name in ("ref_leads", "fb_leads"))

    cuts = [width(slots["cut_up"]["up"]), width(slots["cut_dn"]["dn"])]
    cut_clears = (slots["cut_up"]["dn"] is None and slots["cut_dn"]["up"] is None
                  and all(clean_cycle(slots[name]["up"], slots[name]["dn"], slots[name]["ref"], slots[name]["fb"])
                          for name in ("after_cut_up", "after_cut_dn")))

    en_clears = True
    names = [row[0] for row in SCHEDULE]
    for name, held, other in (("en_up", "up", "dn"), ("en_dn", "dn", "up")):
        slot = slots[name]
        off = slot_start(names.index(name)) + EN_OFF
        en_clears &= slot[held] is not None and slot[held][1] <= off + EN_RESPONSE and slot[other] is None
    for name in ("after_en_up", "after_en_dn"):
        slot = slots[name]
        en_clears &= clean_cycle(slot["up"], slot["dn"], slot["ref"], slot["fb"])

    slot = slots["lim_low"]
    lim_low_uncut = clean_cycle(slot["up"], slot["dn"], slot["ref"], slot["fb"])

    # The compensation pump is held off on both cuts, released with them, and left alone
    # in lock, after the loop's phase steps and with lim low.
    cut_outputs = [slots["cut_up"]["up"], slots["cut_dn"]["dn"]]
    holds = [hold_times(output, slots[name][HOLD]) for name, output in zip(("cut_up", "cut_dn"), cut_outputs)]
    hold_release = max(release for _, release in holds)
    hold_clean = (hold_release <= HOLD_RELEASE
                  and all(slots[name][HOLD] is None for name in ("aligned", "lock_up", "lock_dn", "lim_low")))
    return {"holds": [delay for delay, _ in holds], "hold_release": hold_release, "hold_clean": hold_clean,
            "hold_share": max(delay / width(output) for (delay, _), output in zip(holds, cut_outputs)),
            "overlap": overlaps[0], "lead_overlap": min(overlaps[1:]), "cuts": cuts, "mismatch": max(mismatches), "skew": max(skews), "lead_ends": lead_ends,
            "cut_clears": cut_clears, "en_clears": en_clears, "lim_low_uncut": lim_low_uncut}


def main():
    env = environment()

    # Leave the cores to the loop bench's transistor runs, the longest path of a sign-off
    os.nice(5)
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    temps = temperatures(env["temp"])
    total = 0.0

    errors, seconds = model_check(env, folder / "model_check", temps)
    total += seconds
    for line in errors[:4]:
        print("  model check: " + re.sub(r"^(Fatal|Error)\W*", "", line), flush=True)

    results = {}
    for temp in temps:
        name = f"timing_{temp:g}".replace("-", "m")
        run = folder / name
        run.mkdir(exist_ok=True)
        text, code, seconds = run_ngspice(run, "timing", timing_deck(env, temp))
        total += seconds
        bad = failures(text)
        if code != 0 or bad:
            raise BenchError(f"ngspice run {name} failed: {bad[:2] or code}; see {run}/timing.log")
        time, waves = read_timing(run / "timing.txt")
        found = judge(time, waves, vdd)
        results[temp] = found
        print(f"  at {temp:g} C: overlap {found['overlap'] * 1e12:.0f} ps (after a lead {found['lead_overlap'] * 1e12:.0f} ps), "
              f"cut {min(found['cuts']) * 1e9:.2f} to {max(found['cuts']) * 1e9:.2f} ns, "
              f"edges {found['mismatch'] * 1e12:.1f} ps (ends after a lead {found['lead_ends'] * 1e12:.1f} ps), complements {found['skew'] * 1e12:.1f} ps, "
              f"cut clears {int(found['cut_clears'])}, en clears {int(found['en_clears'])}, "
              f"lim low uncut {int(found['lim_low_uncut'])}, hold {min(found['holds']) * 1e9:.2f} to "
              f"{max(found['holds']) * 1e9:.2f} ns ({found['hold_share'] * 100:.0f} % of the cut), released {found['hold_release'] * 1e12:.0f} ps after the cut, "
              f"hold clean {int(found['hold_clean'])}", flush=True)

    # both pumps' currents at every core code
    codes = list(blocks.CORE_CODES)
    currents, seconds = blocks.pump_code_currents(env, PUMP_LEVEL, codes)
    total += seconds
    pump = code_figures([blocks.FIXED_QUARTERS + code for code in codes], currents["icp"], currents["icomp"])
    print(f"  pump codes at vctrl {PUMP_LEVEL} V: quarter unit {pump['unit'] * 1e6:.4f} uA, largest error "
          f"{pump['error'] * 100:.3f} % at q = {pump['worst_quarters']}, alpha {min(pump['alpha']):.4f} to "
          f"{max(pump['alpha']):.4f}", flush=True)

    own = results[float(env["temp"])]["overlap"]
    ends = span([results[temp]["overlap"] for temp in TEMPERATURE_ENDS])
    cut = span([value for found in results.values() for value in found["cuts"]])
    print(f"reset_ps = {own * 1e12:.1f}")
    print(f"reset_ends_min_ps = {ends[0] * 1e12:.1f}")
    print(f"reset_ends_max_ps = {ends[1] * 1e12:.1f}")
    print(f"reset_lead_min_ps = {min(found['lead_overlap'] for found in results.values()) * 1e12:.1f}")
    print(f"cut_min_ns = {cut[0] * 1e9:.3f}")
    print(f"cut_max_ns = {cut[1] * 1e9:.3f}")
    print(f"edge_mismatch_ps = {max(found['mismatch'] for found in results.values()) * 1e12:.1f}")
    print(f"complement_skew_ps = {max(found['skew'] for found in results.values()) * 1e12:.1f}")
    print(f"cut_clears = {int(all(found['cut_clears'] for found in results.values()))}")
    print(f"en_clears = {int(all(found['en_clears'] for found in results.values()))}")
    print(f"lim_low_uncut = {int(all(found['lim_low_uncut'] for found in results.values()))}")
    hold = span([value for found in results.values() for value in found["holds"]])
    print(f"hold_min_ns = {hold[0] * 1e9:.3f}")
    print(f"hold_max_ns = {hold[1] * 1e9:.3f}")
    print(f"hold_share_pct = {max(found['hold_share'] for found in results.values()) * 100:.1f}")
    print(f"hold_release_ps = {max(found['hold_release'] for found in results.values()) * 1e12:.1f}")
    print(f"hold_clean = {int(all(found['hold_clean'] for found in results.values()))}")
    print(f"pump_unit_ua = {pump['unit'] * 1e6:.4f}")
    print(f"pump_code_error_pct = {pump['error'] * 100:.4f}")
    print(f"pump_ratio_spread_pct = {pump['spread'] * 100:.4f}")
    print(f"model_check_errors = {len(errors)}")
    print(f"cpu_s = {total:.0f}")
    if errors:
        raise BenchError(f"ngspice's model check failed at {env['process']}; see {folder}/model_check/model_check.log")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BenchError, measure.MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
