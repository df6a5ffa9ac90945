#!/usr/bin/env python3
"""Logic bench of stohold_ctrl"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "stohold_ctrl.sv"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TESTBENCH_FIGURES = ("failures", "holdover_entry_ref", "relock", "cal_fail_flagged", "assert_failures")
RESET_FIGURES = ("reset_unknowns",)
CELL_PREFIX = "sky130_fd_sc_hd__"
LATCH_CELLS = re.compile(r"^sky130_fd_sc_hd__(dlx|dlr|dlclkp|sdlclkp|lpflow_inputisolatch)")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# The pump's code range in quarter units, the gain's curvature in 64ths and the count window
LOW_QUARTERS = 16
HIGH_QUARTERS = 47
CURVE = 11
WINDOW = 32
STAT_LINE = re.compile(r"^\s*(\d+)\s+(?:[-+0-9.Ee]+\s+)?([$A-Za-z_][$A-Za-z0-9_]*)\s*$")


class LogicError(RuntimeError):
    pass


def parse_figures(text, names):
    """Figures printed as "name = number", each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise LogicError(f"figure {name} is not a number: {value!r}") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise LogicError(f"figure {name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"figures missing: {', '.join(missing)}")
    return found


def pump_code(ratio, high_count, low_sum, constant):
    """The controller's code from its counts: K N over the gain at the lock point, rounded
    with halves up and clamped to 16 to 47 quarter units, less 16. The gain at the lock is
    the chord (the vB count less the mean of the two vcm counts) times 1 + kappa / 2, less
    kappa times the lock's count above vcm, with kappa = CURVE / 64. None when the chord or
    that gain is not positive."""
    gain_twice = 2 * high_count - low_sum
    scaled = (128 + CURVE) * gain_twice - 2 * CURVE * (2 * WINDOW * ratio - low_sum)
    if gain_twice <= 0 or scaled <= 0:
        return None
    quarters = (512 * constant * ratio + scaled) // (2 * scaled)
    return min(max(quarters, LOW_QUARTERS), HIGH_QUARTERS) - LOW_QUARTERS


def _integer(text, what, number):
    try:
        return int(text)
    except ValueError:
        raise LogicError(f"count log line {number}: {what} is not an integer: {text!r}") from None


def parse_count_log(text):
    """The gain constant, the calibration windows and the codes of the testbench's count log.

    Returns (constant, windows, codes). Each window is a dict of case, n, band, level,
    count and expected; each code a dict of case, n, band, code and the three windows
    that it came from."""
    constant, windows, codes = None, [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "constant" and len(fields) == 2:
            if constant is not None or windows or codes:
                raise LogicError(f"count log line {number}: the constant is not the log's first line")
            constant = _integer(fields[1], "the constant", number)
            if constant <= 0:
                raise LogicError(f"count log line {number}: the constant {constant} is not positive")
        elif constant is None:
            raise LogicError(f"count log line {number}: no constant before {line!r}")
        elif fields[0] == "window" and len(fields) == 7:
            _, case, ratio, band, level, count, expected = fields
            if level not in ("vcm", "vb"):
                raise LogicError(f"count log line {number}: unknown level {level!r}")
            try:
                expected = float(expected)
            except ValueError:
                raise LogicError(f"count log line {number}: expected count {expected!r} is not a number") from None
            if not math.isfinite(expected) or expected <= 0:
                raise LogicError(f"count log line {number}: expected count {expected} is not positive")
            windows.append({"case": case, "n": _integer(ratio, "N", number), "band": _integer(band, "band", number),
                            "level": level, "count": _integer(count, "the count", number), "expected": expected})
        elif fields[0] == "code" and len(fields) == 5:
            _, case, ratio, band, code = fields
            entry = {"case": case, "n": _integer(ratio, "N", number), "band": _integer(band, "band", number),
                     "code": _integer(code, "the code", number)}
            sources = windows[-3:]
            if (len(sources) != 3 or [window["level"] for window in sources] != ["vcm", "vb", "vcm"]
                    or any((window["case"], window["n"], window["band"]) != (case, entry["n"], entry["band"])
                           for window in sources)):
                raise LogicError(f"count log line {number}: code {code} of {case} follows no vcm, vB and vcm windows")
            codes.append(entry | {"windows": sources})
        else:
            raise LogicError(f"count log line {number}: unreadable {line!r}")
    if constant is None:
        raise LogicError("the count log is empty")
    if not windows or not codes:
        raise LogicError(f"the count log holds {len(windows)} windows and {len(codes)} codes")
    return constant, windows, codes


def judge_calibration(text):
    """Worst window error in ring periods, and the codes that differ from the arithmetic of their counts."""
    constant, windows, codes = parse_count_log(text)
    worst = max(windows, key=lambda window: abs(window["count"] - window["expected"]))
    wrong = []
    for entry in codes:
        low, high, again = (window["count"] for window in entry["windows"])
        expected = pump_code(entry["n"], high, low + again, constant)
        if expected != entry["code"]:
            wrong.append(f"{entry['case']}: code {entry['code']} from counts {low}, {high} and {again}, "
                         f"where the arithmetic gives {expected}")
    return {
        "cal_window_error": abs(worst["count"] - worst["expected"]),
        "worst_window": worst,
        "cal_windows": len(windows),
        "cal_codes": len(codes),
        "cal_code_errors": len(wrong),
        "wrong_codes": wrong,
    }


def parse_cell_counts(text):
    """Cell counts of the last module listing in Yosys's stat report."""
    blocks = text.split("=== ")
    if len(blocks) < 2:
        raise LogicError("no stat report in the Yosys log")
    counts = {}
    for line in blocks[-1].splitlines():
        match = STAT_LINE.match(line)
        if match and (match.group(2).startswith("$") or match.group(2).startswith("sky130")):
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    if not counts:
        raise LogicError("the stat report lists no cells")
    return counts


def latch_cells(counts):
    return sorted(cell for cell, count in counts.items() if count and (LATCH_CELLS.match(cell) or "LATCH" in cell.upper()))


def foreign_cells(counts):
    return sorted(cell for cell, count in counts.items() if count and not cell.startswith(CELL_PREFIX))


def run(command, folder, timeout, log_name):
    print("logic:", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {timeout} s") from None
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from None
    (folder / log_name).write_text(result.stdout + result.stderr)
    return result


def lint(folder):
    result = run(["verilator", "--lint-only", "-Wall", f"-I{ROOT / 'rtl'}", "--top-module", "stohold_ctrl",
                  CONTROLLER], folder, 120, "lint.log")
    warnings = sum(1 for line in (result.stdout + result.stderr).splitlines() if line.startswith("%"))
    if result.returncode != 0 or warnings:
        print(result.stdout + result.stderr, end="")
        raise LogicError(f"verilator lint: exit {result.returncode}, {warnings} messages")
    return warnings


def synthesise(folder):
    liberty = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY
    if not liberty.is_file():
        raise LogicError(f"no liberty file {liberty}")
    script = (f"read_slang -I {ROOT / 'rtl'} {CONTROLLER}; synth -top stohold_ctrl; "
              f"dfflibmap -liberty {liberty} -dont_use *lpflow*; abc -liberty {liberty} -dont_use *lpflow*; "
              f"opt_clean; stat -liberty {liberty}")
    result = run(["yosys", "-p", script], folder, 300, "synth.log")
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr, end="")
        raise LogicError(f"yosys: exit {result.returncode}")
    counts = parse_cell_counts(result.stdout)
    latches, foreign = latch_cells(counts), foreign_cells(counts)
    if latches or foreign:
        raise LogicError(f"synthesis left latches {latches} or cells outside the library {foreign}")
    return sum(counts.values())


def simulate(folder, name, sources, names, timeout, arguments=()):
    image = folder / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-I", folder, "-I", ROOT / "rtl", "-o", image] + sources,
                   folder, 120, f"{name}_compile.log")
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        raise LogicError(f"iverilog failed for {name}")
    result = run(["vvp", "-n", image, *arguments], folder, timeout, f"{name}.log")

    # echo the progress, leaving the figures to the bench's own summary
    for line in result.stdout.splitlines():
        if not FIGURE_LINE.match(line):
            print(line, flush=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        print(result.stderr, end="")
        raise LogicError(f"{name} failed (exit {result.returncode})")
    return parse_figures(result.stdout, names)


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "model" / "params_tt.svh", folder / "params.svh")
    problems = []

    # lint and synthesis
    print("logic: lint of stohold_ctrl", flush=True)
    try:
        lint(folder)
        print("logic: lint clean", flush=True)
    except LogicError as error:
        problems.append(str(error))
    print("logic: synthesis of stohold_ctrl to sky130_fd_sc_hd", flush=True)
    cells = None
    try:
        cells = synthesise(folder)
        print(f"logic: {cells} cells, no latch", flush=True)
    except LogicError as error:
        problems.append(str(error))

    # testbench around the model, then the reset test
    figures = {}
    count_log = folder / "calibration_counts.txt"
    count_log.unlink(missing_ok=True)
    print("logic: testbench around the model with the tt parameters", flush=True)
    try:
        figures.update(simulate(folder, "stohold_tb", [ROOT / "tb" / "stohold_tb.sv", ROOT / "model" / "stohold_model.sv",
                                                        CONTROLLER], TESTBENCH_FIGURES, 900, [f"+count_log={count_log}"]))
    except LogicError as error:
        problems.append(str(error))

    # calibration windows against the model's ring, and each code against its counts
    print("logic: calibration windows and codes", flush=True)
    try:
        if not count_log.is_file():
            raise LogicError(f"the testbench wrote no {count_log.name}")
        calibration = judge_calibration(count_log.read_text())
        worst = calibration["worst_window"]
        print(f"logic: {calibration['cal_windows']} windows, worst {worst['case']} at {worst['level']}, band "
              f"{worst['band']}: {worst['count']} ring periods against {worst['expected']:.2f}; "
              f"{calibration['cal_codes']} codes", flush=True)
        for line in calibration["wrong_codes"]:
            print("logic: wrong code in", line, flush=True)
        figures |= {name: calibration[name] for name in ("cal_window_error", "cal_windows", "cal_code_errors")}
    except LogicError as error:
        problems.append(str(error))
    print("logic: reset test", flush=True)
    try:
        figures.update(simulate(folder, "reset_test", [ROOT / "tb" / "reset_test.sv", CONTROLLER], RESET_FIGURES, 120))
    except LogicError as error:
        problems.append(str(error))

    # figures
    # A code that its own counts do not give counts as a failure, and without
    # the count log's check the testbench's failures are not printed at all.
    if "failures" in figures and "cal_code_errors" in figures:
        figures["failures"] += figures["cal_code_errors"]
    elif "failures" in figures:
        del figures["failures"]
    for name in ("failures", "reset_unknowns", "cal_fail_flagged", "holdover_entry_ref", "relock", "assert_failures",
                 "cal_window_error", "cal_windows", "cal_code_errors"):
        if name in figures:
            print(f"{name} = {figures[name]:g}")
    if cells is not None:
        print(f"cells = {cells}")
    own = time.process_time() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own + children.ru_utime + children.ru_stime:.1f}")
    for problem in problems:
        print("logic: FAILED:", problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
