# ==============================================================================
# loop.py   phase margin of a loop gain
# ==============================================================================
"""Phase margin of a measured loop gain."""

import numpy as np

from . import MeasurementError


def phase_margin(frequency, loop_gain):
    """Smallest phase margin in degrees over every unity-gain crossing.

    loop_gain is the return ratio of a negative-feedback loop with the sign
    taken out, so that it is large and near 0 degrees at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise MeasurementError("a loop gain needs three or more matching points")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain holds values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so the loop is not closed")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasurementError("the loop gain starts near 180 degrees, so the loop sign is positive")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    margins = []
    for index in range(frequency.size - 1):
        m0, m1 = magnitude[index], magnitude[index + 1]
        if (m0 - 1) * (m1 - 1) <= 0 and m0 != m1:
            share = (np.log(m0)) / (np.log(m0) - np.log(m1))
            crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180 + crossing_phase)
    if not margins:
        raise MeasurementError("the loop gain never falls to 1 inside the sweep")
    return float(min(margins))


def unity_frequency(frequency, loop_gain):
    """First frequency at which the loop gain falls to 1."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    for index in range(frequency.size - 1):
        if magnitude[index] >= 1 > magnitude[index + 1]:
            share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
            return float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share)
    raise MeasurementError("the loop gain never falls to 1 inside the sweep")
