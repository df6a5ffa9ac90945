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
