#!/usr/bin/env python3
"""Stohold whole-loop bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "stohold.spice"

FREF = 25e6
PERIOD = 1 / FREF
RATIO = 25
LEAK = 1e-6
STEP = 0.5e-9
IREF = 20e-6
KVCO_NOMINAL = 260e6
ICP_NOMINAL = 100e-6
BANDS = range(8)
KICK_OFF = 5e-9
PFD_ON = 12e-9
# ff has the highest bandwidth of the three and the slowest simulation
RUN_TIME = {"tt": 2.5e-6, "ss": 2.5e-6, "ff": 2.0e-6}
STEPS_PER_CYCLE = 50

# The step is held to STEPS_PER_CYCLE by the maximum step, so the truncation-error test
# can be relaxed. trtol=10 and a smaller chgtol halve the run time at the same step count.
OPTIONS = ".option method=trap klu trtol=10 chgtol=1e-13\n"
F_OUT = RATIO * FREF


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def preamble(env, title):
    return "\n".join([
        title,
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f'.include "{TOP}"',
        ".param vdd={}".format(env["vdd"]),
        "",
        "* supplies: IP apart from the bench's own drivers",
        "vdd vdd 0 {vdd}",
        "vbench vddb 0 {vdd}",
        "",
    ])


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


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def controls(band, icp, moving=()):
    """The controller's outputs for a run in lock, less those in moving."""
    levels = {f"n[{4 - i}]": bit for i, bit in enumerate(bits(RATIO, 5))}
    levels |= {f"band[{2 - i}]": bit for i, bit in enumerate(bits(band, 3))}
    levels |= {f"icp[{2 - i}]": bit for i, bit in enumerate(bits(icp, 3))}
    levels |= {"ring_en": 1, "kick": 0, "pfd_en": 1, "comp_en": 1, "ota_en": 1, "lim": 1, "comp_rst": 0, "vc_rst": 0}
    return "".join(logic_level(pin, level) for pin, level in levels.items() if pin not in moving)


def dut(ref="ref"):
    pins = "n[4] n[3] n[2] n[1] n[0] band[2] band[1] band[0] icp[2] icp[1] icp[0] ring_en kick pfd_en comp_en ota_en lim comp_rst vc_rst iref"
    phases = " ".join(f"ck{k}" for k in range(8))
    loads = "".join(f"xload{k} ck{k} vdd vss_load stohold_phase_load\n" for k in range(8))
    return (f"xdut {ref} {pins} {phases} fb vctrl vcl vdd 0 stohold\n"
            f"iiref vddb iref {IREF}\n"
            "* lane samplers on their own ground, so their current is counted in the supply\n"
            "vvss_load vss_load 0 0\n" + loads)


def leakage():
    """1 uA drawn from vctrl by an nfet_01v8 mirrored from a 1 uA reference."""
    return ("* leakage: long devices so the drain voltage moves the current little\n"
            f"ileakref vddb leakg {LEAK}\n"
            "xleakd leakg leakg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "xleak vctrl leakg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n")


def reference(first_edge):
    """The 25 MHz reference through a kit inverter, so its edges are real ones.

    The source is inverted, so its falling edge makes the reference's rising edge."""
    high = PERIOD / 2 - 100e-12
    return (f"vrefsrc refsrc 0 pulse({{vdd}} 0 {first_edge:.6e} 100p 100p {high:.6e} {PERIOD:.6e})\n"
            "xrefinv refsrc 0 0 vddb vddb ref sky130_fd_sc_hd__inv_2\n")


def run_ngspice(env, name, deck):
    folder = Path(env["dir"])
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout + done.stderr)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed: {bad[:2] or done.returncode}; see {log}")
    print(f"  {name}: {seconds:.0f} s CPU", flush=True)
    return text, seconds


def read_table(path, columns):
    """wrdata output: pairs of time and value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise BenchError(f"{path} has shape {data.shape}, not {columns} waveforms")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def tuning(env, points):
    """Output frequency at each (band, vctrl), from the whole top level with vctrl held by a source."""
    lines = [preamble(env, "Stohold tuning at fixed vctrl"), dut(), reference(1.0),
             controls(0, 2, moving={"kick", "pfd_en", "band[2]", "band[1]", "band[0]"}),
             logic_level("pfd_en", 0),
             logic_pwl("kick", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)]),
             "vvctrl vctrl 0 0.85\n"]
    lines += [f"vband{bit} lv_band{bit} 0 0\nxlv_band{bit} lv_band{bit} 0 0 vddb vddb band[{bit}] sky130_fd_sc_hd__inv_1\n" for bit in range(3)]
    stop = 40e-9
    control = [OPTIONS, ".control", "set num_threads=1", "save v(ck0)"]
    for index, (band, volts) in enumerate(points):
        for bit in range(3):
            level = (band >> bit) & 1
            control.append(f"alter vband{bit} dc = {float(env['vdd']) * (1 - level)}")
        control += [f"alter vvctrl dc = {volts}", f"tran 10p {stop} 0 {1 / F_OUT / STEPS_PER_CYCLE:.3e}",
                    f"wrdata tune{index}.txt v(ck0)", "destroy all"]
    control += [".endc", ".end"]
    _, seconds = run_ngspice(env, "tune", "".join(lines) + "\n".join(control) + "\n")
    result = []
    for index, point in enumerate(points):
        time, (clock,) = read_table(Path(env["dir"]) / f"tune{index}.txt", 1)
        edges = measure.crossings(time, clock, float(env["vdd"]) / 2)
        result.append((*point, measure.mean_frequency(edges, 15e-9, stop)))
    return result, seconds


def nearest_band(rows, target):
    """The band of (band, vctrl, frequency) rows whose frequency lies nearest the target, by ratio."""
    if not rows:
        raise BenchError("no band was measured")
    return min(rows, key=lambda row: abs(np.log(row[2] / target)))[0]


def choose_band(env):
    """The band whose 625 MHz point lies nearest the middle of the control window, with its gain there.

    Two bands at 0.85 V give the band step, which predicts the band to keep, so only a few
    of the eight bands are simulated."""
    middle = 0.85
    rows, seconds = tuning(env, [(4, middle), (3, middle)])
    step = rows[0][2] / rows[1][2]
    if not 1.0 < step < 2.0:
        raise BenchError(f"band 4 runs {step:.3f} times band 3, so the bank does not step upwards")
    guess = int(np.clip(4 + round(np.log(F_OUT / rows[0][2]) / np.log(step)), 0, 7))
    if guess not in (3, 4):
        more, extra = tuning(env, [(guess, middle)])
        rows += more
        seconds += extra
    print("  band frequencies at 0.85 V: " + ", ".join(f"{band}:{f / 1e6:.0f}" for band, _, f in rows), flush=True)
    band = nearest_band(rows, F_OUT)
    second, more = tuning(env, [(band, middle - 0.1), (band, middle + 0.1)])
    volts = np.array([middle - 0.1, middle, middle + 0.1])
    freqs = np.array([second[0][2], dict((row[0], row[2]) for row in rows)[band], second[1][2]])
    if not np.all(np.diff(freqs) > 0):
        raise BenchError(f"band {band} does not tune upwards with vctrl: {freqs / 1e6} MHz")
    fit = np.polyfit(volts, freqs, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, F_OUT])) if abs(root.imag) < 1e-9 and 0.3 < root.real < 1.5]
    if not roots:
        raise BenchError(f"band {band} never reaches {F_OUT / 1e6:.0f} MHz near the middle of the window")
    lock = min(roots, key=lambda root: abs(root - middle))
    gain = np.polyval(np.polyder(fit), lock)
    return band, lock, gain, seconds + more


def dc_presets(env, vlock):
    """Pump currents by code, the OTA's current against vcl, and the bench leakage, at the locked vctrl."""
    deck = [preamble(env, "Stohold pump, OTA and leakage at the locked vctrl")]
    deck.append(f"iiref vddb iref {IREF}\n")
    deck.append("xbias iref vcm ibias_up ibias_dn ibias_amp ibias_ota ibias_tail vdd 0 bias\n")

    # pump with up only and with dn only, each into a source at vlock
    for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        deck.append(logic_level(f"{name}_up", up) + logic_level(f"{name}_upb", 1 - up))
        deck.append(logic_level(f"{name}_dn", dn) + logic_level(f"{name}_dnb", 1 - dn))
        deck.append(f"xcp_{name} {name}_up {name}_upb {name}_dn {name}_dnb icp2 icp1 icp0 ibias_{name} out_{name} vdd 0 cp_main\n")
        deck.append(f"vout_{name} out_{name} 0 {vlock}\n")
    deck.append("vicp2 icp2 0 0\nvicp1 icp1 0 0\nvicp0 icp0 0 0\n")
    deck.append(logic_level("ota_en", 1))
    deck.append(f"xota vcl vcm octl ota_en ibias_ota vdd 0 ota\nvoctl octl 0 {vlock}\nvvcl vcl 0 0.85\n")
    deck.append(leakage().replace("vctrl", "lctl") + f"vlctl lctl 0 {vlock}\n")
    vdd = float(env["vdd"])
    control = [".control", "set num_threads=1", "op", "print i(vlctl)", "print v(vcm)"]
    for code in range(8):
        control += [f"alter vicp{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
        control += ["op", f"echo code {code}", "print i(vout_up) i(vout_dn)"]
    control += ["alter vicp0 dc = 0", "alter vicp1 dc = 0", "alter vicp2 dc = 0",
                "dc vvcl 0.6 1.3 0.005", "wrdata ota.txt i(voctl)", ".endc", ".end"]
    text, seconds = run_ngspice(env, "presets", "".join(deck) + "\n".join(control) + "\n")
    values = [float(value) for value in re.findall(r"^i\(vlctl\)\s*=\s*(\S+)", text, re.M)]
    vcm = [float(value) for value in re.findall(r"^v\(vcm\)\s*=\s*(\S+)", text, re.M)]
    ups = [float(value) for value in re.findall(r"^i\(vout_up\)\s*=\s*(\S+)", text, re.M)]
    dns = [float(value) for value in re.findall(r"^i\(vout_dn\)\s*=\s*(\S+)", text, re.M)]
    if len(values) != 1 or len(vcm) != 1 or len(ups) != 8 or len(dns) != 8:
        raise BenchError("the preset run printed too few currents; see presets.log")
    # A source's current is positive from its + node through it, so current pumped into
    # out_up reads positive and current drawn from lctl or out_dn reads negative.
    leak = -values[0]
    icp = [(up - dn) / 2 for up, dn in zip(ups, dns)]
    if min(icp) <= 0:
        raise BenchError(f"a pump code gives no current: {icp}")
    sweep, (current,) = read_table(Path(env["dir"]) / "ota.txt", 1)
    return {"leak": leak, "vcm": vcm[0], "icp": icp, "up": ups, "dn": [-dn for dn in dns], "vcl": sweep, "ota": current}, seconds


def pump_charge(env, code, vlock, vcl, skew=200e-12):
    """Charge per reference cycle that each pump delivers through the real PFD.

    Two copies run side by side: one with ref and fb edges together, one with fb late by
    skew. Their difference gives each pump's gain in charge per second of phase error."""
    deck = [preamble(env, "Stohold pump charge through the PFD"), f"iiref vddb iref {IREF}\n"]
    deck.append("xbias iref vcm ibias_cp ibias_cc ibias_amp ibias_ota ibias_tail vdd 0 bias\n")
    deck.append("iiref2 vddb iref2 {}\nxbias2 iref2 vcm2 ibias_cp2 ibias_cc2 ibias_amp2 ibias_ota2 ibias_tail2 vdd 0 bias\n".format(IREF))
    deck.append("".join(logic_level(f"icp[{bit}]", (code >> bit) & 1) for bit in range(3)))
    deck.append(logic_level("pfd_en", 1) + logic_level("lim", 1) + logic_level("comp_en", 1))
    for copy, delay, suffix in (("a", 0.0, ""), ("b", skew, "2")):
        high = PERIOD / 2 - 100e-12
        deck.append(f"vrs_{copy} rs_{copy} 0 pulse({{vdd}} 0 10n 100p 100p {high:.6e} {PERIOD:.6e})\n")
        deck.append(f"vfs_{copy} fs_{copy} 0 pulse({{vdd}} 0 {10e-9 + delay:.6e} 100p 100p {high:.6e} {PERIOD:.6e})\n")
        deck.append(f"xri_{copy} rs_{copy} 0 0 vddb vddb ref_{copy} sky130_fd_sc_hd__inv_2\n")
        deck.append(f"xfi_{copy} fs_{copy} 0 0 vddb vddb fb_{copy} sky130_fd_sc_hd__inv_2\n")
        deck.append(f"xpfd_{copy} ref_{copy} fb_{copy} pfd_en lim up_{copy} upb_{copy} dn_{copy} dnb_{copy} vdd 0 pfd\n")
        deck.append(f"xcpm_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} icp[2] icp[1] icp[0] ibias_cp{suffix} vctrl_{copy} vdd 0 cp_main\n")
        deck.append(f"xcpc_{copy} up_{copy} upb_{copy} dn_{copy} dnb_{copy} comp_en ibias_cc{suffix} vcl_{copy} vdd 0 cp_comp\n")
        deck.append(f"vvctrl_{copy} vctrl_{copy} 0 {vlock}\nvvcl_{copy} vcl_{copy} 0 {vcl}\n")
    start, stop = 10e-9 + 0.75 * PERIOD, 10e-9 + 1.75 * PERIOD
    control = [OPTIONS, ".control", "set num_threads=1", f"tran 2p {stop + 2e-9:.4e} 0 10p"]
    for copy in "ab":
        for node in ("vctrl", "vcl"):
            control.append(f"meas tran q_{node}_{copy} integ i(v{node}_{copy}) from={start:.4e} to={stop:.4e}")
    control += [".endc", ".end"]
    text, seconds = run_ngspice(env, "charge", "".join(deck) + "\n".join(control) + "\n")
    found = {name: float(value) for name, value in re.findall(r"^(q_\w+)\s*=\s*(\S+)", text, re.M)}
    names = [f"q_{node}_{copy}" for node in ("vctrl", "vcl") for copy in "ab"]
    if sorted(found) != sorted(names) or re.search(r"(?i)meas.*failed", text):
        raise BenchError("the charge run did not measure every pump; see charge.log")
    # Current into a held node reads positive, so the integral is the charge delivered.
    main_pump = (found["q_vctrl_a"], (found["q_vctrl_b"] - found["q_vctrl_a"]) / skew)
    comp_pump = (found["q_vcl_a"], (found["q_vcl_b"] - found["q_vcl_a"]) / skew)
    if main_pump[1] <= 0 or comp_pump[1] <= 0:
        raise BenchError(f"a late fb edge does not add up charge: main {main_pump}, compensation {comp_pump}")
    return main_pump, comp_pump, seconds


def settled_need(leak, main, comp):
    """OTA current and phase error at which the compensation pump delivers no net charge.

    main and comp are (charge per cycle with edges together, charge per second of fb lag)."""
    error = -comp[0] / comp[1]
    need = leak - (main[0] + main[1] * error) / PERIOD
    return need, error


def vcl_for(leak, sweep, current):
    """vcl at which the OTA returns the leakage."""
    if not np.all(np.diff(current) >= -1e-12):
        order = np.argsort(current)
        sweep, current = sweep[order], current[order]
    if not current[0] < leak < current[-1]:
        raise BenchError(f"the OTA's range {current[0] * 1e6:.2f} to {current[-1] * 1e6:.2f} uA misses {leak * 1e6:.2f} uA")
    return float(np.interp(leak, current, sweep))


def loop_deck(env, band, icp, vlock, vcl, first_ref, stop, record):
    lines = [preamble(env, "Stohold whole loop on transistors"), dut(), leakage(), reference(first_ref - 40e-12),
             controls(band, icp, moving={"kick", "pfd_en"}),
             logic_pwl("kick", [(0, 1), (KICK_OFF, 1), (KICK_OFF + 100e-12, 0)]),
             logic_pwl("pfd_en", [(0, 0), (PFD_ON, 0), (PFD_ON + 100e-12, 1)]),
             f".ic v(vctrl)={vlock:.5f} v(vcl)={vcl:.5f}\n",
             OPTIONS,
             ".control\nset num_threads=1\n",
             f"save {record}\n",
             f"tran 10p {stop:.4e} 0 {1 / F_OUT / STEPS_PER_CYCLE:.3e}\n"]
    return lines


def main():
    env = environment()
    corner = env["corner"]
    vdd = float(env["vdd"])
    total = 0.0

    band, vlock, gain, seconds = choose_band(env)
    total += seconds
    print(f"band {band}, vctrl {vlock:.4f} V, gain {gain / 1e6:.0f} MHz/V", flush=True)

    dc, seconds = dc_presets(env, vlock)
    total += seconds
    target = ICP_NOMINAL * KVCO_NOMINAL / gain
    code = int(np.argmin([abs(current - target) for current in dc["icp"]]))
    guess = vcl_for(dc["leak"], dc["vcl"], dc["ota"])
    print(f"leakage {dc['leak'] * 1e6:.3f} uA, vcm {dc['vcm']:.4f} V, icp code {code} "
          f"({dc['icp'][code] * 1e6:.1f} uA for {target * 1e6:.1f}), vcl for the leakage {guess:.4f} V", flush=True)

    # settled vcl, with the pumps' own charge through the real PFD
    main_charge, comp_charge, seconds = pump_charge(env, code, vlock, guess)
    total += seconds
    need, settled_error = settled_need(dc["leak"], main_charge, comp_charge)
    vcl = vcl_for(need, dc["vcl"], dc["ota"])
    print(f"pump charge per cycle: main {main_charge[0] * 1e15:.2f} fC, compensation {comp_charge[0] * 1e15:.2f} fC; "
          f"OTA to return {need * 1e6:.3f} uA, vcl {vcl:.4f} V, settled error {settled_error * 1e12:.1f} ps", flush=True)

    # first fb edge with the reference held off
    pre_stop = KICK_OFF + (RATIO + 8) / F_OUT + 15e-9
    deck = loop_deck(env, band, code, vlock, vcl, 1.0, pre_stop, "v(fb)")
    deck += ["wrdata first.txt v(fb)\n.endc\n.end\n"]
    _, seconds = run_ngspice(env, "first_edge", "".join(deck))
    total += seconds
    time, (fb,) = read_table(Path(env["dir"]) / "first.txt", 1)
    edges = measure.crossings(time, fb, vdd / 2)
    if edges.size == 0:
        raise BenchError("the divider gave no fb edge before the reference starts")
    first_fb = edges[0]

    # the loop from a phase error of STEP (fb early)
    stop = RUN_TIME.get(corner, 3.5e-6)
    record = "v(ref) v(fb) v(ck0) v(vctrl) v(vcl) i(vdd)"
    deck = loop_deck(env, band, code, vlock, vcl, first_fb + STEP, stop, record)
    deck += [f"wrdata loop.txt {record}\n.endc\n.end\n"]
    _, seconds = run_ngspice(env, "loop", "".join(deck))
    loop_seconds = seconds
    total += seconds

    time, (ref, fb, clock, vctrl, vcl_wave, supply) = read_table(Path(env["dir"]) / "loop.txt", 6)
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    out_edges = measure.crossings(time, clock, vdd / 2)
    figures = measure.lock_figures(ref_edges, fb_edges, out_edges, PERIOD, RATIO)
    window = ref_edges[-11], ref_edges[-1]
    power = measure.mean_power(time, -supply, vdd, *window)
    times, errors = figures["errors"]
    np.savetxt(Path(env["dir"]) / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")

    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"vcl_preset_v = {vcl:.4f}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"leak_ua = {dc['leak'] * 1e6:.3f}")
    print(f"ota_preset_ua = {need * 1e6:.3f}")
    print(f"settled_error_ps = {settled_error * 1e12:.1f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"f_out_mhz = {figures['frequency'] / 1e6:.3f}")
    print(f"spread_ps = {figures['spread'] * 1e12:.2f}")
    print(f"locked = {figures['locked']}")
    print(f"spe_ps = {figures['spe'] * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"loop_cpu_s = {loop_seconds:.0f}")
    print(f"cpu_s = {total:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
