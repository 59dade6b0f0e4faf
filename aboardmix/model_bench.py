# ==============================================================================
# model_bench.py   model fitted from the blocks, against the transistors
# ==============================================================================
"""Model fitted from the blocks in place at one corner, against the transistor chain."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from . import model_card
from . import model_fit as fit
from .netlist import resistors_between
from .noise import device_totals, dsb_noise_figure_db, group_power
from .rawfile import last_plot, read
from .sparams import worst_s11_db
from .spectrum import (available_emf, clean_tone, conversion_gain_db, dbm, isolation_db, mixing_products,
                       tone_amplitudes)
from .spice import signoff_environment, simulate

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "aboard_mixer.osdi"
LOAD = 50.0
FIF = 200e6
PRF = -30.0                       # dBm, small-signal conversion
PLO = -5.0                        # dBm
LIMIT_LEVELS = (-16.0, -6.0)      # dBm, RF compression of the held path
HOLD = 12e-3                      # A into the lo_balun input, quad fully held
HOLD_STEPS = ("0.25m 0.5m 0.75m 1m 1.25m 1.5m 2m 2.5m 3m 4m 6m 12m")
RF_SWEEP = "ac lin 20 0.5e9 10e9"
LO_BAND = (0.8e9, 7.8e9)          # LO of RF 1 to 8 GHz
LO_SWEEP = "ac lin 20 0.3e9 9.8e9"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ports(prf, plo, rf_ac=0, lo_ac=0):
    """Supply, 50 ohm sources and IF load, as in bench/ports.spice."""
    rf_emf, lo_emf = available_emf(prf), available_emf(plo)
    return f"""Vcc     vcc  0    {{vdd}}
Vrf     rfs  0    dc 0 ac {rf_ac} sin(0 {rf_emf:.6g} {{frf}})
Rrf     rfs  rf   50 noisy=0
Vlo     los  0    dc 0 ac {lo_ac} sin(0 {lo_emf:.6g} {{flo}})
Rlo     los  lo   50 noisy=0
Rif     if   0    50 noisy=0
Ren     vcc  en   1k noisy=0
"""


def chain_deck(title, header, netlist, frf, body, prf=PRF, plo=PLO, rf_ac=0, lo_ac=0, extra=""):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'top' / 'aboard_mixer.spice'}",
        f".param frf={frf:.6g} fif={FIF:.6g} flo={{frf - fif}}",
        ports(prf, plo, rf_ac, lo_ac) + "Xdut    rf lo if en vcc 0 aboard_mixer",
        extra,
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        body,
        ".endc",
        ".end",
        "",
    ])


HOLD_SOURCE = "Ihold   xdut.vblo  xdut.lo_in  dc 0"
INJECTIONS = "Iload   xdut.if_n  xdut.if_p  dc 0 ac 0\nIout    0  if  dc 0 ac 0"


def blocks_body(frf):
    flo = frf - FIF
    return f"""
* quad held
alter @vlo[sin] = [ 0 0 {flo:.6g} ]
alter @vrf[sin] = [ 0 0 {frf:.6g} ]
alter ihold dc = {HOLD:g}
op
write held_op.raw v(xdut.lo_p) v(xdut.lo_n) i(vcc)

* RF path into the Gilbert loads
{RF_SWEEP}
write rf_ac.raw v(rf) v(rfs) v(xdut.rf_p) v(xdut.rf_n) v(xdut.if_p) v(xdut.if_n)
ac lin 1 {frf:.6g} {frf:.6g}
write rf_point.raw v(rf) v(rfs) v(xdut.if_p) v(xdut.if_n)
noise v(xdut.if_p, xdut.if_n) vrf lin 1 {frf:.6g} {frf:.6g} 1
write noise_rf.raw all
noise v(if) vrf lin 1 {FIF:.6g} {FIF:.6g} 1
write noise_if.raw all

* Gilbert load and if_balun, by current into the core outputs
alter @vrf[acmag] = 0
alter @iload[acmag] = 1
{RF_SWEEP}
write load_ac.raw v(xdut.if_p) v(xdut.if_n)
ac lin 1 {frf:.6g} {frf:.6g}
write load_rf.raw v(xdut.if_p) v(xdut.if_n)
ac lin 1 {FIF:.6g} {FIF:.6g}
write load_if.raw v(xdut.if_p) v(xdut.if_n) v(if)

* IF output impedance with the 50 ohm load
alter @iload[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 {FIF:.6g} {FIF:.6g}
write out_if.raw v(if)
alter @iout[acmag] = 0

* quad steering against its drive
alter @vrf[acmag] = 1
set appendwrite
foreach hold {HOLD_STEPS}
  alter ihold dc = $hold
  op
  write steering_op.raw v(xdut.lo_p) v(xdut.lo_n)
  ac lin 1 {FIF:.6g} {FIF:.6g}
  write steering_ac.raw v(xdut.if_p) v(xdut.if_n)
end
unset appendwrite

* quad at balance, LO path
alter ihold dc = 0
alter @vrf[acmag] = 0
alter @vlo[acmag] = 1
op
{LO_SWEEP}
write lo_ac.raw v(lo) v(los) v(xdut.lo_p) v(xdut.lo_n)
"""


def transient_body(name, frf, rf_on, lo_on, hold):
    flo = frf - FIF
    lines = []
    if not rf_on:
        lines.append(f"alter @vrf[sin] = [ 0 0 {frf:.6g} ]")
    if not lo_on:
        lines.append(f"alter @vlo[sin] = [ 0 0 {flo:.6g} ]")
    if hold:
        lines.append(f"alter ihold dc = {HOLD:g}")
    stop = "20n" if name == "chain" else "8n" if name == "lo_drive" else "5n"
    lines.append(f"tran 1p {stop} 0 2p")
    lines.append(f"write {name}.raw v(if) v(rf) v(rfs) v(lo) v(los) v(xdut.lo_p) v(xdut.lo_n) "
                 "v(xdut.if_p) v(xdut.if_n)")
    return "\n".join(lines)


def model_deck(frf, parameters, body, prf=PRF, plo=PLO, rf_ac=0, lo_ac=0, sources=None):
    """Deck of the model between the bench's ports; `sources` replaces them."""
    checked = model_card.check(parameters, "the model parameters of this deck")
    card = " ".join(f"{name}={value:.8g}" for name, value in sorted(checked.items()))
    return "\n".join([
        "aboard-mixer model",
        f".param frf={frf:.6g} fif={FIF:.6g} flo={{frf - fif}} vdd=0",
        (sources or ports(prf, plo, rf_ac, lo_ac)) + "Nmix    rf lo if 0 mixer",
        f".model mixer aboard_mixer {card}",
        "* tight tolerances, so third-order products 60 dB down stay above the numerical floor",
        ".option reltol=1e-6 vntol=1e-10 abstol=1e-15",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set filetype=binary",
        body,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def node(plot, name):
    for key in (f"v({name})", name):
        if key in plot:
            return plot[key]
    raise MeasurementError(f"{name} is not in plot {plot.name!r}")


def differential(plot, positive="xdut.if_p", negative="xdut.if_n"):
    return node(plot, positive) - node(plot, negative)


def whole_periods(frequencies, span):
    """Longest window up to `span` that holds whole periods of every tone."""
    base = math.gcd(*[int(round(f / 1e6)) for f in frequencies]) * 1e6
    periods = math.floor(span * base + 1e-9)
    if periods < 1:
        raise MeasurementError(f"{span * 1e9:g} ns holds no whole period of {base / 1e6:g} MHz")
    return periods / base


def fundamentals(plot, names, frequency, span):
    window = whole_periods([frequency], span)
    time = plot["time"].real
    values = []
    for name in names:
        value = differential(plot, *name) if isinstance(name, tuple) else node(plot, name)
        (amplitude,) = tone_amplitudes(time, value.real, [frequency], window)
        values.append(amplitude)
    return values


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def characterise(folder, netlist, frf):
    """Model parameters and the loaded block figures from the block runs."""
    parameters, notes = {}, []

    # The held state must be running.
    held = last_plot(folder / "held_op.raw")
    supply = -float(np.real(node(held, "i(vcc)")[0])) if "i(vcc)" in held else math.nan
    drive_held = float(np.real(differential(held, "xdut.lo_p", "xdut.lo_n")[0]))
    if not supply > 5e-3 or abs(drive_held) < 0.1:
        raise MeasurementError(f"the held state is not running (supply {supply * 1e3:.2f} mA, "
                               f"quad drive {drive_held * 1e3:.1f} mV)")

    # RF port and RF path to the pair current
    rf = last_plot(folder / "rf_ac.raw", "ac")
    load = last_plot(folder / "load_ac.raw", "ac")
    frequency = rf["frequency"].real
    port = node(rf, "rf")
    port_current = (node(rf, "rfs") - port) / LOAD
    parameters["r_rf_in"], parameters["c_rf_in"] = fit.parallel_rc(frequency, port / port_current)
    load_impedance = differential(load)
    pair_current = differential(rf) / load_impedance
    rf_fit, rf_worst = fit.rf_path(frequency, pair_current / port)
    parameters.update(rf_fit)
    notes.append(f"RF path fit, worst error {rf_worst:.3f} dB over {frequency.size} points "
                 f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")

    # Gilbert load and if_balun at the IF
    load_if = last_plot(folder / "load_if.raw", "ac")
    z_load = complex(differential(load_if)[0])
    admittance = 1 / z_load
    parameters["r_load"] = 1 / admittance.real
    parameters["c_load"] = admittance.imag / (2 * math.pi * FIF)
    if_gain = abs(complex(node(load_if, "if")[0]) / z_load)
    out_if = last_plot(folder / "out_if.raw", "ac")
    z_out_loaded = complex(node(out_if, "if")[0])
    parameters["a_if"], parameters["r_if_out"] = fit.output_stage(if_gain, z_out_loaded, LOAD)

    # quad steering
    steps_op = read(folder / "steering_op.raw")
    steps_ac = read(folder / "steering_ac.raw")
    if len(steps_op) != len(steps_ac) or len(steps_op) != len(HOLD_STEPS.split()):
        raise MeasurementError(f"the steering sweep wrote {len(steps_op)} states and {len(steps_ac)} "
                               f"responses for {len(HOLD_STEPS.split())} steps")
    drive = np.array([float(np.real(differential(p, "xdut.lo_p", "xdut.lo_n")[0])) for p in steps_op])
    output = np.array([abs(complex(differential(p)[0])) for p in steps_ac])
    switch_fit, switch_worst = fit.switching(drive, output / output[-1])
    parameters.update(switch_fit)
    notes.append(f"quad steering fit, worst error {switch_worst:.4f} over {drive.size} held steps")

    # LO port and LO path at balance
    lo = last_plot(folder / "lo_ac.raw", "ac")
    lo_frequency = lo["frequency"].real
    lo_port = node(lo, "lo")
    lo_current = (node(lo, "los") - lo_port) / LOAD
    parameters["r_lo_in"], parameters["c_lo_in"] = fit.parallel_rc(lo_frequency, lo_port / lo_current)
    lo_s11 = worst_s11_db(lo_frequency, lo_port, lo_current, LO_BAND[0], LO_BAND[1])
    lo_fit, lo_worst = fit.lo_path(lo_frequency, differential(lo, "xdut.lo_p", "xdut.lo_n") / lo_port)
    parameters.update(lo_fit)
    notes.append(f"LO path fit, worst error {lo_worst:.3f} dB over {lo_frequency.size} points")

    # LO drive and feedthrough, LO running alone
    flo = frf - FIF
    drive_run = last_plot(folder / "lo_drive.raw", "tran")
    port_lo, drive_lo, leak = fundamentals(drive_run, ["lo", ("xdut.lo_p", "xdut.lo_n"), "if"], flo, 4e-9)
    linear_drive = port_lo * float(fit.lo_path_magnitude(flo, lo_fit["a_lo"], lo_fit["f_lo_highpass"],
                                                          lo_fit["f_lo_pole"]))
    parameters["v_lo_max"] = fit.lo_limit(linear_drive, drive_lo)
    parameters["lo_if_leak"] = leak / drive_lo * (parameters["r_if_out"] + LOAD) / LOAD
    notes.append(f"LO drive at the quad {drive_lo * 1e3:.1f} mV from {port_lo * 1e3:.1f} mV at the port "
                 f"({linear_drive * 1e3:.1f} mV small-signal)")

    # RF compression, quad held
    point = last_plot(folder / "rf_point.raw", "ac")
    load_rf = last_plot(folder / "load_rf.raw", "ac")
    small = abs(complex(differential(point)[0]) / complex(node(point, "rf")[0]))
    z_rf = abs(complex(differential(load_rf)[0]))
    linear_current, ratios = [], []
    for level in LIMIT_LEVELS:
        run = last_plot(folder / f"limit_{level:+.0f}.raw", "tran")
        port_rf, output_rf = fundamentals(run, ["rf", ("xdut.if_p", "xdut.if_n")], frf, 2e-9)
        linear_current.append(port_rf * small / z_rf)
        ratios.append(output_rf / port_rf / small)
        notes.append(f"held RF path at {level:+.0f} dBm: port {port_rf * 1e3:.1f} mV, "
                     f"compression {-20 * math.log10(ratios[-1]):.2f} dB")
    limit_fit, limit_worst = fit.rf_limit(linear_current, ratios)
    parameters.update(limit_fit)
    notes.append(f"limit fit, worst error {limit_worst:.3f} dB over {len(ratios)} levels")

    # noise
    # The netlist reader takes the first line as a title, as in a deck.
    titled = folder / "netlist_titled.spice"
    titled.write_text(f"model bench netlist\n.include {netlist}\n")
    loads = [f"xdut.xcore.{name}." for side in ("outp", "outn")
             for name in resistors_between(titled, "gilbert_core", "vcc", side)]
    if len(loads) != 2:
        raise MeasurementError(f"expected one Gilbert load resistor a side, found {len(loads)}")
    load_and_output = ("xdut.xif_balun.", *loads)
    noise_rf = last_plot(folder / "noise_rf.raw", "noise")
    noise_if = last_plot(folder / "noise_if.raw", "noise")
    rf_device = float(np.real(noise_rf["onoise_spectrum"][0])) ** 2 - group_power(device_totals(noise_rf), load_and_output)
    if_device = group_power(device_totals(noise_if), load_and_output)
    emf_to_output = abs(complex(differential(point)[0]) / complex(node(point, "rfs")[0]))
    port_over_emf = abs(complex(node(point, "rf")[0]) / complex(node(point, "rfs")[0]))
    if rf_device <= 0 or if_device <= 0:
        raise MeasurementError(f"noise of {rf_device:.3g} and {if_device:.3g} V^2/Hz cannot be referred")
    parameters["en_rf"] = math.sqrt(rf_device) / emf_to_output * port_over_emf
    parameters["in_if"] = math.sqrt(if_device) / abs(z_out_loaded)

    z_out = 1 / (1 / z_out_loaded - 1 / LOAD)
    ports_figures = {
        "lo_s11_max_db": lo_s11,
        "if_s22_db": 20 * math.log10(abs((z_out - LOAD) / (z_out + LOAD))),
        "lo_rf_isolation_db": isolation_db(fundamentals(drive_run, ["rf"], flo, 4e-9)[0], PLO, LOAD),
        "lo_if_nominal_db": isolation_db(leak, PLO, LOAD),
    }
    blocks = {
        "rf_front_gain_db": 20 * math.log10(abs(complex(
            (node(rf, "xdut.rf_p") - node(rf, "xdut.rf_n"))[np.argmin(abs(frequency - frf))]
            / port[np.argmin(abs(frequency - frf))]))),
        "gilbert_load_ohm": abs(z_load),
        "if_balun_gain_db": 20 * math.log10(if_gain),
        "lo_drive_mv": drive_lo * 1e3,
        "port_over_emf": port_over_emf,
        "held_supply_ma": supply * 1e3,
    }
    return parameters, blocks, ports_figures, notes


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def model_gain(folder, frf, parameters, name="model"):
    simulate(folder, name, model_deck(frf, parameters, f"tran 1p 20n 0 2p\nwrite {name}.raw v(if) v(rfs)"))
    return conversion_gain_of(folder / f"{name}.raw", frf)


def conversion_gain_of(path, frf):
    plot = last_plot(path, "tran")
    time = plot["time"].real
    amplitude = clean_tone(time, node(plot, "if").real, FIF, mixing_products(frf, FIF), 10e-9)
    (emf,) = tone_amplitudes(time, node(plot, "rfs").real, [frf], 10e-9)
    return conversion_gain_db(amplitude, dbm(emf / 2, LOAD), LOAD)


def model_noise_figure(parameters, conversion_db, port_over_emf):
    """DSB estimate from the model's noise sources, referred as the transistors' estimate."""
    gain = 10 ** (conversion_db / 20) / 2        # IF volts over source EMF
    rf_device = (parameters["en_rf"] / port_over_emf) ** 2
    output = parameters["r_if_out"] * LOAD / (parameters["r_if_out"] + LOAD)
    if_device = (parameters["in_if"] * output) ** 2
    return dsb_noise_figure_db(rf_device, 1.0, if_device, gain)


UNITS = {
    "r_rf_in": ("ohm", 1), "c_rf_in": ("fF", 1e15), "gm_rf": ("mS", 1e3),
    "f_rf_highpass": ("GHz", 1e-9), "f_rf_pole1": ("GHz", 1e-9), "f_rf_pole2": ("GHz", 1e-9),
    "i_rf_max": ("mA", 1e3), "rf_cubic": ("", 1),
    "r_lo_in": ("ohm", 1), "c_lo_in": ("fF", 1e15), "a_lo": ("V/V", 1), "f_lo_highpass": ("GHz", 1e-9),
    "f_lo_pole": ("GHz", 1e-9),
    "v_lo_max": ("mV", 1e3), "v_switch": ("mV", 1e3), "switch_cubic": ("", 1),
    "r_load": ("ohm", 1), "c_load": ("fF", 1e15), "a_if": ("V/V", 1), "r_if_out": ("ohm", 1),
    "lo_if_leak": ("V/V", 1), "en_rf": ("nV/rtHz", 1e9), "in_if": ("pA/rtHz", 1e12),
}


def main():
    try:
        folder, header, netlist = signoff_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        frf = float(os.environ.get("SIGNOFF_FRF", "5e9"))
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI} is missing; 'make model' compiles it")
        extras = HOLD_SOURCE + "\n" + INJECTIONS

        # block runs
        simulate(folder, "blocks", chain_deck("model bench blocks", header, netlist, frf,
                                              blocks_body(frf), rf_ac=1, extra=extras))
        simulate(folder, "lo_drive", chain_deck("model bench LO drive", header, netlist, frf,
                                                transient_body("lo_drive", frf, False, True, False),
                                                extra=HOLD_SOURCE))
        for level in LIMIT_LEVELS:
            name = f"limit_{level:+.0f}"
            simulate(folder, name, chain_deck("model bench RF limit", header, netlist, frf,
                                              transient_body(name, frf, True, False, True),
                                              prf=level, extra=HOLD_SOURCE))
        parameters, blocks, ports_figures, notes = characterise(folder, netlist, frf)

        # model against transistors
        model_db = model_gain(folder, frf, parameters)
        simulate(folder, "chain", chain_deck("model bench transistor chain", header, netlist, frf,
                                             transient_body("chain", frf, True, True, False)))
        chain_db = conversion_gain_of(folder / "chain.raw", frf)
        chain = last_plot(folder / "chain.raw", "tran")
        (rf_leak,) = tone_amplitudes(chain["time"].real, node(chain, "if").real, [frf], 10e-9)
        ports_figures["rf_if_isolation_db"] = isolation_db(rf_leak, PRF, LOAD)

        (folder / "model_parameters.json").write_text(json.dumps(
            {"corner": corner, "frf": frf, "parameters": parameters, "blocks": blocks}, indent=2) + "\n")

        print(f"model fitted at {corner}, RF {frf / 1e9:g} GHz, from the blocks in place:")
        for name, value in parameters.items():
            unit, scale = UNITS[name]
            print(f"  {name:<15} {value * scale:12.5g} {unit}")
        for note in notes:
            print(f"  {note}")
        for name, value in blocks.items():
            print(f"  block {name:<20} {value:10.4g}")
        gm_at = float(fit.rf_path_magnitude(frf, *(parameters[k] for k in
                                                  ("gm_rf", "f_rf_highpass", "f_rf_pole1", "f_rf_pole2"))))
        iip3 = fit.iip3_dbm(gm_at, blocks["port_over_emf"], parameters["i_rf_max"], parameters["rf_cubic"])
        print(f"iip3_dbm = {iip3:.4g}   (dBm, model, RF path third-order term)")
        print(f"nf_dsb_db = {model_noise_figure(parameters, model_db, blocks['port_over_emf']):.4g}"
              "   (dB, model's noise sources, DSB estimate)")
        about = {
            "lo_s11_max_db": "dB, LO port, LO 0.8 to 7.8 GHz, .ac with the quad at balance",
            "if_s22_db": "dB, IF port at 200 MHz, .ac",
            "lo_rf_isolation_db": f"dB, LO {(frf - FIF) / 1e9:g} GHz at -5 dBm to the RF source, no mismatch",
            "lo_if_nominal_db": f"dB, LO {(frf - FIF) / 1e9:g} GHz to the IF load, no mismatch",
            "rf_if_isolation_db": f"dB, RF {frf / 1e9:g} GHz at -30 dBm to the IF load, LO running",
        }
        for name, value in ports_figures.items():
            print(f"{name} = {value:.4g}   ({about[name]})")
        print(f"transistor_gain_db = {chain_db:.5g}   (dB, transistor chain transient)")
        print(f"gain_db = {model_db:.5g}   (dB, model transient)")
        print(f"gain_error_db = {fit.gain_error_db(model_db, chain_db):.4g}   (dB, magnitude)")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
