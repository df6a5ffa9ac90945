"""The datasheet's row table from known values"""

import pytest

import datasheet_rows
from datasheet_rows import RowsError

LIMITS = '''
[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 100
unit = "ps"
about = "Static phase error"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 0.5
max = 2.0
unit = "MHz"
about = "Crossover"

[[spec]]
name = "holdover_step"
figure = "holdover.step_pct"
stretch = true
unit = "%"
about = "Step"
'''
CONFIG = '''include = "signoff/x.limits.toml"

[[spec]]
name = "pfd_reset"
figure = "pfd.reset_ps"
min = 150
max = 300
unit = "ps"
about = "Overlap"
'''
VALUES = """row,where,value,unit,netlist
static_phase_error,tt,6.3,ps,schematic
static_phase_error,ss,39.6,ps,schematic
static_phase_error,ff,13.2,ps,schematic
bandwidth,tt,1.1,MHz,schematic
bandwidth,ss,0.7,MHz,schematic
bandwidth,ff,1.55,MHz,schematic
holdover_step,tt,0.3,%,schematic
holdover_step,ss,0.2,%,schematic
holdover_step,ff,0.45,%,schematic
pfd_reset,tt,206,ps,schematic
pfd_reset,ss temp=-40,278,ps,schematic
pfd_reset,ss temp=125,258,ps,schematic
pfd_reset,ff,164,ps,schematic
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "x.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    return tmp_path


def rows_of(project):
    rows = datasheet_rows.read_rows(project / "signoff" / "x.toml", project)
    return rows, datasheet_rows.read_values(project / "values.csv")


def test_rows_follow_the_include_in_order(project):
    rows, _ = rows_of(project)
    assert [row["name"] for row in rows] == ["static_phase_error", "bandwidth", "holdover_step", "pfd_reset"]


def test_table_gives_each_corner_and_the_least_margin(project):
    text = datasheet_rows.table(*rows_of(project))
    assert "     - ≤ 100 ps\n     - 6.3\n     - 39.6\n     - 13.2\n     - 60.4 ps" in text
    # the crossover's least margin is ss's 0.2 MHz above 0.5, not ff's 0.45 under 2
    assert "     - 1.1\n     - 0.7\n     - 1.55\n     - 0.2 MHz" in text
    assert "reported" in text and "(stretch)" not in text.split("holdover_step")[0]
    assert "PFD bench, schematic" in text


@pytest.mark.parametrize("first, second", [("278", "258"), ("258", "278")])
def test_worst_of_two_ends_in_either_order(project, first, second):
    text = VALUES.replace("ss temp=-40,278", f"ss temp=-40,{first}").replace("ss temp=125,258", f"ss temp=125,{second}")
    (project / "values.csv").write_text(text)
    table = datasheet_rows.table(*rows_of(project))
    assert "278 (worst of 2)" in table
    assert "     - 14 ps" in table


def test_worst_picks_the_nearer_limit_of_a_window():
    row = {"min": 150, "max": 300}
    assert datasheet_rows.worst(row, [165, 290]) == 290
    assert datasheet_rows.worst(row, [290, 165]) == 290
    assert datasheet_rows.worst(row, [155, 290]) == 155
    assert datasheet_rows.worst({}, [0.2, 0.45]) == 0.45


def test_a_row_without_values_fails(project):
    (project / "values.csv").write_text("\n".join(line for line in VALUES.splitlines() if "bandwidth" not in line))
    with pytest.raises(RowsError, match="bandwidth has no value"):
        datasheet_rows.table(*rows_of(project))


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nbandwidth,tt,fast\n", "gives 'fast'"),
    ("row,where,value\nbandwidth,corner9,1.0\n", "not at a corner"),
    ("name,value\nbandwidth,1.0\n", "no row, where and value"),
    ("", "no row, where and value"),
])
def test_garbled_values_fail(project, text, message):
    (project / "values.csv").write_text(text)
    with pytest.raises(RowsError, match=message):
        datasheet_rows.read_values(project / "values.csv")


def test_a_row_of_an_unknown_bench_fails(project):
    rows, values = rows_of(project)
    rows[0]["figure"] = "scope.spe_ps"
    with pytest.raises(RowsError, match="bench scope"):
        datasheet_rows.table(rows, values)


def test_a_count_has_no_margin(project):
    rows, values = rows_of(project)
    rows.append({"name": "lock_corners", "figure": "loop.locked", "min": 1, "about": "Lock"})
    values["lock_corners"] = {"tt": [1.0], "ss": [1.0], "ff": [1.0]}
    rows.append({"name": "comp_ratio", "figure": "model.comp_ratio", "min": 20, "about": "Ratio"})
    values["comp_ratio"] = {"tt": [39.64], "ss": [38.32], "ff": [39.71]}
    text = datasheet_rows.table(rows, values)
    assert "     - 1\n     - 1\n     - 1\n     - count or flag" in text
    assert "     - 18.32\n" in text


def test_statistic_row_reads_its_corner_and_both_bounds(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value\nspread,"tt, 3sigma of 30 samples",-0.1,ps\nspread,"tt, 3sigma of 30 samples",8.8,ps\n')
    values = datasheet_rows.read_values(path)
    assert values == {"spread": {"tt": [-0.1, 8.8]}}
    assert datasheet_rows.worst({"max": 6.4}, values["spread"]["tt"]) == 8.8
    assert datasheet_rows.worst({"max": 6.4}, [8.8, -0.1]) == 8.8
