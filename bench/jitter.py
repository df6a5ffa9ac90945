#!/usr/bin/env python3
"""Stohold random jitter bench"""

import csv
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

CARRIER = blocks.TARGET
CYCLE = 1 / CARRIER
BAND_LOW, BAND_HIGH = 10e3, 12.5e6
BOLTZMANN = 1.380649e-23

# Kicks: 1 fC is about 0.3 % of a phase node's charge swing (325 fC at tt). The ring settles
# from a kick within one and a half cycles, so four cycles apart leave two or three clean
# edges of every train on each side of each kick.
KICKS = 32
KICK_CYCLES = 4
KICK_CHARGE = 1e-15
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12
GUARD = KICK_FLAT / 2 + KICK_RAMP + 10e-12
SYMMETRY_NODE = 2
SYMMETRY_KICKS = 4
SETTLE = 40e-9
# A loose bound: the kicks into a second node must match the first node's sensitivity,
# shifted by the nodes' measured delay, within this share of its peak.
SYMMETRY_LIMIT = 0.3
TAIL_STEP = 20e-6
TAIL_SETTLE_CYCLES = 6
TAIL_READ_CYCLES = 8
# Fifteen bias points T/15 apart fall between the phase nodes' T/8 offsets, so the eight
# copies of a device sample its noise at 120 distinct places of the cycle.
BIAS_INSTANTS = 15
GRID = 960

NOISE_DECADE = "dec 3 1e3 1e8"
OFFSETS = np.geomspace(1e3, 1e8, 151)

# Reference phase noise, assumed: a 25 MHz crystal oscillator (dBc/Hz at offset in Hz).
REFERENCE_PROFILE = ((1e3, -130.0), (1e4, -145.0), (1e5, -155.0), (1e6, -160.0), (1e8, -160.0))

LIMIT_PS = 15.0
WIDE_CROSSOVER = 2e6

GROUPS = ("ring NMOS", "ring PMOS", "latch", "band switches", "kick devices")


model_loop = blocks.load_module("model_loop", ROOT / "model" / "loop.py")


def slug(name):
    return re.sub(r"\W+", "_", name.lower()).strip("_")


# Ring devices from the netlist

def subckt_lines(text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return re.sub(r"\n\+", " ", found.group(0)).splitlines()


def split_line(line):
    return re.findall(r"(?:[^\s'\"]+|'[^']*'|\"[^\"]*\")+", line)


def ring_devices(text):
    """Transistors and capacitors of vco_ring: ports, then {name, model, nodes, params} each."""
    lines = subckt_lines(text, "vco_ring")
    ports = lines[0].split()[2:]
    transistors, capacitors = [], []
    for line in lines[1:]:
        tokens = split_line(line)
        if not tokens or tokens[0][0].lower() not in "xm":
            continue
        positional = [token for token in tokens if "=" not in token]
        params = [token for token in tokens if "=" in token]
        model, nodes = positional[-1], positional[1:-1]
        if "fet" in model.lower():
            if len(nodes) != 4:
                raise BenchError(f"ring transistor {tokens[0]} has {len(nodes)} nodes")
            transistors.append({"name": tokens[0], "model": model, "nodes": nodes, "params": params})
        elif "cap" in model.lower() and len(nodes) == 2:
            capacitors.append(nodes)
    if not transistors:
        raise BenchError("vco_ring holds no transistor")
    return ports, transistors, capacitors


def ring_vectors(ports, transistors, instance):
    """Top-level vector of every ring node in the probed oscillator, or None for ground."""
    osc = subckt_lines(blocks.TOP.read_text(), "stohold_osc")
    osc_ports = osc[0].split()[2:] + ["vtail"] + [f"p{k}" for k in range(8)]
    ring_line = next((line.split() for line in osc if line.split()[-1:] == ["vco_ring"]), None)
    if not ring_line or len(ring_line) - 2 != len(ports):
        raise BenchError("stohold_osc holds no vco_ring instance with the ring's ports")
    nets = next(line.split() for line in instance.splitlines() if line.startswith("xosc "))[1:-1]
    if len(nets) != len(osc_ports):
        raise BenchError(f"the probed oscillator has {len(osc_ports)} ports and its instance {len(nets)} nets")
    top = dict(zip(osc_ports, nets))
    outer = dict(zip(ports, ring_line[1:-1]))
    vectors = {}
    for device in transistors:
        for node in device["nodes"]:
            if node in outer:
                net = top.get(outer[node], f"xosc.{outer[node]}")
                vectors[node] = None if net == "0" else net
            else:
                vectors[node] = f"xosc.xring.{node}"
    return vectors, outer


# Kick deck

def pulse_points(times):
    amplitude = KICK_CHARGE / (KICK_FLAT + KICK_RAMP)
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - KICK_FLAT / 2 - KICK_RAMP:.6e} 0", f"{moment - KICK_FLAT / 2:.6e} {amplitude:.5e}",
                   f"{moment + KICK_FLAT / 2:.6e} {amplitude:.5e}", f"{moment + KICK_FLAT / 2 + KICK_RAMP:.6e} 0"]
    return " ".join(points)


def schedule(cycle=CYCLE):
    """Times of the kicks into p0 and into the symmetry node, the tail step and the stop,
    for a ring whose period is cycle."""
    main = [SETTLE + (index * KICK_CYCLES + index / KICKS) * cycle for index in range(KICKS)]
    start = main[-1] + KICK_CYCLES * cycle
    second = [start + (index * KICK_CYCLES + index / SYMMETRY_KICKS + 1 / 16) * cycle for index in range(SYMMETRY_KICKS)]
    step = second[-1] + (KICK_CYCLES + 2) * cycle
    stop = step + (TAIL_SETTLE_CYCLES + TAIL_READ_CYCLES + 0.5) * cycle
    return main, second, step, stop


def kick_deck(env, point, band_nodes, vectors, table, cycle=CYCLE):
    main, second, step, stop = schedule(cycle)
    saved = " ".join(f"v({vector})" for vector in vectors)
    return "".join([
        blocks.preamble(env, "Stohold jitter: charge kicks into the ring at its lock point"),
        blocks.bias_block(), blocks.static_levels(),
        blocks.probed_oscillator(env, band_nodes),
        blocks.logic_pwl("kick", [(0, 1), (blocks.KICK_OFF, 1), (blocks.KICK_OFF + 100e-12, 0)]),
        f"vvctrl vctrl 0 {point['vctrl']:.6f}\n",
        "* charge kicks and the tail current step\n",
        f"ikick0 0 p0 pwl({pulse_points(main)})\n",
        f"ikick{SYMMETRY_NODE} 0 p{SYMMETRY_NODE} pwl({pulse_points(second)})\n",
        f"istep 0 vtail pwl(0 0 {step:.6e} 0 {step + 50e-12:.6e} {TAIL_STEP:.4e})\n",
        blocks.options(env),
        ".control\nset num_threads=1\n",
        f"save {saved}\n",
        f"tran 2p {stop:.6e} 0 {cycle / 200:.4e}\n",
        f"wrdata {table} {saved}\n",
        ".endc\n.end\n",
    ])


def read_kicks(time, waves, cycle=CYCLE):
    """ISF per unit charge of p0, the phase offsets of p0 to p7, and the tail's gain, from the kick run."""
    main, second, step, stop = schedule(cycle)
    clean = (time > main[0] - 8 * cycle) & (time < main[0] - 0.1 * cycle)
    levels = [(wave[clean].max() + wave[clean].min()) / 2 for wave in waves[:8]]
    trains = []
    for wave, level in zip(waves[:8], levels):
        trains += [measure.fine_crossings(time, wave, level, rising) for rising in (True, False)]
    rising = trains[0::2]

    # period and phase offsets before the first kick
    early = rising[0][(rising[0] > main[0] - 8 * cycle) & (rising[0] < main[0])]
    if early.size < 4:
        raise BenchError("the ring has too few edges before its first kick")
    period = float(np.mean(np.diff(early)))
    offsets = []
    for edges in rising:
        inside = edges[(edges > main[0] - 6 * cycle) & (edges < main[0])]
        offsets.append(np.angle(np.mean(np.exp(2j * np.pi * (inside - early[-1]) / period))) / (2 * np.pi))
    offsets = (np.array(offsets) - offsets[0]) % 1.0

    # sensitivity of p0, then of a second node as a check of the ring's symmetry
    def windows(kicks, first_start, last_stop):
        edges = [first_start] + [kick + 1.5 * period for kick in kicks[:-1]]
        ends = list(kicks[1:]) + [last_stop]
        return list(zip(edges, ends))

    places, values = measure.isf_from_kicks(trains, rising[0], main, KICK_CHARGE, period,
                                            windows(main, main[0] - 3.5 * period, second[0]), GUARD)
    check_places, check_values = measure.isf_from_kicks(trains, rising[0], second, KICK_CHARGE, period,
                                                        windows(second, main[-1] + 1.5 * period, step), GUARD)
    expected = measure.periodic_interp(places, values, check_places - offsets[SYMMETRY_NODE])
    symmetry = float(np.max(np.abs(check_values - expected)) / np.max(np.abs(values)))

    # gain per tail current from the step
    def frequency(start, end):
        spans = []
        for edges in trains:
            inside = edges[(edges > start) & (edges < end)]
            if inside.size < 3:
                raise BenchError(f"too few edges between {start:g} and {end:g} s for a frequency")
            spans.append((inside.size - 1) / (inside[-1] - inside[0]))
        return float(np.mean(spans))

    before = frequency(second[-1] + 1.5 * period, step)
    after = frequency(step + TAIL_SETTLE_CYCLES * period, stop)
    tail_gain = (after - before) / TAIL_STEP
    if tail_gain <= 0:
        raise BenchError(f"the ring slows down with more tail current ({tail_gain:.3g} Hz/A)")

    # charge swing of p0 from the jumps of the kicks that land where p0 is flat
    jumps, slopes = [], []
    settle = KICK_FLAT / 2 + KICK_RAMP
    for kick in main:
        now, earlier, prior = np.interp([kick + settle, kick + settle - period, kick - settle - period], time, waves[0])
        jumps.append(now - earlier)
        slopes.append(abs(earlier - prior))
    flat = np.array(slopes) <= np.percentile(slopes, 25)
    capacitance = KICK_CHARGE / float(np.median(np.array(jumps)[flat]))
    swing = waves[0][clean].max() - waves[0][clean].min()
    return {"places": places, "values": values, "offsets": offsets, "period": period, "symmetry": symmetry,
            "tail_gain": tail_gain, "q_max": capacitance * swing, "frequency": before,
            "instants": main[0] - 1.3 * period + np.arange(BIAS_INSTANTS) * period / BIAS_INSTANTS,
            "origin": float(rising[0][rising[0] < main[0] - 1.3 * period][-1]),
            "vtail": float(np.mean(waves[8][clean]))}


# Device noise at bias points

def noise_control(output, raw):
    """A .noise of output with every device's share, on the default solver: KLU breaks .noise.

    The input source only satisfies the analysis, since no input is referred to."""
    return ("vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n.control\nset num_threads=1\n"
            f"noise v({output}) vnin {NOISE_DECADE} 1\n"
            f"setplot noise1\nset filetype=ascii\nwrite {raw}\n.endc\n.end\n")


def ring_noise_deck(env, transistors, vectors, biases, instants, part):
    """Every ring transistor at each of its instants, its terminals held at the kick run's voltages,
    its drain current summed into one output through current-controlled sources."""
    lines = [f"Stohold jitter: drain noise of the ring's devices, bias points {part}\n",
             f'.include "{env["header"]}"\n', f'.include "{env["netlist"]}"\n']
    chain = []
    for instant in instants:
        for index, device in enumerate(transistors):
            tag = f"{index}_{instant}"
            nodes = []
            for terminal, node in zip("dgsb", device["nodes"]):
                vector = vectors[node]
                level = 0.0 if vector is None else biases[vector][instant]
                lines.append(f"vn{terminal}_{tag} n{terminal}_{tag} 0 {level:.6f}\n")
                nodes.append(f"n{terminal}_{tag}")
            prefix = device["name"][0].lower()
            lines.append(f"{prefix}n_{tag} {' '.join(nodes)} {device['model']} {' '.join(device['params'])}\n")
            chain.append(f"vnd_{tag}")
    for position, source in enumerate(chain):
        after = f"o{position + 1}" if position + 1 < len(chain) else "0"
        lines.append(f"hsum{position} o{position} {after} {source} 1\n")
    return "".join(lines) + noise_control("o0", f"ring_noise_{part}.raw")


def ring_densities(raw, count, instants):
    """White and flicker drain-current densities (A^2/Hz) of each device at each instant."""
    frequency = raw.get("frequency")
    if frequency is None:
        raise BenchError("a ring noise run wrote no frequency vector")
    white, flicker = {}, {}
    found = {}
    for name, values in raw.items():
        match = re.match(r"onoise\.m\.[xm]n_(\d+)_(\d+)\.[^.]+\.(id|1overf)$", name)
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            found.setdefault(key, {})[match.group(3)] = values ** 2
    for instant in instants:
        for index in range(count):
            parts = found.get((index, instant), {})
            if "id" not in parts or "1overf" not in parts:
                raise BenchError(f"the ring noise run has no drain noise of device {index} at instant {instant}")
            white[index, instant] = float(np.median(parts["id"]))
            flicker[index, instant] = parts["1overf"]
    return np.asarray(frequency, float), white, flicker


def stage_noise_deck(env, title, body, output_source, raw):
    """One block at its DC point with its output held, the output's current as a voltage."""
    return "".join([blocks.preamble(env, f"Stohold jitter: {title}"), blocks.static_levels(), body,
                    f"hout nout 0 {output_source} 1\n", noise_control("nout", raw)])


SUFFIXES = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}


def noise_sources(raw, index):
    """Output noise density (A^2/Hz) of each device and resistor at one frequency point.

    A kit resistor is a subcircuit whose body and heads each list a total, a flicker and a
    thermal part, so its totals are summed under the instance's name."""
    sources = {}
    for name, values in raw.items():
        if name.startswith("onoise.") and name.rsplit(".", 1)[-1] not in SUFFIXES:
            key = name[len("onoise."):]
        elif name.startswith("onoise_r.") and not name.endswith(("_1overf", "_thermal")):
            key = name[len("onoise_r."):].rsplit(".", 2)[0]
        else:
            continue
        sources[key] = sources.get(key, 0.0) + float(values[index] ** 2)
    return sources


def read_output_noise(path, report=0, at=1e5, label=""):
    """Output noise density (A^2/Hz) of a block's run; with report, its largest device shares at the offset at."""
    raw = measure.read_ascii_raw(Path(path).read_text())
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise BenchError(f"{path} holds no output noise")
    frequency, density = np.asarray(raw["frequency"], float), np.asarray(raw["onoise_spectrum"], float) ** 2
    if report:
        index = int(np.argmin(np.abs(np.log(frequency / at))))
        largest = sorted(noise_sources(raw, index).items(), key=lambda item: -item[1])[:report]
        print(f"{label}{Path(path).stem} at {frequency[index]:.3g} Hz: " + ", ".join(
            f"{name} {100 * value / density[index]:.0f} %" for name, value in largest), flush=True)
    return frequency, density


def pump_on_time(env, point):
    """Both pumps' overlap at one edge of ref and fb together, through the real PFD at the lock's code."""
    vdd = float(env["vdd"])
    code_nodes = blocks.pump_nodes(point["code"])
    edge = 10e-9
    deck = [blocks.preamble(env, "Stohold jitter: pump on-time at an edge"), blocks.static_levels(), blocks.bias_block(),
            f"vrs rs 0 pwl(0 {{vdd}} {edge:.4e} {{vdd}} {edge + 100e-12:.4e} 0)\n",
            "xri rs 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2\n",
            f"vfs fs 0 pwl(0 {{vdd}} {edge:.4e} {{vdd}} {edge + 100e-12:.4e} 0)\n",
            "xfi fs 0 0 vddb vddb fb sky130_fd_sc_hd__inv_2\n",
            blocks.pfd_lines(),
            f"xcpm up upb dn dnb {' '.join(code_nodes)} ibias_cp vctrl vdd 0 cp_main\n",
            blocks.comp_instance(env, "xcpc", "up upb dn dnb", "comp_on", code_nodes, "vcl") + "\n",
            f"vvctrl vctrl 0 {point['vctrl']:.6f}\nvvcl vcl 0 {point['vcl']:.6f}\n",
            blocks.options(env), ".control\nset num_threads=1\n",
            f"tran 2p {edge + 3e-9:.4e} 0 {blocks.CHARGE_STEP:.3e}\n",
            f"meas tran reset_on when v(dn)={vdd / 2} rise=1 from={edge - 1e-9:.4e}\n",
            f"meas tran reset_off when v(up)={vdd / 2} fall=1 from={edge - 1e-9:.4e}\n",
            ".endc\n.end\n"]
    return "".join(deck)


# Phase noise of the free-running ring

def ring_phase_noise(kicks, transistors, capacitors, outer, vectors, frequency, white, flicker):
    """Free-running phase noise L(f) of each device group, by the linear time-variant theory.

    Every device's drain noise enters the phase node on its drain or source, or the phase
    node that its other side reaches through a bank capacitor, in full. By the ring's
    symmetry every phase node has p0's sensitivity, delayed by its measured offset, and the
    devices that differ only by the phase node that they sit on share one noise waveform, so
    their bias points together sample that waveform eight times as densely."""
    phase_of = {}
    for k in range(8):
        node = next((port for port, net in outer.items() if net == f"p{k}"), None)
        if node is None:
            raise BenchError(f"the ring has no port on p{k}")
        phase_of[node] = k
    linked = {}
    for first, second in capacitors:
        for node, other in ((first, second), (second, first)):
            if other in phase_of and node not in phase_of:
                linked[node] = phase_of[other]
    offsets = kicks["offsets"]
    instants = (kicks["instants"] - kicks["origin"]) / kicks["period"]
    grid = np.arange(GRID) / GRID
    sensitivity = lambda shift: measure.periodic_interp(kicks["places"], kicks["values"], grid - shift)  # noqa: E731

    types = {}
    for index, device in enumerate(transistors):
        drain, gate, source, _ = device["nodes"]
        home = next((phase_of.get(node, linked.get(node)) for node in (drain, source)
                     if node in phase_of or node in linked), None)
        if home is None:
            raise BenchError(f"ring device {device['name']} reaches no phase node, so its noise has no place")

        def label(node):
            if node in phase_of:
                return f"p+{round(8 * ((offsets[phase_of[node]] - offsets[home]) % 1.0)) % 8}"
            if node in linked:
                return f"c+{round(8 * ((offsets[linked[node]] - offsets[home]) % 1.0)) % 8}"
            return vectors.get(node) or "0"

        gate_label = label(gate)
        if gate in phase_of:
            group = "latch" if gate_label == "p+4" else ("ring NMOS" if "nfet" in device["model"].lower() else "ring PMOS")
        elif gate in outer and outer[gate].startswith("band"):
            group = "band switches"
        else:
            group = "kick devices"
        key = (group, device["model"], tuple(sorted(device["params"])), tuple(label(node) for node in device["nodes"]))
        entry = types.setdefault(key, {"group": group, "members": [], "places": [], "white": [], "flicker": [],
                                       "terminals": {}})
        entry["members"].append(index)
        for instant, place in enumerate(instants):
            entry["places"].append((place - offsets[home]) % 1.0)
            entry["white"].append(white[index, instant])
            entry["flicker"].append(flicker[index, instant])
        for sign, node in ((1, drain), (-1, source)):
            phase = phase_of.get(node, linked.get(node))
            if phase is not None:
                entry["terminals"].setdefault(sign, []).append((offsets[phase] - offsets[home]) % 1.0)

    groups = {name: np.zeros_like(OFFSETS) for name in GROUPS}
    for entry in types.values():
        effective = np.zeros(GRID)
        for sign, shifts in entry["terminals"].items():
            shift = float(np.angle(np.mean(np.exp(2j * np.pi * np.array(shifts)))) / (2 * np.pi)) % 1.0
            effective += sign * sensitivity(shift)
        count = len(entry["members"])
        places = np.array(entry["places"])
        density = measure.periodic_interp(places, np.array(entry["white"]), grid)
        level = count * measure.white_term(effective, density)
        flicker_levels = []
        spectra = np.array(entry["flicker"])
        for column in range(frequency.size):
            density = measure.periodic_interp(places, spectra[:, column], grid)
            flicker_levels.append(count * measure.flicker_term(effective, density))
        flicker_at = np.exp(np.interp(np.log(OFFSETS), np.log(frequency), np.log(np.maximum(flicker_levels, 1e-60))))
        groups[entry["group"]] += measure.current_phase_noise(level + flicker_at, OFFSETS)
    return groups, len(types)


# Runs at each N

def ratio_env(env, ratio):
    """The bench's settings at N = ratio. N = 25 runs in the bench's folder and every other
    N in a folder of its own, so that runs of the same name never meet."""
    if ratio == blocks.RATIO:
        return env
    folder = Path(env["dir"]) / f"n{ratio}"
    folder.mkdir(exist_ok=True)
    return env | {"ratio": ratio, "dir": str(folder), "label": f"n{ratio}/"}


def ratio_runs(env, readings, netlist):
    """Lock point, kick run, noise runs and the pumps' on-time at env's N, with their CPU seconds."""
    ratio = env["ratio"]
    cycle = 1 / (ratio * FREF)
    folder = Path(env["dir"])
    ports, transistors, capacitors = netlist
    point, seconds = blocks.lock_point(env, readings=readings)
    band_nodes = ["logic_high" if bit else "logic_low" for bit in blocks.bits(point["band"], 3)]
    vectors, outer = ring_vectors(ports, transistors, blocks.probed_oscillator(env, band_nodes))
    phases = [f"p{k}" for k in range(8)]
    saved = phases + ["vtail"] + sorted({vector for vector in vectors.values()
                                        if vector and vector not in phases + ["vtail"]})

    # kick run
    _, spent = run_ngspice(env, "kicks", kick_deck(env, point, band_nodes, saved, "kicks.txt", cycle), timeout=3600)
    seconds += spent
    time, waves = blocks.read_table(folder / "kicks.txt", len(saved))
    kicks = read_kicks(time, waves, cycle)
    if kicks["symmetry"] > SYMMETRY_LIMIT:
        raise BenchError(f"at N = {ratio} the kicks into p{SYMMETRY_NODE} differ from p0's sensitivity by "
                         f"{kicks['symmetry']:.0%} of its peak")
    biases = {vector: np.interp(kicks["instants"], time, wave) for vector, wave in zip(saved, waves)}
    isf = kicks["values"] * kicks["q_max"]
    print(f"at N = {ratio}: ring at {kicks['frequency'] / 1e6:.2f} MHz, q_max {kicks['q_max'] * 1e15:.1f} fC, "
          f"phase offsets " + " ".join(f"{value:.3f}" for value in kicks["offsets"]), flush=True)
    print(f"at N = {ratio}: ISF by place: " + " ".join(f"{place:.3f}:{value:+.3f}"
                                                 for place, value in zip(kicks["places"], isf)), flush=True)

    # noise runs and the pump's on-time
    code_nodes = blocks.pump_nodes(point["code"])
    parts = [list(range(BIAS_INSTANTS))[part::3] for part in range(3)]
    jobs = [(f"ring_noise_{part}", ring_noise_deck(env, transistors, vectors, biases, instants, part))
            for part, instants in enumerate(parts)]
    jobs.append(("tail_noise", stage_noise_deck(
        env, "tail output noise", blocks.bias_block() +
        f"xtail vctrl logic_high ibias_tail vtail vdd 0 vco_tail\nvvctrl vctrl 0 {point['vctrl']:.6f}\n"
        f"vvt vtail 0 {kicks['vtail']:.6f}\n", "vvt", "tail_noise.raw")))
    jobs.append(("ota_noise", stage_noise_deck(
        env, "OTA output noise", blocks.bias_block() +
        f"xota vcl vcm octl logic_high ibias_ota vdd 0 ota\nvvcl vcl 0 {point['vcl']:.6f}\nvoctl octl 0 {point['vctrl']:.6f}\n",
        "voctl", "ota_noise.raw")))
    jobs.append(("pump_noise", stage_noise_deck(
        env, "main pump output noise, both sources on",
        blocks.pump_deck_lines(env, "cp", 1, 1, code_nodes, point["vctrl"], comp=False), "vout_cp", "pump_noise.raw")))
    jobs.append(("on_time", pump_on_time(env, point)))
    texts, spent = blocks.run_many(env, jobs)
    seconds += spent

    # device densities
    frequency, white, flicker = None, {}, {}
    for part, instants in enumerate(parts):
        raw = measure.read_ascii_raw((folder / f"ring_noise_{part}.raw").read_text())
        frequency, part_white, part_flicker = ring_densities(raw, len(transistors), instants)
        white |= part_white
        flicker |= part_flicker
    on_time = blocks.printed(texts[-1], "reset_off")[0] - blocks.printed(texts[-1], "reset_on")[0]
    if not 0 < on_time < 2e-9:
        raise BenchError(f"at N = {ratio} the pumps' overlap makes no sense: {on_time:g} s")
    print(f"at N = {ratio}: {seconds:.0f} s of ngspice CPU", flush=True)
    return {"point": point, "kicks": kicks, "isf": isf, "outer": outer, "vectors": vectors, "frequency": frequency,
            "white": white, "flicker": flicker, "on_time": on_time, "dir": folder, "label": env.get("label", ""),
            "seconds": seconds}


def ratio_noise(runs, netlist, filters, kelvin):
    """Each source's phase noise at N's locked output, free and locked, and the loop there."""
    point, kicks, folder = runs["point"], runs["kicks"], runs["dir"]
    _, transistors, capacitors = netlist

    # free-running ring by group, and the tail through the ring's gain per tail current
    vco, type_count = ring_phase_noise(kicks, transistors, capacitors, runs["outer"], runs["vectors"],
                                       runs["frequency"], runs["white"], runs["flicker"])
    tail_frequency, tail_density = read_output_noise(folder / "tail_noise.raw", report=6, label=runs["label"])
    tail_at = np.exp(np.interp(np.log(OFFSETS), np.log(tail_frequency), np.log(tail_density)))
    vco["tail"] = measure.frequency_phase_noise(kicks["tail_gain"], tail_at, OFFSETS)
    print(f"at N = {point['ratio']}: {type_count} device types over {BIAS_INSTANTS} bias points; tail gain "
          f"{kicks['tail_gain'] * 1e-12:.3f} MHz/uA", flush=True)

    # loop transfers at this N's own lock point
    terms = model_loop.loop_terms(point["icp"], point["gain"], filters["r1"], filters["c1"], filters["c2"], point["gcl"],
                                  point["icp"] / point["icomp"], filters["ccl"], point["ratio"], FREF)
    pump_frequency, pump_density = read_output_noise(folder / "pump_noise.raw")
    ota_frequency, ota_density = read_output_noise(folder / "ota_noise.raw")
    sources = {
        "pump": runs["on_time"] / PERIOD * np.exp(np.interp(np.log(OFFSETS), np.log(pump_frequency),
                                                            np.log(pump_density))),
        "OTA": np.exp(np.interp(np.log(OFFSETS), np.log(ota_frequency), np.log(ota_density))),
        "R1": np.full(OFFSETS.size, 4 * BOLTZMANN * kelvin * filters["r1"]),
    }
    transfer, closed = locked_noise(terms, vco, sources)
    return {"vco": vco, "sources": sources, "closed": closed, "terms": terms, "fc": crossover(transfer["open"])}


def source_jitter(closed, carrier):
    """rms jitter (s) of the whole locked output, and of each source alone and of the ring's
    device groups together, integrated over the band."""
    missing = [name for name in GROUPS + ("tail", "pump", "OTA", "R1", "reference") if name not in closed]
    if missing:
        raise BenchError(f"the locked phase noise lacks {', '.join(missing)}")
    for name, level in closed.items():
        if np.shape(level) != OFFSETS.shape or not np.all(np.isfinite(level)) or np.any(np.asarray(level) < 0):
            raise BenchError(f"the locked phase noise of {name} is not a non-negative level at every offset")

    def alone(level):
        return measure.integrated_jitter(OFFSETS, np.maximum(level, 1e-300), BAND_LOW, BAND_HIGH, carrier)[1]

    total = measure.integrated_jitter(OFFSETS, sum(closed.values()), BAND_LOW, BAND_HIGH, carrier)[1]
    by_source = {name: alone(level) for name, level in closed.items()}
    by_source["ring"] = alone(sum(closed[name] for name in GROUPS))
    return total, by_source


def worst_ratio(jitters):
    """The largest jitter of {N: jitter} and its N."""
    if not jitters:
        raise BenchError("no N to take the worst jitter of")
    for ratio, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"the jitter at N = {ratio} is not a positive number: {value!r}")
    ratio = max(sorted(jitters), key=lambda key: jitters[key])
    return jitters[ratio], ratio


def ratio_figures(ratio, total, by_source, fc, point):
    """Figures of one N, their names tagged with N except at N = 25."""
    tag = "" if ratio == blocks.RATIO else f"_n{ratio}"
    figures = {f"rj{tag}_ps": total * 1e12}
    figures |= {f"rj{tag}_{slug(name)}_ps": value * 1e12 for name, value in by_source.items()}
    return figures | {
        f"fc{tag}_mhz": fc / 1e6,
        f"gain{tag}_mhz_v": point["gain"] / 1e6,
        f"icp{tag}_ua": point["icp"] * 1e6,
        f"gcl{tag}_us": point["gcl"] * 1e6,
        f"band{tag}": point["band"],
        f"icp_code{tag}": point["code"],
        f"icp_quarters{tag}": point["quarters"],
        f"vctrl{tag}_v": point["vctrl"],
    }


def write_table(path, vco, closed):
    """Free and locked phase noise by source and in total, dBc/Hz at each offset."""
    free, total = sum(vco.values()), sum(closed.values())
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["offset_hz"] + [f"free {name}" for name in vco] + ["free total"]
                        + [f"locked {name}" for name in closed] + ["locked total"])
        for row in range(OFFSETS.size):
            writer.writerow([f"{OFFSETS[row]:.6g}"] + [f"{10 * math.log10(level[row]):.3f}" for level in vco.values()]
                            + [f"{10 * math.log10(free[row]):.3f}"]
                            + [f"{10 * math.log10(max(level[row], 1e-300)):.3f}" for level in closed.values()]
                            + [f"{10 * math.log10(total[row]):.3f}"])
    print(f"wrote {path}", flush=True)


# Main

# Every N of the range runs at tt, where the specification sets random jitter. The other
# corners run N = 25 alone, which keeps their CPU time to one lock point's.
CORNER_RATIOS = {"tt": (20, 25, 28)}


def corner_ratios(corner):
    return CORNER_RATIOS.get(corner, (blocks.RATIO,))


def main():
    env = blocks.environment()
    if env["ratio"] != blocks.RATIO:
        raise BenchError("the jitter bench chooses its N by corner, so it takes no ratio parameter")
    if env["band"] is not None or env["ring"] != 1.0:
        raise BenchError("the jitter bench takes every band from the search on the simulated ring, "
                         "so it takes no band or ring parameter")
    blocks.require_lock_defaults(env, "jitter")
    os.nice(5)
    ratios = corner_ratios(env["corner"])
    kelvin = float(env["temp"] or 27) + 273.15
    netlist = ring_devices(Path(env["netlist"]).read_text())
    print(f"ring: {len(netlist[1])} transistors, {len(netlist[2])} bank capacitors; N = "
          + ", ".join(str(ratio) for ratio in ratios), flush=True)

    # lock points and runs of every N side by side, sharing vcm and the search's ring runs, and the filter
    readings = blocks.SearchReadings()
    with ThreadPoolExecutor(max_workers=len(ratios) + 1) as pool:
        passive = pool.submit(blocks.passives, env)
        started = {ratio: pool.submit(ratio_runs, ratio_env(env, ratio), readings, netlist) for ratio in ratios}
        runs = {ratio: job.result() for ratio, job in started.items()}
        filters, seconds = passive.result()
    seconds += sum(run["seconds"] for run in runs.values())

    # phase noise, jitter and tables of each N
    figures, results, jitters = {}, {}, {}
    for ratio in ratios:
        result = results[ratio] = ratio_noise(runs[ratio], netlist, filters, kelvin)
        point = runs[ratio]["point"]
        total, by_source = source_jitter(result["closed"], ratio * FREF)
        jitters[ratio] = total
        print(f"at N = {ratio}: band {point['band']}, code {point['code']}, vctrl {point['vctrl']:.4f} V, "
              f"crossover {result['fc'] / 1e6:.3f} MHz, random jitter {total * 1e12:.2f} ps", flush=True)
        for name, value in sorted(by_source.items(), key=lambda item: -item[1]):
            share = "" if name == "ring" else f", {100 * (value / total) ** 2:.1f} % of the phase variance"
            print(f"  {name}: {value * 1e12:.2f} ps{share}", flush=True)
        tag = "" if ratio == blocks.RATIO else f"_n{ratio}"
        write_table(Path(env["dir"]) / f"phase_noise{tag}.csv", result["vco"], result["closed"])
        figures |= ratio_figures(ratio, total, by_source, result["fc"], point)
        if ratio == blocks.RATIO:
            figures |= {f"share_{slug(name)}_pct": 100 * (value / total) ** 2
                        for name, value in by_source.items() if name != "ring"}

    # the other N's worst
    others = {ratio: value for ratio, value in jitters.items() if ratio != blocks.RATIO}
    if others:
        worst, worst_n = worst_ratio(others)
        figures |= {"rj_other_n_ps": worst * 1e12, "rj_other_n_ratio": worst_n}

    # N = 25 in detail
    main_run, main_noise = runs[blocks.RATIO], results[blocks.RATIO]
    kicks, isf = main_run["kicks"], main_run["isf"]
    free, total = sum(main_noise["vco"].values()), sum(main_noise["closed"].values())
    phase = measure.integrated_jitter(OFFSETS, total, BAND_LOW, BAND_HIGH, CARRIER)[0]
    at = lambda levels, hz: 10 * math.log10(float(np.exp(np.interp(math.log(hz), np.log(OFFSETS), np.log(levels)))))  # noqa: E731
    figures |= {
        "rj_rad": phase,
        "free_1mhz_dbc": at(free, 1e6),
        "free_100khz_dbc": at(free, 1e5),
        "locked_1mhz_dbc": at(total, 1e6),
        "locked_100khz_dbc": at(total, 1e5),
    }
    figures |= remedies(main_noise["terms"], main_noise["vco"], main_noise["sources"], main_noise["closed"], phase)
    figures |= {
        "isf_rms": float(np.sqrt(np.mean(isf ** 2))),
        "isf_dc": float(np.mean(measure.periodic_interp(kicks["places"], isf, np.arange(GRID) / GRID))),
        "isf_symmetry": kicks["symmetry"],
        "q_max_fc": kicks["q_max"] * 1e15,
        "kick_share_pct": KICK_CHARGE / kicks["q_max"] * 100,
        "tail_gain_mhz_ua": kicks["tail_gain"] * 1e-12,
        "pump_on_ps": main_run["on_time"] * 1e12,
    }
    blocks.report(figures, seconds)


def locked_noise(terms, vco, sources):
    """Each source's phase noise at the locked output: the ring's through the loop's high pass,
    the pump's, OTA's and R1's densities through vctrl, and the assumed reference."""
    transfer = model_loop.noise_transfers(terms, OFFSETS)
    closed = {name: np.abs(transfer["vco"]) ** 2 * level for name, level in vco.items()}
    closed["pump"] = np.abs(transfer["current"]) ** 2 * sources["pump"] / 2
    closed["OTA"] = np.abs(transfer["current"]) ** 2 * sources["OTA"] / 2
    closed["R1"] = np.abs(transfer["resistor"]) ** 2 * sources["R1"] / 2
    profile = np.array(REFERENCE_PROFILE)
    reference = 10 ** (np.interp(np.log10(OFFSETS), np.log10(profile[:, 0]), profile[:, 1]) / 10)
    closed["reference"] = np.abs(transfer["reference"]) ** 2 * reference
    return transfer, closed


def remedies(terms, vco, sources, closed, phase):
    """What the largest source would have to give up for the limit, from the same densities.

    The jitter without the tail; the cut in the tail's noise that meets the limit at this
    loop; and the jitter with the pump current raised until the crossover reaches the
    bandwidth row's 2 MHz, the pump's noise raised with its current."""
    def jitter_of(levels):
        return measure.integrated_jitter(OFFSETS, sum(levels.values()), BAND_LOW, BAND_HIGH, CARRIER)[1] * 1e12

    without = math.sqrt(max(phase ** 2 - measure.integrated_jitter(OFFSETS, closed["tail"], BAND_LOW, BAND_HIGH,
                                                                   CARRIER)[0] ** 2, 0.0)) / (2 * math.pi * CARRIER) * 1e12
    figures = {"rj_without_tail_ps": without}
    low, high = 0.0, 60.0
    if jitter_of(closed) <= LIMIT_PS:
        high = 0.0
    if without < LIMIT_PS:
        for _ in range(40 if high > 0 else 0):
            middle = (low + high) / 2
            cut = closed | {"tail": closed["tail"] * 10 ** (-middle / 10)}
            low, high = (middle, high) if jitter_of(cut) > LIMIT_PS else (low, middle)
        figures["tail_cut_for_limit_db"] = high
    else:
        print("the limit is out of reach even without the tail's noise", flush=True)

    def crossing(scale):
        return crossover(model_loop.noise_transfers(terms | {"icp": terms["icp"] * scale}, OFFSETS)["open"])

    small, large = 1.0, 20.0
    if crossing(large) < WIDE_CROSSOVER:
        raise BenchError("no pump current within 20 times today's brings the crossover to 2 MHz")
    for _ in range(40):
        middle = math.sqrt(small * large)
        small, large = (middle, large) if crossing(middle) < WIDE_CROSSOVER else (small, middle)
    _, wide = locked_noise(terms | {"icp": terms["icp"] * large}, vco, sources | {"pump": sources["pump"] * large})
    return figures | {"rj_2mhz_crossover_ps": jitter_of(wide), "icp_for_2mhz_ua": terms["icp"] * large * 1e6}


def crossover(open_loop):
    """Offset at which the open loop's magnitude falls through one."""
    magnitude = np.log(np.abs(open_loop))
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0 or below[0] == 0:
        raise BenchError("the open loop does not cross unity within the offsets")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(OFFSETS[index - 1]) + share * (np.log(OFFSETS[index]) - np.log(OFFSETS[index - 1]))))


if __name__ == "__main__":
    blocks.run_bench(main, "jitter")
