# ==============================================================================
# model_bench.py   model fitted from the blocks, against the transistors
# ==============================================================================
"""Model fitted from the blocks in place at one corner, against the transistor chain."""

import json
import math
import os
import sys
from collections import namedtuple

import numpy as np

from . import MeasurementError
from . import model_fit as fit
from .netlist import resistors_between
from .noise import device_totals, dsb_noise_figure_db, group_power
from .rawfile import last_plot, read
from .sparams import worst_s11_db
from .spectrum import (bench_tones, clean_tone, conversion_gain_db, dbm, isolation_db,
                       tone_amplitudes)
from .decks import (FIF, HOLD_SOURCE, HOLD_STEPS, INJECTIONS, OSDI, PLO, PRF, blocks_body, chain_deck,
                    model_deck, transient_body)
from .post import voltage
from .spice import signoff_environment, simulate

LOAD = 50.0
LIMIT_LEVELS = (-16.0, -6.0)      # dBm, RF compression of the held path
LO_BAND = (0.8e9, 7.8e9)          # LO of RF 1 to 8 GHz

# what one step of the fit gives: parameters, notes, block and port figures
Step = namedtuple("Step", "parameters notes blocks ports")


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def differential(plot, positive="xdut.if_p", negative="xdut.if_n"):
    return voltage(plot, positive) - voltage(plot, negative)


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
        value = differential(plot, *name) if isinstance(name, tuple) else voltage(plot, name)
        (amplitude,) = tone_amplitudes(time, value.real, [frequency], window)
        values.append(amplitude)
    return values


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def held_supply(folder):
    """Supply current of the held state, refused where the chain is not running."""
    held = last_plot(folder / "held_op.raw")
    supply = -float(np.real(voltage(held, "i(vcc)")[0])) if "i(vcc)" in held else math.nan
    drive = float(np.real(differential(held, "xdut.lo_p", "xdut.lo_n")[0]))
    if not supply > 5e-3 or abs(drive) < 0.1:
        raise MeasurementError(f"the held state is not running (supply {supply * 1e3:.2f} mA, "
                               f"quad drive {drive * 1e3:.1f} mV)")
    return Step({}, [], {"held_supply_ma": supply * 1e3}, {})


def rf_path(folder, frf):
    """RF port and the RF path to the pair current."""
    rf = last_plot(folder / "rf_ac.raw", "ac")
    load = last_plot(folder / "load_ac.raw", "ac")
    frequency = rf["frequency"].real
    port = voltage(rf, "rf")
    port_current = (voltage(rf, "rfs") - port) / LOAD
    parameters = dict(zip(("r_rf_in", "c_rf_in"), fit.parallel_rc(frequency, port / port_current)))
    rf_fit, worst = fit.rf_path(frequency, differential(rf) / differential(load) / port)
    parameters.update(rf_fit)
    at = int(np.argmin(abs(frequency - frf)))
    front = 20 * math.log10(abs(complex(differential(rf, "xdut.rf_p", "xdut.rf_n")[at] / port[at])))
    note = (f"RF path fit, worst error {worst:.3f} dB over {frequency.size} points "
            f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return Step(parameters, [note], {"rf_front_gain_db": front}, {})


def output_impedance(folder):
    """IF port impedance at 200 MHz with the 50 ohm load in parallel."""
    return complex(voltage(last_plot(folder / "out_if.raw", "ac"), "if")[0])


def gilbert_load(folder):
    """Gilbert load and if_balun at the IF."""
    load_if = last_plot(folder / "load_if.raw", "ac")
    z_load = complex(differential(load_if)[0])
    admittance = 1 / z_load
    if_gain = abs(complex(voltage(load_if, "if")[0]) / z_load)
    z_out_loaded = output_impedance(folder)
    parameters = {"r_load": 1 / admittance.real, "c_load": admittance.imag / (2 * math.pi * FIF)}
    parameters["a_if"], parameters["r_if_out"] = fit.output_stage(if_gain, z_out_loaded, LOAD)
    z_out = 1 / (1 / z_out_loaded - 1 / LOAD)
    return Step(parameters, [], {"gilbert_load_ohm": abs(z_load), "if_balun_gain_db": 20 * math.log10(if_gain)},
                {"if_s22_db": 20 * math.log10(abs((z_out - LOAD) / (z_out + LOAD)))})


def steering(folder):
    """Quad steering against its held drive."""
    steps_op = read(folder / "steering_op.raw")
    steps_ac = read(folder / "steering_ac.raw")
    if len(steps_op) != len(steps_ac) or len(steps_op) != len(HOLD_STEPS.split()):
        raise MeasurementError(f"the steering sweep wrote {len(steps_op)} states and {len(steps_ac)} "
                               f"responses for {len(HOLD_STEPS.split())} steps")
    drive = np.array([float(np.real(differential(p, "xdut.lo_p", "xdut.lo_n")[0])) for p in steps_op])
    output = np.array([abs(complex(differential(p)[0])) for p in steps_ac])
    parameters, worst = fit.switching(drive, output / output[-1])
    return Step(parameters, [f"quad steering fit, worst error {worst:.4f} over {drive.size} held steps"], {}, {})


def lo_path(folder):
    """LO port and LO path with the quad at balance."""
    lo = last_plot(folder / "lo_ac.raw", "ac")
    frequency = lo["frequency"].real
    port = voltage(lo, "lo")
    current = (voltage(lo, "los") - port) / LOAD
    parameters = dict(zip(("r_lo_in", "c_lo_in"), fit.parallel_rc(frequency, port / current)))
    lo_fit, worst = fit.lo_path(frequency, differential(lo, "xdut.lo_p", "xdut.lo_n") / port)
    parameters.update(lo_fit)
    return Step(parameters, [f"LO path fit, worst error {worst:.3f} dB over {frequency.size} points"], {},
                {"lo_s11_max_db": worst_s11_db(frequency, port, current, LO_BAND[0], LO_BAND[1])})


def lo_drive(folder, frf, parameters):
    """LO drive limit and feedthrough, LO running alone."""
    flo = frf - FIF
    run = last_plot(folder / "lo_drive.raw", "tran")
    port, drive, leak = fundamentals(run, ["lo", ("xdut.lo_p", "xdut.lo_n"), "if"], flo, 4e-9)
    linear = port * float(fit.lo_path_magnitude(flo, parameters["a_lo"], parameters["f_lo_highpass"],
                                                parameters["f_lo_pole"]))
    fitted = {"v_lo_max": fit.lo_limit(linear, drive),
              "lo_if_leak": leak / drive * (parameters["r_if_out"] + LOAD) / LOAD}
    note = (f"LO drive at the quad {drive * 1e3:.1f} mV from {port * 1e3:.1f} mV at the port "
            f"({linear * 1e3:.1f} mV small-signal)")
    return Step(fitted, [note], {"lo_drive_mv": drive * 1e3},
                {"lo_rf_isolation_db": isolation_db(fundamentals(run, ["rf"], flo, 4e-9)[0], PLO, LOAD),
                 "lo_if_nominal_db": isolation_db(leak, PLO, LOAD)})


def rf_limit(folder, frf):
    """Compression of the RF path with the quad held."""
    point = last_plot(folder / "rf_point.raw", "ac")
    small = abs(complex(differential(point)[0]) / complex(voltage(point, "rf")[0]))
    z_rf = abs(complex(differential(last_plot(folder / "load_rf.raw", "ac"))[0]))
    linear_current, ratios, notes = [], [], []
    for level in LIMIT_LEVELS:
        run = last_plot(folder / f"limit_{level:+.0f}.raw", "tran")
        port, output = fundamentals(run, ["rf", ("xdut.if_p", "xdut.if_n")], frf, 2e-9)
        linear_current.append(port * small / z_rf)
        ratios.append(output / port / small)
        notes.append(f"held RF path at {level:+.0f} dBm: port {port * 1e3:.1f} mV, "
                     f"compression {-20 * math.log10(ratios[-1]):.2f} dB")
    parameters, worst = fit.rf_limit(linear_current, ratios)
    notes.append(f"limit fit, worst error {worst:.3f} dB over {len(ratios)} levels")
    return Step(parameters, notes, {}, {})


def noise_sources(folder, netlist):
    """Input noise voltage at the RF port and output noise current at the IF port."""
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
    rf_device = (float(np.real(noise_rf["onoise_spectrum"][0])) ** 2
                 - group_power(device_totals(noise_rf), load_and_output))
    if_device = group_power(device_totals(noise_if), load_and_output)
    if rf_device <= 0 or if_device <= 0:
        raise MeasurementError(f"noise of {rf_device:.3g} and {if_device:.3g} V^2/Hz cannot be referred")
    point = last_plot(folder / "rf_point.raw", "ac")
    emf_to_output = abs(complex(differential(point)[0]) / complex(voltage(point, "rfs")[0]))
    port_over_emf = abs(complex(voltage(point, "rf")[0]) / complex(voltage(point, "rfs")[0]))
    parameters = {"en_rf": math.sqrt(rf_device) / emf_to_output * port_over_emf,
                  "in_if": math.sqrt(if_device) / abs(output_impedance(folder))}
    return Step(parameters, [], {"port_over_emf": port_over_emf}, {})


def characterise(folder, netlist, frf):
    """Model parameters and the loaded block figures from the block runs."""
    results = [held_supply(folder), rf_path(folder, frf), gilbert_load(folder), steering(folder), lo_path(folder)]
    fitted = {name: value for result in results for name, value in result.parameters.items()}
    results += [lo_drive(folder, frf, fitted), rf_limit(folder, frf), noise_sources(folder, netlist)]

    parameters, notes, blocks, ports_figures = {}, [], {}, {}
    for result in results:
        parameters.update(result.parameters)
        notes += result.notes
        blocks.update(result.blocks)
        ports_figures.update(result.ports)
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
    amplitude = clean_tone(time, voltage(plot, "if").real, FIF, bench_tones(FIF), 10e-9)
    (emf,) = tone_amplitudes(time, voltage(plot, "rfs").real, [frf], 10e-9)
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
        (rf_leak,) = tone_amplitudes(chain["time"].real, voltage(chain, "if").real, [frf], 10e-9)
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
