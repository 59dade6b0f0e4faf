# ==============================================================================
# noise.py   DSB noise figure estimate
# ==============================================================================
"""DSB noise figure estimate from two .noise runs and the conversion gain."""

import math

import numpy as np

from . import MeasurementError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SUM_TOLERANCE = 0.01       # device totals against the output spectrum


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


# ------------------------------------------------------------------------------
# Noise contributions
# ------------------------------------------------------------------------------

def device_totals(plot):
    """Output noise power of each device (V^2/Hz) by its path, generators left out.

    A generator is named after its device with a suffix (qnpn13g2_ic), and a
    device name may hold underscores of its own (nsg13_lv_nmos), so a name is a
    generator only where a shorter listed name precedes its underscore.
    """
    if "onoise_spectrum" not in plot:
        raise MeasurementError(f"plot {plot.name!r} holds no onoise_spectrum")
    powers = {}
    for name in plot.names():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        path = device.split(".", 1)[1] if "." in device else device
        values = np.asarray(plot[name])
        if values.size != 1 or not np.isfinite(values[0]):
            raise MeasurementError(f"noise vector {name} is not one finite value")
        powers[path] = float(np.real(values[0])) ** 2
    if not powers:
        raise MeasurementError(f"plot {plot.name!r} holds no device contributions")

    totals = {}
    for path, power in powers.items():
        parent, _, last = path.rpartition(".")
        pieces = last.split("_")
        stems = ("_".join(pieces[:cut]) for cut in range(1, len(pieces)))
        if not any((f"{parent}.{stem}" if parent else stem) in powers for stem in stems):
            totals[path] = power

    spectrum = float(np.real(np.asarray(plot["onoise_spectrum"])[0])) ** 2
    if not math.isfinite(spectrum) or spectrum <= 0:
        raise MeasurementError("the output noise spectrum is not a positive number")
    if abs(sum(totals.values()) - spectrum) > SUM_TOLERANCE * spectrum:
        raise MeasurementError(f"the device totals add up to {sum(totals.values()):.4g} V^2/Hz, "
                               f"not the output's {spectrum:.4g} V^2/Hz")
    return totals


def group_power(totals, prefixes):
    """Summed power of the devices under each prefix; each must hold one device or more."""
    power = 0.0
    for prefix in prefixes:
        found = [value for path, value in totals.items() if path.startswith(prefix)]
        if not found:
            raise MeasurementError(f"no noise contribution lies under {prefix}")
        power += sum(found)
    return power
