# ==============================================================================
# noise.py   DSB noise figure estimate
# ==============================================================================
"""DSB noise figure estimate of the mixer from two .noise runs and a gain.

The RF side (source, match, termination, rf_balun, Gilbert RF pair and
sinks) is taken from .noise at the RF frequency with the quad held switched.
Its noise factor share is its device noise over the source noise at one node.
The loads and the if_balun are taken from .noise at the IF and referred to
the input through the conversion gain, against the source noise of both
sidebands. Switching noise of the quad and the LO path, and noise folded
from LO harmonics, are left out, so the estimate reads low.
"""

import math

from . import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def source_psd(resistance=50.0):
    """Open-circuit noise of the source resistance at 290 K, V^2/Hz."""
    return 4 * BOLTZMANN * REFERENCE_KELVIN * resistance


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{name} must be a finite number of 0 or more, not {value!r}")


def dsb_noise_factor(rf_device_psd, rf_gain_squared, if_device_psd, conversion_gain, resistance=50.0):
    """Noise factor of the estimate (a ratio, 1 or more).

    rf_device_psd     device noise at the RF-side node, V^2/Hz, source noiseless
    rf_gain_squared   |node voltage / source EMF|^2 at the RF frequency
    if_device_psd     load and if_balun noise at the IF port, V^2/Hz
    conversion_gain   |IF voltage / source EMF| from the transient
    """
    for name, value in (("rf_device_psd", rf_device_psd), ("rf_gain_squared", rf_gain_squared),
                        ("if_device_psd", if_device_psd), ("conversion_gain", conversion_gain)):
        _positive(name, value)
    if rf_gain_squared == 0 or conversion_gain == 0:
        raise MeasurementError("a gain of zero leaves the noise without a reference")
    source = source_psd(resistance)
    rf_share = rf_device_psd / (rf_gain_squared * source)
    if_share = if_device_psd / (2 * conversion_gain ** 2 * source)
    return 1 + rf_share + if_share


def dsb_noise_figure_db(*args, **kwargs):
    return 10 * math.log10(dsb_noise_factor(*args, **kwargs))
