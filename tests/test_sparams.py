# ==============================================================================
# test_sparams.py   S11 from port voltage and current
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.sparams import s11_db, worst_s11_db


def test_known_loads():
    frequency = np.array([1e9, 2e9])
    # 100 ohm: |S11| = 1/3, -9.54 dB
    values = s11_db(frequency, np.array([100, 100]), np.array([1, 1]))
    assert values == pytest.approx([-9.5424, -9.5424], abs=1e-3)
    # 25 ohm has the same magnitude with the other sign of reflection
    values = s11_db(frequency, np.array([25, 25]), np.array([1, 1]))
    assert values == pytest.approx([-9.5424, -9.5424], abs=1e-3)


def test_worst_in_band_both_orders():
    frequency = np.array([0.5e9, 1e9, 4e9, 8e9, 9e9])
    current = np.ones(5)
    first = np.array([50, 100, 55, 60, 50], dtype=complex)   # worst at 1 GHz
    second = np.array([50, 60, 55, 100, 50], dtype=complex)  # worst at 8 GHz
    assert worst_s11_db(frequency, first, current, 1e9, 8e9) == pytest.approx(-9.5424, abs=1e-3)
    assert worst_s11_db(frequency, second, current, 1e9, 8e9) == pytest.approx(-9.5424, abs=1e-3)
    outside = np.array([500, 55, 55, 55, 500], dtype=complex)
    assert worst_s11_db(frequency, outside, current, 1e9, 8e9) == pytest.approx(-26.44, abs=0.01)


def test_missing_band_or_zero_current_fails():
    frequency = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError, match="band edges"):
        worst_s11_db(frequency, np.array([50, 50]), np.array([1, 1]), 1e9, 8e9)
    with pytest.raises(MeasurementError, match="zero"):
        s11_db(frequency, np.array([50, 50]), np.array([1, 0]))
