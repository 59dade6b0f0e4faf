# ==============================================================================
# sparams.py   port reflection from .ac
# ==============================================================================
"""Input reflection of a port from the voltage and current of an .ac run."""

import numpy as np
import skrf

from . import MeasurementError


def s11_db(frequency, voltage, current, reference=50.0):
    """S11 in dB from the port voltage and the current flowing into the port."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if frequency.size == 0 or frequency.shape != voltage.shape or voltage.shape != current.shape:
        raise MeasurementError("S11 needs matching frequency, voltage and current vectors")
    if np.any(current == 0) or not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise MeasurementError("the port current is zero or not finite")
    impedance = voltage / current
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        z=impedance.reshape(-1, 1, 1),
        z0=reference,
    )
    return network.s_db[:, 0, 0]


def worst_s11_db(frequency, voltage, current, low, high, reference=50.0):
    """Largest S11 in dB between low and high, both included."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(band):
        raise MeasurementError(f"no point of the sweep lies in {low:.3g} to {high:.3g} Hz")
    if frequency[band].min() > low * 1.01 or frequency[band].max() < high * 0.99:
        raise MeasurementError("the sweep does not reach both band edges")
    values = s11_db(frequency, voltage, current, reference)
    return float(values[band].max())
