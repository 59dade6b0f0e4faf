# ==============================================================================
# spectrum.py   tone amplitudes, conversion gain and isolation
# ==============================================================================
"""Tone amplitudes from a transient, with every tone on one frequency grid."""

import math

import numpy as np

from . import MeasurementError



def dbm(amplitude, resistance):
    """Power in dBm of a sine of this peak amplitude in this resistance."""
    if resistance <= 0:
        raise MeasurementError("resistance must be positive")
    if amplitude <= 0:
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_emf(power_dbm, resistance=50.0):
    """Peak EMF of a source that offers this available power."""
    return 2 * math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def tone_amplitudes(time, value, frequencies, window, step=None):
    """Peak amplitudes of the given tones in the last `window` seconds.

    Every tone must fit the window a whole number of times, so that the
    rectangular window leaks nothing between the grid's bins.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("a waveform needs matching time and value vectors")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasurementError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector goes backwards")
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-15:
        raise MeasurementError(f"the waveform ({time[-1] - time[0]:.3g} s) is shorter than the window")

    highest = max(frequencies)
    if step is None:
        step = 1 / (8 * highest)
    samples = int(round(window / step))
    grid = start + np.arange(samples) * (window / samples)
    resampled = np.interp(grid, time, value)
    spectrum = np.fft.rfft(resampled) / samples

    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * window
        index = int(round(cycles))
        if abs(cycles - index) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"{frequency:.6g} Hz does not fit the {window:.3g} s window")
        if index == 0 or index >= samples // 2:
            raise MeasurementError(f"{frequency:.6g} Hz lies outside the resampled band")
        amplitudes.append(2 * abs(spectrum[index]))
    return amplitudes


def conversion_gain_db(if_amplitude, source_dbm, load=50.0):
    """Power gain from the RF source's available power to the IF load."""
    return dbm(if_amplitude, load) - source_dbm


def isolation_db(leak_amplitude, lo_dbm, load=50.0):
    """LO power available at the LO port less the LO power in the IF load."""
    return lo_dbm - dbm(leak_amplitude, load)
