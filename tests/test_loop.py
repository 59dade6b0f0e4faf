# ==============================================================================
# test_loop.py   phase margin
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.loop import phase_margin, unity_frequency


def two_pole(frequency, dc_gain=1000.0, first=1e5, second=1e8):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop():
    frequency = np.logspace(3, 11, 4001)
    gain = two_pole(frequency)
    crossing = unity_frequency(frequency, gain)
    expected = 180 - np.degrees(np.arctan(crossing / 1e5) + np.arctan(crossing / 1e8))
    assert phase_margin(frequency, gain) == pytest.approx(expected, abs=0.2)
    assert 50 < expected < 60


def crossing_pair(first_phase, second_phase):
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.array([-10.0, first_phase, first_phase, second_phase, second_phase, -170.0])
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_worst_of_two_crossings_both_orders():
    assert phase_margin(*crossing_pair(-150.0, -100.0)) == pytest.approx(30.0, abs=1e-9)
    assert phase_margin(*crossing_pair(-100.0, -150.0)) == pytest.approx(30.0, abs=1e-9)


def test_positive_feedback_or_open_loop_fails():
    frequency = np.logspace(3, 11, 401)
    with pytest.raises(MeasurementError, match="positive"):
        phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasurementError, match="not closed"):
        phase_margin(frequency, two_pole(frequency) * 1e-4)
    gain = two_pole(frequency)
    gain[10] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        phase_margin(frequency, gain)
