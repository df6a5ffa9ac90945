"""Parsing of the logic bench"""

import pytest

import logic

TESTBENCH = """case cold_n25: pass (band 4, icp 3, lock 8.24 us, vctrl 0.876 V)
failures = 2
holdover_entry_ref = 0.4960
relock = 1
cal_fail_flagged = 0
assert_failures = 0
"""

STAT_MAPPED = """
=== stohold_ctrl ===

        +----------Local Count, excluding submodules.
        |
      388 wires
       17 ports
      395 cells
        7   43.792   sky130_fd_sc_hd__a31oi_1
       30   750.72   sky130_fd_sc_hd__dfrtn_1
       67 1.68E+03   sky130_fd_sc_hd__dfrtp_1

   Chip area for module '\\stohold_ctrl': 4330.403200
"""


# figures
def test_figures_of_the_testbench():
    found = logic.parse_figures(TESTBENCH, logic.TESTBENCH_FIGURES)
    assert found == {"failures": 2, "holdover_entry_ref": 0.496, "relock": 1, "cal_fail_flagged": 0,
                     "assert_failures": 0}


def test_other_lines_are_ignored():
    found = logic.parse_figures("cells = 12\nreset_unknowns = 3\n", ("reset_unknowns",))
    assert found == {"reset_unknowns": 3}


@pytest.mark.parametrize("text", [
    TESTBENCH.replace("relock = 1\n", ""),
    TESTBENCH.replace("relock = 1", "relock = one"),
    TESTBENCH.replace("relock = 1", "relock = nan"),
    TESTBENCH + "failures = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse_figures(text, logic.TESTBENCH_FIGURES)


# synthesis report
def test_cell_counts_of_a_mapped_design():
    counts = logic.parse_cell_counts(STAT_MAPPED)
    assert counts == {"sky130_fd_sc_hd__a31oi_1": 7, "sky130_fd_sc_hd__dfrtn_1": 30, "sky130_fd_sc_hd__dfrtp_1": 67}
    assert logic.latch_cells(counts) == []
    assert logic.foreign_cells(counts) == []


def test_latches_and_unmapped_cells_are_found():
    text = STAT_MAPPED.replace("sky130_fd_sc_hd__a31oi_1", "sky130_fd_sc_hd__dlxtp_1") + "        2   $_DLATCH_P_\n"
    counts = logic.parse_cell_counts(text)
    assert logic.latch_cells(counts) == ["$_DLATCH_P_", "sky130_fd_sc_hd__dlxtp_1"]
    assert logic.foreign_cells(counts) == ["$_DLATCH_P_"]


def test_delay_cells_are_not_latches():
    counts = {"sky130_fd_sc_hd__dlygate4sd3_1": 2, "sky130_fd_sc_hd__dlymetal6s2s_1": 1}
    assert logic.latch_cells(counts) == []


def test_last_module_listing_is_read():
    text = "=== early ===\n  5   sky130_fd_sc_hd__inv_1\n" + STAT_MAPPED
    assert "sky130_fd_sc_hd__inv_1" not in logic.parse_cell_counts(text)


@pytest.mark.parametrize("text", ["", "=== stohold_ctrl ===\n   17 ports\n  395 cells\n"])
def test_report_without_cells_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_cell_counts(text)


# calibration count log
COUNT_LOG = """constant 109
window cold_n25 25 6 vcm 802 802.4300
window cold_n25 25 6 vb 906 906.6500
window cold_n25 25 6 vcm 803 802.4300
code cold_n25 25 6 8
window gain_low 25 6 vcm 802 802.4300
window gain_low 25 6 vb 844 843.5200
window gain_low 25 6 vcm 802 802.4300
code gain_low 25 6 31
"""


def test_count_log_is_read():
    constant, windows, codes = logic.parse_count_log(COUNT_LOG)
    assert constant == 109 and len(windows) == 6 and len(codes) == 2
    assert windows[1] == {"case": "cold_n25", "n": 25, "band": 6, "level": "vb", "count": 906, "expected": 906.65}
    assert codes[1]["code"] == 31 and [window["count"] for window in codes[1]["windows"]] == [802, 844, 802]


def test_calibration_is_judged():
    judged = logic.judge_calibration(COUNT_LOG)
    # chords of 103.5 and 42 periods, 112.8 and 45.9 at the lock 2.5 and 2 periods under vcm,
    # give 24.2 and 59.3 quarter units: codes 8 and 31
    assert judged["cal_window_error"] == pytest.approx(0.65)
    assert judged["worst_window"]["case"] == "cold_n25" and judged["worst_window"]["level"] == "vb"
    assert judged["cal_windows"] == 6 and judged["cal_codes"] == 2 and judged["cal_code_errors"] == 0


def test_short_window_and_wrong_code_are_found_in_either_order():
    lines = COUNT_LOG.replace("vb 906 906.6500", "vb 880 906.6500").splitlines()
    for order in (lines, lines[:1] + lines[5:] + lines[1:5]):
        judged = logic.judge_calibration("\n".join(order) + "\n")
        assert judged["cal_window_error"] == pytest.approx(26.65)
        assert judged["worst_window"]["case"] == "cold_n25" and judged["worst_window"]["level"] == "vb"
        # a chord of 77.5 periods, 84.6 at the lock, gives 32.2 quarter units, code 16 and not the logged 8
        assert judged["cal_code_errors"] == 1 and "cold_n25" in judged["wrong_codes"][0]


def test_windows_without_a_code_are_judged_alone():
    text = COUNT_LOG + "window falling_gain 25 6 vcm 802 802.4300\nwindow falling_gain 25 6 vb 744 744.2000\n"
    judged = logic.judge_calibration(text)
    assert judged["cal_windows"] == 8 and judged["cal_codes"] == 2


@pytest.mark.parametrize("text", [
    "",
    COUNT_LOG.replace("constant 109\n", ""),
    COUNT_LOG.replace("constant 109", "constant zero"),
    COUNT_LOG.replace("constant 109", "constant 0"),
    COUNT_LOG + "constant 109\n",
    COUNT_LOG.replace("vb 906 906.6500", "vb 906"),
    COUNT_LOG.replace("vb 906 906.6500", "vb 906 nan"),
    COUNT_LOG.replace("vb 906 906.6500", "vb 9o6 906.6500"),
    COUNT_LOG.replace("vb 906", "vh 906"),
    COUNT_LOG.replace("code gain_low 25 6 31", "code gain_low 25 6"),
    COUNT_LOG.replace("window gain_low 25 6 vb 844 843.5200\n", ""),
    COUNT_LOG.replace("code gain_low 25 6 31", "code gain_low 20 6 31"),
    COUNT_LOG + "lock cold_n25 12.5\n",
    "constant 109\n",
    "constant 109\nwindow cold_n25 25 6 vcm 802 802.4300\n",
])
def test_missing_or_garbled_count_log_fails(text):
    with pytest.raises(logic.LogicError):
        logic.judge_calibration(text)
