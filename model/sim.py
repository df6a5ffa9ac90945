"""Compile and run the real-number model with Icarus"""

import re
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
SOURCES = [MODEL / "stohold_run.sv", MODEL / "stohold_model.sv", ROOT / "rtl" / "stohold_ctrl.sv"]
FIGURES = {
    "cold": ("band", "icp", "cal_code", "cal_high_count", "cal_low_sum", "gain_constant", "cold_lock_us",
             "comp_settle_us", "comp_settled", "vctrl_v", "vcl_v", "ota_ua", "lock_losses", "assert_failures"),
    "step": ("cycles_logged", "final_error_ps", "vctrl_v", "vcl_v", "assert_failures"),
}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimError(RuntimeError):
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
            raise SimError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SimError(f"figure {name} is not a number: {value!r}") from None
        if not np.isfinite(number):
            raise SimError(f"figure {name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"figures missing: {', '.join(missing)}")
    return found


def read_phase_log(path, cycles=None):
    """Times and phase errors (fb minus ref, s) of a step run's log."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no phase log {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise SimError(f"{path}:{number}: expected 'time_s error_s', got {line!r}") from None
    if not rows:
        raise SimError(f"phase log {path} is empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimError(f"phase log {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimError(f"phase log {path}: times do not rise")
    if cycles is not None and len(rows) != cycles:
        raise SimError(f"phase log {path} holds {len(rows)} cycles, not {cycles}")
    return data[:, 0], data[:, 1]


def compile_model(folder, params_dir, timeout=120):
    """Build stohold_run in folder against params_dir/params.svh and return the image."""
    folder, params_dir = Path(folder).resolve(), Path(params_dir).resolve()
    if not (params_dir / "params.svh").is_file():
        raise SimError(f"no params.svh in {params_dir}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "stohold_run.vvp"
    command = ["iverilog", "-g2012", "-I", str(params_dir), "-I", str(ROOT / "rtl"),
               "-s", "stohold_run", "-o", str(image)] + [str(source) for source in SOURCES]
    print("sim: compiling the model against", params_dir / "params.svh", flush=True)
    result = _run(command, folder, timeout)
    if result.returncode != 0 or not image.is_file():
        raise SimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run(folder, params_dir, mode, n, stop_us, timeout=600, **options):
    """One model run; returns its figures and, for a step, times and errors."""
    if mode not in FIGURES:
        raise SimError(f"unknown mode {mode}")
    folder = Path(folder).resolve()
    image = compile_model(folder, params_dir)
    arguments = [f"+mode={mode}", f"+n={int(n)}", f"+stop_us={stop_us:g}"]
    log = folder / ("phase_error.txt" if mode == "step" else "ota_current.txt")
    log.unlink(missing_ok=True)
    options["log"] = str(log)
    if mode == "step":
        vcl_log = folder / "vcl.txt"
        vcl_log.unlink(missing_ok=True)
        options["vcl_log"] = str(vcl_log)
    for name, value in options.items():
        arguments.append(f"+{name}={value:g}" if isinstance(value, float) else f"+{name}={value}")
    print(f"sim: {mode} run, N = {n}, " + " ".join(arguments[3:]), flush=True)
    result = _run(["vvp", "-n", str(image)] + arguments, folder, timeout)
    (folder / f"{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise SimError(f"model run failed (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = parse_figures(result.stdout, FIGURES[mode])
    if mode == "step":
        figures["time_s"], figures["error_s"] = read_phase_log(log, int(figures["cycles_logged"]))
        figures["vcl_time_s"], figures["vcl_volts"] = read_phase_log(vcl_log, int(figures["cycles_logged"]))
    else:
        figures["ota_time_s"], figures["ota_amps"] = read_phase_log(log)
    return figures


def _run(command, folder, timeout):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{command[0]} ran past {timeout} s") from None
    except OSError as error:
        raise SimError(f"{command[0]} did not start: {error}") from None
