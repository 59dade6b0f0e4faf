# ==============================================================================
# transient.py   settle time and largest device voltages
# ==============================================================================
"""Figures read off a transient: settle time and device voltage extremes."""

import numpy as np

from . import MeasurementError


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value vectors")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform holds values that are not finite")
    return time, value


def settle_time(time, value, start, final, tolerance=0.02):
    """Time after `start` from which the value stays within tolerance of `final`.

    `final` is the running value, known apart from this waveform. A waveform
    that ends outside the band has not settled, and that is an error.
    """
    time, value = _checked(time, value)
    if final == 0 or not np.isfinite(final):
        raise MeasurementError("the running value must be finite and not zero")
    if start > time[-1]:
        raise MeasurementError("the waveform ends before the settle window starts")
    band = tolerance * abs(final)
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasurementError(
            f"the value ends at {value[-1]:.4g}, outside {tolerance:.0%} of the running {final:.4g}"
        )
    after = time >= start
    last_outside = np.nonzero(outside & after)[0]
    if last_outside.size == 0:
        return 0.0
    index = last_outside[-1]
    # interpolated band entry
    t0, t1 = time[index], time[index + 1]
    e0, e1 = abs(value[index] - final), abs(value[index + 1] - final)
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return max(0.0, crossing - start)


def largest_difference(upper, lower):
    """Largest of upper - lower over time and over every pair, and its index.

    upper, lower  lists of equal-length waveforms, one pair a device
    """
    if len(upper) == 0 or len(upper) != len(lower):
        raise MeasurementError("device voltages need one upper and one lower waveform each")
    best, where = None, None
    for index, (high, low) in enumerate(zip(upper, lower)):
        high = np.asarray(high, dtype=float)
        low = np.asarray(low, dtype=float)
        if high.shape != low.shape or high.size == 0:
            raise MeasurementError(f"device {index} has waveforms of unequal length")
        peak = float(np.max(high - low))
        if not np.isfinite(peak):
            raise MeasurementError(f"device {index} has values that are not finite")
        if best is None or peak > best:
            best, where = peak, index
    return best, where
