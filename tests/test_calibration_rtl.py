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
    # N = 25, a chord of 100 periods and the lock 0, 50, -50 and 150 periods above vcm, with
    # kappa = 11/64: gains of 108.59, 100, 117.19 and 82.81 at the lock, so 109 N over them
    # is 25.09, 27.25, 23.25 and 32.91 quarter units
    vectors = [(25, 900, 1600), (25, 850, 1500), (25, 950, 1700), (25, 750, 1300)]
    expected = [9, 11, 7, 17]
    found = codes(tmp_path, vectors)
    assert [code for code, _ in found] == expected
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert all(cycles == 8 for _, cycles in found)


def test_correction_lowers_the_gain_of_a_lock_above_vcm(tmp_path):
    # the same chord of 100 with the lock 150 periods above vcm or 150 below: 32.91 and
    # 20.28 quarter units, where the chord alone asks 27.25 for both
    vectors = [(25, 750, 1300), (25, 1050, 1900)]
    assert [code for code, _ in codes(tmp_path, vectors)] == [17, 4]
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == [17, 4]
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors] == [17, 4]


def test_code_at_both_ends_of_the_gain_range(tmp_path):
    # the plan's chords of 46 periods (ss, N = 20) and 143 (ff, N = 28), the lock at vcm, and
    # one period either side: 116 N / (1.0859 chord) is 46.4, 47.4 and 45.4, then 20.9, 21.0 and 20.8
    vectors = [(20, 686, 1280), (20, 685, 1280), (20, 687, 1280), (28, 1039, 1792), (28, 1038, 1792), (28, 1040, 1792)]
    expected = [30, 31, 29, 5, 5, 5]
    assert [code for code, _ in codes(tmp_path, vectors, constant=116)] == expected
    assert [model_loop.calibrated_code(n, high, low, 116) for n, high, low in vectors] == expected
    # at K = 80: 32.0, 32.7 and 31.3 quarter units, then 14.4, 14.5 and 14.3, which clamp to code 0
    expected = [16, 17, 15, 0, 0, 0]
    assert [code for code, _ in codes(tmp_path, vectors, constant=80)] == expected
    assert [logic.pump_code(n, high, low, 80) for n, high, low in vectors] == expected


def test_one_gain_constant_in_the_rtl():
    defaults = [int(value) for source in ("stohold_ctrl.sv", "stohold_gain_code.sv")
                for value in re.findall(r"parameter\s+int\s+GAIN_CONSTANT\s*=\s*(\d+)", (RTL / source).read_text())]
    assert len(defaults) == 2 and defaults[0] == defaults[1]


def test_every_copy_has_the_rtl_curvature_and_range():
    text = (RTL / "stohold_gain_code.sv").read_text()
    found = {name: int(re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+);", text).group(1))
             for name in ("CURVE", "LOW_QUARTERS", "HIGH_QUARTERS")}
    assert found == {"CURVE": 11, "LOW_QUARTERS": 16, "HIGH_QUARTERS": 47}
    for copy in (logic, model_loop):
        assert (copy.CURVE, copy.LOW_QUARTERS, copy.HIGH_QUARTERS) == (11, 16, 47)


def test_code_clamps_both_ways(tmp_path):
    # with the lock at vcm, N = 25: a chord of 50 asks 50.2 quarter units and one of 200 asks
    # 12.5; 47.3 and 15.98 round onto the ends, and a chord of half a period asks thousands
    vectors = [(25, 850, 1600), (25, 1000, 1600), (20, 640, 1279), (25, 853, 1600), (25, 957, 1600)]
    expected = [31, 0, 31, 31, 0]
    assert [code for code, _ in codes(tmp_path, vectors)] == expected
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors] == expected
    # just inside: 46.47 and 16.51 quarter units
    vectors = [(25, 854, 1600), (25, 952, 1600)]
    assert [code for code, _ in codes(tmp_path, vectors)] == [30, 1]
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors] == [30, 1]


def test_code_rounds_halves_up(tmp_path):
    # with K = 61 and N = 20, a chord of 40 periods with the lock halfway to vB gains 40 at the
    # lock and asks exactly 30.5 quarter units; one more vB period asks 29.7
    vectors = [(20, 660, 1240), (20, 661, 1240)]
    expected = [15, 14]
    assert [code for code, _ in codes(tmp_path, vectors, constant=61)] == expected
    assert [logic.pump_code(n, high, low, 61) for n, high, low in vectors] == expected
    assert [model_loop.calibrated_code(n, high, low, 61) for n, high, low in vectors] == expected


def test_gain_that_is_not_positive_is_invalid(tmp_path):
    # no chord, a falling one, and a chord of 10 with the lock 396 periods above vcm, where
    # the gain at the lock is 10.86 - 68.06 periods
    vectors = [(25, 800, 1600), (25, 700, 1600), (28, 510, 1000), (25, 801, 1600)]
    found = codes(tmp_path, vectors)
    assert [code for code, _ in found[:3]] == [None, None, None]
    assert found[3][0] == 31
    assert [logic.pump_code(n, high, low, 109) for n, high, low in vectors[:3]] == [None, None, None]
    assert [model_loop.calibrated_code(n, high, low, 109) for n, high, low in vectors[:3]] == [None, None, None]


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
