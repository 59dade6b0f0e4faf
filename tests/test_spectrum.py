# ==============================================================================
# test_spectrum.py   tone amplitudes, gain and isolation
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.spectrum import (available_emf, conversion_gain_db, dbm, isolation_db,
                                tone_amplitudes)


def two_tones(step=1e-12):
    time = np.arange(0, 20e-9 + step / 2, step)
    value = 0.1 * np.sin(2 * np.pi * 200e6 * time) + 0.02 * np.cos(2 * np.pi * 4.8e9 * time) + 0.5
    return time, value


def test_amplitudes_of_two_tones():
    time, value = two_tones()
    low, high = tone_amplitudes(time, value, [200e6, 4.8e9], window=10e-9)
    assert low == pytest.approx(0.1, rel=1e-3)
    assert high == pytest.approx(0.02, rel=1e-2)


def test_uneven_time_steps_are_resampled():
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 9000), np.linspace(5e-9, 6e-9, 300)]))
    time = np.unique(time)
    value = 0.3 * np.sin(2 * np.pi * 200e6 * time)
    (amplitude,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_tone_off_grid_fails():
    time, value = two_tones()
    with pytest.raises(MeasurementError, match="does not fit"):
        tone_amplitudes(time, value, [250e6 + 1e6], window=10e-9)


def test_short_or_garbled_waveform_fails():
    time, value = two_tones()
    with pytest.raises(MeasurementError, match="shorter"):
        tone_amplitudes(time[:100], value[:100], [200e6], window=10e-9)
    value = value.copy()
    value[50] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        tone_amplitudes(time, value, [200e6], window=10e-9)


def test_power_and_gain():
    # 0.316 V peak in 50 ohm is 1 mW
    assert dbm(np.sqrt(0.1), 50) == pytest.approx(0.0, abs=1e-9)
    assert available_emf(-5.0) == pytest.approx(2 * np.sqrt(2 * 50 * 1e-3 * 10 ** -0.5))
    # a matched 50 ohm load on a source of -20 dBm sees half the EMF
    emf = available_emf(-20.0)
    assert conversion_gain_db(emf / 2, -20.0) == pytest.approx(0.0, abs=1e-9)
    assert conversion_gain_db(emf, -20.0) == pytest.approx(6.0206, abs=1e-3)
    assert conversion_gain_db(emf / 4, -20.0) == pytest.approx(-6.0206, abs=1e-3)


def test_isolation_sign():
    leak = available_emf(-45.0) / 2
    assert isolation_db(leak, -5.0) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        dbm(0.0, 50)
