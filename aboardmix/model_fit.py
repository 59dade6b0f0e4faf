# ==============================================================================
# model_fit.py   model parameters from block responses
# ==============================================================================
"""Parameters of model/aboard_mixer.va from the responses of the blocks.

Every fit runs a fixed number of steps from fixed starting points, so the
same responses always give the same parameters.
"""

import math

import numpy as np
from scipy.optimize import least_squares

from . import MeasurementError

PHASES = 512            # points a cycle for describing functions
FIT_STEPS = 400         # function evaluations a least-squares fit
BISECTIONS = 80


def _checked(name, values, complex_ok=True):
    array = np.asarray(values, dtype=complex if complex_ok else float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _frequencies(frequency, count):
    frequency = _checked("frequency", frequency, complex_ok=False)
    if frequency.size != count:
        raise MeasurementError(f"{frequency.size} frequencies for {count} responses")
    if np.any(frequency <= 0):
        raise MeasurementError("a frequency is zero or negative")
    return frequency


# ------------------------------------------------------------------------------
# Shapes shared with the model
# ------------------------------------------------------------------------------

def limiter(x, limit, cubic):
    """limit * tanh(u + cubic u^3), u = x / limit: the model's limiting shape."""
    u = np.asarray(x, dtype=float) / limit
    return limit * np.tanh(u + cubic * u ** 3)


def fundamental(shape, amplitude):
    """Fundamental amplitude of shape(amplitude cos(theta)) over one cycle."""
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    return 2 * float(np.mean(shape(amplitude * np.cos(theta)) * np.cos(theta)))


def rf_path_magnitude(frequency, gm, highpass, pole1, pole2):
    """|gm| with one high-pass and two poles, as the model's RF path."""
    f = np.asarray(frequency, dtype=float)
    ratio = f / highpass
    return gm * ratio / np.sqrt(1 + ratio ** 2) / np.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))


def lo_path_magnitude(frequency, gain, highpass, pole):
    """|gain| with one high-pass and one pole, as the model's LO path."""
    f = np.asarray(frequency, dtype=float)
    ratio = f / highpass
    return gain * ratio / np.sqrt(1 + ratio ** 2) / np.sqrt(1 + (f / pole) ** 2)


# ------------------------------------------------------------------------------
# Ports and the output
# ------------------------------------------------------------------------------

def parallel_rc(frequency, impedance):
    """R and C of a parallel RC that fits the admittance in the least-squares sense."""
    impedance = _checked("impedance", impedance)
    frequency = _frequencies(frequency, impedance.size)
    if np.any(impedance == 0):
        raise MeasurementError("an impedance of zero")
    admittance = 1 / impedance
    conductance = float(np.mean(admittance.real))
    if conductance <= 0:
        raise MeasurementError(f"the port has no positive resistance (G = {conductance:.3g} S)")
    omega = 2 * np.pi * frequency
    capacitance = max(float(np.sum(omega * admittance.imag) / np.sum(omega ** 2)), 0.0)
    return 1 / conductance, capacitance


def output_stage(loaded_gain, output_impedance_with_load, load=50.0):
    """Open-circuit gain and parallel output resistance of a stage driving `load`.

    loaded_gain                  |output / input| with the load in place
    output_impedance_with_load   impedance at the output, load included
    """
    zout = complex(_checked("output impedance", [output_impedance_with_load])[0])
    if zout == 0:
        raise MeasurementError("an output impedance of zero")
    own = 1 / zout - 1 / load
    if own.real <= 0:
        raise MeasurementError(f"the output has no positive resistance of its own (Y = {own:.3g} S)")
    resistance = 1 / own.real
    gain = abs(complex(_checked("loaded gain", [loaded_gain])[0]))
    return gain * (resistance + load) / load, resistance


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def _log_fit(model, frequency, measured, start, lower, upper):
    magnitude = np.abs(measured)
    if np.any(magnitude == 0):
        raise MeasurementError("a response of zero cannot be fitted in dB")

    def residual(logs):
        return np.log(model(frequency, *np.exp(logs))) - np.log(magnitude)

    result = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)),
                           max_nfev=FIT_STEPS, x_scale=1.0)
    values = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x)))) * 20 / math.log(10)
    return values, worst


def rf_path(frequency, transfer):
    """gm, high-pass corner and two poles of the RF path; worst error in dB."""
    transfer = _checked("RF transfer", transfer)
    frequency = _frequencies(frequency, transfer.size)
    if frequency.size < 5:
        raise MeasurementError(f"{frequency.size} RF points are too few for four parameters")
    peak = float(np.max(np.abs(transfer)))
    top = float(frequency.max())
    start = [peak, frequency.min() / 4, 2 * top, 8 * top]
    lower = [peak / 10, 1e3, top / 20, top / 20]
    upper = [peak * 10, float(frequency.max()), 1e3 * top, 1e3 * top]
    (gm, highpass, pole1, pole2), worst = _log_fit(rf_path_magnitude, frequency, transfer, start, lower, upper)
    return {"gm_rf": gm, "f_rf_highpass": highpass, "f_rf_pole1": min(pole1, pole2),
            "f_rf_pole2": max(pole1, pole2)}, worst


def lo_path(frequency, transfer):
    """Gain, high-pass corner and pole of the LO path to the quad bases; worst error in dB."""
    transfer = _checked("LO transfer", transfer)
    frequency = _frequencies(frequency, transfer.size)
    if frequency.size < 4:
        raise MeasurementError(f"{frequency.size} LO points are too few for three parameters")
    peak = float(np.max(np.abs(transfer)))
    top = float(frequency.max())
    start = [peak, frequency.min() / 4, 2 * top]
    lower = [peak / 10, 1e3, top / 20]
    upper = [peak * 10, top, 1e3 * top]
    (gain, highpass, pole), worst = _log_fit(lo_path_magnitude, frequency, transfer, start, lower, upper)
    return {"a_lo": gain, "f_lo_highpass": highpass, "f_lo_pole": pole}, worst


# ------------------------------------------------------------------------------
# Large-signal shapes
# ------------------------------------------------------------------------------

def lo_limit(linear_amplitude, measured_amplitude):
    """Limit of the quad drive whose fundamental matches the measured one.

    linear_amplitude    drive that the small-signal gain predicts
    measured_amplitude  fundamental of the drive in the transient
    """
    linear, measured = (float(_checked(name, [value], complex_ok=False)[0])
                        for name, value in (("linear drive", linear_amplitude),
                                            ("measured drive", measured_amplitude)))
    if linear <= 0 or measured <= 0:
        raise MeasurementError("a drive amplitude of zero or less")
    ceiling = 100.0
    if measured >= linear * 0.999:
        return ceiling
    low, high = math.log(1e-4), math.log(ceiling)

    # The fundamental grows with the limit, so the search bisects its logarithm.
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        limit = math.exp(middle)
        if fundamental(lambda x: limiter(x, limit, 0.0), linear) < measured:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def switching(drive, steering):
    """v_switch and switch_cubic from the steered fraction against quad drive.

    drive     quad base voltage, V, at each held step
    steering  output at that step over the output fully held, 0 to 1
    """
    drive = _checked("quad drive", drive, complex_ok=False)
    steering = _checked("steering", steering, complex_ok=False)
    if drive.size != steering.size:
        raise MeasurementError(f"{drive.size} drive steps for {steering.size} steering values")
    used = np.abs(drive) > 1e-3
    if np.count_nonzero(used) < 3:
        raise MeasurementError("fewer than three held steps away from balance")
    drive, steering = np.abs(drive[used]), np.abs(steering[used])
    if np.any(steering > 1.05):
        raise MeasurementError("a held step steers more than the fully held quad")
    half = drive[np.argmin(np.abs(steering - 0.5))]

    def residual(parameters):
        return np.tanh(drive / parameters[0] + parameters[1] * (drive / parameters[0]) ** 3) - steering

    result = least_squares(residual, [half, 0.1], bounds=([1e-3, 0.0], [10.0, 5.0]), max_nfev=FIT_STEPS)
    return {"v_switch": float(result.x[0]), "switch_cubic": float(result.x[1])}, float(np.max(np.abs(result.fun)))


def rf_limit(linear_current, gain_ratio):
    """i_rf_max and rf_cubic from the compression of the RF pair current.

    linear_current  pair current amplitude that the small-signal gain predicts, A
    gain_ratio      large-signal over small-signal gain at the same level
    At least two levels are needed, one of them compressed.
    """
    linear = _checked("linear current", linear_current, complex_ok=False)
    ratio = _checked("gain ratio", gain_ratio, complex_ok=False)
    if linear.size != ratio.size or linear.size < 2:
        raise MeasurementError(f"{linear.size} levels and {ratio.size} gain ratios; two or more of each are needed")
    if np.any(linear <= 0) or np.any(ratio <= 0):
        raise MeasurementError("a level or a gain ratio of zero or less")
    if ratio.min() > 0.97:
        raise MeasurementError(f"the largest level compresses by {-20 * math.log10(ratio.min()):.2f} dB, "
                               "too little to find the limit")

    def residual(parameters):
        limit, cubic = parameters
        predicted = [fundamental(lambda x: limiter(x, limit, cubic), amplitude) / amplitude
                     for amplitude in linear]
        return np.log(predicted) - np.log(ratio)

    start = [float(linear.max()), 0.1]
    result = least_squares(residual, start, bounds=([linear.max() / 20, 0.0], [linear.max() * 20, 5.0]),
                           max_nfev=FIT_STEPS)
    worst = float(np.max(np.abs(result.fun))) * 20 / math.log(10)
    return {"i_rf_max": float(result.x[0]), "rf_cubic": float(result.x[1])}, worst


def iip3_dbm(gain_to_current, port_over_emf, limit, cubic, resistance=50.0):
    """Input third-order intercept of the model's RF path, dBm available.

    gain_to_current  |pair current / port voltage| at the frequency, S
    port_over_emf    |port voltage / source EMF| at the frequency
    """
    # limit tanh(u + c u^3) = limit (u + (c - 1/3) u^3 + ...)
    third = cubic - 1 / 3
    if third == 0:
        return math.inf
    u_intercept = math.sqrt(4 / (3 * abs(third)))
    emf = u_intercept * limit / gain_to_current / port_over_emf
    return 10 * math.log10((emf / 2) ** 2 / (2 * resistance) / 1e-3)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def gain_error_db(model_db, transistor_db):
    """Magnitude of the model's gain less the transistors', dB."""
    for name, value in (("model gain", model_db), ("transistor gain", transistor_db)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return abs(model_db - transistor_db)
