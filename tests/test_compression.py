# ==============================================================================
# test_compression.py   input P1dB
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.compression import input_p1db


def test_interpolated_point():
    power = [-30, -20, -18, -16, -14]
    gain = [8.0, 7.9, 7.5, 7.0, 5.0]
    assert input_p1db(power, gain) == pytest.approx(-16.0, abs=1e-9)
    gain = [8.0, 7.9, 7.5, 6.0, 5.0]
    assert input_p1db(power, gain) == pytest.approx(-18 + 2 / 3, abs=1e-9)


def test_order_of_points_does_not_matter():
    power = [-14, -30, -16, -18, -20]
    gain = [5.0, 8.0, 7.0, 7.5, 7.9]
    assert input_p1db(power, gain) == pytest.approx(-16.0, abs=1e-9)


def test_gain_expansion_before_compression():
    power = [-30, -25, -20, -15, -10]
    gain = [8.0, 8.3, 8.1, 7.5, 6.0]
    assert input_p1db(power, gain) == pytest.approx(-10 - 5 * (6.0 - 7.0) / (6.0 - 7.5), abs=1e-9)


def test_sweep_too_short_or_garbled_fails():
    with pytest.raises(MeasurementError, match="does not reach"):
        input_p1db([-30, -20, -10], [8.0, 7.9, 7.5])
    with pytest.raises(MeasurementError, match="not finite"):
        input_p1db([-30, -20, -10], [8.0, np.nan, 6.0])
    with pytest.raises(MeasurementError, match="three or more"):
        input_p1db([-30, -20], [8.0, 6.0])
