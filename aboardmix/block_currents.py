# ==============================================================================
# block_currents.py   supply current of each block, LO running
# ==============================================================================
"""Mean supply current of every block of the mixer, from a transient.

A copy of the top level is written with a 0 V sense source in the supply
of each block instance, so the blocks and their pad and wire estimates stay
exactly as in top/aboard_mixer.spice.
"""

import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .decks import RUNNING, ports
from .rawfile import last_plot
from .spice import signoff_environment, simulate

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "aboard_mixer.spice"
SETTLE, STOP = 10e-9, 20e-9


def split_supply(text, cell="aboard_mixer", supply="vcc"):
    """The top subcircuit with a sense source in the supply of each instance; and their names."""
    lines, inside, names = [], False, []
    for line in text.splitlines():
        tokens = line.split()
        lower = [token.lower() for token in tokens]
        if lower[:2] == [".subckt", cell]:
            inside = True
        elif lower and lower[0].startswith(".ends"):
            if inside:
                lines.extend(f"Vsense_{name} {supply} {supply}_{name} 0" for name in names)
            inside = False
        elif inside and lower and lower[0].startswith("x") and supply in lower[1:-1]:
            name = lower[0][1:]
            nodes = [f"{supply}_{name}" if token.lower() == supply else token for token in tokens[1:-1]]
            line = " ".join([tokens[0], *nodes, tokens[-1]])
            names.append(name)
        lines.append(line)
    if not names:
        raise MeasurementError(f"no instance of {cell} takes {supply}")
    return "\n".join(lines) + "\n", names


def mean_current(plot, key, start):
    """Mean of a current vector from `start` to the end of the run."""
    if key not in plot:
        raise MeasurementError(f"{key} is not in the run")
    time = plot["time"].real
    window = time >= start
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"fewer than 10 time points after {start * 1e9:g} ns")
    span = time[window][-1] - time[window][0]
    return float(np.trapezoid(plot[key].real[window], time[window]) / span)


def main():
    try:
        folder, header, netlist = signoff_environment()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        top, names = split_supply(TOP.read_text())
        (folder / "top_split.spice").write_text(top)
        saves = " ".join(f"i(v.xdut.vsense_{name})" for name in names) + " i(vcc)"
        deck = "\n".join([
            "aboard-mixer supply current a block",
            f".include {header}",
            f".include {netlist}",
            ".include top_split.spice",
            ".param frf=5e9 fif=200e6 flo={frf - fif}",
            ports(-200, -5) + "Xdut    rf lo if en vcc 0 aboard_mixer",
            f".include {RUNNING}",
            ".option method=gear reltol=1e-4",
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            f"save {saves}",
            f"tran 1p {STOP:g} 0 2p",
            f"write currents.raw {saves}",
            ".endc",
            ".end",
            "",
        ])
        simulate(folder, "currents", deck)

        plot = last_plot(folder / "currents.raw", "tran")
        # A sense source carries its block's current from vcc into its positive node.
        currents = {name: mean_current(plot, f"i(v.xdut.vsense_{name})", SETTLE) for name in names}
        whole = -mean_current(plot, "i(vcc)", SETTLE)
        for name, value in currents.items():
            print(f"{name}_ma = {value * 1e3:.4g}   (mA, mean from {SETTLE * 1e9:g} to {STOP * 1e9:g} ns)")
        print(f"sum_ma = {sum(currents.values()) * 1e3:.4g}   (mA, the blocks together)")
        print(f"idd_ma = {whole * 1e3:.4g}   (mA, supply source)")
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
