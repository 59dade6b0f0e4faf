# ==============================================================================
# test_transient.py   settle time and device voltage extremes
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.transient import largest_difference, settle_time


def test_settle_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    current = 20e-3 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 5e-9))
    # within 2 % after 5 ns x ln(50) = 19.56 ns from the start of the rise
    assert settle_time(time, current, 10e-9, 20e-3) * 1e9 == pytest.approx(19.56, abs=0.05)
    # measured from a later start
    assert settle_time(time, current, 20e-9, 20e-3) * 1e9 == pytest.approx(9.56, abs=0.05)


def test_dead_bias_fails_rather_than_settles():
    time = np.linspace(0, 200e-9, 2001)
    leakage = np.full_like(time, 1e-6)
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(time, leakage, 10e-9, 20e-3)


def test_late_start_is_caught():
    time = np.linspace(0, 200e-9, 2001)
    current = np.where(time > 150e-9, 20e-3, 1e-6)
    assert settle_time(time, current, 10e-9, 20e-3) * 1e9 == pytest.approx(140.0, abs=0.2)


def test_largest_difference_both_orders():
    time = np.linspace(0, 1, 101)
    high = [1.0 + 0.2 * np.sin(2 * np.pi * time), 1.1 + 0.45 * np.sin(2 * np.pi * time)]
    low = [np.zeros_like(time), np.zeros_like(time)]
    peak, index = largest_difference(high, low)
    assert (peak, index) == (pytest.approx(1.55, abs=1e-3), 1)
    peak, index = largest_difference(high[::-1], low)
    assert (peak, index) == (pytest.approx(1.55, abs=1e-3), 0)
    # the sign matters: emitter above collector is no VCE
    peak, _ = largest_difference(low, high)
    assert peak == pytest.approx(-0.65, abs=1e-3)


def test_mismatched_waveforms_fail():
    with pytest.raises(MeasurementError):
        largest_difference([np.zeros(3)], [np.zeros(4)])
    with pytest.raises(MeasurementError):
        largest_difference([], [])
