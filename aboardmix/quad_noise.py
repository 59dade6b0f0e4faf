# ==============================================================================
# quad_noise.py   quad switching noise over one LO cycle
# ==============================================================================
"""Switching noise of the Gilbert quad, added to the held estimate."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .netlist import read_hierarchy, resistors_between
from .noise import device_totals, dsb_noise_factor, group_power
from .rawfile import last_plot
from .spectrum import bench_tones, clean_tone, tone_amplitudes
from .spice import simulate as run

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
FRF            = 5e9
FIF            = 200e6
FLO            = FRF - FIF
PRF            = -30
PLO            = -5
STOP           = 20e-9
WINDOW         = 10e-9     # last 10 ns of the transient, as in aboardmix.post
PHASES         = 32        # per LO cycle, uniform in time; every other one is averaged too, as a check
HOLD           = 12e-3     # Ihold of bench/noise.sp, quad fully switched
SWEEP_LIMIT    = 20e-3
SWEEP_STEP     = 0.1e-3
BASE_TOLERANCE = 1e-3      # held base voltage against its target, V
RUNNING        = 5e-3      # least supply current of a running state, A

CORE           = "gilbert_core"
CORE_PATH      = "xdut.xcore."
LO_PATH        = ("xdut.xlo_match.", "xdut.xlo_balun.")
QUAD_BASES     = ("lop", "lon")
QUAD_DEVICES   = {("outp", "lop", "cp"), ("outn", "lon", "cp"), ("outn", "lop", "cn"), ("outp", "lon", "cn")}
HBT_MODEL      = "npn13g2"

# ngspice goes on after these, and a failed operating point becomes a transient one.


# ------------------------------------------------------------------------------
# LO waveform and hold currents
# ------------------------------------------------------------------------------

def fold_period(time, value, frequency, window, count):
    """The waveform at `count` phases of one period, averaged over the periods in the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("a waveform needs matching time and value vectors")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the waveform holds values that are not finite, or its time goes backwards")
    cycles = frequency * window
    if frequency <= 0 or count < 2 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(f"{frequency:.6g} Hz does not fit the {window:.3g} s window")
    start = time[-1] - window
    if start < time[0] - 1e-15:
        raise MeasurementError(f"the waveform ({time[-1] - time[0]:.3g} s) is shorter than the window")

    phase = np.arange(count) / count
    period = np.arange(round(cycles))
    sample = start + (phase[:, None] + period[None, :]) / frequency
    return np.interp(sample, time, value).mean(axis=1)


def peak_swing(wave):
    """Largest excursion of the waveform from its mean."""
    wave = np.asarray(wave, dtype=float)
    if wave.size == 0 or not np.all(np.isfinite(wave)):
        raise MeasurementError("the waveform is empty or not finite")
    return float(np.max(np.abs(wave - wave.mean())))


def hold_currents(current, voltage, targets):
    """Hold currents that put the quad bases at the target voltages, from a DC sweep.

    The sweep saturates at both ends, where it may wander by the simulator's
    tolerance, so it is read only between the last point below the lowest
    target and the first point above the highest, and must rise there.
    """
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if current.ndim != 1 or current.shape != voltage.shape or current.size < 3:
        raise MeasurementError("the DC sweep needs matching current and voltage vectors")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage)) and np.all(np.isfinite(targets))):
        raise MeasurementError("the DC sweep or the targets hold values that are not finite")
    order = np.argsort(current)
    current, voltage = current[order], voltage[order]

    low, high = targets.min(), targets.max()
    below = np.nonzero(voltage < low)[0]
    above = np.nonzero(voltage > high)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError(f"the DC sweep reaches {voltage.min():.4f} to {voltage.max():.4f} V, "
                               f"short of the LO waveform's {low:.4f} to {high:.4f} V")
    first, last = below[-1], above[above > below[-1]]
    if last.size == 0:
        raise MeasurementError("the DC sweep does not rise through the LO waveform's range")
    last = last[0]
    if np.any(np.diff(voltage[first:last + 1]) <= 0):
        raise MeasurementError("the DC sweep of the quad base voltage does not rise steadily over the LO swing")
    return np.interp(targets, voltage[first:last + 1], current[first:last + 1])


def quad_devices(deck):
    """Instance names of the quad HBTs of the Gilbert core, as simulated."""
    subcircuits, _ = read_hierarchy(deck)
    if CORE not in subcircuits:
        raise MeasurementError(f"the netlist has no subcircuit {CORE}")
    _, instances = subcircuits[CORE]
    names, kinds = [], set()
    for name, nodes, model in instances:
        if model == HBT_MODEL and len(nodes) >= 3 and nodes[1] in QUAD_BASES:
            names.append(name)
            kinds.add(tuple(nodes[:3]))
    if kinds != QUAD_DEVICES:
        raise MeasurementError(f"the {CORE} quad should join {sorted(QUAD_DEVICES)}, "
                               f"but its LO-driven HBTs join {sorted(kinds)}")
    return names


# ------------------------------------------------------------------------------
# Cycle average and shares
# ------------------------------------------------------------------------------

def cycle_average(values):
    """Mean over phases spaced evenly in time over one cycle."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a cycle average needs two or more finite values")
    return float(values.mean())


def switching_share(phase_psd, held_psd, conversion_gain):
    """Noise factor share of the cycle average over the held value, referred as IF-side noise.

    phase_psd        noise at the IF port at each phase, V^2/Hz
    held_psd         the same with the quad held fully on either side
    conversion_gain  |IF voltage / source EMF| from the transient
    """
    excess = cycle_average(phase_psd) - cycle_average(held_psd)
    if excess < 0:
        raise MeasurementError(f"the cycle average lies {-excess:.3g} V^2/Hz below the held value")
    return dsb_noise_factor(0.0, 1.0, excess, conversion_gain) - 1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, includes, body):
    parameters = "\n".join([
        f".param prf   = {PRF}",
        f".param plo   = {PLO}",
        f".param frf   = {FRF:g}",
        f".param fif   = {FIF:g}",
        ".param flo   = {frf - fif}",
        ".param rf_ac = 1",
    ])
    lines = [title, *(f".include {path}" for path in includes), parameters, body, ".end", ""]
    return "\n".join(lines)


def swing_body():
    return f"""
.control
set num_threads=1
set filetype=binary
save v(if) v(rfs) v(xdut.lo_p) v(xdut.lo_n)
tran 1p {STOP:g} 0 2p
write swing.raw v(if) v(rfs) v(xdut.lo_p) v(xdut.lo_n)
.endc"""


def map_body():
    return f"""
Ihold   xdut.vblo  xdut.lo_in  dc 0
.control
set num_threads=1
set filetype=binary
dc ihold {-SWEEP_LIMIT:g} {SWEEP_LIMIT:g} {SWEEP_STEP:g}
write map.raw v(xdut.lo_p) v(xdut.lo_n)
.endc"""


def hold_name(index):
    return f"phase_{index:02d}"


def phases_body(currents):
    """Op and IF noise at each hold current, then the held RF-side runs of bench/noise.sp."""
    steps = [(hold_name(index), current) for index, current in enumerate(currents)]
    steps += [("held_pos", HOLD), ("held_neg", -HOLD)]
    lines = ["Ihold   xdut.vblo  xdut.lo_in  dc 0", ".control", "set num_threads=1", "set filetype=binary"]
    for name, current in steps:
        lines += [f"alter ihold dc = {current:.9e}",
                  "op",
                  f"write {name}_op.raw v(xdut.lo_p) v(xdut.lo_n) i(vcc)",
                  f"noise v(if) vrf lin 1 {FIF:g} {FIF:g} 1",
                  f"write {name}_if.raw all"]
    lines += [f"alter ihold dc = {HOLD:g}",
              f"ac lin 1 {FRF:g} {FRF:g}",
              "write held_ac.raw v(xdut.if_p) v(xdut.if_n)",
              f"noise v(xdut.if_p, xdut.if_n) vrf lin 1 {FRF:g} {FRF:g} 1",
              "write held_rf.raw all",
              ".endc"]
    return "\n" + "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def base_voltage(folder, name):
    """Quad base voltage of a held state, which must be the running one."""
    plot = last_plot(folder / f"{name}_op.raw")
    supply = -float(np.real(plot["i(vcc)"][0]))
    if not supply > RUNNING:
        raise MeasurementError(f"{name} draws {supply * 1e3:.3f} mA, so the bias is not running")
    return float(np.real(plot["v(xdut.lo_p)"][0] - plot["v(xdut.lo_n)"][0]))


def noise_totals(path):
    return device_totals(last_plot(path, "noise spectral density"))


def groups(totals, quad, if_side):
    """IF noise split into the quad, the LO path, the IF side and all the rest."""
    power = {
        "quad": group_power(totals, quad),
        "lo_path": group_power(totals, LO_PATH),
        "if_side": group_power(totals, if_side),
    }
    power["rest"] = sum(totals.values()) - sum(power.values())
    return power


def column(rows, key):
    return [row[key] for row in rows]


def measure(folder, includes):
    """Every figure of the bench, printed; the decks run in `folder`."""
    run(folder, "swing", deck("quad noise, LO running", includes, swing_body()))
    tran = last_plot(folder / "swing.raw", "tran")
    time = tran["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasurementError(f"the transient stopped at {time[-1]:.4g} s")
    amplitude = clean_tone(time, tran["v(if)"], FIF, bench_tones(FIF), WINDOW)
    (emf,) = tone_amplitudes(time, tran["v(rfs)"], [FRF], WINDOW)
    gain = amplitude / emf
    wave = fold_period(time, tran["v(xdut.lo_p)"] - tran["v(xdut.lo_n)"], FLO, WINDOW, PHASES)

    run(folder, "map", deck("quad noise, hold current sweep", includes, map_body()))
    sweep = last_plot(folder / "map.raw", "dc")
    sweep_current = next((sweep[name] for name in ("i(i-sweep)", "i-sweep") if name in sweep), None)
    if sweep_current is None:
        raise MeasurementError("the DC sweep wrote no sweep vector")
    currents = hold_currents(sweep_current, sweep["v(xdut.lo_p)"] - sweep["v(xdut.lo_n)"], wave)

    phase_deck = folder / "phases.sp"
    run(folder, "phases", deck("quad noise, held LO phases", includes, phases_body(currents)))
    quad = [f"{CORE_PATH}{name}." for name in quad_devices(phase_deck)]
    loads = [f"{CORE_PATH}{name}." for side in ("outp", "outn")
             for name in resistors_between(phase_deck, CORE, "vcc", side)]
    if len(loads) != 2:
        raise MeasurementError(f"expected one Gilbert load resistor a side, found {len(loads)}")
    if_side = ("xdut.xif_balun.", *loads)

    # phases
    print(f"LO {FLO / 1e9:g} GHz at {PLO} dBm, RF {FRF / 1e9:g} GHz at {PRF} dBm; "
          f"{PHASES} phases over one LO cycle, from the last {WINDOW * 1e9:g} ns of the transient")
    print("phase  base (V)  hold (mA)  quad (V^2/Hz)  LO path (V^2/Hz)  IF side (V^2/Hz)  rest (V^2/Hz)")
    phase_power = []
    for index, (target, current) in enumerate(zip(wave, currents)):
        name = hold_name(index)
        held = base_voltage(folder, name)
        if abs(held - target) > BASE_TOLERANCE:
            raise MeasurementError(f"{name} holds the quad bases at {held:.4f} V, not {target:.4f} V")
        power = groups(noise_totals(folder / f"{name}_if.raw"), quad, if_side)
        phase_power.append(power)
        print(f"{index:5d}  {held:8.4f}  {current * 1e3:9.3f}  {power['quad']:13.4g}  {power['lo_path']:16.4g}  "
              f"{power['if_side']:16.4g}  {power['rest']:13.4g}")

    # held either side
    held_power = []
    for name in ("held_pos", "held_neg"):
        power = groups(noise_totals(folder / f"{name}_if.raw"), quad, if_side)
        held_power.append(power)
        print(f"{name}: base {base_voltage(folder, name):.4f} V, quad {power['quad']:.4g} V^2/Hz, "
              f"LO path {power['lo_path']:.4g} V^2/Hz, IF side {power['if_side']:.4g} V^2/Hz")

    # held estimate
    rf_totals = noise_totals(folder / "held_rf.raw")
    rf_device = sum(rf_totals.values()) - group_power(rf_totals, if_side)
    ac = last_plot(folder / "held_ac.raw", "ac")
    rf_gain_squared = float(np.abs(ac["v(xdut.if_p)"][0] - ac["v(xdut.if_n)"][0]) ** 2)
    held_factor = dsb_noise_factor(rf_device, rf_gain_squared, held_power[0]["if_side"], gain)

    # switching noise
    switching = [row["quad"] + row["lo_path"] for row in phase_power]
    switching_held = [row["quad"] + row["lo_path"] for row in held_power]
    share = switching_share(switching, switching_held, gain)
    quad_share = switching_share(column(phase_power, "quad"), column(held_power, "quad"), gain)
    half = switching_share(switching[::2], switching_held, gain)
    if_change = cycle_average(column(phase_power, "if_side")) - held_power[0]["if_side"]

    print(f"conversion gain from the transient: {20 * math.log10(gain):.2f} dB (IF over source EMF)")
    print(f"quad base drive: {peak_swing(wave):.4f} V peak differential, {wave.min():.4f} to {wave.max():.4f} V")
    print(f"switching share: quad HBTs {quad_share:.4g}, LO path through the quad {share - quad_share:.4g}; "
          f"every other phase alone gives {half:.4g}")
    print(f"IF side over the cycle: {if_change:+.3g} V^2/Hz against the held {held_power[0]['if_side']:.4g} V^2/Hz, "
          "not counted")
    print("estimates from .noise: the held figure with the quad held switched, the switching share from the "
          "quad held at each LO phase, averaged quasi-statically")
    print("left out: folding of RF-side noise from the LO harmonics, correlation between the phases "
          "(cyclostationary), and settling at the quad emitters within an LO cycle; "
          "the LO path through the quad is included")
    print(f"lo_swing_v = {peak_swing(wave):.6g}   (V, quad base drive peak differential)")
    print(f"nf_held_db = {10 * math.log10(held_factor):.6g}   (dB, DSB estimate, quad held switched)")
    print(f"switching_share = {share:.6g}   (noise factor share, estimate)")
    print(f"nf_with_switching_db = {10 * math.log10(held_factor + share):.6g}   "
          "(dB, DSB estimate with the switching share)")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    root = Path(__file__).resolve().parent.parent
    includes = [header, netlist, root / "top" / "aboard_mixer.spice", root / "bench" / "ports.spice"]
    try:
        measure(folder, includes)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
