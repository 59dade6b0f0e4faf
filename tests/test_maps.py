# ==============================================================================
# test_maps.py   intercepts and transistor rows of the model maps
# ==============================================================================
import math

import pytest

from aboardmix import MeasurementError
from aboardmix.maps import intercept_dbm, transistor_gains


def test_intercept_of_an_ideal_third_order_in_either_order():
    # gain 7 dB, IIP3 0 dBm: IM3 out = 3 Pin - 2 IIP3 + G
    levels = [-36.0, -30.0]
    fund = [level + 7 for level in levels]
    third = [3 * level + 7 for level in levels]
    for order in (slice(None), slice(None, None, -1)):
        intercept, slope, fund_slope = intercept_dbm(levels[order], fund[order], third[order])
        assert intercept == pytest.approx(0.0)
        assert slope == pytest.approx(3.0)
        assert fund_slope == pytest.approx(1.0)


def test_intercept_moves_with_the_third_order_product():
    # IM3 6 dB lower moves the intercept up by 3 dB, not 6 or -3
    intercept, _, _ = intercept_dbm([-36.0, -30.0], [-29.0, -23.0], [-107.0, -89.0])
    assert intercept == pytest.approx(3.0)


def test_intercept_rejects_bad_levels():
    with pytest.raises(MeasurementError, match="levels given"):
        intercept_dbm([-30.0], [-23.0], [-83.0])
    with pytest.raises(MeasurementError, match="too close"):
        intercept_dbm([-30.0, -29.0], [-23.0, -22.0], [-83.0, -80.0])
    with pytest.raises(MeasurementError, match="not a finite"):
        intercept_dbm([-36.0, -30.0], [-29.0, math.nan], [-101.0, -83.0])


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
