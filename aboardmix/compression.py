# ==============================================================================
# compression.py   input 1 dB compression point
# ==============================================================================
"""Input 1 dB compression point from a single-tone power sweep."""

import numpy as np

from . import MeasurementError


def input_p1db(input_dbm, gain_db, drop=1.0):
    """Input power at which the gain first falls `drop` dB below its small-signal value.

    The small-signal gain is the gain at the lowest input power. Between two
    sweep points the gain is interpolated linearly in dB.
    """
    power = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if power.size < 3 or power.shape != gain.shape:
        raise MeasurementError("a compression sweep needs three or more matching points")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(power)):
        raise MeasurementError("the compression sweep holds values that are not finite")
    order = np.argsort(power)
    power, gain = power[order], gain[order]
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("the sweep repeats an input power")

    target = gain[0] - drop
    for index in range(1, power.size):
        if gain[index] <= target:
            above, below = gain[index - 1], gain[index]
            share = (above - target) / (above - below)
            return float(power[index - 1] + share * (power[index] - power[index - 1]))
    raise MeasurementError(
        f"the gain fell only {gain[0] - gain.min():.2f} dB up to {power[-1]:.1f} dBm, "
        "so the sweep does not reach the compression point"
    )
