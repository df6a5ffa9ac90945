"""The compensation-off tables from run logs with known figures"""

import pytest

import comp_table
from comp_table import TableError


def settle_log(error=6.0, locked=1, in_band=1, comp=1):
    return (f"settling run ...\nsettle_locked = {locked}\nsettle_moved_ps = 0.4\nspe_ps = {abs(error)}\n"
            f"error_ps = {error}\nsettle_in_band = {in_band}\nsettle_time_us = 2.5\nrun_us = 8\n"
            f"leak_ua = 1.004\ncomp = {comp}\nngspice_cpu_s = 300\ncpu_s = 320\n")


def spur_log(dbc=-45.0, comp=1):
    return f"ref_spur_dbc = {dbc}\nfb_lag_ps = -20\nleak_ua = 1.006\ncomp = {comp}\ncpu_s = 100\n"


def holdover_log(drift=0.4, comp=1):
    return f"drift_pct = {drift}\nstep_pct = 0.2\nfb_lag_ps = 0\nleak_ua = 1.006\ncomp = {comp}\ncpu_s = 90\n"


LOGS = {"settle": settle_log, "spur": spur_log, "holdover": holdover_log}


def write_runs(root, skip=(), replace=None):
    """Every run of make comp-off, as signoff sim lays them out."""
    replace = replace or {}
    for bench, log in LOGS.items():
        folders = [(bench, f"{corner}_comp_{comp:.1f}", comp) for corner in ("tt", "ss", "ff") for comp in (1, 0)]
        folders += [(f"{bench}_leak", f"ss_leak_{amps}", 1) for amps in ("0.0", "2e-06")]
        for out, folder, comp in folders:
            if (bench, folder) in skip:
                continue
            path = root / out / "spec" / bench / folder / "command.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(replace.get((bench, folder), log(comp=comp)))


@pytest.mark.parametrize("folder, key", [("tt", ("tt", True, 1e-6)), ("ss_comp_0.0", ("ss", False, 1e-6)),
                                         ("ss_leak_2e-06", ("ss", True, 2e-6)), ("ff_comp_1.0", ("ff", True, 1e-6)),
                                         ("ss_leak_0.0", ("ss", True, 0.0))])
def test_run_key_from_the_folder(folder, key):
    assert comp_table.run_key(folder) == key


@pytest.mark.parametrize("folder", ["sf", "tt_comp", "tt_temp_27", "tt_comp_0.5", "tt_leak_x"])
def test_a_folder_of_another_run_fails(folder):
    with pytest.raises(TableError):
        comp_table.run_key(folder)


def test_tables_hold_every_corner_both_ways_and_the_sweep(tmp_path):
    write_runs(tmp_path, replace={("spur", "tt_comp_0.0"): spur_log(dbc=-31.2, comp=0)})
    side, sweep = comp_table.tables(comp_table.read_runs(tmp_path))
    assert side.count("   * - ") == 8 and sweep.count("   * - ") == 5
    assert "     - -31.2" in side
    assert "     - +6.0" in side and "     - 2.50" in side


def test_a_run_that_does_not_settle_says_so(tmp_path):
    write_runs(tmp_path, replace={("settle", "ss_comp_0.0"): settle_log(error=480.0, locked=0, in_band=0, comp=0)})
    side, _ = comp_table.tables(comp_table.read_runs(tmp_path))
    assert "+480.0, not settled by 8.0 µs" in side
    assert "not within 5 ps by 8.0 µs" in side


def test_a_failed_bench_gives_its_reason(tmp_path):
    failed = "lock at N = 25 ...\nholdover bench failed: the window lies outside the record\n"
    write_runs(tmp_path, replace={("holdover", "ff_comp_0.0"): failed})
    side, _ = comp_table.tables(comp_table.read_runs(tmp_path))
    assert "no figure: the window lies outside the record" in side


def test_a_log_with_neither_figures_nor_failure_fails(tmp_path):
    write_runs(tmp_path, replace={("spur", "ss_comp_1.0"): "lock at N = 25 ...\n"})
    with pytest.raises(TableError):
        comp_table.read_runs(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, replace={("spur", "ss_comp_1.0"): spur_log().replace("-45.0", "-4x5")})
    with pytest.raises(TableError):
        comp_table.read_runs(tmp_path)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip={("settle", "ss_leak_2e-06")})
    with pytest.raises(TableError):
        comp_table.tables(comp_table.read_runs(tmp_path))
    write_runs(tmp_path / "none", skip={(bench, folder) for bench in LOGS for folder in ("tt_comp_0.0",)})
    with pytest.raises(TableError):
        comp_table.tables(comp_table.read_runs(tmp_path / "none"))


def test_a_log_whose_switch_disagrees_with_its_folder_fails(tmp_path):
    write_runs(tmp_path, replace={("spur", "tt_comp_0.0"): spur_log(comp=1)})
    with pytest.raises(TableError):
        comp_table.read_runs(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(TableError):
        comp_table.read_runs(tmp_path)


def test_the_tables_print_but_a_failed_bench_fails_the_target(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, replace={("spur", "ff_comp_0.0"): "spur bench failed: the window lies outside the record\n"})
    monkeypatch.setattr("sys.argv", ["comp_table.py", str(tmp_path)])
    assert comp_table.main() == 1
    assert "no figure: the window lies outside the record" in capsys.readouterr().out
    write_runs(tmp_path / "good")
    monkeypatch.setattr("sys.argv", ["comp_table.py", str(tmp_path / "good")])
    assert comp_table.main() == 0
