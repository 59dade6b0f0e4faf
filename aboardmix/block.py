# ==============================================================================
# block.py   differential gain between two node pairs
# ==============================================================================
"""Gain between two differential pairs of nodes, for the drawn blocks' benches."""

import math

import numpy as np

from . import MeasurementError
from .spectrum import tone_amplitudes

WINDOW = 10e-9


def differential_gain_db(time, input_pair, output_pair, input_hz, output_hz, window=WINDOW):
    """Gain from the differential tone at one pair of nodes to that at another."""
    time = np.asarray(time, dtype=float)
    inputs = [np.asarray(value, dtype=float) for value in input_pair]
    outputs = [np.asarray(value, dtype=float) for value in output_pair]
    if len(inputs) != 2 or len(outputs) != 2:
        raise MeasurementError("a differential gain needs two input and two output waveforms")
    (source,) = tone_amplitudes(time, inputs[0] - inputs[1], [input_hz], window)
    (result,) = tone_amplitudes(time, outputs[0] - outputs[1], [output_hz], window)
    if not source > 0 or not result > 0:
        raise MeasurementError("a tone of zero amplitude has no gain in dB")
    return 20 * math.log10(result / source)
