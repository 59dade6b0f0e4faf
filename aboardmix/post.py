# ==============================================================================
# post.py   figures of the signoff benches from their raw files
# ==============================================================================
"""Figures of a signoff bench, read from $SIGNOFF_DIR and printed as 'name = number'."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .compression import input_p1db
from .netlist import hbts, resistors_between
from .noise import device_totals, dsb_noise_figure_db, group_power
from .powerdown import SLEEP_SPAN, WAKE_NODES, device_stress, figure, gated_by, sleep_time, wake_time
from .rawfile import last_plot
from .sparams import worst_s11_db
from .spectrum import (bench_tones, clean_tone, conversion_gain_db, dbm, differential_gain_db, isolation_db,
                       tone_amplitudes)
from .transient import largest_difference, settle_time

WINDOW = 10e-9
LOAD = 50.0
RAMP_DELAY = 1e-9          # tdelay of bench/startup.sp
FINAL_SPAN = 50e-9         # end of a start-up run, held as its running state
FINAL_DRIFT = 0.002
EN_INPUT = "xdut.xenable.eng"   # en behind its series resistor and clamp


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def condition(name):
    """A row condition ($SIGNOFF_<NAME>), else a plain number that the deck sets with .param."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    where = f"SIGNOFF_{name.upper()}"
    if value is None:
        value = deck_parameter(name)
        where = f".param {name} of the deck"
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{where} = {value!r} is not a number") from None


def deck_parameter(name, deck=None):
    """Last value given to `name` by a .param line of the deck as it ran."""
    deck = run_folder() / "run.sp" if deck is None else Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"the deck {deck} is missing")
    pattern = re.compile(rf"(?:^|\s){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = None
    for line in deck.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            for match in pattern.finditer(line[len(".param"):]):
                found = match.group(1)
    if found is None:
        raise MeasurementError(f"neither SIGNOFF_{name.upper()} nor a .param {name} of the deck is set")
    return found


def netlist_source(folder=None):
    """'schematic', or 'extracted' with the cells that the run took from their layout."""
    cells = (run_folder() if folder is None else Path(folder)) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"the run's cell netlist {cells} is missing")
    drawn = []
    for line in cells.read_text(errors="replace").splitlines():
        match = re.match(r"\*\s*(\w+), extracted", line)
        if match:
            drawn.append(match.group(1))
    return f"extracted {', '.join(drawn)}" if drawn else "schematic"


def voltage(plot, node):
    for key in (f"v({node})", node):
        if key in plot:
            return plot[key]
    raise MeasurementError(f"node {node} is not in plot {plot.name!r}")


def emit(name, value, unit=""):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}" + (f"   ({unit})" if unit else ""))


def source_dbm(plot, node, frequency):
    """Available power of a 50 ohm source whose EMF is at `node`."""
    (emf,) = tone_amplitudes(plot["time"], voltage(plot, node), [frequency], WINDOW)
    return dbm(emf / 2, LOAD)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def conversion_gain(path, frf, fif):
    plot = last_plot(path, "tran")
    amplitude = if_tone(plot, frf, fif)
    return conversion_gain_db(amplitude, source_dbm(plot, "rfs", frf), LOAD)


def if_tone(plot, frf, fif):
    """IF amplitude at the port, refused where the IF does not stand clear of the rest."""
    return clean_tone(plot["time"], voltage(plot, "if"), fif, bench_tones(fif), WINDOW)


def conversion():
    gain = conversion_gain(run_folder() / "conversion.raw", condition("frf"), condition("fif"))
    emit("gain_db", gain, f"dB, whole chain, {netlist_source()}")


def isolation():
    flo = condition("flo")
    plot = last_plot(run_folder() / "isolation.raw", "tran")
    (leak,) = tone_amplitudes(plot["time"], voltage(plot, "if"), [flo], WINDOW)
    emit("lo_if_db", isolation_db(leak, source_dbm(plot, "los", flo), LOAD), f"dB, LO {flo / 1e9:g} GHz")


def reflection(path):
    """Frequency, port voltage and port current of the s11 bench's raw file."""
    plot = last_plot(path, "ac")
    port = voltage(plot, "rf")
    return plot["frequency"].real, port, (voltage(plot, "rfs") - port) / LOAD


def s11():
    frequency, port, current = reflection(run_folder() / "s11.raw")
    emit("s11_max_db", worst_s11_db(frequency, port, current, 1e9, 8e9), "dB, 1 to 8 GHz")


def compression_sweep(folder, frf, fif):
    """Available input power and conversion gain of every run of the sweep, lowest power first."""
    files = sorted(Path(folder).glob("compression_*"))
    if len(files) < 3:
        raise MeasurementError(f"the compression sweep wrote {len(files)} runs, fewer than 3")
    points = []
    for path in files:
        plot = last_plot(path, "tran")
        points.append((source_dbm(plot, "rfs", frf), conversion_gain(path, frf, fif)))
    points.sort()
    return [level for level, _ in points], [gain for _, gain in points]


def compression():
    frf, fif = condition("frf"), condition("fif")
    power, gain = compression_sweep(run_folder(), frf, fif)
    for level, value in zip(power, gain):
        print(f"sweep: {level:7.2f} dBm  gain {value:6.2f} dB")
    emit("ip1db_dbm", input_p1db(power, gain), f"dBm, RF {frf / 1e9:g} GHz")


def headroom():
    folder = run_folder()
    plot = last_plot(folder / "headroom.raw", "tran")
    devices = hbts(folder / "run.sp")
    collectors, emitters, bases = [], [], []
    for _, collector, base, emitter in devices:
        collectors.append(_node(plot, collector))
        bases.append(_node(plot, base))
        emitters.append(_node(plot, emitter))
    peak, index = largest_difference(collectors, emitters)

    # Diode-connected devices have no base-collector junction to guard.
    junctions = [number for number, (_, collector, base, _) in enumerate(devices) if collector != base]
    if not junctions:
        raise MeasurementError("every HBT of the run is diode-connected")
    forward, forward_index = largest_difference([bases[n] for n in junctions],
                                                [collectors[n] for n in junctions])
    dc_vcb = [float(collectors[n][0] - bases[n][0]) for n in junctions]
    lowest = int(np.argmin(dc_vcb))
    print(f"HBTs probed: {len(devices)}, of which {len(devices) - len(junctions)} diode-connected")
    print(f"largest VCE in {devices[index][0]}; largest forward VBC in {devices[junctions[forward_index]][0]}; "
          f"smallest VCB at DC in {devices[junctions[lowest]][0]}")
    for label, positive, negative in (("rf_balun output", "xdut.rf_p", "xdut.rf_n"),
                                      ("quad base drive", "xdut.lo_p", "xdut.lo_n"),
                                      ("Gilbert output", "xdut.if_p", "xdut.if_n")):
        print(f"swing, {label}: {_swing(plot, positive, negative):.3f} V peak differential")
    print(f"swing, IF node: {_swing(plot, 'xdut.xif_balun.node', None):.3f} V peak")
    print(f"swing, IF port: {_swing(plot, 'if', None):.3f} V peak")
    emit("vbc_peak_v", forward, "V, largest forward base-collector voltage")
    emit("vcb_dc_min_v", dc_vcb[lowest], "V, smallest collector-base voltage at DC")

    # every MOS terminal pair, bulk included
    stress = device_stress(plot, folder / "run.sp")
    for key in sorted(key for key in stress if key.startswith(("lv", "hv"))):
        volts, device, what = stress[key]
        print(f"largest {key}: {volts:.3f} V, {what} of {device}")
    emit("lv_gate_max_v", figure(stress, "lv_gate")[0], "V, sg13_lv VGS, VGD, VGB and VDS")
    emit("lv_junction_max_v", stress["lv_junction"][0], "V, sg13_lv VDB and VSB")
    emit("hv_max_v", figure(stress, "hv")[0], "V, sg13_hv, every terminal pair, headers and enable cell")
    inputs = gated_by(folder / "run.sp", EN_INPUT)
    en_input = device_stress(plot, folder / "run.sp", keep=inputs.__contains__)
    print(f"en input devices: {', '.join(sorted(inputs))}")
    emit("hv_gate_max_v", en_input["hv_gate"][0], "V, VGS, VGD, VGB and VDS of the sg13_hv en input devices")
    emit("hv_junction_max_v", en_input["hv_junction"][0], "V, VDB and VSB of the sg13_hv en input devices")
    emit("mos_max_v", stress["lv"][0], f"V, sg13_lv, every terminal pair, {netlist_source(folder)}")
    emit("vce_max_v", peak, f"V, {netlist_source(folder)}")


def _swing(plot, positive, negative):
    time = plot["time"]
    value = voltage(plot, positive) - (voltage(plot, negative) if negative else 0)
    window = time >= time[-1] - WINDOW
    return float(np.max(np.abs(value[window] - np.mean(value[window]))))


def _node(plot, node):
    if node in ("0", "gnd"):
        return np.zeros_like(plot["time"])
    return voltage(plot, node)


def noise():
    folder = run_folder()
    rf_spectrum = last_plot(folder / "noise_rf.raw", "noise")
    if_spectrum = last_plot(folder / "noise_if.raw", "noise")
    ac = last_plot(folder / "noise_ac.raw", "ac")
    tran = last_plot(folder / "noise_gain.raw", "tran")

    # Load and if_balun noise is counted at the IF alone.
    loads = [f"xdut.xcore.{name}." for side in ("outp", "outn")
             for name in resistors_between(folder / "run.sp", "gilbert_core", "vcc", side)]
    if len(loads) != 2:
        raise MeasurementError(f"expected one Gilbert load resistor a side, found {len(loads)}")
    load_and_output = ("xdut.xif_balun.", *loads)
    rf_device = float(np.real(rf_spectrum["onoise_spectrum"][0])) ** 2
    rf_device -= group_power(device_totals(rf_spectrum), load_and_output)
    if_device = group_power(device_totals(if_spectrum), load_and_output)
    gain_squared = float(np.abs(voltage(ac, "xdut.if_p")[0] - voltage(ac, "xdut.if_n")[0]) ** 2)

    frf, fif = condition("frf"), condition("fif")
    amplitude = if_tone(tran, frf, fif)
    (emf,) = tone_amplitudes(tran["time"], voltage(tran, "rfs"), [frf], WINDOW)
    print(f"held-switched RF-to-IF .ac gain at {frf / 1e9:g} GHz: {10 * math.log10(gain_squared):.2f} dB "
          "(differential core output over source EMF)")
    print(f"conversion gain from the transient: {20 * math.log10(amplitude / emf):.2f} dB (IF over source EMF)")
    print("estimate from .noise with the quad held switched; quad switching noise and "
          "LO-harmonic folding are left out, so it reads low")
    emit("held_gain_db", 10 * math.log10(gain_squared), "dB, held-switched core output over source EMF")
    emit("nf_dsb_db", dsb_noise_figure_db(rf_device, gain_squared, if_device, amplitude / emf),
         "dB, DSB estimate from .noise")


def startup():
    folder = run_folder()
    trise = condition("trise")
    ramp = last_plot(folder / "startup.raw", "tran")
    current = -ramp["i(vcc)"].real
    final = running_current(ramp["time"].real, current)
    print(f"running current {final * 1e3:.3f} mA, held over the last {FINAL_SPAN * 1e9:g} ns of the run")
    settle = settle_time(ramp["time"], current, RAMP_DELAY + trise, final)
    stress = device_stress(ramp, folder / "run.sp")
    for key in ("vce", "lv", "hv"):
        volts, device, what = figure(stress, key)
        print(f"largest {key}: {volts:.3f} V, {what} of {device}")
    emit("settle_ns", settle * 1e9, "ns after the end of the supply ramp")
    emit("vce_max_v", stress["vce"][0], f"V, npn13G2, over the whole run, supply ramp included, {netlist_source(folder)}")


def running_current(time, current):
    """Supply current at the end of a start-up run, which must have settled and be running.

    The running state is the end of the run itself: an operating point of the
    whole chain with the enable cell's latch does not converge at every corner.
    """
    window = time >= time[-1] - FINAL_SPAN
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"fewer than 10 samples in the last {FINAL_SPAN * 1e9:g} ns")
    final = float(np.mean(current[window]))
    if not np.isfinite(final) or final < 5e-3:
        raise MeasurementError(f"the run ends at {final * 1e3:.4g} mA, so the mixer is not running")
    drift = float(np.max(np.abs(current[window] - final)))
    if drift > FINAL_DRIFT * final:
        raise MeasurementError(f"the supply current moves by {drift * 1e3:.3g} mA in the last "
                               f"{FINAL_SPAN * 1e9:g} ns, so the run has not settled")
    return final


def core_gain():
    plot = last_plot(run_folder() / "core_gain.raw", "tran")
    inputs = [voltage(plot, "xdut.rf_p"), voltage(plot, "xdut.rf_n")]
    outputs = [voltage(plot, "xdut.if_p"), voltage(plot, "xdut.if_n")]
    gain = differential_gain_db(plot["time"], inputs, outputs, condition("frf"), condition("fif"), WINDOW)
    emit("core_gain_db", gain, f"dB, Gilbert outputs over RF pair inputs, differential, {netlist_source()}")


def wakeup():
    folder = run_folder()
    start = condition("twake")
    plot = last_plot(folder / "wakeup.raw", "tran")
    nodes = {name: voltage(plot, f"xdut.{name}").real for name in WAKE_NODES}
    result = wake_time(plot["time"].real, -plot["i(vcc)"].real, nodes, start)
    print(f"standby current before the edge {result['standby'] * 1e6:.2f} uA; "
          f"running current {result['running'] * 1e3:.3f} mA at the end of the run")
    for name, value in result["times"].items():
        print(f"settled, {name}: {value * 1e9:.2f} ns")
    print(f"last to settle: {result['limiting']}")
    emit("inrush_peak_ma", result["peak"] * 1e3, "mA, largest supply current after the en edge")
    emit("inrush_charge_nc", result["charge"] * 1e9, "nC, drawn above the running current after the edge")
    emit("wake_ns", result["wake"] * 1e9, f"ns after the start of the en edge, {netlist_source(folder)}")
    stress_figures(plot, folder / "run.sp", start, start + result["wake"], "from the en edge to the end of the wake-up")


def sleep():
    folder = run_folder()
    start = condition("tsleep")
    plot = last_plot(folder / "sleep.raw", "tran")
    result = sleep_time(plot["time"].real, -plot["i(vcc)"].real, start)
    print(f"running current {result['running'] * 1e3:.3f} mA before the edge; "
          f"standby current {result['standby'] * 1e6:.2f} uA at the end of the run")
    emit("off_ns", result["off"] * 1e9, "ns after the start of the en edge until the supply current stays under 1 % of running")
    stress_figures(plot, folder / "run.sp", start, start + SLEEP_SPAN, "for 1 us after en falls")


def stress_figures(plot, netlist, start, stop, span):
    """Largest npn13G2 VCE, sg13_lv and sg13_hv terminal-pair voltages over a span of the run."""
    stress = device_stress(plot, netlist, start, stop=stop)
    for key in ("vce", "vbe", "lv", "hv"):
        volts, device, what = figure(stress, key)
        print(f"largest {key}: {volts:.3f} V, {what} of {device}")
    emit("vce_max_v", stress["vce"][0], f"V, npn13G2, {span}")
    emit("mos_max_v", stress["lv"][0], f"V, sg13_lv, every terminal pair, {span}")
    emit("hv_max_v", stress["hv"][0], f"V, sg13_hv, every terminal pair, {span}")


BENCHES = {
    "core_gain": core_gain,
    "conversion": conversion,
    "isolation": isolation,
    "s11": s11,
    "compression": compression,
    "headroom": headroom,
    "noise": noise,
    "startup": startup,
    "wakeup": wakeup,
    "sleep": sleep,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m aboardmix.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
