# ==============================================================================
# block.py   figures of the drawn blocks' own benches
# ==============================================================================
"""Prints the figure of a drawn block's own bench as a 'name = number' line.

Run from the project's root as `python3 -m aboardmix.block core_gain`.
"""

import math
import sys

import numpy as np

from . import MeasurementError
from .post import WINDOW, condition, run_folder, voltage
from .rawfile import last_plot
from .spectrum import tone_amplitudes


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


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def core_gain():
    plot = last_plot(run_folder() / "core_gain.raw", "tran")
    inputs = [voltage(plot, "xdut.rf_p"), voltage(plot, "xdut.rf_n")]
    outputs = [voltage(plot, "xdut.if_p"), voltage(plot, "xdut.if_n")]
    gain = differential_gain_db(plot["time"], inputs, outputs, condition("frf"), condition("fif"))
    print(f"core_gain_db = {gain:.6g}   (dB, Gilbert outputs over RF pair inputs, differential)")


BENCHES = {"core_gain": core_gain}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m aboardmix.block {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
