"""Model parameter sets and their include file"""

import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.append(str(MODEL))
import params  # noqa: E402

STAND_IN = Path(__file__).resolve().parent / "cases" / "params_stand_in.json"
TYPICAL = MODEL / "params_tt.json"


def simple():
    """A set whose tables give round answers."""
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27, "fref": 25e6,
        "r1": 6.8e3, "c1": 100e-12, "c2": 4.2e-12, "ccl": 12e-12,
        "icp": [(16 + code) * 2.5e-6 for code in range(32)], "alpha": 4, "q_main": -2e-15, "q_comp": 1e-15,
        "t_reset": 200e-12, "t_cut": 3e-9, "gcl": 8e-6,
        "ota": {"vcl": [0.5, 1.0, 1.2], "amps": [-1e-6, 2e-6, 3e-6]},
        "leak": 1e-6, "vcm": 0.85, "div_delay": 300e-12,
        "bands": [{"volts": [0.5, 1.0, 1.5], "hz": [100e6 * (band + 1), 200e6 * (band + 1), 250e6 * (band + 1)]}
                  for band in range(8)],
    }


def run_include(tmp_path, set_, lines):
    """Compile a module around the include with Icarus and return its printed values."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog or vvp is not on PATH, so the include cannot be checked")
    params.write_svh(set_, tmp_path / "params.svh")
    displays = "\n".join(f'    $display("%0.9e", {line});' for line in lines)
    (tmp_path / "top.sv").write_text(
        "module top;\n`include \"params.svh\"\n  initial begin\n" + displays + "\n    $finish;\n  end\nendmodule\n")
    built = subprocess.run([iverilog, "-g2012", "-o", "top.vvp", "top.sv"], cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stdout + built.stderr
    ran = subprocess.run([vvp, "-n", "top.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = [float(line) for line in ran.stdout.splitlines() if not line.startswith(("top.sv", "VCD"))]
    assert len(values) == len(lines), ran.stdout
    return values


# loading
def test_stand_in_loads():
    loaded = params.load(STAND_IN)
    assert loaded["corner"] == "tt"
    assert loaded["icp"][12] == pytest.approx(70e-6)
    assert loaded["bands"][4]["hz"][0] == pytest.approx(615e6 * (1 + 0.54 * (0.4 - 0.85)))


def test_committed_include_is_current():
    rendered = params.render(params.load(TYPICAL))
    assert (MODEL / "params_tt.svh").read_text() == rendered


def test_first_line_names_generator_and_corner():
    first = params.render(simple()).splitlines()[0]
    assert "model/params.py" in first and "tt corner" in first


def test_source_is_accepted():
    set_ = simple() | {"source": "model bench, tt"}
    assert params.validate(set_)["source"] == "model bench, tt"


# garbled sets
def broken(change):
    set_ = copy.deepcopy(simple())
    change(set_)
    return set_


@pytest.mark.parametrize("change", [
    lambda s: s.pop("gcl"),
    lambda s: s.pop("corner"),
    lambda s: s["ota"].pop("amps"),
    lambda s: s["bands"][3].pop("hz"),
    lambda s: s.update(extra=1.0),
    lambda s: s.update(icp=s["icp"][:7]),
    lambda s: s.update(icp=s["icp"][:31]),
    lambda s: s.update(icp=s["icp"] + [125e-6]),
    lambda s: s.update(bands=s["bands"][:7]),
    lambda s: s["bands"][2]["hz"].pop(),
    lambda s: s["ota"]["amps"].append(0.0),
    lambda s: s.update(r1=float("nan")),
    lambda s: s.update(leak=float("inf")),
    lambda s: s["icp"].__setitem__(2, float("nan")),
    lambda s: s["bands"][5]["hz"].__setitem__(1, float("inf")),
    lambda s: s["bands"][1].update(volts=[0.5, 0.5, 1.5]),
    lambda s: s["bands"][6].update(volts=[0.5, 1.5, 1.0]),
    lambda s: s["ota"].update(vcl=[1.2, 1.0, 0.5]),
    lambda s: s.update(c1="100p"),
    lambda s: s.update(alpha=True),
    lambda s: s.update(c2=0.0),
    lambda s: s.update(corner=3),
    lambda s: s["icp"].__setitem__(0, -10e-6),
    lambda s: s.update(bands=[None] * 8),
    lambda s: s["bands"].__setitem__(2, {}),
])
def test_garbled_set_raises(change):
    with pytest.raises(params.ParamsError):
        params.validate(broken(change))


def test_unreadable_files_raise(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(json.dumps(simple())[:-20])
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "cut.json")
    (tmp_path / "nan.json").write_text(json.dumps(simple()).replace('"vcm": 0.85', '"vcm": NaN'))
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "nan.json")


# command line
def test_command_line(tmp_path):
    script = MODEL / "params.py"
    done = subprocess.run([sys.executable, script, TYPICAL, tmp_path / "out.svh"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out.svh").read_text() == (MODEL / "params_tt.svh").read_text()
    (tmp_path / "bad.json").write_text(json.dumps(broken(lambda s: s.pop("leak"))))
    done = subprocess.run([sys.executable, script, tmp_path / "bad.json", tmp_path / "bad.svh"], capture_output=True, text=True)
    assert done.returncode != 0 and "leak" in done.stderr
    assert not (tmp_path / "bad.svh").exists()


# include in Icarus
def test_include_constants(tmp_path):
    values = run_include(tmp_path, simple(), ["P_FREF", "P_R1", "P_C2", "P_ALPHA", "P_Q_MAIN", "P_Q_COMP",
                                              "P_T_RESET", "P_T_CUT", "P_GCL", "P_LEAK", "P_VCM", "P_DIV_DELAY",
                                              "P_VDD", "P_C1", "P_CCL"])
    assert values == pytest.approx([25e6, 6.8e3, 4.2e-12, 4, -2e-15, 1e-15, 200e-12, 3e-9, 8e-6, 1e-6, 0.85,
                                    300e-12, 1.8, 100e-12, 12e-12], rel=1e-9)


def test_include_pump_codes(tmp_path):
    values = run_include(tmp_path, simple(), [f"icp_amps({code})" for code in (0, 31, 3, 4, 32)])
    assert values == pytest.approx([40e-6, 117.5e-6, 47.5e-6, 50e-6, 0.0], rel=1e-9, abs=1e-15)


def test_three_bit_pump_is_accepted_but_not_rendered():
    set_ = simple()
    set_["icp"] = [(20 + 4 * code) * 2.5e-6 for code in range(8)]
    assert params.validate(set_)["icp"][7] == pytest.approx(120e-6)
    with pytest.raises(params.ParamsError):
        params.render(set_)


def test_include_tuning_curves(tmp_path):
    points = [(0, 0.75), (2, 0.75), (7, 1.25), (1, 2.0), (3, 0.25), (5, -1.0), (4, 1.0), (6, 0.5)]
    values = run_include(tmp_path, simple(), [f"tune_hz({band}, {volts})" for band, volts in points])
    expected = [150e6, 450e6, 1800e6, 600e6, 200e6, 0.0, 1000e6, 700e6]
    assert values == pytest.approx(expected, rel=1e-9, abs=1e-3)


def test_include_ota_curve(tmp_path):
    points = [0.75, 1.1, 0.2, 2.0, 0.5, 1.2, 1.0]
    values = run_include(tmp_path, simple(), [f"ota_amps({volts})" for volts in points])
    assert values == pytest.approx([0.5e-6, 2.5e-6, -1e-6, 3e-6, -1e-6, 3e-6, 2e-6], rel=1e-9, abs=1e-15)


def test_stand_in_include_compiles(tmp_path):
    values = run_include(tmp_path, params.load(STAND_IN), ["tune_hz(4, 0.85)", "ota_amps(0.85)", "icp_amps(12)"])
    assert values == pytest.approx([615e6, 0.0, 70e-6], rel=1e-6, abs=1e-15)


# parameter sets that hold some bands only
def test_missing_bands_are_accepted():
    set_ = simple()
    set_["bands"] = [None] * 5 + [set_["bands"][5]] + [None] * 2
    loaded = params.validate(set_)
    assert loaded["bands"][0] is None and loaded["bands"][5]["hz"][1] == pytest.approx(1200e6)


def test_include_stops_on_a_missing_band(tmp_path):
    set_ = simple()
    set_["bands"][2] = None
    assert run_include(tmp_path, set_, ["tune_hz(3, 1.0)"]) == pytest.approx([800e6])
    params.write_svh(set_, tmp_path / "params.svh")
    (tmp_path / "top.sv").write_text(
        "module top;\n`include \"params.svh\"\n  initial begin\n    $display(\"%0.9e\", tune_hz(2, 1.0));\n"
        "    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", "top.vvp", "top.sv"], cwd=tmp_path, check=True)
    ran = subprocess.run(["vvp", "-n", "top.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "band 2 has no tuning table" in ran.stdout + ran.stderr
    assert ran.returncode != 0
