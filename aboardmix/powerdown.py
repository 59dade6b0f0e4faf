# ==============================================================================
# powerdown.py   wake-up time and device stress of the power-down
# ==============================================================================
"""Figures of the power-down benches: wake-up, standby current and device stress."""

import numpy as np

from . import MeasurementError
from .netlist import hbts, mosfets
from .transient import PAIRS, largest_pair, settle_within, terminal_pairs

WAKE_NODES = ("vgt", "vgc", "vbrf", "vblo", "vbp", "vbce")
CURRENT_TOLERANCE = 0.02
NODE_BAND = 10e-3
SETTLED_SPAN = 50e-9
STANDBY_FRACTION = 0.1
SLEEP_SPAN = 1e-6
OFF_FRACTION = 0.01

GATE_PAIRS = ("gs", "gd", "gb", "ds")
JUNCTION_PAIRS = ("db", "sb")


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def _final(time, value, span, band, label):
    """Last value of a waveform that has stayed within band/2 of it for `span`."""
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two samples in the last {span * 1e9:g} ns")
    final = float(value[-1])
    drift = float(np.max(np.abs(value[window] - final)))
    if drift > band / 2:
        raise MeasurementError(f"{label} moves by {drift:.4g} in the last {span * 1e9:g} ns, "
                               "so the run has not settled to a running value")
    return final


def _supply_run(time, current, what):
    """Time and supply current of a run as arrays, refused when they do not match or are not finite."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 10:
        raise MeasurementError(f"the {what} run needs matching time and current vectors")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the supply current holds values that are not finite")
    return time, current


def wake_time(time, current, nodes, start):
    """Wake-up figures of a run whose en edge starts at `start`.

    current  supply current, positive into the IP
    nodes    dictionary of bias output voltages by name
    Returns a dictionary: wake (s), limiting (name of the last signal to
    settle), running (A), standby (A), peak (A) and charge (C, drawn above
    the running current after the edge).
    """
    time, current = _supply_run(time, current, "wake-up")
    if time[-1] - start < 2 * SETTLED_SPAN:
        raise MeasurementError("the run ends less than 100 ns after the en edge")
    if not nodes:
        raise MeasurementError("no bias node to follow")

    running = _final(time, current, SETTLED_SPAN, CURRENT_TOLERANCE * abs(current[-1]), "the supply current")
    if running <= 0:
        raise MeasurementError(f"the running current is {running * 1e3:.4g} mA")
    before = time < start
    if not np.any(before):
        raise MeasurementError("the run holds no sample before the en edge")
    standby = float(current[before][-1])
    if standby > STANDBY_FRACTION * running:
        raise MeasurementError(f"the IP draws {standby * 1e3:.4g} mA before the edge, "
                               f"{standby / running:.0%} of running, so it was not powered down")

    times = {"supply current": settle_within(time, current, start, running, CURRENT_TOLERANCE * running)}
    for name, value in nodes.items():
        value = np.asarray(value, dtype=float)
        final = _final(time, value, SETTLED_SPAN, NODE_BAND, name)
        times[name] = settle_within(time, value, start, final, NODE_BAND)
    limiting = max(times, key=times.get)

    after = time >= start
    excess = np.clip(current[after] - running, 0, None)
    return {"wake": times[limiting], "limiting": limiting, "times": times, "running": running,
            "standby": standby, "peak": float(np.max(current[after])),
            "charge": float(np.trapezoid(excess, time[after]))}


def sleep_time(time, current, start):
    """Power-down figures of a run whose falling en edge starts at `start`.

    Returns a dictionary: off (s, until the supply current stays under 1 %
    of its running value), running (A, last sample before the edge) and
    standby (A, last sample of the run).
    """
    time, current = _supply_run(time, current, "power-down")
    before = time < start
    if not np.any(before):
        raise MeasurementError("the run holds no sample before the en edge")
    if time[-1] < start + SLEEP_SPAN:
        raise MeasurementError(f"the run ends less than {SLEEP_SPAN * 1e6:g} us after the en edge")
    running = float(current[before][-1])
    if running < 1e-3:
        raise MeasurementError(f"the IP draws {running * 1e6:.4g} uA before the edge, so it was not running")
    standby = float(current[-1])
    limit = OFF_FRACTION * running
    if standby > limit:
        raise MeasurementError(f"the IP still draws {standby * 1e3:.4g} mA at the end of the run, "
                               f"so it did not power down")
    above = np.nonzero((time >= start) & (np.abs(current) > limit))[0]
    off = float(time[above[-1]] - start) if above.size else 0.0
    return {"off": off, "running": running, "standby": standby}


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def _waveform(plot, node, window):
    if node in ("0", "gnd"):
        return np.zeros(np.count_nonzero(window))
    for key in (f"v({node})", node):
        if key in plot:
            return np.asarray(plot[key].real, dtype=float)[window]
    raise MeasurementError(f"node {node} is not in the run")


def device_stress(plot, netlist, start=0.0, keep=None, stop=None):
    """Largest device voltages of a run from `start` to `stop`, against the kit's own limits.

    Returns a dictionary of (volts, device, what) tuples: vce, vbe and vbc of
    the npn13G2; lv and hv (every pair), lv_gate and hv_gate (VGS, VGD, VGB,
    VDS) and lv_junction and hv_junction (VDB, VSB) of sg13_lv and sg13_hv
    devices, where there are any. `keep` takes a device name and chooses the
    devices that count (every one by default); the HBT figures are left out
    when it keeps no HBT. `stop` defaults to the end of the run.
    """
    time = np.asarray(plot["time"].real, dtype=float)
    window = time >= start
    if stop is not None:
        if stop <= start:
            raise MeasurementError(f"the stress window ends at {stop * 1e9:g} ns, before it starts")
        window &= time <= stop
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two samples from {start * 1e9:g} ns on")
    keep = keep or (lambda name: True)

    figures = {}
    transistors = [device for device in hbts(netlist) if keep(device[0])]
    best = {"vce": None, "vbe": None, "vbc": None}
    for name, collector, base, emitter in transistors:
        c, b, e = (_waveform(plot, node, window) for node in (collector, base, emitter))
        for key, value in (("vce", c - e), ("vbe", b - e), ("vbc", b - c)):
            peak = float(np.max(value))
            if best[key] is None or peak > best[key][0]:
                best[key] = (peak, name, key.upper())
    if transistors:
        figures.update(best)

    devices = [device for device in mosfets(netlist) if keep(device[0])]
    for family in ("lv", "hv"):
        chosen = [device for device in devices if device[1].startswith(f"sg13_{family}_")]
        if not chosen:
            continue
        voltages = [terminal_pairs(*(_waveform(plot, node, window) for node in device[2:])) for device in chosen]
        groups = {"gate": GATE_PAIRS, "junction": JUNCTION_PAIRS, "": PAIRS}
        for group, pairs in groups.items():
            volts, index, pair = largest_pair(voltages, pairs)
            key = f"{family}_{group}" if group else family
            figures[key] = (volts, chosen[index][0], f"V{pair.upper()}")
    if not figures:
        raise MeasurementError("the run holds no kit HBT or MOS device among those chosen")
    return figures


def figure(stress, key):
    """One entry of a device_stress result, or an error that names the missing family."""
    if key not in stress:
        family = {"vce": "npn13G2", "vbe": "npn13G2", "vbc": "npn13G2"}.get(key, f"sg13_{key.split('_')[0]}")
        raise MeasurementError(f"the run holds no {family} device")
    return stress[key]


def gated_by(netlist, node, family="hv"):
    """Names of the sg13_<family> devices whose gate is `node`."""
    chosen = {name for name, model, _, gate, _, _ in mosfets(netlist)
              if model.startswith(f"sg13_{family}_") and gate == node}
    if not chosen:
        raise MeasurementError(f"no sg13_{family} device has its gate on {node}")
    return chosen
