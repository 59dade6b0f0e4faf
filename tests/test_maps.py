# ==============================================================================
# test_maps.py   transistor rows of the model maps
# ==============================================================================
import pytest

from aboardmix import MeasurementError
from aboardmix.maps import transistor_gains


def test_transistor_gains_by_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "conversion_gain,tt frf=8000000000.0,6.9,dB,schematic\n"
                      "conversion_gain,tt frf=1000000000.0,8.1,dB,schematic\n"
                      "function,tt frf=5000000000.0,7.6,dB,schematic\n"
                      "conversion_gain,fast_hot frf=1000000000.0,7.2,dB,schematic\n")
    gains = transistor_gains(values)
    assert gains["tt"] == [(1e9, 8.1), (8e9, 6.9)]
    assert gains["fast_hot"] == [(1e9, 7.2)]


def test_transistor_gains_fail_on_missing_or_garbled_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfunction,tt frf=5e9,7.6,dB,schematic\n")
    with pytest.raises(MeasurementError, match="no conversion_gain"):
        transistor_gains(values)
    values.write_text("row,where,value,unit,netlist\nconversion_gain,tt frf=5e9,none,dB,schematic\n")
    with pytest.raises(MeasurementError, match="none"):
        transistor_gains(values)
    values.write_text("row,where,value,unit,netlist\nconversion_gain,tt,7.0,dB,schematic\n")
    with pytest.raises(MeasurementError, match="no frf"):
        transistor_gains(values)
    with pytest.raises(OSError):
        transistor_gains(tmp_path / "absent.csv")
