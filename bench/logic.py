#!/usr/bin/env python3
"""Logic bench of stohold_ctrl"""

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


def simulate(folder, name, sources, names, timeout):
    image = folder / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-I", folder, "-I", ROOT / "rtl", "-o", image] + sources,
                   folder, 120, f"{name}_compile.log")
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        raise LogicError(f"iverilog failed for {name}")
    result = run(["vvp", "-n", image], folder, timeout, f"{name}.log")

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
    print("logic: testbench around the model with the tt parameters", flush=True)
    try:
        figures.update(simulate(folder, "stohold_tb", [ROOT / "tb" / "stohold_tb.sv", ROOT / "model" / "stohold_model.sv",
                                                        CONTROLLER], TESTBENCH_FIGURES, 900))
    except LogicError as error:
        problems.append(str(error))
    print("logic: reset test", flush=True)
    try:
        figures.update(simulate(folder, "reset_test", [ROOT / "tb" / "reset_test.sv", CONTROLLER], RESET_FIGURES, 120))
    except LogicError as error:
        problems.append(str(error))

    # figures
    for name in ("failures", "reset_unknowns", "cal_fail_flagged", "holdover_entry_ref", "relock", "assert_failures"):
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
