# ==============================================================================
# spectrum.py   tone amplitudes, conversion gain and isolation
# ==============================================================================
import math

import numpy as np

from . import MeasurementError

GRID_TOP = 50e9                  # highest grid tone fitted, past the fifth LO harmonic at RF 8 GHz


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


def _window(time, value, window):
    """The waveform over its last `window` seconds, cut between time points."""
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
    if window <= 0 or start < time[0] - 1e-15:
        raise MeasurementError(f"the waveform ({time[-1] - time[0]:.3g} s) is shorter than the window")

    first = int(np.searchsorted(time, start, side="right"))
    edge = np.interp(start, time, value)
    time = np.concatenate([[start], time[first:]])
    value = np.concatenate([[edge], value[first:]])
    if time.size < 4:
        raise MeasurementError("the window holds fewer than 4 time points")
    return time, value


def _coefficients(time, value, frequencies, window):
    """Complex peak amplitudes of the tones over a cut window."""
    step = np.diff(time)
    rise = np.diff(value)
    middle = time[:-1] + step / 2
    coefficients = []
    for frequency in frequencies:
        cycles = frequency * window
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"{frequency:.6g} Hz does not fit the {window:.3g} s window")
        omega = 2 * np.pi * frequency
        ends = (value[0] * np.exp(-1j * omega * time[0])
                - value[-1] * np.exp(-1j * omega * time[-1])) / (1j * omega)
        # np.sinc(x) is sin(pi x) / (pi x)
        slopes = np.sum(rise * np.exp(-1j * omega * middle) * np.sinc(omega * step / (2 * np.pi)))
        coefficients.append(2 * (ends - 1j * slopes / omega) / window)
    return coefficients


def tone_amplitudes(time, value, frequencies, window):
    """Peak amplitudes of the given tones in the last `window` seconds.

    Each amplitude is the Fourier coefficient of the waveform taken as
    piecewise linear between its own time points, integrated exactly over
    the window. Nothing is resampled, so tones above the IF (the RF and LO
    feedthrough, their sum) cannot fold onto it. Every tone must fit the
    window a whole number of times, so that the window leaks nothing between
    tones on the 1 / window grid.
    """
    time, value = _window(time, value, window)
    return [float(abs(c)) for c in _coefficients(time, value, frequencies, window)]


def tone_over_rest_db(time, value, tone, others, window):
    """Power of `tone` over the power left once it, `others` and DC are taken out.

    Tones on the 1 / window grid are orthogonal over the window, so the power
    left is the waveform's AC power less that of each fitted tone.
    """
    time, value = _window(time, value, window)
    value = value - np.mean(value)
    frequencies = [tone] + sorted({round(f) for f in others if round(f) != round(tone)})
    amplitudes = np.abs(_coefficients(time, value, frequencies, window))
    step = np.diff(time)
    mean = np.sum(step * (value[:-1] + value[1:]) / 2) / window
    square = np.sum(step * (value[:-1] ** 2 + value[:-1] * value[1:] + value[1:] ** 2) / 3) / window
    rest = square - mean ** 2 - np.sum(amplitudes ** 2) / 2
    wanted = amplitudes[0] ** 2 / 2
    if wanted <= 0:
        raise MeasurementError(f"the waveform holds no tone at {tone:.6g} Hz")
    return float(10 * np.log10(wanted / max(rest, wanted * 1e-15)))


def bench_tones(fif, top=GRID_TOP):
    """Every tone of a bench's grid (the multiples of the IF) up to `top`, but the IF itself.

    Every RF, LO and IF tone of the benches lies on this grid, so what is left
    once they are fitted is noise, settling and numerical error.
    """
    return [k * fif for k in range(2, int(top / fif + 1e-9) + 1)]


def clean_tone(time, value, tone, others, window, margin_db=20.0):
    """Amplitude of `tone`, refused unless it stands `margin_db` over what the fit leaves."""
    purity = tone_over_rest_db(time, value, tone, others, window)
    if purity < margin_db:
        raise MeasurementError(f"the {tone / 1e6:g} MHz tone stands only {purity:.1f} dB above what remains "
                               f"after the fitted tones are removed, under the {margin_db:g} dB needed")
    (amplitude,) = tone_amplitudes(time, value, [tone], window)
    return amplitude


def differential_gain_db(time, input_pair, output_pair, input_hz, output_hz, window):
    """Gain from the differential tone at one pair of nodes to that at another."""
    time = np.asarray(time, dtype=float)
    inputs = [np.asarray(value, dtype=float) for value in input_pair]
    outputs = [np.asarray(value, dtype=float) for value in output_pair]
    if len(inputs) != 2 or len(outputs) != 2:
        raise MeasurementError("a differential gain needs two input and two output waveforms")
    (source,) = tone_amplitudes(time, inputs[0] - inputs[1], [input_hz], window)
    result = clean_tone(time, outputs[0] - outputs[1], output_hz, bench_tones(output_hz), window)
    if not source > 0 or not result > 0:
        raise MeasurementError("a tone of zero amplitude has no gain in dB")
    return 20 * math.log10(result / source)


def conversion_gain_db(if_amplitude, source_dbm, load=50.0):
    """Power gain from the RF source's available power to the IF load."""
    return dbm(if_amplitude, load) - source_dbm


def isolation_db(leak_amplitude, lo_dbm, load=50.0):
    """LO power available at the LO port less the LO power in the IF load."""
    return lo_dbm - dbm(leak_amplitude, load)
