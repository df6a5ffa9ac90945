"""Loop-gain calibration in the controller's RTL"""

import shutil
import subprocess
from pathlib import Path

import importlib.util
import re
import sys

import pytest

import logic

sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))
_spec = importlib.util.spec_from_file_location("model_loop", Path(__file__).resolve().parent.parent / "model" / "loop.py")
model_loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_loop)

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"


def tools():
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog or vvp is not on PATH, so the RTL cannot be run")
    return iverilog, vvp


def build(folder, top, sources, parameters=()):
    iverilog, _ = tools()
    command = [iverilog, "-g2012", "-I", str(RTL), "-s", top, "-o", str(folder / f"{top}.vvp")]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    built = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder / f"{top}.vvp"


def run(image, *arguments):
    _, vvp = tools()
    ran = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout + ran.stderr, ran.stdout + ran.stderr
    return ran.stdout


# pump code arithmetic
def codes(tmp_path, vectors, constant=109):
    image = build(tmp_path, "gain_code_test", [TB / "gain_code_test.sv", RTL / "stohold_gain_code.sv"],
                  [("GAIN_CONSTANT", constant)])
    (tmp_path / "vectors.txt").write_text("".join(f"{n} {high} {low}\n" for n, high, low in vectors))
    found = []
    for line in run(image, f"+vectors={tmp_path / 'vectors.txt'}").splitlines():
        if line.startswith("code "):
            n, high, low, code, invalid, cycles = (int(field) for field in line.split()[1:])
            found.append((None if invalid else code, cycles))
    assert len(found) == len(vectors)
    return found


def test_code_at_known_counts(tmp_path):
    # vB count, then the sum of the two vcm counts: gains of 100, 57, 136 and 137 periods at N = 20 and 25
    vectors = [(20, 900, 1600), (25, 857, 1600), (25, 936, 1600), (25, 937, 1600), (28, 1009, 1800)]
    expected = [2, 28, 0, 0, 8]
    found = codes(tmp_path, vectors)
    assert [code for code, _ in found] == expected
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert all(cycles == 8 for _, cycles in found)


def test_code_at_both_ends_of_the_gain_range(tmp_path):
    # the plan's gains of 46 periods (ss, N = 20) and 143 (ff, N = 28), and one period either side
    vectors = [(20, 846, 1600), (20, 845, 1600), (20, 847, 1600), (28, 943, 1600), (28, 942, 1600), (28, 944, 1600)]
    # 116 N / gain: 50.4, 51.6 and 49.4 clamp to the top; 22.7, 22.9 and 22.6 give code 3
    expected = [28, 28, 28, 3, 3, 3]
    assert [code for code, _ in codes(tmp_path, vectors, constant=116)] == expected
    # at K = 100: 43.5, 44.4 and 42.6 quarter units; 19.6 and 19.7 round to code 0 and 19.4 clamps there
    expected = [23, 24, 23, 0, 0, 0]
    assert [code for code, _ in codes(tmp_path, vectors, constant=100)] == expected
    assert [model_loop.calibrated_code(n, high, low, 100) for n, high, low in vectors] == expected


def test_one_gain_constant_in_the_rtl():
    defaults = [int(value) for source in ("stohold_ctrl.sv", "stohold_gain_code.sv")
                for value in re.findall(r"parameter\s+int\s+GAIN_CONSTANT\s*=\s*(\d+)", (RTL / source).read_text())]
    assert len(defaults) == 2 and defaults[0] == defaults[1]


def test_code_clamps_both_ways(tmp_path):
    # a gain of 50 asks 54.5 quarter units and one of 200 asks 13.6; a gain of half a period asks thousands
    vectors = [(25, 850, 1600), (25, 1000, 1600), (20, 1000, 1999), (20, 1600, 2000)]
    expected = [28, 0, 28, 0]
    assert [code for code, _ in codes(tmp_path, vectors)] == expected
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors] == expected


def test_code_rounds_halves_up(tmp_path):
    # with K = 61 and N = 20, a gain of 40 periods asks exactly 30.5 quarter units
    vectors = [(20, 840, 1600), (20, 841, 1601), (20, 841, 1600), (20, 839, 1599)]
    expected = [11, 10, 10, 11]
    assert [code for code, _ in codes(tmp_path, vectors, constant=61)] == expected
    assert [logic.pump_code(n, high, low, 61) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 61) for n, high, low in vectors] == expected


def test_gain_that_is_not_positive_is_invalid(tmp_path):
    vectors = [(25, 800, 1600), (25, 700, 1600), (25, 801, 1600)]
    found = codes(tmp_path, vectors)
    assert [code for code, _ in found[:2]] == [None, None]
    assert found[2][0] == 28
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors[:2]] == [None, None]


# ring periods counted through the prescaler
@pytest.mark.parametrize("ring_ps", [1163.0, 1603.7, 2857.1])
@pytest.mark.parametrize("offset_ps", [0.0, 0.3, 0.55, 0.8])
def test_window_holds_the_ring_periods(tmp_path, ring_ps, offset_ps):
    image = build(tmp_path, "ring_count_test", [TB / "ring_count_test.sv", RTL / "stohold_ctrl.sv"])
    text = run(image, f"+ring_ps={ring_ps}", f"+offset_ps={offset_ps * ring_ps}", "+windows=25")
    counts = [int(line.split()[1]) for line in text.splitlines() if line.startswith("window ")]
    periods = 32 * 40e3 / ring_ps
    assert len(counts) == 25
    assert all(abs(count - periods) < 1 for count in counts), (counts, periods)
    assert sum(counts) / len(counts) == pytest.approx(periods, abs=0.05)
