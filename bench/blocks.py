"""Stohold block simulations shared by the benches"""

import contextlib
import fcntl
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "stohold.spice"

FREF = 25e6
PERIOD = 1 / FREF
LEAK = 1e-6
# The specification gives the OTA a +-2 uA output range, so the leak parameter reaches no further.
LEAK_MAX = 2e-6
OTA_RAMP_HOLDS = 8
IREF = 20e-6
KICK_OFF = 5e-9
BANDS = range(8)
# The core's pump code is 5 bits of quarter units, q = 16 + c for c = 0 to 31.
PUMP_BITS = 5
CORE_CODES = range(32)
FIXED_QUARTERS = 16
TUNE_VOLTS = (0.5, 0.85, 1.2)
# The drawn ring's top band stays under 1 GHz at every corner, so its own deck keeps 50
# steps a cycle with a 20 ps maximum step.
RING_STEP = 1 / 1.0e9 / 50

# The charge per cycle must resolve 0.1 fC, which holds at a 10 ps step and not at 20 ps.
CHARGE_STEP = 10e-12

# The maximum step holds the step count, so the truncation-error test can be relaxed.
# trtol=10 and a smaller chgtol halve the run time at the same step count at tt. At ff and
# -40 C the relaxed test lets steps grow until Newton needs ten iterations a point: 40 ns
# of the whole deck took 124 s of CPU at trtol=10 and 97 s at the default 7, where tt
# took 46 s and 57 s and ss 39 s either way, and the ring's own deck shows the same.
TRTOL = {"ff": 7}


def options(env):
    return f".option method=trap klu trtol={TRTOL.get(env.get('process', env['corner']), 10)} chgtol=1e-13\n"


class BenchError(RuntimeError):
    pass


def run_end(stop, max_step):
    """A run's end a third of a step past stop.

    With the kick's corners on the maximum step's grid, a run whose end also lies on it can
    reach its last point a rounding error short of the end, and ngspice then stops with
    "Timestep too small" (ring deck at ff, -40 C, 25 ns at 20 ps). Figures are read up to stop."""
    return stop + max_step / 3


def load_module(name, path):
    """A module of the project outside bench/, such as the model's, by its path."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report(figures, seconds):
    """Figures as "name = value", then the CPU seconds of ngspice and of the whole bench."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {seconds:.0f}")
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")


def run_bench(main, name):
    """main() with any bench failure reported on stderr and a non-zero exit."""
    try:
        main()
    except (BenchError, measure.MeasureError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name[8:].lower(): os.environ[name] for name in names}
    env["temp"] = os.environ.get("SIGNOFF_TEMP", "")
    env["jobs"] = max(1, int(os.environ.get("STOHOLD_JOBS", "8")))
    env["ratio"] = lock_ratio(os.environ.get("SIGNOFF_RATIO", ""))
    env["band"] = lock_band(os.environ.get("SIGNOFF_BAND", ""))
    env["ring"] = ring_scale(os.environ.get("SIGNOFF_RING", ""))
    env["comp"] = comp_switch(os.environ.get("SIGNOFF_COMP", ""))
    env["leak"] = leak_amps(os.environ.get("SIGNOFF_LEAK", ""))
    env["urgent"] = False
    return env


def comp_switch(text):
    """Whether comp_en and ota_en are high in lock: so by default, and low where signoff's comp parameter is 0."""
    if not text.strip():
        return True
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"the comp parameter {text!r} is not 0 or 1") from None
    if value not in (0, 1):
        raise BenchError(f"the comp parameter {text!r} is not 0 or 1")
    return value == 1


def leak_amps(text):
    """The bench leakage on vctrl: LEAK, or the amperes that signoff's leak parameter sets, 0 to LEAK_MAX."""
    if not text.strip():
        return LEAK
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"the leak parameter {text!r} is not a number of amperes") from None
    if not 0 <= value <= LEAK_MAX * (1 + 1e-9):
        raise BenchError(f"the leak parameter {text!r} lies outside 0 to {LEAK_MAX:g} A")
    return value


def require_lock_defaults(env, bench):
    """Stop a bench that is built for the compensated loop at 1 uA when the comp or leak parameter is set."""
    if not env.get("comp", True) or abs(env.get("leak", LEAK) - LEAK) > 1e-12:
        raise BenchError(f"the {bench} bench is built for compensation on and {LEAK * 1e6:g} uA of leakage alone")


def lock_ratio(text):
    """The divide ratio of a bench's lock point: RATIO, or the one that signoff's ratio parameter sets."""
    if not text.strip():
        return RATIO
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"the ratio parameter {text!r} is not a number") from None
    if value != round(value) or not 20 <= value <= 28:
        raise BenchError(f"the ratio parameter {text!r} is not a whole N from 20 to 28")
    return int(round(value))


def lock_band(text):
    """The band that signoff's band parameter holds the lock point to, or None where the search chooses."""
    if not text.strip():
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"the band parameter {text!r} is not a number") from None
    if not math.isfinite(value) or value != round(value) or round(value) not in BANDS:
        raise BenchError(f"the band parameter {text!r} is not a band from 0 to 7")
    return int(round(value))


# A ring scale stands for a part whose mismatch makes every band that much faster. Two sigma
# of mismatch is about 5 % either way, and the parameter stays within 10 %.
RING_SCALE_LIMIT = 0.1


def ring_scale(text):
    """The factor on every band's frequency that signoff's ring parameter sets, 1 by default."""
    if not text.strip():
        return 1.0
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"the ring parameter {text!r} is not a number") from None
    if not abs(value - 1) <= RING_SCALE_LIMIT:
        raise BenchError(f"the ring parameter {text!r} lies outside {1 - RING_SCALE_LIMIT:g} to {1 + RING_SCALE_LIMIT:g}")
    return value


# Every bench of a sign-off run draws from one pool of run tokens, a locked file each, so
# that no more simulations run at once than there are cores. Runs that share a core took
# up to 1.8 times the CPU time of a run alone. The pool is used only where STOHOLD_TOKENS
# names its folder. Waiting runs queue in the order of their tickets, named by the time at
# which they asked, and only the run at the head of the queue may take a free token, so no
# run waits for one that asked after it. Urgent runs (the loop benches, the longest chain)
# date their tickets URGENT_HEAD_START seconds back, so a run waits at most for the urgent
# runs that ask within that time after it (design failures, Sample starved of core tokens).
URGENT_HEAD_START = 300.0
_TICKETS = iter(range(1 << 62))
_TICKET_LOCK = threading.Lock()


def _process_start(pid):
    """The process's start time in clock ticks since boot, or None if it is gone or a zombie."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    fields = text[text.rindex(")") + 2:].split()
    if fields[0] in ("Z", "X"):
        return None
    return fields[19]


def _ticket_owner_alive(name):
    """A ticket names its process and that process's start, so a reused pid is not taken for it."""
    parts = name.split("-")
    if len(parts) < 3:
        return False
    return _process_start(parts[1]) == parts[2]


@contextlib.contextmanager
def core_token(urgent=False):
    folder = os.environ.get("STOHOLD_TOKENS")
    if not folder:
        yield
        return
    count = max(1, int(os.environ.get("STOHOLD_CORES") or len(os.sched_getaffinity(0))))
    queue = Path(folder) / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    with _TICKET_LOCK:
        serial = next(_TICKETS)
    asked = time.time() - (URGENT_HEAD_START if urgent else 0.0)
    # the name sorts by the time asked; the pid and its start let a waiter drop dead runs' tickets
    pid = os.getpid()
    ticket = queue / f"{int(asked * 1e6):020d}-{pid}-{_process_start(pid)}-{threading.get_ident()}-{serial}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            names = sorted(os.listdir(queue))
            head = None
            for name in names:
                if name == ticket.name or _ticket_owner_alive(name):
                    head = name
                    break
                with contextlib.suppress(FileNotFoundError):
                    os.unlink(queue / name)
            if head == ticket.name:
                for index in range(count):
                    candidate = os.open(Path(folder) / f"core{index}", os.O_RDWR | os.O_CREAT, 0o644)
                    try:
                        fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        os.close(candidate)
                        continue
                    handle = candidate
                    break
            if handle is None:
                time.sleep(0.05)
    finally:
        with contextlib.suppress(FileNotFoundError):
            ticket.unlink()
    try:
        yield
    finally:
        os.close(handle)


def preamble(env, title):
    return "\n".join([
        title,
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{TOP}"',
        f'.include "{merged_loads(env)}"',
        ".param vdd={}".format(env["vdd"]),
        "",
        "* supplies: IP apart from the bench's own drivers",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
    ])


def merged_loads(env):
    """A lane load of one phase with its four samplers merged into one.

    Without mismatch, four identical samplers on one net simulate exactly as one whose
    kit devices carry m = 4, at a fifth of the device count."""
    path = Path(env["dir"]) / "merged_loads.spice"
    with _MERGED_LOCK:
        if not path.exists():
            _write_merged_loads(env, path)
    return path


_MERGED_LOCK = threading.Lock()


def _write_merged_loads(env, path):
    """Written once, whole, before any deck or run key reads it."""
    text = Path(env["netlist"]).read_text()
    found = re.search(r"^\.subckt sampler_load .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist holds no sampler_load")
    body = re.sub(r"^\.subckt sampler_load", ".subckt sampler_load_x4", found.group(0), flags=re.M | re.I)
    body, count = re.subn(r"\bmult=(\d+) m=(\d+)",
                          lambda match: f"mult={4 * int(match.group(1))} m={4 * int(match.group(2))}", body)
    if count == 0:
        raise BenchError("sampler_load has no device multipliers to merge")
    body = re.sub(r"^(cw_\S+ .* )m=(\d+)$", lambda match: f"{match.group(1)}m={4 * int(match.group(2))}", body, flags=re.M)
    route = re.search(r"^cw_route .*$", TOP.read_text(), re.M)
    if not route:
        raise BenchError("the top level lost its lane route estimate cw_route")
    partial = path.with_suffix(".partial")
    partial.write_text("* Lane load of one phase, four samplers merged (written by the bench)\n" + body + "\n"
                       ".subckt stohold_phase_load_merged ck vdd vss\n"
                       "xs ck vdd vss sampler_load_x4\n"
                       f"{route.group(0)}\n"
                       ".ends stohold_phase_load_merged\n")
    partial.rename(path)


def subckt_ports(env, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(env["netlist"]).read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found.group(1).split()


def logic_level(pin, level):
    """A static controller output at pin, driven through a kit inverter."""
    name = re.sub(r"\W", "", pin)
    return (f"vlv_{name} lv_{name} 0 {{vdd*{1 - level}}}\n"
            f"xlv_{name} lv_{name} 0 0 vddb vddb {pin} sky130_fd_sc_hd__inv_1\n")


def logic_pwl(pin, points):
    """A controller output that moves during the run: a PWL at the inverter's input, with 100 ps edges."""
    name = re.sub(r"\W", "", pin)
    pairs = " ".join(f"{time:.4e} {{vdd*{1 - level}}}" for time, level in points)
    return (f"vlv_{name} lv_{name} 0 pwl({pairs})\n"
            f"xlv_{name} lv_{name} 0 0 vddb vddb {pin} sky130_fd_sc_hd__inv_1\n")


def static_levels():
    """One kit inverter for every static high input and one for every static low input."""
    return ("vlv_high lv_high 0 0\nxlv_high lv_high 0 0 vddb vddb logic_high sky130_fd_sc_hd__inv_2\n"
            "vlv_low lv_low 0 {vdd}\nxlv_low lv_low 0 0 vddb vddb logic_low sky130_fd_sc_hd__inv_2\n")


def core_instance(pins):
    """stohold_core on the given controller nodes, with its reference current."""
    order = [f"icp[{bit}]" for bit in reversed(range(PUMP_BITS))] + ["pfd_en", "comp_en", "ota_en", "lim", "comp_rst", "vc_rst", "psel"]
    return (f"xcore ref fb {' '.join(pins[pin] for pin in order)} iref vctrl vcl ibias_tail vdd 0 stohold_core\n"
            f"iiref vddb iref {IREF}\n")


def held_tail():
    """The ring's tail on vctrl, its output held where the ring holds it."""
    return ("* tail on vctrl, its output held where the ring holds it\n"
            "xtail vctrl logic_high ibias_tail vtail vdd 0 vco_tail\nvtail vtail 0 {vdd - 0.4}\n")


def smooth_clock(name, phase, hold=None):
    """A 25 MHz clock through a kit inverter, its source a tanh of a sine, so every such clock
    shares one edge shape and sets no breakpoints of its own.

    The inverter's output rises where fref * time + phase passes an integer plus one half.
    phase is a number or an expression such as v(phase). From hold on, the output stays low."""
    phase = phase if isinstance(phase, str) else f"{phase:.9e}"
    wave = f"0.5 * (1 - tanh(100 * sin(2 * pi * ({FREF:.6e} * time + {phase} - 0.5))))"
    if hold is not None:
        wave = f"(time < {hold:.6e} ? {wave} : 1)"
    return (f"b{name}src {name}src 0 v = {{vdd}} * {wave}\n"
            f"x{name}inv {name}src 0 0 vddb vddb {name} sky130_fd_sc_hd__inv_2\n")


def bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_bits(code):
    """Bits of a core pump code, icp[4] first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CORE_CODES:
        raise BenchError(f"core pump code {code!r} is not 0 to {len(CORE_CODES) - 1}")
    return bits(int(code), PUMP_BITS)


def pump_nodes(code):
    """Static drivers of the core's pump code pins, icp[4] first."""
    return ["logic_high" if bit else "logic_low" for bit in code_bits(code)]


def run_ngspice(env, name, deck, timeout=3600, allowed=None):
    """One ngspice run in the bench's folder; returns its output and CPU seconds.

    allowed names the measures that may fail, such as a judge of a run still settling."""
    folder = Path(env["dir"])
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    label = env.get("label", "") + name
    print(f"running {label}", flush=True)
    with core_token(env.get("urgent", False)), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"interrupted due to error|Unable to open|[Ff]ailed", line)
           and not re.match(r"\s*Warning: (Dynamic|True) gmin stepping failed", line)
           and not (allowed and re.search(rf"\b{allowed}\w*\b", line))]
    if process.returncode != 0 or bad:
        reason = "killed after its time-out" if process.returncode < 0 else (bad[:2] or process.returncode)
        raise BenchError(f"ngspice run {name} failed: {reason}; see {log}")
    print(f"  {label}: {seconds:.0f} s CPU", flush=True)
    return text, seconds


def run_many(env, jobs):
    """Several (name, deck) runs side by side, each in one thread; returns outputs and total CPU."""
    with ThreadPoolExecutor(max_workers=env["jobs"]) as pool:
        results = list(pool.map(lambda job: run_ngspice(env, *job), jobs))
    return [text for text, _ in results], sum(seconds for _, seconds in results)


def read_table(path, columns):
    """wrdata output: pairs of time and value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise BenchError(f"{path} has shape {data.shape}, not {columns} waveforms")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def printed(text, name, count=1):
    """Values printed as 'name = value' by ngspice, exactly count of them."""
    values = [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)]
    if len(values) != count:
        raise BenchError(f"expected {count} printed values of {name}, found {len(values)}")
    return values


# Oscillator on its own deck

def oscillator(band_nodes=("band[2]", "band[1]", "band[0]"), kick="kick", load_ck0=True):
    """Tail, ring, phase buffers with merged lane loads, and the divider's input dummies."""
    phases = " ".join(f"ck{k}" for k in range(8))
    lines = [f"xosc vctrl logic_high ibias_tail {' '.join(band_nodes)} {kick} {phases} vdd 0 stohold_osc\n"]
    lines += [f"xload{k} ck{k} vdd vss_load stohold_phase_load_merged\n" for k in range(8)]
    if load_ck0:
        lines.append("xdummy0 ck0 vdd 0 divider_dummy\n")
    lines.append("vvss_load vss_load 0 0\n")
    return "".join(lines)


def probed_oscillator(env, band_nodes, kick="kick"):
    """The oscillator with vtail and the ring's phase nodes brought out as ports, so a bench
    can inject into them. The same lane loads and dummies as oscillator() hang on it."""
    path = Path(env["dir"]) / "stohold_osc_probed.spice"
    found = re.search(r"^\.subckt stohold_osc\b.*?^\.ends stohold_osc", TOP.read_text(), re.M | re.S)
    if not found:
        raise BenchError(f"{TOP} holds no stohold_osc")
    body = re.sub(r"\n\+", " ", found.group(0))
    header, rest = body.split("\n", 1)
    path.write_text("* Oscillator with its ring nodes as ports (written by the bench)\n"
                    + header.replace("stohold_osc", "stohold_osc_probed", 1) + " vtail " + " ".join(f"p{k}" for k in range(8))
                    + "\n" + rest.replace(".ends stohold_osc", ".ends stohold_osc_probed") + "\n")
    phases = " ".join(f"ck{k}" for k in range(8))
    ring = " ".join(f"p{k}" for k in range(8))
    lines = [f".include \"{path}\"\n",
             f"xosc vctrl logic_high ibias_tail {' '.join(band_nodes)} {kick} {phases} vdd 0 vtail {ring} stohold_osc_probed\n"]
    lines += [f"xload{k} ck{k} vdd vss_load stohold_phase_load_merged\n" for k in range(8)]
    lines += ["xdummy0 ck0 vdd 0 divider_dummy\n", "vvss_load vss_load 0 0\n"]
    return "".join(lines)


def bias_block():
    return (f"iiref vddb iref {IREF}\n"
            "xbias iref vcm vb ibias_cp ibias_cc ibias_amp ibias_ota ibias_tail vdd 0 bias\n")


def ring_tuning(env, bands=BANDS, volts=TUNE_VOLTS, stop=25e-9, tag="tune", max_step=RING_STEP, split=False,
                temp=None, start=None):
    """Output frequency of each band at each vctrl, ring started by kick, on the oscillator's own deck.

    Each band is one run through its vctrl points, or with split one run for each point, so
    that a single band's points run side by side. temp replaces the corner's temperature.
    The frequency is read from start, by default half the run, to its end.
    Returns {band: (volts, hz)} and the CPU seconds."""
    vdd = float(env["vdd"])
    jobs = []
    for band in bands:
        band_nodes = ["logic_high" if bit else "logic_low" for bit in bits(band, 3)]
        lines = [preamble(env, f"Stohold ring tuning, band {band}"), "" if temp is None else f".temp {temp:g}\n",
                 bias_block(), static_levels(),
                 oscillator(band_nodes=band_nodes),
                 logic_pwl("kick", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)]),
                 f"vvctrl vctrl 0 {volts[0]}\n", options(env)]
        runs = [list(enumerate(volts))] if not split else [[point] for point in enumerate(volts)]
        for run in runs:
            control = [".control", "set num_threads=1", "save v(ck0)"]
            for index, level in run:
                control += [f"alter vvctrl dc = {level}",
                            f"tran 10p {run_end(stop, max_step):.5e} 0 {max_step:.3e}",
                            f"wrdata {tag}_b{band}_{index}.txt v(ck0)", "destroy all"]
            control += [".endc", ".end"]
            name = f"{tag}_b{band}" if not split else f"{tag}_b{band}_{run[0][0]}"
            jobs.append((name, "".join(lines) + "\n".join(control) + "\n"))
    _, seconds = run_many(env, jobs)
    result = {}
    for band in bands:
        freqs = []
        for index, _ in enumerate(volts):
            time, (clock,) = read_table(Path(env["dir"]) / f"{tag}_b{band}_{index}.txt", 1)
            edges = measure.crossings(time, clock, vdd / 2)
            freqs.append(measure.mean_frequency(edges, stop / 2 if start is None else start, stop))
        result[band] = (np.array(volts, dtype=float), np.array(freqs))
    return result, seconds


def locked_vctrl(volts, freqs, target):
    """vctrl at which a band's tuning curve reaches target, and the gain there."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise BenchError("a tuning curve needs three or more points in rising vctrl")
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"the band does not tune upwards with vctrl: {freqs / 1e6} MHz")
    if not freqs[0] <= target <= freqs[-1]:
        raise BenchError(f"the band ({freqs[0] / 1e6:.0f} to {freqs[-1] / 1e6:.0f} MHz) misses {target / 1e6:.0f} MHz")
    fit = np.polyfit(volts, freqs, min(3, volts.size - 1))
    roots = [root.real for root in np.roots(fit - np.eye(1, fit.size, fit.size - 1)[0] * target)
             if abs(root.imag) < 1e-9 and volts[0] - 0.05 <= root.real <= volts[-1] + 0.05]
    if not roots:
        raise BenchError(f"no vctrl reaches {target / 1e6:.0f} MHz on the fitted curve")
    level = min(roots, key=lambda root: abs(np.interp(root, volts, freqs) - target))
    return float(level), float(np.polyval(np.polyder(fit), level)), fit


# Pumps, OTA and leakage at one vctrl

def pump_deck_lines(env, name, up, dn, code_nodes, vctrl, comp=True, vcl=0.85):
    """cp_main, and cp_comp if asked, on a bias block of their own, with static up/dn levels
    into sources at vctrl and vcl."""
    lines = [f"iiref_{name} vddb iref_{name} {IREF}\n"
             f"xbias_{name} iref_{name} vcm_{name} vb_{name} ibias_cp_{name} ibias_cc_{name} ibias_amp_{name} "
             f"ibias_ota_{name} ibias_tail_{name} vdd 0 bias\n",
             logic_level(f"{name}_up", up), logic_level(f"{name}_upb", 1 - up),
             logic_level(f"{name}_dn", dn), logic_level(f"{name}_dnb", 1 - dn),
             f"xcp_{name} {name}_up {name}_upb {name}_dn {name}_dnb {' '.join(code_nodes)} ibias_cp_{name} out_{name} vdd 0 cp_main\n",
             f"vout_{name} out_{name} 0 {vctrl}\n"]
    if comp:
        lines.append(f"{comp_instance(env, f'xcc_{name}', f'{name}_up {name}_upb {name}_dn {name}_dnb', 'logic_high', code_nodes, f'cl_{name}', f'_{name}')}\n"
                     f"vcl_{name} cl_{name} 0 {vcl}\n")
    return "".join(lines)


def comp_instance(env, name, drives, enable, code_nodes, vcl, suffix=""):
    """A cp_comp instance, its bias from the bias block whose node names end in suffix."""
    ports = subckt_ports(env, "cp_comp")
    up, upb, dn, dnb = drives.split()
    values = {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "en": enable, "ibias": f"ibias_cc{suffix}",
              "ibias_amp": f"ibias_amp{suffix}", "vcl": vcl, "vdd": "vdd", "vss": "0"}
    if len(code_nodes) != PUMP_BITS:
        raise BenchError(f"cp_comp takes {PUMP_BITS} code bits, not {len(code_nodes)}")
    for index, node in enumerate(code_nodes):
        values[f"icp[{PUMP_BITS - 1 - index}]"] = node
    missing = [port for port in ports if port not in values]
    if missing:
        raise BenchError(f"cp_comp has ports the bench does not drive: {missing}")
    return f"{name} {' '.join(values[port] for port in ports)} cp_comp"


# The two smallest groups take their gates through an RC of about 110 ns, so a step that
# moves icp[1:0] is held this long before it is read.
SMALL_GROUP_HOLD = 1.2e-6


def code_sources(codes, hold, vdd):
    """PWL sources on c4 to c0 that step the core's pump code through codes, each held for hold."""
    lines = []
    for bit in range(PUMP_BITS):
        points = []
        for index, code in enumerate(codes):
            level = vdd * ((code >> bit) & 1)
            points += [f"{index * hold + (1e-9 if index else 0):.4e} {level}", f"{(index + 1) * hold:.4e} {level}"]
        lines.append(f"vc{bit} c{bit} 0 pwl({' '.join(points)})\n")
    return "".join(lines)


def code_measures(count, hold):
    """Both pumps' up and down currents over the last third of each of count steps."""
    lines = []
    for step in range(count):
        window = f"from={(step + 2 / 3) * hold:.4e} to={(step + 1) * hold:.4e}"
        lines += [f"meas tran main_up_{step} avg i(vout_up) {window}", f"meas tran main_dn_{step} avg i(vout_dn) {window}",
                  f"meas tran comp_up_{step} avg i(vcl_up) {window}", f"meas tran comp_dn_{step} avg i(vcl_dn) {window}"]
    return lines


def code_readings(text, count, log="presets.log"):
    """Both pumps' currents at each of count steps from the output of code_measures.

    Current into a held node reads positive from the source's + node, so pumped-in current
    reads positive and drawn current negative; both come back as magnitudes."""
    found = {}
    for name, value in re.findall(r"^((?:main|comp)_(?:up|dn)_\d+)\s*=\s*(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} reads {value!r}; see {log}") from None
    names = [f"{pump}_{side}_{step}" for pump in ("main", "comp") for side in ("up", "dn") for step in range(count)]
    missing = [name for name in names if name not in found]
    if count < 1 or missing:
        raise BenchError(f"the code run did not measure {missing[:4] or 'any step'}; see {log}")
    readings = {f"{pump}_{side}": [sign * found[f"{pump}_{side}_{step}"] for step in range(count)]
                for pump in ("main", "comp") for side, sign in (("up", 1), ("dn", -1))}
    readings["icp"] = [(up + dn) / 2 for up, dn in zip(readings["main_up"], readings["main_dn"])]
    readings["icomp"] = [(up + dn) / 2 for up, dn in zip(readings["comp_up"], readings["comp_dn"])]
    if not all(np.isfinite(readings["icp"] + readings["icomp"])) or min(readings["icp"] + readings["icomp"]) <= 0:
        raise BenchError(f"a pump code gives no current: main {readings['icp']}, compensation {readings['icomp']}")
    return readings


def settled_hold(codes, hold):
    """hold, lengthened where a step moves icp[1:0]."""
    return max(hold, SMALL_GROUP_HOLD) if any(code & 3 for code in codes) else hold


def dc_presets(env, vctrl, hold=300e-9, codes=None):
    """Pump currents by code, the OTA's current against vcl, and the bench leakage, at vctrl.

    codes are core codes, by default all of them, and the currents come in their order,
    which the result's codes keep. The codes are stepped in one transient, each held for
    hold and read over its last third, and the OTA's vcl is ramped up and back down in the
    same run, because an operating point from scratch at every code or sweep point needs
    gmin stepping at the cold corner."""
    vdd = float(env["vdd"])
    codes = list(CORE_CODES if codes is None else codes)
    if not codes:
        raise BenchError("the preset run needs one or more pump codes")
    for code in codes:
        pump_nodes(code)
    hold = settled_hold(codes, hold)
    deck = [preamble(env, "Stohold pumps, OTA and leakage at one vctrl"), bias_block(), static_levels()]
    nodes = [f"c{bit}" for bit in reversed(range(PUMP_BITS))]
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        deck.append(pump_deck_lines(env, name, up, dn, nodes, vctrl))
    deck.append(code_sources(codes, hold, vdd))
    # The OTA's ramp never runs faster than over eight holds, where its lag was measured.
    span = max(len(codes), OTA_RAMP_HOLDS) * hold
    deck.append(f"xota vcl vcm octl logic_high ibias_ota vdd 0 ota\nvoctl octl 0 {vctrl}\n"
                f"vvcl vcl 0 pwl(0 0.5 10n 0.5 {span / 2:.4e} 1.35 {span:.4e} 0.5)\n")
    deck.append(leakage("lctl", env.get("leak", LEAK)) + f"vlctl lctl 0 {vctrl}\n")
    control = [".option method=trap klu", ".control", "set num_threads=1", f"tran 1n {span:.4e} 0 5n"]
    control += code_measures(len(codes), hold)
    control += [f"meas tran leak avg i(vlctl) from={2 * hold / 3:.4e} to={hold:.4e}",
                f"meas tran vcm_level avg v(vcm) from={2 * hold / 3:.4e} to={hold:.4e}",
                "wrdata ota.txt v(vcl) i(voctl)", ".endc", ".end"]
    text, seconds = run_ngspice(env, "presets", "".join(deck) + "\n".join(control) + "\n")
    readings = code_readings(text, len(codes))
    found = {name: float(value) for name, value in re.findall(r"^(leak|vcm_level)\s*=\s*(\S+)", text, re.M)}
    missing = [name for name in ("leak", "vcm_level") if name not in found]
    if missing:
        raise BenchError(f"the preset run did not measure {missing}; see presets.log")
    time, (sweep, current) = read_table(Path(env["dir"]) / "ota.txt", 2)
    sweep, current = ota_both_ways(time, sweep, current, span / 2)
    return {"codes": codes, "leak": -found["leak"], "vcm": found["vcm_level"], "icp": readings["icp"],
            "icomp": readings["icomp"], "main_up": readings["main_up"], "main_dn": readings["main_dn"],
            "comp_up": readings["comp_up"], "ota_vcl": sweep, "ota_amps": current}, seconds


def by_code(dc):
    """A preset run's figures with its codes in rising order."""
    order = sorted(range(len(dc["codes"])), key=lambda index: dc["codes"][index])
    return dc | {"codes": [dc["codes"][index] for index in order]} | {
        name: [dc[name][index] for index in order] for name in ("icp", "icomp", "main_up", "main_dn", "comp_up")}


def at_code(dc, name, code):
    """The preset run's figure name (icp, icomp, main_up ...) at a core code that it stepped."""
    codes = list(dc.get("codes", ()))
    if code not in codes:
        raise BenchError(f"the preset run holds no pump code {code!r}; it stepped {codes}")
    return dc[name][codes.index(code)]



PRESET_FIGURES = ("icp", "icomp", "main_up", "main_dn", "comp_up")


def superposed_presets(env, vctrl, own=None):
    """dc_presets at every core code from code 0 and each bit alone, the other codes summed
    from them, since every cell of both pumps is a current source of its own; own, if
    given, is stepped first and kept as measured."""
    singles = [0] + [1 << bit for bit in range(PUMP_BITS) if 1 << bit <= max(CORE_CODES)]
    codes = ([own] if own is not None else []) + [code for code in singles if code != own]
    dc, seconds = dc_presets(env, vctrl, codes=codes)
    return superpose(dc, singles), seconds


def superpose(dc, singles):
    """A preset run's figures at every core code from its runs at code 0 and each bit alone."""
    measured = {code: index for index, code in enumerate(dc["codes"])}
    missing = [code for code in singles if code not in measured]
    if missing:
        raise BenchError(f"the preset run holds no pump code {missing}; superposition needs {singles}")
    result = dict(dc) | {"codes": list(CORE_CODES)}
    for name in PRESET_FIGURES:
        values = dc[name]
        base = values[measured[0]]
        steps = {code: values[measured[code]] - base for code in singles if code}
        result[name] = [values[measured[code]] if code in measured
                        else base + sum(step for bit, step in steps.items() if code & bit) for code in CORE_CODES]
    return result

def pump_code_currents(env, vctrl, codes=CORE_CODES, hold=SMALL_GROUP_HOLD):
    """Both pumps' currents at each core code of codes, their outputs held at vctrl, with
    the bias block and nothing else of the core, so the PFD bench's cells suffice."""
    vdd = float(env["vdd"])
    codes = list(codes)
    for code in codes:
        pump_nodes(code)
    hold = settled_hold(codes, hold)
    deck = ["Stohold pump currents by code\n", f'.include "{env["header"]}"\n', f'.include "{env["netlist"]}"\n',
            f".param vdd={env['vdd']}\n", "vdd vdd 0 {vdd}\nvbench vddb 0 {vdd}\n", static_levels()]
    nodes = [f"c{bit}" for bit in reversed(range(PUMP_BITS))]
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        deck.append(pump_deck_lines(env, name, up, dn, nodes, vctrl, vcl=vctrl))
    deck.append(code_sources(codes, hold, vdd))
    control = [".option method=trap klu", ".control", "set num_threads=1", f"tran 1n {len(codes) * hold:.4e} 0 5n"]
    control += code_measures(len(codes), hold) + [".endc", ".end"]
    text, seconds = run_ngspice(env, "pump_codes", "".join(deck) + "\n".join(control) + "\n")
    return code_readings(text, len(codes), "pump_codes.log"), seconds


def ota_both_ways(time, sweep, current, turn, low=0.51, high=1.34, points=167):
    """The OTA's current against vcl from a ramp up and back down, the two branches averaged.

    The OTA lags a ramp, which on one branch alone reads its current about 17 nA low at
    tt (vcl 2 mV high); the lag has opposite signs on the two branches and cancels."""
    time, sweep, current = (np.asarray(values, float) for values in (time, sweep, current))
    rising, falling = time <= turn, time >= turn
    if rising.sum() < 10 or falling.sum() < 10:
        raise BenchError("the OTA sweep lacks one of its two branches")
    grid = np.linspace(low, high, points)
    branches = []
    for part in (rising, falling):
        volts, amps = sweep[part], current[part]
        order = np.argsort(volts)
        volts, amps = volts[order], amps[order]
        if volts[0] > low or volts[-1] < high:
            raise BenchError(f"an OTA branch covers {volts[0]:.3f} to {volts[-1]:.3f} V, not {low} to {high} V")
        branches.append(np.interp(grid, volts, amps))
    return grid, (branches[0] + branches[1]) / 2


def leakage(node="vctrl", amps=LEAK):
    """amps drawn from node by an nfet_01v8 mirrored from a reference of amps; with none,
    the mirror's gate sits at ground and the devices draw only their off current."""
    return ("* leakage: long devices so the drain voltage moves the current little\n"
            f"ileakref vddb leakg {amps:g}\n"
            "xleakd leakg leakg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"xleak {node} leakg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")


def ota_null(sweep, current, need):
    """vcl at which the OTA returns need into vctrl."""
    sweep, current = np.asarray(sweep, float), np.asarray(current, float)
    order = np.argsort(current)
    sweep, current = sweep[order], current[order]
    if not current[0] < need < current[-1]:
        raise BenchError(f"the OTA's range {current[0] * 1e6:.2f} to {current[-1] * 1e6:.2f} uA misses {need * 1e6:.2f} uA")
    return float(np.interp(need, current, sweep))


def transconductance(sweep, current, vcl):
    """Slope of the OTA's output current against vcl at vcl, over +-20 mV."""
    sweep, current = np.asarray(sweep, float), np.asarray(current, float)
    low, high = np.interp([vcl - 0.02, vcl + 0.02], sweep, current)
    return float((high - low) / 0.04)


# Pump charge through the real PFD

def pfd_lines(enable="logic_high", limit="logic_high", comp_enable="logic_high"):
    """The PFD on ref and fb with its outputs up, upb, dn and dnb, and the core's gate of the
    compensation pump's enable, whose output comp_on a cp_comp instance takes as its en."""
    return (f"xpfd ref fb {enable} {limit} up upb dn dnb long_n vdd 0 pfd\n"
            f"xcomp_on {comp_enable} long_n 0 0 vdd vdd comp_on sky130_fd_sc_hd__and2_1\n"
            "cw_comp_on comp_on 0 2f\n")


def pump_charge(env, points, vcl, dc):
    """Charge per reference cycle from each pump through the real PFD at each core code of
    points {code: vctrl}, at that code's own vctrl, and the PFD's own timing. dc is a preset
    run that stepped every code of points.

    Each code is one run with ref and fb edges together. A late fb edge adds the up
    current for the delay, so each pump's charge per second of phase error is its up
    current at that code from the DC run dc. A lone PFD that sees no fb, with the pulse
    limit on, runs beside them, and its up pulse is the limit's cut. Steps are fine only
    about the edges, where the pulses and the reset overlap are resolved, and the slow
    tails between them are integrated on coarse steps.
    Returns {code: {"main": (charge, slope), "comp": (charge, slope), "timing": ...}}."""
    high = PERIOD / 2 - 100e-12
    start, stop = 10e-9 + 0.75 * PERIOD, 10e-9 + 1.75 * PERIOD
    vdd = float(env["vdd"])
    edge = 10e-9 + PERIOD
    clocks = (f"vrs rs 0 pulse({{vdd}} 0 10n 100p 100p {high:.6e} {PERIOD:.6e})\n"
              "xri rs 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2\n")
    codes = sorted(points)
    if not codes:
        raise BenchError("no pump code to run")
    for code in codes:
        at_code(dc, "main_up", code)
    jobs = []
    for code in codes:
        vctrl = points[code]
        code_nodes = pump_nodes(code)
        comb = step_comb([(moment - 0.5e-9, moment + 2e-9) for moment in (10e-9, edge)], fine=CHARGE_STEP)
        deck = [preamble(env, f"Stohold pump charge through the PFD, code {code}"), static_levels(), comb, bias_block(),
                clocks, f"vfs fs 0 pulse({{vdd}} 0 10n 100p 100p {high:.6e} {PERIOD:.6e})\n"
                "xfi fs 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2\n",
                pfd_lines(),
                f"xcpm up upb dn dnb {' '.join(code_nodes)} ibias_cp vctrl vdd 0 cp_main\n",
                comp_instance(env, "xcpc", "up upb dn dnb", "comp_on", code_nodes, "vcl") + "\n",
                f"vvctrl vctrl 0 {vctrl}\nvvcl vcl 0 {vcl}\n"]
        control = [options(env), ".control", "set num_threads=1", f"tran 2p {stop + 2e-9:.4e} 0 {PERIOD / 200:.3e}"]
        for node in ("vctrl", "vcl"):
            control.append(f"meas tran q_{node}_{code} integ i(v{node}) from={start:.4e} to={stop:.4e}")
        control += [f"meas tran reset_on_{code} when v(dn)={vdd / 2} rise=1 from={edge - 1e-9:.4e}",
                    f"meas tran reset_off_{code} when v(up)={vdd / 2} fall=1 from={edge - 1e-9:.4e}", ".endc", ".end"]
        jobs.append((f"charge_{code}", "".join(deck) + "\n".join(control) + "\n"))

    # a lone PFD with no fb and the limit on, whose up pulse is the limit's cut
    comb = step_comb([(edge - 0.5e-9, edge + 6e-9)], fine=CHARGE_STEP)
    deck = [preamble(env, "Stohold pulse-limit cut of a lone PFD"), static_levels(), comb, clocks,
            "xfi logic_high 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2\n",
            pfd_lines(),
            options(env), ".control\nset num_threads=1\n",
            f"tran 2p {edge + 8e-9:.4e} 0 {PERIOD / 200:.3e}\n",
            f"meas tran cut_on when v(up)={vdd / 2} rise=1 from={edge - 1e-9:.4e}\n",
            f"meas tran cut_off when v(up)={vdd / 2} fall=1 from={edge - 1e-9:.4e}\n",
            ".endc\n.end\n"]
    jobs.append(("charge_cut", "".join(deck)))
    texts, seconds = run_many(env, jobs)
    found = {name: float(value) for text in texts
             for name, value in re.findall(r"^(q_\w+|reset_\w+|cut_\w+)\s*=\s*(\S+)", text, re.M)}
    names = [f"{kind}_{code}" for code in codes for kind in ("q_vctrl", "q_vcl", "reset_on", "reset_off")]
    missing = sorted(set(names + ["cut_on", "cut_off"]) - set(found))
    if missing:
        raise BenchError(f"the charge runs did not measure {missing[:4]}; see their logs, charge_*.log")
    cut = found["cut_off"] - found["cut_on"]
    result = {}
    for code in codes:
        # Current into a held node reads positive through its source, so the integral is the charge delivered.
        main = (found[f"q_vctrl_{code}"], at_code(dc, "main_up", code))
        comp = (found[f"q_vcl_{code}"], at_code(dc, "comp_up", code))
        timing = {"t_reset": found[f"reset_off_{code}"] - found[f"reset_on_{code}"], "t_cut": cut}
        if not 0 < timing["t_reset"] < 2e-9 or not 0 < timing["t_cut"] < 20e-9:
            raise BenchError(f"PFD timing out of any sense at code {code}: {timing}")
        if main[1] <= 0 or comp[1] <= 0:
            raise BenchError(f"a pump gives no up current at code {code}: main {main[1]}, compensation {comp[1]}")
        result[code] = {"main": main, "comp": comp, "timing": timing}
    return result, seconds


def main_lock(main, leak):
    """fb lag at which the main pump alone returns leak, as it must with the compensation off,
    and the main pump's net current there.

    main is (charge per cycle with the edges together, charge per second of fb lag). The
    charge is taken to grow linearly with the lag, at the up current of the DC run."""
    if main[1] <= 0:
        raise BenchError("the main pump's charge does not rise with fb lag")
    if leak < 0:
        raise BenchError(f"a leakage of {leak:g} A flows into vctrl")
    return (leak * PERIOD - main[0]) / main[1], leak


def comp_null(main, comp):
    """fb lag at which the compensation pump delivers no net charge, and the main pump's net current there.

    main and comp are (charge per cycle with the edges together, charge per second of fb lag)."""
    if comp[1] <= 0:
        raise BenchError("the compensation pump's charge does not rise with fb lag")
    lag = -comp[0] / comp[1]
    return lag, (main[0] + main[1] * lag) / PERIOD


# Filter and integrator

def passives(env):
    """R1, C1, C2 of the filter and Ccl of the integrator, fitted to their AC impedance."""
    deck = [preamble(env, "Stohold filter and integrator impedance"), static_levels(),
            "xlpf vctrl vcmx vcmx vcmx logic_low logic_high 0 lpf\n"
            "xint vcl vcmx logic_low logic_high 0 comp_int\nvvcm vcmx 0 0.85\n",
            "iac_f 0 vctrl dc 0 ac 1\niac_i 0 vcl dc 0 ac 1\n",
            "* operating point only: both nodes are otherwise held by capacitors alone\n"
            "rdc_f vctrl vcmx 1e12\nrdc_i vcl vcmx 1e12\n",
            ".control\nset num_threads=1\nac dec 20 1k 10g\nwrdata impedance.txt v(vctrl) v(vcl)\n.endc\n.end\n"]
    _, seconds = run_ngspice(env, "passives", "".join(deck))
    data = np.loadtxt(Path(env["dir"]) / "impedance.txt", ndmin=2)
    if data.shape[1] != 6:
        raise BenchError("the impedance run wrote an unexpected table")
    freq = data[:, 0]
    filt = data[:, 1] + 1j * data[:, 2]
    integ = data[:, 4] + 1j * data[:, 5]
    return fit_filter(freq, filt) | {"ccl": fit_capacitor(freq, integ)}, seconds


def fit_capacitor(freq, impedance):
    """Capacitance of a node whose impedance is capacitive, from its low-frequency reactance."""
    freq, impedance = np.asarray(freq, float), np.asarray(impedance)
    low = freq < 1e6
    if low.sum() < 3:
        raise BenchError("too few points below 1 MHz for a capacitance")
    return float(np.median(-1 / (2 * np.pi * freq[low] * impedance[low].imag)))


def fit_filter(freq, impedance):
    """R1, C1 and C2 of the R1-C1 branch in parallel with C2, from its impedance.

    The total capacitance comes from the lowest frequencies and C2 from the highest below
    1 GHz; R1 is the series resistance at the frequency where the branch's real part peaks."""
    freq, impedance = np.asarray(freq, float), np.asarray(impedance)
    admittance = 1 / impedance
    omega = 2 * np.pi * freq
    total = float(np.median((admittance.imag / omega)[freq < 2e3]))
    c2 = float(np.median((admittance.imag / omega)[(freq > 1e8) & (freq < 1e9)]))
    if not 0 < c2 < total:
        raise BenchError(f"filter capacitances make no sense: total {total}, C2 {c2}")
    c1 = total - c2
    branch = admittance - 1j * omega * c2
    series = 1 / branch
    middle = (freq > 1e6) & (freq < 3e7)
    r1 = float(np.median(series.real[middle]))
    if not r1 > 0:
        raise BenchError(f"filter resistance makes no sense: {r1}")
    return {"r1": r1, "c1": c1, "c2": c2}


# Divider delay

def divider_delay(env, frequency=625e6, ratio=25):
    """Delay from the clock edge that completes a count to the fb edge.

    The divider is clocked through a phase buffer from a kit inverter at the locked
    frequency, with its lane load, so its input edge is the one that ck0 gives it."""
    vdd = float(env["vdd"])
    period = 1 / frequency
    stop = KICK_OFF + (ratio + 3) * period
    n_nodes = ["logic_high" if bit else "logic_low" for bit in bits(ratio, 5)]
    deck = [preamble(env, "Stohold divider delay"), static_levels(),
            f"vsrc src 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})\n",
            "xdrive src 0 0 vddb vddb tap sky130_fd_sc_hd__inv_4\n",
            "xbuffer tap ck0 vdd 0 phase_buf\n",
            "xload ck0 vdd 0 stohold_phase_load_merged\n",
            f"xdiv ck0 {' '.join(n_nodes)} rst fb clkd vdd 0 divider\n",
            "xpre clkd rst pre1 pre0 vdd 0 prescaler\n",
            logic_pwl("rst", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)]),
            options(env),
            ".control\nset num_threads=1\nsave v(ck0) v(fb)\n",
            f"tran 10p {stop:.4e} 0 {period / 50:.3e}\nwrdata divider.txt v(ck0) v(fb)\n.endc\n.end\n"]
    _, seconds = run_ngspice(env, "divider_delay", "".join(deck))
    time, (clock, fb) = read_table(Path(env["dir"]) / "divider.txt", 2)
    return measure_divider_delay(measure.crossings(time, clock, vdd / 2), measure.crossings(time, fb, vdd / 2)), seconds


def measure_divider_delay(clock_edges, fb_edges):
    """Delay from the latest clock edge before each fb edge, averaged."""
    clock_edges, fb_edges = np.asarray(clock_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 1:
        raise BenchError("the divider gave no fb edge")
    delays = []
    for edge in fb_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise BenchError("an fb edge has no clock edge before it")
        delays.append(edge - before[-1])
    return float(np.mean(delays))



# Lock point at N = 25 and the controller's band search
RATIO = 25
TARGET = RATIO * FREF
# Relative tuning per volt near 625 MHz, only to centre the local tuning (0.40 at ss to 0.66 at ff).
TUNING_GUESS = 0.5
LOCAL_SPAN = 0.05
CONTROL_LOW, CONTROL_HIGH = 0.5, 1.2
# Every search reads the ring over 8 to 22 ns after kick, as the ring and search benches do,
# and the calibration reads it at vB in the same way. That holds three cycles down to
# 215 MHz, and band 6 at ss read 0.03 % slower there than over 60 to 100 ns, where the tail
# has settled.
SEARCH_START = 8e-9
SEARCH_STOP = 22e-9
# Clock edges of the core runs, and the enables' opening before the first of them
FIRST_EDGE = PERIOD / 2
ENABLE_ON = 5e-9
# Fine steps about each clock edge resolve the reset overlap and the pulse limit's cut,
# which the coarse steps shorten by up to a quarter.
FINE_STEP = 50e-12
RESET_WINDOW = 1.5e-9

def controller_constants(path=ROOT / "rtl" / "stohold_ctrl.sv"):
    """Band step and search window of the controller's parameters."""
    text = Path(path).read_text()
    step = re.search(r"parameter\s+real\s+BAND_STEP\s*=\s*([\d.]+)", text)
    window = re.search(r"parameter\s+int\s+WINDOW\s*=\s*(\d+)", text)
    if not step or not window:
        raise BenchError(f"{path} lost BAND_STEP or WINDOW")
    return float(step.group(1)), int(window.group(1))


def expected_count(freq, ratio, window):
    """fb edges over W reference cycles with the ring at freq."""
    if not freq > 0 or not ratio > 0:
        raise BenchError(f"a band search needs a running ring and a ratio, not {freq} Hz and N = {ratio}")
    return window * freq / (ratio * FREF)


def keep_bound(window, band_step):
    """The largest count at which the search keeps a band bit, floor(W sqrt(s))."""
    return math.floor(window * math.sqrt(band_step))


def keeps_bit(freq, ratio, window, band_step):
    """Whether the search keeps a band bit with the ring at freq.

    The controller keeps it while its count is at most floor(W sqrt(s)). Its count over W
    reference cycles is the expected count rounded up or down by the phase of the window,
    so the bit is taken as kept when the expected count lies below that bound plus one half,
    where keeping it is the likelier reading."""
    return expected_count(freq, ratio, window) < keep_bound(window, band_step) + 0.5


def window_counts(freq, ratio, window):
    """The counts that one search window can read with the ring at freq.

    The window opens at any phase of fb, so it reads the expected count rounded down or up."""
    expected = expected_count(freq, ratio, window)
    return sorted({math.floor(expected), math.ceil(expected)})


def search_band(frequency, ratio, window, band_step):
    """Band that the controller's binary search ends on, from the top bit down.

    frequency(band) gives the ring's output frequency at vcm. Returns the band and the
    frequencies measured on the way."""
    band, measured = 0b100, {}
    for bit in (2, 1, 0):
        band |= 1 << bit
        measured[band] = frequency(band)
        if not keeps_bit(measured[band], ratio, window, band_step):
            band &= ~(1 << bit)
    return band, measured


def calibrated(freq, ratio, window, band_step):
    """Whether the final count lies within the controller's calibration tolerance of W."""
    tolerance = math.ceil(window * (math.sqrt(band_step) - 1)) + 1
    return abs(window * freq / (ratio * FREF) - window) <= tolerance


def search_accepts(band, freq, ratio, window, band_step):
    """Whether the controller goes on from its final search window to acquisition.

    It does with a calibrated count, and on the top band with the count short or the
    bottom band with it long, where only acquisition can tell whether the band reaches
    the target inside the control window."""
    if calibrated(freq, ratio, window, band_step):
        return True
    short = freq < ratio * FREF
    return (band == max(BANDS) and short) or (band == min(BANDS) and not short)


def count_accepted(band, count, window, band_step):
    """Whether a final window that reads count lets the controller go on to acquisition
    (its count_calibrated or end_band_open)."""
    tolerance = math.ceil(window * (math.sqrt(band_step) - 1)) + 1
    if abs(count - window) <= tolerance:
        return True
    return (band == max(BANDS) and 0 < count < window - tolerance) or (band == min(BANDS) and count > window + tolerance)


def landing_bands(frequency, ratio, window, band_step):
    """Every band on which the search can end and go on to acquisition, with each of its
    four windows reading either of its two counts.

    frequency(band) gives the ring's output frequency at vcm."""
    bound = keep_bound(window, band_step)
    found = set()

    def follow(band, bit):
        counts = window_counts(frequency(band if bit < 0 else band | 1 << bit), ratio, window)
        if bit < 0:
            if any(count_accepted(band, count, window, band_step) for count in counts):
                found.add(band)
            return
        for count in counts:
            follow(band | 1 << bit if count <= bound else band, bit - 1)

    follow(0, 2)
    return found


def search_result(frequency, ratio, window, band_step):
    """The band that the search ends on, with every window reading its likelier count, and
    the band's frequency at vcm; a search that ends in cal_fail raises.

    Every bench takes its band from here. frequency(band) gives the ring's output frequency
    at vcm, read over SEARCH_START to SEARCH_STOP of a run from kick."""
    band, measured = search_band(frequency, ratio, window, band_step)
    # band 0 is the only end of the search that it never runs, so it is estimated from band 1
    at_vcm = measured[band] if band in measured else measured[band + 1] / band_step
    if not search_accepts(band, at_vcm, ratio, window, band_step):
        raise BenchError(f"at N = {ratio} the search ends on band {band} at {at_vcm / 1e6:.1f} MHz at vcm, "
                         "where the controller raises cal_fail")
    return band, at_vcm


# Loop-gain calibration

def gain_constants(controller=ROOT / "rtl" / "stohold_ctrl.sv", divider=ROOT / "rtl" / "stohold_gain_code.sv"):
    """K, the count window, the code's range in quarter units and the gain's curvature in
    64ths, as the controller's RTL sets them."""
    found = {}
    for path, names in ((controller, {"constant": r"parameter\s+int\s+GAIN_CONSTANT", "window": r"parameter\s+int\s+WINDOW"}),
                        (divider, {"low": r"localparam\s+int\s+LOW_QUARTERS", "high": r"localparam\s+int\s+HIGH_QUARTERS",
                                   "curve": r"localparam\s+int\s+CURVE"})):
        text = Path(path).read_text()
        for name, pattern in names.items():
            values = re.findall(pattern + r"\s*=\s*(\d+)\s*[,;)\n]", text)
            if len(values) != 1:
                raise BenchError(f"{path} sets {name} {len(values)} times, not once")
            found[name] = int(values[0])
    if not 0 < found["low"] < found["high"] or found["high"] - found["low"] != max(CORE_CODES):
        raise BenchError(f"the RTL's code range {found['low']} to {found['high']} quarter units is not the core's "
                         f"{len(CORE_CODES)} codes")
    if found["constant"] <= 0 or found["window"] <= 0:
        raise BenchError(f"the RTL's gain constant {found['constant']} or window {found['window']} is not positive")
    if not 0 <= found["curve"] < 64:
        raise BenchError(f"the RTL's curvature {found['curve']} is not 0 to 63 64ths")
    return found


def ring_count(freq, window):
    """Whole ring periods in a window of that many reference cycles."""
    if not (math.isfinite(freq) and freq > 0):
        raise BenchError(f"a calibration window needs a running ring, not {freq} Hz")
    return math.floor(window * freq / FREF)


def gain_code(ratio, high_count, low_sum, constants):
    """Quarter units q and core code q - low of the controller's calibration, from the vB count
    and the sum of the two vcm counts, as stohold_gain_code computes them.

    The chord is the vB count less the mean of the vcm counts, and the lock lies W N - S / 2
    periods above vcm. The gain at the lock is chord (1 + kappa / 2) - kappa (W N - S / 2)
    with kappa = curve / 64, and q is K N over that gain rounded with halves up and clamped
    to the code's range. A chord or gain that is not positive raises, because the controller
    raises cal_fail there."""
    for name, value in (("N", ratio), ("the vB count", high_count), ("the vcm counts' sum", low_sum)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise BenchError(f"{name} {value!r} is not a whole number")
    curve = constants["curve"]
    gain_twice = 2 * int(high_count) - int(low_sum)
    offset_twice = 2 * constants["window"] * int(ratio) - int(low_sum)
    scaled = (128 + curve) * gain_twice - 2 * curve * offset_twice
    if gain_twice <= 0 or scaled <= 0:
        raise BenchError(f"a vB count of {high_count} against vcm counts summing to {low_sum} gives no gain at "
                         f"N = {ratio}, where the controller raises cal_fail")
    quarters = (512 * constants["constant"] * int(ratio) + scaled) // (2 * scaled)
    quarters = min(max(quarters, constants["low"]), constants["high"])
    return quarters, quarters - constants["low"]


def calibration(at_vcm, at_vb, ratio, constants):
    """The controller's windows and code for a band that runs at at_vcm and at_vb (Hz).

    The ring does not drift between the windows here, so the second window at vcm reads as
    the first."""
    low = ring_count(at_vcm, constants["window"])
    high = ring_count(at_vb, constants["window"])
    quarters, code = gain_code(ratio, high, 2 * low, constants)
    kappa = constants["curve"] / 64
    at_lock = (high - low) * (1 + kappa / 2) - kappa * (constants["window"] * ratio - low)
    return {"counts": (low, high, low), "delta": high - low, "lock_gain": at_lock, "quarters": quarters, "code": code}


def bias_taps(env):
    """vcm and vB of the bias block on its own."""
    deck = [preamble(env, "Stohold bias taps"), bias_block(),
            ".control\nset num_threads=1\nop\nprint v(vcm)\nprint v(vb)\n.endc\n.end\n"]
    text, seconds = run_ngspice(env, "vcm", "".join(deck))
    vcm, vb = printed(text, "v(vcm)")[0], printed(text, "v(vb)")[0]
    if not 0 < vcm < vb < float(env["vdd"]):
        raise BenchError(f"the bias taps make no sense: vcm {vcm} V, vB {vb} V")
    return vcm, vb, seconds


def common_mode(env):
    """vcm of the bias block on its own."""
    vcm, _, seconds = bias_taps(env)
    return vcm, seconds


def local_tuning(env, band, centre, target=TARGET):
    """vctrl at which the band gives target and the ring gain there, from three points about
    centre, recentred up to twice if needed.

    The points stay inside the control window, where every lock point lies, because the
    guess from vcm overshoots far past a lock near the top of a band, where the tuning
    flattens (ss, -40 C, N = 28 on band 7, ring 5 % slow, guessed at 1.33 V for 1.16 V)."""
    seconds = 0.0
    for attempt in range(3):
        centre = min(max(centre, CONTROL_LOW + LOCAL_SPAN), CONTROL_HIGH - LOCAL_SPAN)
        volts = (centre - LOCAL_SPAN, centre, centre + LOCAL_SPAN)
        tuning, spent = ring_tuning(env, bands=[band], volts=volts, tag=f"local{attempt}")
        seconds += spent
        volts, freqs = tuning[band]
        print(f"band {band} at " + ", ".join(f"{level:.3f}" for level in volts) + " V: "
              + ", ".join(f"{value / 1e6:.1f}" for value in freqs) + " MHz", flush=True)
        if freqs[0] <= target <= freqs[-1]:
            level, gain, _ = locked_vctrl(volts, freqs, target)
            return level, gain, seconds
        slope = (freqs[-1] - freqs[0]) / (volts[-1] - volts[0])
        if slope <= 0:
            raise BenchError(f"band {band} does not tune upwards near {centre:.3f} V")
        centre += (target - freqs[1]) / slope
    raise BenchError(f"band {band} misses {target / 1e6:.0f} MHz near {centre:.3f} V")


class SearchReadings:
    """vcm and the bands' frequencies at vcm, each run once for the lock points of several N.

    Lock points in separate threads may share one: a band that two searches judge runs
    once, and the other search waits for its reading."""

    def __init__(self):
        self._guard = threading.Lock()
        self._vcm_lock = threading.Lock()
        self._band_locks = {}
        self._high_locks = {}
        self.vcm = None
        self.vb = None
        self.at_vcm = {}
        self.at_vb = {}

    def bias_taps(self, env):
        """vcm, vB and the CPU seconds that this call spent on them."""
        with self._vcm_lock:
            if self.vcm is not None:
                return self.vcm, self.vb, 0.0
            self.vcm, self.vb, seconds = bias_taps(env)
            return self.vcm, self.vb, seconds

    def common_mode(self, env):
        """vcm and the CPU seconds that this call spent on it."""
        vcm, _, seconds = self.bias_taps(env)
        return vcm, seconds

    def high_frequency(self, env, band):
        """The band's frequency at vB, read as the search reads it at vcm, and the CPU seconds
        that this call spent on it."""
        _, vb, seconds = self.bias_taps(env)
        with self._guard:
            lock = self._high_locks.setdefault(band, threading.Lock())
        with lock:
            if band in self.at_vb:
                return self.at_vb[band], seconds
            tuning, spent = ring_tuning(env, bands=[band], volts=(vb,), tag="gain", stop=SEARCH_STOP,
                                        start=SEARCH_START)
            self.at_vb[band] = float(tuning[band][1][0])
            return self.at_vb[band], seconds + spent

    def frequency(self, env, band, vcm):
        """The band's frequency at vcm and the CPU seconds that this call spent on it."""
        with self._guard:
            lock = self._band_locks.setdefault(band, threading.Lock())
        with lock:
            if band in self.at_vcm:
                return self.at_vcm[band], 0.0
            tuning, seconds = search_tuning(env, [band], vcm)
            self.at_vcm[band] = float(tuning[band][1][0])
            return self.at_vcm[band], seconds

    def read_all(self, env, vcm):
        """Every band at once unless some are read already; returns the CPU seconds."""
        with self._guard:
            if self.at_vcm or self._band_locks:
                return 0.0
            self._band_locks = {band: threading.Lock() for band in BANDS}
            for lock in self._band_locks.values():
                lock.acquire()
        try:
            tuning, seconds = search_tuning(env, BANDS, vcm)
            self.at_vcm = {band: float(tuning[band][1][0]) for band in BANDS}
        finally:
            for lock in self._band_locks.values():
                lock.release()
        return seconds


def searched_band(env, vcm, band_step, window, ratio=RATIO, readings=None):
    """The band that the controller's search at vcm ends on, one ring run a band it judges,
    and the band's frequency at vcm. Returns them and the CPU seconds.

    readings, shared by the lock points of several N, keeps each band's run to one."""
    readings = readings or SearchReadings()
    seconds = 0.0

    # Outside a sign-off run's core pool every band runs at once, which takes one run's time
    # instead of three, and the search reads the bands that it judges from them.
    if not os.environ.get("STOHOLD_TOKENS"):
        seconds += readings.read_all(env, vcm)

    def frequency(band):
        nonlocal seconds
        freq, spent = readings.frequency(env, band, vcm)
        seconds += spent
        print(f"band {band} at vcm {vcm:.3f} V: {freq / 1e6:.1f} MHz", flush=True)
        return freq

    band, at_vcm = search_result(frequency, ratio, window, band_step)
    return band, at_vcm, seconds


def search_tuning(env, bands, vcm, volts=None):
    """The bands' frequencies as the search reads them, at vcm or at volts that hold vcm."""
    volts = (vcm,) if volts is None else tuple(volts)
    if vcm not in volts:
        raise BenchError(f"the search's ring runs must hold vcm {vcm} V, not {volts}")
    return ring_tuning(env, bands=bands, volts=volts, tag="search", stop=SEARCH_STOP, start=SEARCH_START)


def landed_band(env, vcm, band_step, window, ratio, band=None, scale=1.0):
    """A lock point's band on a ring whose every band runs scale times as fast as the
    simulated one: band itself where the search can land on it, or with none the band that
    the search ends on. Each band that some reading of the counts leads to runs at vcm once,
    and the frequency returned is the scaled one.
    Returns the band, its frequency at vcm and the CPU seconds."""
    seconds = 0.0
    at_vcm = {}
    if not os.environ.get("STOHOLD_TOKENS"):
        tuning, seconds = search_tuning(env, BANDS, vcm)
        at_vcm = {one: scale * float(tuning[one][1][0]) for one in BANDS}

    def frequency(one):
        nonlocal seconds
        if one not in at_vcm:
            tuning, spent = search_tuning(env, [one], vcm)
            seconds += spent
            at_vcm[one] = scale * float(tuning[one][1][0])
            print(f"band {one} at vcm {vcm:.3f} V, scaled by {scale:g}: {at_vcm[one] / 1e6:.1f} MHz", flush=True)
        return at_vcm[one]

    landing = landing_bands(frequency, ratio, window, band_step)
    if band is None:
        band, _ = search_result(frequency, ratio, window, band_step)
    elif band not in landing:
        raise BenchError(f"the search cannot land on band {band} at N = {ratio} with this ring; it lands on "
                         f"{sorted(landing) or 'none'}")
    print(f"the search can land on bands {sorted(landing)} at N = {ratio}; the lock point takes band {band}", flush=True)
    return band, frequency(band), seconds


def calibrated_code(env, band, at_vcm, ratio, readings, scale=1.0):
    """The controller's calibration of band for N: at_vcm is the band's frequency at vcm
    from the search, and the band then runs at vB, scale times as fast as simulated.
    Returns the windows' counts, gain, quarter units and core code, and the CPU seconds."""
    at_vb, seconds = readings.high_frequency(env, band)
    result = calibration(at_vcm, scale * at_vb, ratio, gain_constants())
    low, high, again = result["counts"]
    print(f"calibration at N = {ratio}, band {band}: {at_vcm / 1e6:.2f} MHz at vcm, {scale * at_vb / 1e6:.2f} MHz at vB; "
          f"counts {low}, {high} and {again}, gain {result['delta']:.1f}, at the lock {result['lock_gain']:.1f}, q = {result['quarters']}, "
          f"code {result['code']}", flush=True)
    return result, seconds


def lock_point(env, null=False, readings=None):
    """Band, pump code, vctrl, ring gain and vcl of the loop in lock at the bench's N (env's
    ratio), with both pumps' currents at the code and the OTA's transconductance at vcl.

    With null, fb lags by the compensation pump's null and vcl is set so that the OTA
    returns the leakage less the main pump's net current there. With the compensation off
    (env's comp), fb lags by what the main pump alone needs to return the leakage whether
    or not null is asked for; vcl then stays where the OTA would return the leakage,
    although the OTA's output is open.

    The pump code is the core's code from the controller's calibration on the band.
    readings (SearchReadings) shares vcm, vB and the ring runs at them between lock points."""
    band_step, window = controller_constants()
    readings = readings or SearchReadings()
    vcm, seconds = readings.common_mode(env)
    ratio = env.get("ratio", RATIO)
    target = ratio * FREF
    forced, scale = env.get("band"), env.get("ring", 1.0)
    if forced is None and scale == 1.0:
        band, at_vcm, spent = searched_band(env, vcm, band_step, window, ratio, readings)
    else:
        band, at_vcm, spent = landed_band(env, vcm, band_step, window, ratio, forced, scale)
    seconds += spent
    cal, spent = calibrated_code(env, band, at_vcm, ratio, readings, scale)
    seconds += spent
    code = cal["code"]

    # locked vctrl and gain, where a scaled ring meets the target the simulated one meets it over the scale
    level, gain, spent = local_tuning(env, band, vcm + (target / at_vcm - 1) / TUNING_GUESS, target / scale)
    gain *= scale
    seconds += spent

    # vcl at which the OTA returns the leakage
    dc, spent = dc_presets(env, level, codes=[code])
    seconds += spent
    sweep, current, leak = dc["ota_vcl"], dc["ota_amps"], dc["leak"]
    point = {"ratio": ratio, "band": band, "code": code, "quarters": cal["quarters"], "counts": cal["counts"],
             "delta": cal["delta"], "vcm": vcm, "vctrl": level, "gain": gain, "leak": leak, "lag": 0.0, "net": 0.0,
             "vcl": ota_null(sweep, current, leak), "icp": at_code(dc, "icp", code),
             "icomp": at_code(dc, "icomp", code)}

    # compensation null, where the OTA also makes up the main pump's net current, or with
    # the compensation off, the main pump's own lock
    comp = env.get("comp", True)
    if null or not comp:
        charge, spent = pump_charge(env, {code: level}, point["vcl"], dc)
        seconds += spent
        if comp:
            point["lag"], point["net"] = comp_null(charge[code]["main"], charge[code]["comp"])
            point["vcl"] = ota_null(sweep, current, leak - point["net"])
        else:
            point["lag"], point["net"] = main_lock(charge[code]["main"], leak)
    point["gcl"] = transconductance(sweep, current, point["vcl"])
    null_text = f"fb lag {point['lag'] * 1e12:+.1f} ps, main pump net {point['net'] * 1e9:+.2f} nA, " \
        if null or not comp else ""
    if not comp:
        null_text = "compensation off, " + null_text
    ring_text = "" if scale == 1.0 else f"ring scaled by {scale:g}, "
    print(f"lock at N = {ratio}: band {band}, {ring_text}code {code} (q = {cal['quarters']}), vctrl {level:.4f} V, "
          f"gain {gain / 1e6:.1f} MHz/V, leakage {leak * 1e6:.3f} uA, {null_text}vcl {point['vcl']:.4f} V", flush=True)
    return point, seconds


# Transistor core

def core_pins(code, moving=(), comp=True):
    """Node of every controller input of the core in lock, on the shared static drivers;
    without comp, comp_en and ota_en low, as a user who disables compensation holds them."""
    levels = {f"icp[{PUMP_BITS - 1 - i}]": bit for i, bit in enumerate(code_bits(code))}
    levels |= {"pfd_en": 1, "comp_en": int(comp), "ota_en": int(comp), "lim": 1, "comp_rst": 0, "vc_rst": 0, "psel": 0}
    return {pin: (re.sub(r"\W", "", pin) if pin in moving else ("logic_high" if level else "logic_low"))
            for pin, level in levels.items()}


def core_lines(pins, point, leak=LEAK):
    """Core, its reference current, leak on vctrl and the ring's tail on vctrl, from the lock point."""
    return "".join([
        core_instance(pins), leakage(amps=leak), held_tail(),
        f".ic v(vctrl)={point['vctrl']:.6f} v(xcore.xlpf.vz)={point['vctrl']:.6f} v(vcl)={point['vcl']:.6f}\n",
    ])


def step_comb(windows, coarse_stop=0.0, fine=FINE_STEP, coarse=PERIOD / 50):
    """A source whose corners are breakpoints every fine step within each (start, stop)
    window, every coarse step until coarse_stop, and none after.

    ngspice's maximum step holds for a whole run, so it is set long for the hold, and the
    comb keeps fifty points a period while the clocks run and resolves the PFD's pulses.
    Every corner lies on one grid, so no two breakpoints crowd each other."""
    corners = [np.arange(coarse, coarse_stop, coarse)] + [np.arange(start, end, fine) for start, end in windows]
    corners = np.unique(np.round(np.concatenate(corners) / fine) * fine)
    corners = corners[corners > 0]
    pairs = " ".join(f"{moment:.5e} {index % 2}" for index, moment in enumerate(corners, start=1))
    return f"vcomb comb 0 pwl(0 0 {pairs})\nrcomb comb 0 1meg\n"
