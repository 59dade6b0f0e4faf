# ==============================================================================
# thresholds.py   en thresholds, pulses and header sequence
# ==============================================================================
"""Figures of the en_thresholds bench, read from $SIGNOFF_DIR and printed as 'name = number'."""

import sys

import numpy as np

from . import MeasurementError
from .post import deck_parameter, emit, run_folder, voltage
from .rawfile import last_plot

CHAIN_RAILS = ("vcc_rf", "vcc_lo", "vcc_core")
GATE_ON = 0.9              # header gate below this fraction of vcc: the header conducts
DIS_OFF = 0.1              # dis below this fraction of vcc: the pull-downs are off


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector must be one increasing vector")
    checked = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError("a waveform and the time vector differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("a waveform holds values that are not finite")
        checked.append(wave)
    return time, checked


def crossing(time, value, level, rising, start, stop):
    """First time in [start, stop] at which value passes level in the given sense, or None."""
    time, (value,) = _checked(time, value)
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 2:
        raise MeasurementError(f"fewer than two samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    segment = value[window]
    beyond = segment >= level if rising else segment <= level
    entries = np.nonzero(~beyond[:-1] & beyond[1:])[0]
    if entries.size == 0:
        return None
    return _interpolate(time[window], segment, entries[0], level)


def value_at(time, value, when):
    time, (value,) = _checked(time, value)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when * 1e9:g} ns lies outside the run")
    return float(np.interp(when, time, value))


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def threshold(time, en, gate, vdd, start, stop, rising):
    """en level at which the header gate crosses vdd/2 during a sweep of en.

    A rising en pulls the gate down (header on) and a falling en lets it up.
    """
    if not vdd > 0:
        raise MeasurementError("the supply must be positive")
    if (value_at(time, gate, start) < vdd / 2) == rising:
        raise MeasurementError("the header gate is already past vdd/2 when the sweep starts")
    when = crossing(time, gate, vdd / 2, not rising, start, stop)
    if when is None:
        raise MeasurementError(f"the header gate never crosses vdd/2 while en {'rises' if rising else 'falls'}")
    return value_at(time, en, when)


def thresholds(time, en, gate, vdd, up, down):
    """Rising and falling thresholds and the hysteresis; up and down are (start, stop) windows."""
    rising = threshold(time, en, gate, vdd, *up, rising=True)
    falling = threshold(time, en, gate, vdd, *down, rising=False)
    return {"rising": rising, "falling": falling, "hysteresis": rising - falling}


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulses(time, drive, vdd, start, stop, high):
    """(start, width) of each pulse of the drive within the window; high pulses or low ones."""
    time, (drive,) = _checked(time, drive)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the pulse window")
    level = drive[window] > vdd / 2
    if not high:
        level = ~level
    if level[0] or level[-1]:
        raise MeasurementError("the pulse window starts or ends inside a pulse")
    steps = np.diff(level.astype(int))
    starts = np.nonzero(steps == 1)[0]
    ends = np.nonzero(steps == -1)[0]
    if starts.size == 0:
        raise MeasurementError("no pulse in the pulse window")
    found = []
    times = time[window]
    values = drive[window]
    for first, last in zip(starts, ends):
        begin = _interpolate(times, values, first, vdd / 2)
        finish = _interpolate(times, values, last, vdd / 2)
        found.append((begin, finish - begin))
    return found


def _interpolate(times, values, index, level):
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0)) if v1 != v0 else float(t1)


def shortest_pulse(time, drive, gate, vdd, start, stop, high):
    """Narrowest pulse of the drive that moves the header gate across vdd/2.

    A high pulse from standby must pull the gate down, a low one from running
    must let it up. Every wider pulse must do the same and every narrower one
    must not, else the pulses give no single answer. The narrowest pulse
    tried must leave the gate alone, so the answer is bounded below.
    """
    found = pulses(time, drive, vdd, start, stop, high)
    edges = [begin for begin, _ in found[1:]] + [stop]
    moved = []
    for (begin, width), end in zip(found, edges):
        crossed = crossing(time, gate, vdd / 2, not high, begin, end)
        moved.append((width, crossed is not None))
    moved.sort()
    flags = [flag for _, flag in moved]
    if not any(flags):
        raise MeasurementError(f"no pulse up to {moved[-1][0] * 1e9:.3g} ns moves the header gate")
    first = flags.index(True)
    if first == 0:
        raise MeasurementError(f"even the narrowest pulse, {moved[0][0] * 1e9:.3g} ns, moves the header gate")
    if not all(flags[first:]):
        raise MeasurementError("a pulse wider than one that moves the header gate leaves it alone")
    return moved[first][0], moved[first - 1][0]


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def wake_sequence(time, en, waves, vdd, level, start, stop):
    """Times after en rises through `level` at which dis and each header gate move.

    waves  dictionary with hdrb, hdrc and dis
    Returns the times (s) of dis below DIS_OFF x vdd, of each gate below
    GATE_ON x vdd and below vdd/2, and the order margin: the first header
    gate on less dis off, positive when the pull-downs let go first.
    """
    edge = crossing(time, en, level, True, start, stop)
    if edge is None:
        raise MeasurementError("en does not rise through its threshold in the wake window")
    times = {"dis": _after(time, waves["dis"], DIS_OFF * vdd, False, edge, stop, "dis")}
    for name in ("hdrb", "hdrc"):
        times[name] = _after(time, waves[name], GATE_ON * vdd, False, edge, stop, name)
        times[f"{name}_half"] = _after(time, waves[name], vdd / 2, False, edge, stop, name)
    times["order"] = min(times["hdrb"], times["hdrc"]) - times["dis"]
    return times


def sleep_sequence(time, en, waves, vdd, level, start, stop):
    """Times after en falls through `level` at which each header gate is off and dis rises.

    Returns the times (s) of each gate above GATE_ON x vdd, of dis above
    DIS_OFF x vdd, and the order margin: dis on less the last header off.
    """
    edge = crossing(time, en, level, False, start, stop)
    if edge is None:
        raise MeasurementError("en does not fall through its threshold in the sleep window")
    times = {name: _after(time, waves[name], GATE_ON * vdd, True, edge, stop, name) for name in ("hdrb", "hdrc")}
    times["dis"] = _after(time, waves["dis"], DIS_OFF * vdd, True, edge, stop, "dis")
    times["order"] = times["dis"] - max(times["hdrb"], times["hdrc"])
    return times


def _after(time, value, level, rising, edge, stop, name):
    when = crossing(time, value, level, rising, edge, stop)
    if when is None:
        raise MeasurementError(f"{name} does not cross {level:.3g} V after the en edge")
    return when - edge


def rail_rise(time, rail, vdd, start, stop):
    """10 to 90 % rise time of a rail and vdd over its steepest slope, both in s."""
    time, (rail,) = _checked(time, rail)
    low = crossing(time, rail, 0.1 * vdd, True, start, stop)
    high = crossing(time, rail, 0.9 * vdd, True, start, stop)
    if low is None or high is None:
        raise MeasurementError("a rail does not rise through 10 and 90 % of the supply")
    window = (time >= start) & (time <= stop)
    slope = np.max(np.diff(rail[window]) / np.maximum(np.diff(time[window]), 1e-18))
    if not slope > 0:
        raise MeasurementError("a rail does not rise")
    return high - low, vdd / slope


def ramp_stress(time, vcc, gates, rails, stop):
    """Largest vcc less a header gate and largest rail voltage from 0 to `stop`."""
    time, (vcc,) = _checked(time, vcc)
    window = time <= stop
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the supply ramp")
    lag = max(float(np.max(vcc[window] - np.asarray(gate, dtype=float)[window])) for gate in gates)
    rail = max(float(np.max(np.asarray(wave, dtype=float)[window])) for wave in rails)
    return lag, rail


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def _time_parameter(name):
    text = deck_parameter(name)
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}.get(text[-1:].lower(), 1.0)
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise MeasurementError(f".param {name} = {text!r} is not a time") from None


def main():
    plot = last_plot(run_folder() / "en_thresholds.raw", "tran")
    time = plot["time"].real
    wave = {name: voltage(plot, name).real for name in
            ("ens", "en", "vcc", "hdrb", "hdrc", "dis", "vcc_bias") + CHAIN_RAILS}
    vdd = float(np.max(wave["vcc"]))
    at = {name: _time_parameter(name) for name in
          ("t_up", "t_top", "t_down", "t_bottom", "t_high", "t_wake", "t_low", "t_sleep", "tstop")}

    found = thresholds(time, wave["en"], wave["hdrb"], vdd, (at["t_up"], at["t_top"]), (at["t_down"], at["t_bottom"]))
    lag, rail = ramp_stress(time, wave["vcc"], (wave["hdrb"], wave["hdrc"]),
                            [wave["vcc_bias"]] + [wave[name] for name in CHAIN_RAILS], at["t_up"])
    high, high_below = shortest_pulse(time, wave["ens"], wave["hdrb"], vdd, at["t_high"], at["t_wake"], True)
    low, low_below = shortest_pulse(time, wave["ens"], wave["hdrc"], vdd, at["t_low"], at["t_sleep"], False)
    wake = wake_sequence(time, wave["en"], wave, vdd, found["rising"], at["t_wake"], at["t_low"])
    sleep = sleep_sequence(time, wave["en"], wave, vdd, found["falling"], at["t_sleep"], at["tstop"])
    bias_rise, bias_ramp = rail_rise(time, wave["vcc_bias"], vdd, at["t_wake"], at["t_low"])
    chain = [rail_rise(time, wave[name], vdd, at["t_wake"], at["t_low"]) for name in CHAIN_RAILS]

    print(f"supply {vdd:.3g} V; en crossings read where hdrb crosses vcc/2")
    print(f"high pulses from standby: {high_below * 1e9:.3g} ns leaves the headers off, {high * 1e9:.3g} ns wakes them")
    print(f"low pulses from running: {low_below * 1e9:.3g} ns leaves the chain on, {low * 1e9:.3g} ns turns it off")
    print(f"wake after en crosses {found['rising']:.3f} V: dis off {wake['dis'] * 1e9:.2f} ns, "
          f"hdrb on {wake['hdrb'] * 1e9:.2f} ns (vcc/2 {wake['hdrb_half'] * 1e9:.2f} ns), "
          f"hdrc on {wake['hdrc'] * 1e9:.2f} ns (vcc/2 {wake['hdrc_half'] * 1e9:.2f} ns)")
    print(f"sleep after en crosses {found['falling']:.3f} V: hdrc off {sleep['hdrc'] * 1e9:.2f} ns, "
          f"hdrb off {sleep['hdrb'] * 1e9:.2f} ns, dis on {sleep['dis'] * 1e9:.2f} ns")
    emit("rising_v", found["rising"], "V")
    emit("falling_v", found["falling"], "V")
    emit("hysteresis_v", found["hysteresis"], "V")
    emit("shortest_high_ns", high * 1e9, "ns, en pulse from standby that wakes the bias header")
    emit("shortest_low_ns", low * 1e9, "ns, en pulse from running that turns the chain headers off")
    emit("wake_hdrb_ns", wake["hdrb"] * 1e9, "ns, en threshold to hdrb at 90 % of vcc")
    emit("wake_hdrc_ns", wake["hdrc"] * 1e9, "ns, en threshold to hdrc at 90 % of vcc")
    emit("wake_order_ns", wake["order"] * 1e9, "ns, dis off ahead of the first header, positive when first")
    emit("sleep_hdrc_ns", sleep["hdrc"] * 1e9, "ns, en threshold to hdrc at 90 % of vcc")
    emit("sleep_hdrb_ns", sleep["hdrb"] * 1e9, "ns, en threshold to hdrb at 90 % of vcc")
    emit("sleep_order_ns", sleep["order"] * 1e9, "ns, dis on behind the last header, positive when last")
    emit("bias_rail_rise_ns", bias_rise * 1e9, "ns, 10 to 90 %")
    emit("chain_rail_rise_ns", min(rise for rise, _ in chain) * 1e9, "ns, 10 to 90 %, fastest chain rail")
    emit("chain_rail_slope_ns", min(ramp for _, ramp in chain) * 1e9, "ns, vcc over the steepest slope of a chain rail")
    emit("ramp_gate_lag_v", lag, "V, vcc less a header gate during the supply ramp with en low")
    emit("ramp_rail_max_v", rail, "V, highest rail during the supply ramp with en low")


def run():
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
