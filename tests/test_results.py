# ==============================================================================
# test_results.py   table of results
# ==============================================================================
import pytest

from aboardmix import MeasurementError
from aboardmix.results import table

LIMITS = """\
[[spec]]
name = "gain"
figure = "conversion.gain_db"
min = 3
unit = "dB"
[[spec]]
name = "current"
figure = "current.idd_ma"
max = 36
unit = "mA"
[[spec]]
name = "model"
figure = "model.error_db"
max = 1
"""


def write(tmp_path, rows):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(rows))
    return table(tmp_path / "limits.toml", tmp_path / "values.csv")


def test_worst_of_each_corner_both_orders(tmp_path):
    first = write(tmp_path, ["gain,tt frf=1e9,8.0,dB,schematic\n", "gain,tt frf=8e9,2.5,dB,schematic\n"])
    second = write(tmp_path, ["gain,tt frf=8e9,2.5,dB,schematic\n", "gain,tt frf=1e9,8.0,dB,schematic\n"])
    for text in (first, second):
        line = next(row for row in text.splitlines() if row.startswith("| gain "))
        assert "| 2.5 |" in line and "| missed |" in line


def test_max_row_takes_highest(tmp_path):
    text = write(tmp_path, ["current,tt,23.7,mA,schematic\n", "current,tt,37.0,mA,schematic\n"])
    line = next(row for row in text.splitlines() if row.startswith("| current "))
    assert "| 37 |" in line and "missed" in line
    text = write(tmp_path, ["current,tt,23.7,mA,schematic\n"])
    line = next(row for row in text.splitlines() if row.startswith("| current "))
    assert "| 23.7 | not run | not run | met |" in line
    assert "| model | <= 1 | not run | not run | not run | no figure |" in text


def test_schematic_and_extracted_columns(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "a.csv").write_text("row,where,value,unit,netlist\ngain,tt,8.0,dB,schematic\n")
    (tmp_path / "b.csv").write_text("row,where,value,unit,netlist\ngain,tt,2.0,dB,extracted\n")
    text = table(tmp_path / "limits.toml", tmp_path / "a.csv", tmp_path / "b.csv")
    assert "tt (schematic)" in text and "tt (extracted)" in text
    line = next(row for row in text.splitlines() if row.startswith("| gain "))
    assert "| 8 | not run | not run | 2 | not run | not run | missed |" in line
    text = table(tmp_path / "limits.toml", tmp_path / "b.csv", f"drawn core={tmp_path / 'a.csv'}")
    assert "tt (drawn core)" in text
    line = next(row for row in text.splitlines() if row.startswith("| gain "))
    assert "| 2 | not run | not run | 8 | not run | not run | met |" in line


def test_missing_or_garbled_values_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(MeasurementError, match="missing"):
        table(tmp_path / "limits.toml", tmp_path / "none.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n")
    with pytest.raises(MeasurementError, match="not a number"):
        table(tmp_path / "limits.toml", tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,value\n")
    with pytest.raises(MeasurementError, match="columns"):
        table(tmp_path / "limits.toml", tmp_path / "values.csv")
