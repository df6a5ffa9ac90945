"""Pump code table chooser and its data against cases with known answers"""

import copy
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = load("icp_table", ROOT / "rtl" / "icp_table.py")
data_module = load("icp_data", ROOT / "rtl" / "icp_data.py")

CURRENTS = [(5 + code) * 10e-6 for code in range(8)]
BAND_RATIO = 1.07


def record(speed=1.0, gain_share=0.6, r1=6.8e3):
    """A ring whose band b runs at 560 MHz x 1.07^b x speed at vcm, tuning gain_share of its
    frequency per volt, on the nominal filter, integrator and OTA."""
    volts = np.array([0.5, 0.85, 1.2])
    bands = np.array([[560e6 * BAND_RATIO ** band * speed * (1 + gain_share * (level - 0.85)) for level in volts]
                      for band in range(8)])
    return {"vdd": 1.8, "volts": volts, "bands": bands, "pump": np.array(CURRENTS), "comp": np.array(CURRENTS) / 4,
            "vcm": 0.85, "r1": r1, "c1": 100e-12, "c2": 4.2e-12, "ccl": 17e-12, "gcl": 10e-6}


def results_of(records, ratio, band):
    return {code: [table.loop_point(one, ratio, band, code) for one in records] for code in table.CODES}


def inside(point):
    return table.FC_LOW <= point["fc"] <= table.FC_HIGH and point["margin"] >= table.MARGIN_MIN


# one point's loop
def test_loop_point_gain_and_product():
    point = table.loop_point(record(), 25, 4, 3)
    target = 625e6
    assert point["vctrl"] == pytest.approx(0.85 + (target / (560e6 * BAND_RATIO ** 4) - 1) / 0.6, abs=1e-3)
    assert point["kvco"] == pytest.approx(560e6 * BAND_RATIO ** 4 * 0.6, rel=1e-3)
    assert point["product"] == pytest.approx(CURRENTS[3] * point["kvco"] / 25, rel=1e-9)


def test_crossover_rises_with_code_and_gain():
    slow, fast = record(gain_share=0.4), record(gain_share=0.8)
    assert table.loop_point(slow, 25, 4, 6)["fc"] > table.loop_point(slow, 25, 4, 1)["fc"]
    assert table.loop_point(fast, 25, 4, 3)["fc"] > 1.5 * table.loop_point(slow, 25, 4, 3)["fc"]


# choice of one entry's code
def test_a_band_reached_at_two_gains_gets_a_code_that_holds_both():
    slow, fast = record(gain_share=0.35, r1=7.5e3), record(gain_share=0.75, r1=6.2e3)
    alone = [table.choose(results_of([one], 25, 4))[0] for one in (slow, fast)]
    code, kept = table.choose(results_of([slow, fast], 25, 4))
    assert alone[0] != alone[1]
    assert kept
    assert all(inside(point) for point in results_of([slow, fast], 25, 4)[code])
    assert alone[1] <= code <= alone[0]


def test_choice_does_not_depend_on_the_points_order():
    points = [record(gain_share=0.35), record(gain_share=0.75), record(gain_share=0.55)]
    codes = {table.choose(results_of(order, 25, 4))[0] for order in (points, points[::-1], points[1:] + points[:1])}
    assert len(codes) == 1


def test_the_centred_code_is_taken_among_those_inside():
    def fake(fc):
        return {"fc": fc, "margin": 60.0}
    results = {0: [fake(0.6e6), fake(0.9e6)], 1: [fake(1.0e6), fake(1.5e6)], 2: [fake(1.4e6), fake(2.1e6)]}
    assert table.choose(results) == (1, True)
    # the same values with the two points swapped
    assert table.choose({code: points[::-1] for code, points in results.items()}) == (1, True)


def test_with_no_code_inside_the_least_outside_is_taken_and_flagged():
    def fake(fc, margin=60.0):
        return {"fc": fc, "margin": margin}
    results = {0: [fake(0.3e6), fake(1.0e6)], 1: [fake(0.45e6), fake(2.5e6)], 2: [fake(0.6e6), fake(3.2e6)]}
    code, kept = table.choose(results)
    assert (code, kept) == (1, False)
    assert table.choose({code: points[::-1] for code, points in results.items()}) == (1, False)


def test_a_low_margin_counts_against_a_code():
    def fake(fc, margin):
        return {"fc": fc, "margin": margin}
    results = {0: [fake(1.2e6, 49.0)], 1: [fake(1.5e6, 55.0)]}
    assert table.choose(results) == (1, True)


def test_shortfall_signs():
    assert table.shortfall({"fc": 1.0e6, "margin": 60.0}) < 0
    assert table.shortfall({"fc": 2.2e6, "margin": 60.0}) > 0
    assert table.shortfall({"fc": 0.45e6, "margin": 60.0}) > 0
    assert table.shortfall({"fc": 1.0e6, "margin": 49.5}) > 0


def test_choose_refuses_an_entry_without_points():
    with pytest.raises(table.TableError):
        table.choose({code: [] for code in table.CODES})


# band search on the table's rings
def test_search_ends_on_the_band_nearest_the_target_from_below():
    one = record()
    # band 4 runs at 734 MHz, band 3 at 686 MHz: N = 27 (675 MHz) lies nearest band 3
    assert table.searched_bands(one, 27, *reversed(table.blocks.controller_constants())) == {3}


def test_a_band_edge_case_counts_both_bands():
    band_step, window = table.blocks.controller_constants()
    one = record()
    # move the ring so that N = 27 lies exactly on the search's boundary between bands 3 and 4
    bound = (math.floor(window * math.sqrt(band_step)) + 0.5) / window
    one["bands"] = one["bands"] * (27 * 25e6 * bound / one["bands"][3][1])
    assert table.searched_bands(one, 27, window, band_step) == {2, 3}


def at_target(band=4):
    """A table ring whose band runs at 625 MHz at vcm, its neighbours 1.07 apart."""
    return record(speed=625e6 / (560e6 * BAND_RATIO ** band))


def scaled_target(factor):
    one = at_target()
    return one | {"bands": one["bands"] * factor}


def test_landing_scales_follow_the_whole_counts():
    band_step, window = table.blocks.controller_constants()
    # band 4 counts 32 s, band 5 34.24 s and band 6 36.6 s at N = 25: band 5 is kept below
    # s = 34 / 34.24, band 5 is dropped above 33 / 34.24 and band 4 above 33 / 32
    found = table.landing_scales(at_target(), 25, window, band_step, span=0.05)
    assert sorted(found) == [3, 4, 5]
    assert found[5] == (pytest.approx(0.95), pytest.approx(34 / 34.24))
    assert found[4] == (pytest.approx(33 / 34.24), pytest.approx(1.05))
    assert found[3] == (pytest.approx(33 / 32), pytest.approx(1.05))


def test_landing_scales_without_mismatch_are_the_nominal_landing():
    band_step, window = table.blocks.controller_constants()
    one = at_target()
    assert set(table.landing_scales(one, 25, window, band_step, span=1e-9)) == table.searched_bands(one, 25, window,
                                                                                                   band_step) == {4}


def test_a_fast_and_a_slow_table_ring_land_on_the_neighbours_above_and_below():
    band_step, window = table.blocks.controller_constants()
    slow, fast = scaled_target(0.97), scaled_target(1.03)
    # the scales move by the ring's own factor: band 4 drops above 33 / 32 / 1.03, band 5 above 33 / 34.24 / 0.97
    up = table.landing_scales(fast, 25, window, band_step, span=0.02)
    down = table.landing_scales(slow, 25, window, band_step, span=0.02)
    assert sorted(up) == [3, 4] and sorted(down) == [4, 5]
    assert up[3] == (pytest.approx(33 / 32 / 1.03), pytest.approx(1.02))
    assert down[5] == (pytest.approx(0.98), pytest.approx(1.02))
    assert down[4] == (pytest.approx(33 / 34.24 / 0.97), pytest.approx(1.02))


def test_a_record_with_a_stopped_band_fails_the_landing():
    band_step, window = table.blocks.controller_constants()
    one = at_target()
    one["bands"] = one["bands"].copy()
    one["bands"][6][1] = 0.0
    with pytest.raises(table.TableError):
        table.landing_scales(one, 25, window, band_step)
    with pytest.raises(table.TableError):
        table.landing_scales(one | {"bands": one["bands"][:7]}, 25, window, band_step)


def test_summary_extremes_do_not_depend_on_the_points_order():
    def fake(fc, margin, product, scale=1.0):
        return {"fc": fc, "margin": margin, "product": product * table.PLAN_PRODUCT, "corner": "ff", "temp": 0.0,
                "scale": scale}
    low = fake(0.66e6, 60.0, 0.5, scale=0.95)
    high = fake(1.5e6, 55.2, 1.65, scale=1.05)
    middle = fake(1.0e6, 58.0, 1.0)
    for order in ([low, middle, high], [high, middle, low]):
        entry = {"code": 0, "kept": True, "reach": "reached", "points": order, "misses": []}
        spread = table.summary({(25, 6): entry})
        assert spread["product_low"] == pytest.approx(0.5) and spread["product_high"] == pytest.approx(1.65)
        assert spread["highest_fc"]["fc"] == 1.5e6 and spread["lowest_margin"]["margin"] == 55.2
        assert spread["least"]["fc"] == 0.66e6
        assert spread["least_nominal"]["fc"] == 1.0e6
        assert "ring -5.00 %" in table.where(spread["least"] | {"ratio": 25, "band": 6, "code": 0})


# interpolation between the nodes
def test_a_parabola_in_temperature_is_exact():
    data = {}
    for node in table.NODES:
        one = record()
        one["r1"] = 6.8e3 + 10 * node + 0.05 * node ** 2
        one["bands"] = one["bands"] * (1 - 2e-6 * (node - 27) ** 2)
        data[("tt", node)] = one
    for temp in (-40.0, 0.0, 60.0, 100.0):
        between = table.at_temperature(data, "tt", temp)
        assert between["r1"] == pytest.approx(6.8e3 + 10 * temp + 0.05 * temp ** 2, rel=1e-12)
        assert between["bands"][5][1] == pytest.approx(record()["bands"][5][1] * (1 - 2e-6 * (temp - 27) ** 2), rel=1e-12)


def test_outside_the_range_fails():
    data = {("tt", node): record() for node in table.NODES}
    with pytest.raises(table.TableError):
        table.at_temperature(data, "tt", 130.0)


# data file
def write_data(path, records):
    lines = [",".join(table.HEADER)]
    for (corner, temp), one in records.items():
        text = {"corner": corner, "temp": temp, "vdd_v": one["vdd"], "volts": list(one["volts"]),
                "bands_hz": one["bands"].tolist(), "pump_a": list(one["pump"]), "comp_a": list(one["comp"]),
                "vcm_v": one["vcm"], "r1_ohm": one["r1"], "c1_f": one["c1"], "c2_f": one["c2"], "ccl_f": one["ccl"],
                "gcl_s": one["gcl"]}
        lines += data_module.rows_of(text)
    path.write_text("# a test file\n" + "\n".join(lines) + "\n")


def test_data_file_round_trip(tmp_path):
    records = {(corner, node): record(speed=speed) for corner, speed in (("tt", 1.0), ("ss", 0.95))
               for node in table.NODES}
    write_data(tmp_path / "data.csv", records)
    data = table.read_data(tmp_path / "data.csv")
    assert set(data) == set(records)
    assert data[("ss", 27.0)]["bands"][7][2] == pytest.approx(records[("ss", 27.0)]["bands"][7][2], rel=1e-6)
    assert data[("tt", 125.0)]["pump"][5] == pytest.approx(CURRENTS[5], rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "header", "number", "node", "index", "twice", "negative"])
def test_a_missing_or_garbled_data_file_fails(tmp_path, damage):
    path = tmp_path / "data.csv"
    if damage != "missing":
        records = {("tt", node): record() for node in table.NODES}
        write_data(path, records)
        lines = path.read_text().splitlines()
        if damage == "header":
            lines[1] = "quantity,corner,index,value"
        elif damage == "number":
            lines[5] = lines[5].rsplit(",", 1)[0] + ",fast"
        elif damage == "node":
            lines = [line for line in lines if ",tt,27," not in line]
        elif damage == "index":
            lines = [line for line in lines if not line.startswith("pump_a,tt,125,3,")]
        elif damage == "twice":
            lines.append(lines[-1])
        elif damage == "negative":
            lines = [line if not line.startswith("r1_ohm,tt,-40,") else "r1_ohm,tt,-40,0,-6800" for line in lines]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError):
        table.read_data(path)


# the table bench's log
LOG = """running vcm
table data at ff, 27 C, vdd 1.89 V
band frequencies (MHz) at vctrl 0.5000, 0.8953, 1.2000:
""" + "".join(f"  band {band}:   {400 + 20 * band:.2f}   {500 + 20 * band:.2f}   {560 + 20 * band:.2f}\n" for band in range(8)) + """\
pump currents (uA) by code: 61.100 73.300 85.500 97.800 110.000 122.200 134.400 146.600
compensation pump currents (uA) by code: 15.2000 18.3000 21.4000 24.4000 27.5000 30.5000 33.6000 36.6000
vcm_v = 0.8953
r1_kohm = 6.1
c1_pf = 88.5
c2_pf = 3.74
ccl_pf = 15.2
gcl_us = 10.6
vcl_v = 0.99
cpu_s = 130
"""


def test_log_figures_in_si_units():
    one = data_module.figures_of(LOG)
    assert (one["corner"], one["temp"], one["vdd_v"]) == ("ff", 27.0, 1.89)
    assert one["volts"] == [0.5, 0.8953, 1.2]
    assert one["bands_hz"][3] == [460e6, 560e6, 620e6]
    assert one["pump_a"][5] == pytest.approx(122.2e-6)
    assert one["comp_a"][0] == pytest.approx(15.2e-6)
    assert one["r1_ohm"] == pytest.approx(6.1e3)
    assert one["c1_f"] == pytest.approx(88.5e-12)
    assert one["gcl_s"] == pytest.approx(10.6e-6)


@pytest.mark.parametrize("damage", [("table data at", "data at"), ("  band 5:", "  band 9:"), ("gcl_us = 10.6\n", ""),
                                    ("146.600", ""), ("0.5000, 0.8953", "0.9000, 0.8953"), ("r1_kohm = 6.1", "r1_kohm = 0")])
def test_a_garbled_log_fails(damage):
    with pytest.raises(data_module.DataError):
        data_module.figures_of(LOG.replace(*damage))


def test_the_committed_data_reads_and_covers_every_node():
    data = table.read_data(ROOT / "rtl" / "icp_table.csv")
    for corner in ("tt", "ss", "ff"):
        for node in table.NODES:
            assert (corner, node) in data


@pytest.fixture(scope="module")
def built():
    return table.build(table.read_data(ROOT / "rtl" / "icp_table.csv"))


def test_the_committed_table_is_the_chooser_s_output(built):
    assert "\n".join(table.svh_lines(built)) == (ROOT / "rtl" / "icp_table.svh").read_text()


def test_every_reached_point_of_the_committed_table_is_inside_the_window(built):
    for entry in built.values():
        if entry["reach"] == "reached":
            assert entry["kept"]
            assert all(inside(point) for point in entry["points"])


def test_stand_in_scales_the_band_to_the_target():
    data = {(corner, node): record(speed=speed) for corner, speed in (("tt", 1.0), ("ss", 0.9)) for node in table.NODES}
    corner, temp, one = table.stand_in(data, [-40.0, 27.0, 125.0], 28, 0)
    assert corner == "tt"
    assert one["bands"][0][1] == pytest.approx(700e6, rel=1e-9)
    assert data[(corner, temp)]["bands"][0][1] == pytest.approx(560e6, rel=1e-9)
    assert copy.deepcopy(one)["bands"][1][1] == pytest.approx(560e6 * BAND_RATIO, rel=1e-9)
