"""Pump code measurements against currents with known answers"""

import numpy as np
import pytest

import blocks
import measure
import pfd
import pump_codes

UNIT = 2.5e-6
QUARTERS = [blocks.FIXED_QUARTERS + code for code in blocks.CORE_CODES]


def ideal(alpha=4.0):
    icp = [q * UNIT for q in QUARTERS]
    return icp, [current / alpha for current in icp]


# unit and code figures
def test_unit_of_an_ideal_pump():
    icp, _ = ideal()
    assert pfd.code_unit(QUARTERS, icp) == pytest.approx(UNIT, rel=1e-12)


def test_unit_is_a_fit_through_zero():
    # every code one quarter high: the slope is (17 ... 48) / (16 ... 47) weighted by q
    icp = [(q + 1) * UNIT for q in QUARTERS]
    q = np.array(QUARTERS, float)
    assert pfd.code_unit(QUARTERS, icp) == pytest.approx(UNIT * (q @ (q + 1)) / (q @ q), rel=1e-12)


def test_ideal_pump_has_no_error_or_spread():
    figures = pfd.code_figures(QUARTERS, *ideal())
    assert figures["error"] == pytest.approx(0, abs=1e-12)
    assert figures["spread"] == pytest.approx(0, abs=1e-12)
    assert figures["alpha"] == pytest.approx([4.0] * len(QUARTERS))


def test_a_doubled_quarter_group_is_a_large_error():
    # icp[0]'s group giving two quarters instead of one
    icp = [(q + (code & 1)) * UNIT for q, code in zip(QUARTERS, blocks.CORE_CODES)]
    figures = pfd.code_figures(QUARTERS, icp, [current / 4 for current in icp])
    assert figures["error"] > 0.03
    assert figures["spread"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("index", [0, len(QUARTERS) - 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_in_either_place_and_sign(index, sign):
    icp, icomp = ideal()
    icp[index] *= 1 + sign * 0.02
    low = list(icp)
    low[len(low) // 2] *= 1 + sign * 0.005
    figures = pfd.code_figures(QUARTERS, low, icomp)
    assert figures["worst_quarters"] == QUARTERS[index]
    assert figures["error"] == pytest.approx(0.02, rel=0.1)


@pytest.mark.parametrize("first,last", [(3.9, 4.1), (4.1, 3.9)])
def test_ratio_spread_in_both_orders(first, last):
    icp, _ = ideal()
    alphas = [4.0] * len(icp)
    alphas[0], alphas[-1] = first, last
    figures = pfd.code_figures(QUARTERS, icp, [current / alpha for current, alpha in zip(icp, alphas)])
    assert figures["spread"] == pytest.approx(0.2 / np.mean(alphas), rel=1e-9)


def test_compensation_pump_at_half_its_share_is_a_spread():
    icp, icomp = ideal()
    icomp[5] /= 2
    assert pfd.code_figures(QUARTERS, icp, icomp)["spread"] > 0.9


@pytest.mark.parametrize("icp", [
    [],
    [UNIT * 20],
    [UNIT * 20, float("nan")],
    [UNIT * 20, 0.0],
    [UNIT * 20, -UNIT * 21],
])
def test_missing_or_garbled_currents_raise(icp):
    with pytest.raises(measure.MeasureError):
        pfd.code_unit(QUARTERS[:max(len(icp), 2)], icp)


def test_codes_and_currents_of_different_lengths_raise():
    icp, icomp = ideal()
    with pytest.raises(measure.MeasureError):
        pfd.code_figures(QUARTERS, icp[:-1], icomp)
    with pytest.raises(measure.MeasureError):
        pfd.code_figures(QUARTERS, icp, icomp[:-1])


def test_repeated_codes_raise():
    with pytest.raises(measure.MeasureError):
        pfd.code_unit([20, 20, 21], [50e-6, 50e-6, 52.5e-6])


# reading the code run
def printed(main_up, main_dn, comp_up, comp_dn):
    lines = []
    for step, values in enumerate(zip(main_up, main_dn, comp_up, comp_dn)):
        for name, value in zip(("main_up", "main_dn", "comp_up", "comp_dn"), values):
            lines.append(f"{name}_{step}          =  {value:.6e} from=  1.0e-06 to=  1.2e-06")
    return "\n".join(lines) + "\n"


def test_readings_take_drawn_current_as_positive():
    text = printed([50e-6, 52e-6], [-49e-6, -52.6e-6], [12.5e-6, 13e-6], [-12.4e-6, -13.2e-6])
    found = blocks.code_readings(text, 2)
    assert found["icp"] == pytest.approx([49.5e-6, 52.3e-6])
    assert found["icomp"] == pytest.approx([12.45e-6, 13.1e-6])
    assert found["main_dn"] == pytest.approx([49e-6, 52.6e-6])


def test_readings_with_a_failed_measure_raise():
    text = printed([50e-6, 52e-6], [-49e-6, -52e-6], [12.5e-6, 13e-6], [-12.4e-6, -13e-6])
    text = "\n".join(line for line in text.splitlines() if not line.startswith("comp_dn_1"))
    text += "\nmeas tran comp_dn_1 avg i(vcl_dn) from=1e-06 to=1.2e-06 failed!\n"
    with pytest.raises(blocks.BenchError):
        blocks.code_readings(text, 2)


def test_readings_with_a_garbled_value_raise():
    text = printed([50e-6], [-49e-6], [12.5e-6], [-12.4e-6]).replace("5.000000e-05", "5.0e-0x")
    with pytest.raises(blocks.BenchError):
        blocks.code_readings(text, 1)


def test_readings_of_a_dead_pump_raise():
    text = printed([50e-6, 0.0], [-49e-6, 0.0], [12.5e-6, 13e-6], [-12.4e-6, -13e-6])
    with pytest.raises(blocks.BenchError):
        blocks.code_readings(text, 2)


def test_readings_of_no_steps_raise():
    with pytest.raises(blocks.BenchError):
        blocks.code_readings("", 0)


# code steps
def test_code_sources_step_every_bit():
    text = blocks.code_sources([0, 1, 28], 1e-6, 1.8)
    sources = {line.split()[0]: line for line in text.splitlines()}
    assert set(sources) == {f"vc{bit}" for bit in range(blocks.PUMP_BITS)}
    assert sources["vc2"] == "vc2 c2 0 pwl(0.0000e+00 0.0 1.0000e-06 0.0 1.0010e-06 0.0 2.0000e-06 0.0 2.0010e-06 1.8 3.0000e-06 1.8)"
    assert sources["vc0"] == "vc0 c0 0 pwl(0.0000e+00 0.0 1.0000e-06 0.0 1.0010e-06 1.8 2.0000e-06 1.8 2.0010e-06 0.0 3.0000e-06 0.0)"


def test_hold_lengthens_only_for_the_small_groups():
    assert blocks.settled_hold([0, 4, 28], 300e-9) == 300e-9
    assert blocks.settled_hold([0, 4, 28, 2], 300e-9) == blocks.SMALL_GROUP_HOLD
    assert blocks.settled_hold([1], 2e-6) == 2e-6


# table of the bench outside CI
def test_code_table_uses_the_fitted_unit():
    codes = [0, 15, 31]
    icp = [(blocks.FIXED_QUARTERS + code) * UNIT for code in codes]
    icp[1] *= 1.01
    dc = {"icp": icp, "icomp": [current / 4 for current in icp], "main_up": icp, "main_dn": icp}
    charge = {code: {"main": (4e-15, 50e-6), "comp": (1e-15, 12.5e-6)} for code in codes}
    rows, unit = pump_codes.code_table(codes, dc, charge)
    assert unit == pytest.approx(pfd.code_unit([16, 31, 47], icp))
    assert rows[1]["unit_error"] == pytest.approx(max(abs(row["unit_error"]) for row in rows))
    assert rows[0]["net"] == pytest.approx(0, abs=1e-15)


# unit against R1
LPF = """.subckt lpf vctrl vcm vb rst rstb psel pselb vss
XR1 vz vctrl vss sky130_fd_pr__res_high_po_1p41 l=28.3 mult=1 m=1
XC1 vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=55 m=55
.ends
"""


def test_filter_resistor_from_the_netlist():
    assert pump_codes.filter_resistor("* cells\n" + LPF) == ("sky130_fd_pr__res_high_po_1p41", 28.3)


@pytest.mark.parametrize("text", ["", LPF.replace("XR1", "XR9"), LPF.replace(".subckt lpf", ".subckt ota")])
def test_filter_resistor_missing_raises(text):
    with pytest.raises(blocks.BenchError):
        pump_codes.filter_resistor(text)


def unit_print(up, dn, r1_current):
    return f"i(vout_up) = {up:.6e}\ni(vout_dn) = {dn:.6e}\ni(vr1b) = {r1_current:.6e}\n"


def test_unit_reading_of_known_currents():
    found = pump_codes.unit_reading(unit_print(50e-6, -52e-6, 0.1 / 6800), 1.8)
    assert found["unit"] == pytest.approx(51e-6 / 16)
    assert found["r1"] == pytest.approx(6800)
    assert found["unit_r1_per_vdd"] == pytest.approx(51e-6 / 16 * 6800 / 1.8)


@pytest.mark.parametrize("text", [
    "",
    unit_print(50e-6, -50e-6, 1e-5).replace("i(vr1b)", "i(vr1a)"),
    unit_print(50e-6, -50e-6, 1e-5).replace("5.000000e-05", "5.0e-0q", 1),
    unit_print(50e-6, 50e-6, 1e-5),
    unit_print(50e-6, -50e-6, -1e-5),
])
def test_unit_reading_of_missing_or_garbled_output_raises(text):
    with pytest.raises(blocks.BenchError):
        pump_codes.unit_reading(text, 1.8)
