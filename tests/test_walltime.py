# ==============================================================================
# test_walltime.py   bench wall times from run folders
# ==============================================================================
import os

import pytest

from aboardmix import MeasurementError
from aboardmix.walltime import bench_times, table


def run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "post.log").write_text("gain_db = 8\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "post.log", (end, end))


def test_runs_timed_from_deck_to_last_file(tmp_path):
    run(tmp_path / "conversion" / "tt", 1000.0, 1030.0)
    run(tmp_path / "conversion" / "fast_hot", 1000.0, 1012.0)
    run(tmp_path / "s11" / "tt", 2000.0, 2003.0)
    times = bench_times(tmp_path)
    assert sorted(times["conversion"]) == pytest.approx([12.0, 30.0], abs=0.01)
    assert times["s11"] == pytest.approx([3.0], abs=0.01)
    text = table(tmp_path)
    assert "| conversion | 2 | 21.0 | 30.0 | 42 |" in text


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not a folder"):
        bench_times(tmp_path / "none")
    (tmp_path / "noise").mkdir()
    with pytest.raises(MeasurementError, match="no runs"):
        bench_times(tmp_path)
    (tmp_path / "noise" / "tt").mkdir()
    with pytest.raises(MeasurementError, match="no files"):
        bench_times(tmp_path)
