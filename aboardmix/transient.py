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
    if final == 0 or not np.isfinite(final):
        raise MeasurementError("the running value must be finite and not zero")
    return settle_within(time, value, start, final, tolerance * abs(final))


def settle_within(time, value, start, final, band):
    """Time after `start` from which the value stays within `band` (same unit) of `final`."""
    time, value = _checked(time, value)
    if not np.isfinite(final) or not band > 0:
        raise MeasurementError("the final value must be finite and the band positive")
    if start > time[-1]:
        raise MeasurementError("the waveform ends before the settle window starts")
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise MeasurementError(f"the value ends at {value[-1]:.4g}, outside {band:.3g} of {final:.4g}")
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


PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")


def terminal_pairs(drain, gate, source, bulk):
    """Largest magnitude over time of each terminal-pair voltage of one MOS device.

    Returns a dictionary from the pair names of PAIRS (gs for VGS and so on)
    to volts.
    """
    waves = {}
    for key, value in zip("dgsb", (drain, gate, source, bulk)):
        value = np.asarray(value, dtype=float)
        if value.ndim != 1 or value.size == 0:
            raise MeasurementError("a terminal needs a waveform with at least one sample")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a terminal waveform holds values that are not finite")
        waves[key] = value
    if len({value.size for value in waves.values()}) != 1:
        raise MeasurementError("the terminal waveforms have unequal lengths")
    return {pair: float(np.max(np.abs(waves[pair[0]] - waves[pair[1]]))) for pair in PAIRS}


def largest_pair(devices, pairs=PAIRS):
    """Largest terminal-pair voltage over devices, with the device index and its pair.

    devices  list of dictionaries from terminal_pairs, one a device
    pairs    the pairs that count, for a limit that holds for some of them
    """
    best = None
    for index, voltages in enumerate(devices):
        for pair in pairs:
            if pair not in voltages:
                raise MeasurementError(f"device {index} has no {pair} voltage")
            if best is None or voltages[pair] > best[0]:
                best = (voltages[pair], index, pair)
    if best is None:
        raise MeasurementError("no device voltages to compare")
    return best
