"""Tuning bench's table and the plot's reading of it, with known answers"""

import numpy as np
import pytest

import plot_tuning
import tuning
from blocks import BenchError
from plot_tuning import TableError

VOLTS = (0.3, 0.9, 1.5)
TABLE = {band: [300e6 + 20e6 * band, 450e6 + 30e6 * band, 600e6 + 40e6 * band] for band in range(8)}


def log(temp=27, table=TABLE):
    return "\n".join(["tt at 27 C and 1.8 V: every band", "running tuning_b0", "  tuning_b0: 30 s CPU",
                      *tuning.table_lines(temp, VOLTS, table), "f_low_mhz = 300", "cpu_s = 240"]) + "\n"


def write_runs(root, text=None, skip=None):
    for corner in plot_tuning.CORNERS:
        for temp in plot_tuning.TEMPS:
            if (corner, temp) == skip:
                continue
            folder = root / "spec" / "tuning" / f"{corner}_temp_{temp}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text or log(temp))


# table
def test_known_table_reads_back():
    temp, volts, table = plot_tuning.read_table(log(-40))
    assert temp == -40
    assert volts == list(VOLTS)
    assert sorted(table) == list(range(8))
    assert table[3] == [360.0, 540.0, 720.0]
    assert table[7] == pytest.approx([440.0, 660.0, 880.0])


def test_missing_band_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("band 5:"))
    with pytest.raises(TableError, match="bands"):
        plot_tuning.read_table(text)


def test_garbled_line_fails():
    with pytest.raises(TableError, match="cannot read"):
        plot_tuning.read_table(log().replace("band 2: ", "band 2 "))
    with pytest.raises(TableError, match="not a list of numbers"):
        plot_tuning.read_table(log().replace("band 4: 380.0", "band 4: 38o.0"))


def test_short_band_fails():
    with pytest.raises(TableError, match="values for 3 points"):
        plot_tuning.read_table(log().replace("band 0: 300.0, 450.0, 600.0", "band 0: 300.0, 450.0"))


def test_zero_frequency_fails():
    with pytest.raises(TableError, match="not positive"):
        plot_tuning.read_table(log().replace("band 1: 320.0", "band 1: 0.0"))


def test_missing_table_fails():
    with pytest.raises(TableError, match="0 table headers"):
        plot_tuning.read_table("tuning bench failed: the ring does not run\n")


# runs
def test_every_run_reads(tmp_path):
    write_runs(tmp_path)
    results = plot_tuning.read_runs(tmp_path)
    assert sorted(results) == sorted((corner, temp) for corner in plot_tuning.CORNERS for temp in plot_tuning.TEMPS)
    volts, table = results[("ss", 125.0)]
    assert volts == list(VOLTS) and table[0] == [300.0, 450.0, 600.0]


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip=("ff", 27.0))
    with pytest.raises(TableError, match="no run folder"):
        plot_tuning.read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec" / "tuning" / "tt_temp_-40.0" / "command.log").unlink()
    with pytest.raises(TableError, match="no log"):
        plot_tuning.read_runs(tmp_path)


def test_wrong_temperature_fails(tmp_path):
    write_runs(tmp_path, text=log(27))
    with pytest.raises(TableError, match="not -40 C"):
        plot_tuning.read_runs(tmp_path)


# running ring
def edges(period, start=0.0, stop=tuning.STOP + 1e-9):
    return np.arange(start, stop, period)


def test_steady_ring_gives_its_frequency():
    assert tuning.running_frequency(edges(2e-9, start=0.3e-9)) == pytest.approx(500e6)


def test_stopped_ring_fails():
    with pytest.raises(BenchError, match="does not run"):
        tuning.running_frequency(edges(2e-9, stop=tuning.START))
    with pytest.raises(BenchError, match="stops inside the window"):
        tuning.running_frequency(edges(2e-9, stop=15e-9))


def test_stalling_ring_fails():
    ring = edges(2e-9)
    ring[ring > 15e-9] += 1e-9
    with pytest.raises(BenchError, match="steadily"):
        tuning.running_frequency(ring)


def write_waves(folder, hz):
    time = np.arange(0, tuning.STOP + 1e-9, 10e-12)
    for band, freqs in hz.items():
        for index, value in enumerate(freqs):
            clock = 1.8 * (np.sin(2 * np.pi * value * time) > 0) if value else np.zeros_like(time)
            np.savetxt(folder / f"{tuning.TAG}_b{band}_{index}.txt", np.column_stack([time, clock]))


def test_table_reads_every_waveform(tmp_path):
    write_waves(tmp_path, {0: [400e6, 500e6]})
    table = tuning.checked_table({"dir": tmp_path}, {0: ((0.3, 0.4), (400e6, 500e6))}, 1.8)
    assert table[0] == pytest.approx([400e6, 500e6], rel=1e-3)


def test_table_names_a_stopped_point(tmp_path):
    write_waves(tmp_path, {0: [400e6, 0]})
    with pytest.raises(BenchError, match="band 0 at vctrl 0.40 V: the ring does not run"):
        tuning.checked_table({"dir": tmp_path}, {0: ((0.3, 0.4), (400e6, 500e6))}, 1.8)


def test_table_needs_every_waveform(tmp_path):
    write_waves(tmp_path, {0: [400e6]})
    with pytest.raises(BenchError, match="cannot read"):
        tuning.checked_table({"dir": tmp_path}, {0: ((0.3, 0.4), (400e6, 500e6))}, 1.8)
