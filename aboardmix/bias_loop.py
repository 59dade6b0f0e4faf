# ==============================================================================
# bias_loop.py   bias loop gain about a settled state
# ==============================================================================
"""Phase margin of the bias regulation loop, whole chain, by injection."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .loop import phase_margin, unity_frequency
from .rawfile import last_plot, read
from .spice import simulate as run

# loop break
LOOP_DEVICE = "xamp_no"
LOOP_NODE = "vo"
REFERENCE_DEVICE = "n.xdut.xbias.xcore_pa.nsg13_lv_pmos"
SETTLE = "tran 0.1n 1u 0 2n"


def break_loop(netlist):
    """The netlist with the bias loop opened for injection at LOOP_NODE."""
    lines = netlist.splitlines()
    inside, done, result = False, False, []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "bias"
        elif tokens and tokens[0].lower().startswith(".ends"):
            if inside and done:
                result.append("Vloop_inject loop_gate " + LOOP_NODE + " dc 0 ac 1")
                result.append("Iloop_inject vss " + LOOP_NODE + " dc 0 ac 0")
            inside = False
        elif inside and tokens and tokens[0].lower() == LOOP_DEVICE:
            # MOS: d g s b; the gate moves to the injection node
            if len(tokens) < 5 or tokens[2].lower() != LOOP_NODE:
                raise MeasurementError(f"{LOOP_DEVICE} does not have its gate on {LOOP_NODE}: {line!r}")
            tokens[2] = "loop_gate"
            line = " ".join(tokens)
            done = True
        result.append(line)
    if not done:
        raise MeasurementError(f"the bias subcircuit has no {LOOP_DEVICE} to open the loop at")
    return "\n".join(result) + "\n"


def combined_loop_gain(return_voltage, forward_voltage, forward_current):
    """Loop gain from Middlebrook's voltage and current injections.

    return_voltage, forward_voltage  node voltages on both sides of the series
                                     source, under voltage injection
    forward_current                  current from the forward side into the
                                     series source, under 1 A of current
                                     injection into the return side
    """
    voltage_ratio = -np.asarray(return_voltage) / np.asarray(forward_voltage)
    into_forward = -np.asarray(forward_current)
    current_ratio = (1 - into_forward) / into_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def deck(title, header, netlist, top, body):
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {top}", body, ".end", ""])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path(__file__).resolve().parent.parent
    top = root / "top" / "aboard_mixer.spice"

    try:
        opened = folder / "cells_open.spice"
        opened.write_text(break_loop(netlist_path.read_text()))
        circuit = "\n".join([
            "Rrf rf 0 50",
            "Rlo lo 0 50",
            "Rif if 0 50",
            "Ren vcc en 1k",
            "Xdut rf lo if en vcc 0 aboard_mixer",
            ".option method=gear reltol=1e-4",
        ])

        # settled state
        # ngspice starts a transient from a source's DC value, so the supply has none.
        ramp = f"Vcc vcc 0 pwl(0 0 1n 0 11n {vdd})\n"
        run(folder, "settle", deck("bias loop settle", header, opened, top, ramp + circuit + f"""
.control
set num_threads=1
set filetype=binary
{SETTLE}
write settle.raw all
.endc"""))
        settled = last_plot(folder / "settle.raw", "tran")
        nodeset = []
        for name in settled.names():
            match = re.fullmatch(r"v\((.+)\)", name)
            if match and "#" not in match.group(1):
                nodeset.append(f".nodeset v({match.group(1)})={settled[name][-1]:.6g}")
        if not nodeset:
            raise MeasurementError("the settle run wrote no node voltages")
        (folder / "settled.nodeset").write_text("\n".join(nodeset) + "\n")

        # loop gain
        run(folder, "loop", deck("bias loop gain", header, opened, top, f"Vcc vcc 0 dc {vdd}\n" + circuit + f"""
.include settled.nodeset
.control
set num_threads=1
set filetype=binary
op
let iref = @{REFERENCE_DEVICE}[ids]
write bias_state.raw iref i(vcc)
ac dec 40 1k 10G
write loop_voltage.raw v(xdut.xbias.{LOOP_NODE}) v(xdut.xbias.loop_gate)
alter @v.xdut.xbias.vloop_inject[acmag] = 0
alter @i.xdut.xbias.iloop_inject[acmag] = 1
ac dec 40 1k 10G
write loop_current.raw all
.endc"""))
        state = read(folder / "bias_state.raw")[-1]
        iref = abs(float(np.real(state["iref"][0])))
        supply = -float(np.real(state["i(vcc)"][0]))
        if iref < 10e-6 or supply < 5e-3:
            raise MeasurementError(
                f"the state is not running (reference {iref * 1e6:.2f} uA, supply {supply * 1e3:.2f} mA)")
        voltage = last_plot(folder / "loop_voltage.raw", "ac")
        current = last_plot(folder / "loop_current.raw", "ac")
        frequency = voltage["frequency"].real
        gain = combined_loop_gain(
            voltage[f"v(xdut.xbias.{LOOP_NODE})"], voltage["v(xdut.xbias.loop_gate)"],
            current["i(v.xdut.xbias.vloop_inject)"])
        print(f"running state: reference current {iref * 1e6:.2f} uA, supply current {supply * 1e3:.2f} mA")
        print(f"loop gain at {frequency[0]:.3g} Hz: {20 * np.log10(abs(gain[0])):.1f} dB; "
              f"unity-gain frequency {unity_frequency(frequency, gain) / 1e6:.3f} MHz")
        print(f"iref_ua = {iref * 1e6:.4g}")
        print(f"phase_margin_deg = {phase_margin(frequency, gain):.4g}")
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
