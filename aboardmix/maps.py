# ==============================================================================
# maps.py   full-band gain and IIP3 maps of the model
# ==============================================================================
"""Conversion gain and IIP3 maps of the model from RF 0.5 to 10 GHz."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import COLOURS, CORNERS, MeasurementError, model_card
from .decks import FIF, model_deck
from .model_bench import model_gain
from .spice import simulate
from .post import voltage
from .rawfile import last_plot
from .two_tone import SETTLE, WINDOW, evaluate, measure

FREQUENCIES = np.arange(1, 21) * 0.5e9
SPACING = 50e6                   # fsep of bench/ports.spice
LEVELS = (-30.0, -24.0)          # dBm a tone, as make iip3


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def two_tone(folder, parameters, frf, tone_dbm):
    """Products of one two-tone run of the model, measured as the transistors' runs."""
    name = f"two_tone_{frf / 1e9:g}g_{tone_dbm:+.0f}"
    stop = SETTLE + WINDOW
    simulate(folder, name, model_deck(frf, parameters, f"tran 1p {stop:g} 0 2p\nwrite {name}.raw v(if) v(rfs)",
                                      prf=tone_dbm, two_tones=True))
    plot = last_plot(folder / f"{name}.raw", "tran")
    return measure(plot["time"].real, voltage(plot, "if").real, voltage(plot, "rfs").real, frf, FIF, SPACING,
                   tone_dbm)


def corner_map(fit_folder, work):
    parameters = model_card.read(fit_folder / "model_parameters.json")
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    for frf in FREQUENCIES:
        gain = model_gain(work, frf, parameters, name=f"gain_{frf / 1e9:g}g")
        point = evaluate(frf, [two_tone(work, parameters, frf, level) for level in LEVELS])
        low = point.levels[0]
        rows.append({"frf_hz": float(frf), "gain_db": gain, "iip3_dbm": low.iip3(),
                     "im3_slope": max(point.slope_im3, key=lambda slope: abs(slope - 3)),
                     "fundamental_slope": min(point.slope_fund), "problems": "; ".join(point.problems)})
    return rows


# ------------------------------------------------------------------------------
# Transistor rows for comparison
# ------------------------------------------------------------------------------

def transistor_gains(values):
    """{corner: [(frf, gain)]} from the conversion_gain lines of a signoff values.csv."""
    found = {}
    with open(values, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != "conversion_gain":
                continue
            where = line["where"].split()
            frf = [float(item.split("=", 1)[1]) for item in where if item.startswith("frf=")]
            if not frf:
                raise MeasurementError(f"a conversion_gain line has no frf: {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise MeasurementError(f"conversion_gain at {line['where']} is {line['value']!r}") from None
            found.setdefault(where[0], []).append((frf[0], value))
    if not found:
        raise MeasurementError(f"{values} holds no conversion_gain line")
    return {corner: sorted(points) for corner, points in found.items()}


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def within_slope(row):
    return not row["problems"]


def plot_maps(table, plots, commit, transistors=None, transistor_run=""):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = COLOURS
    caption = f"Model fitted at each corner by the model bench (extracted rf_balun, gilbert_core), make maps at {commit}"
    outputs = []
    for key, label, name in (("gain_db", "conversion gain (dB)", "model_gain_map.png"),
                             ("iip3_dbm", "IIP3 (dBm a tone)", "model_iip3_map.png")):
        figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
        for corner, rows in table.items():
            # At RF 0.5 GHz the third LO harmonic mixes onto the IM3 bins, so the
            # intercept map starts at 1 GHz.
            shown = [row for row in rows if key == "gain_db" or row["frf_hz"] >= 1e9]
            axes.plot([row["frf_hz"] / 1e9 for row in shown], [row[key] for row in shown],
                      color=colours.get(corner), label=f"{corner} (model)")
            if key == "iip3_dbm":
                off = [row for row in shown if not within_slope(row)]
                axes.plot([row["frf_hz"] / 1e9 for row in off], [row[key] for row in off], "o",
                          markerfacecolor="none", color=colours.get(corner), markersize=4,
                          label=f"{corner}, two-tone check failed" if off else None)
            if key == "gain_db" and transistors and corner in transistors:
                points = transistors[corner]
                axes.plot([f / 1e9 for f, _ in points], [g for _, g in points], "o",
                          color=colours.get(corner), label=f"{corner} (transistors)")
        if key == "gain_db":
            axes.axhline(3.0, color="black", linestyle="--", linewidth=0.8, label="3 dB limit")
            axes.axvspan(1, 8, color="#eeeeee", zorder=0)
        axes.set_xlabel("RF frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_xlim(0, 10.2)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, ncol=2)
        text = caption
        if key == "gain_db" and transistors:
            text += f"\nTransistors (dots): extracted rf_balun and gilbert_core, {transistor_run}"
        figure.text(0.01, 0.01, text, fontsize=5.5)
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        path = Path(plots) / name
        figure.savefig(path)
        plt.close(figure)
        outputs.append(path)
    return outputs


def write_parameters(fits, path, commit):
    """The fitted parameters of every corner, one column a corner."""
    from .model_bench import UNITS

    fitted = {corner: model_card.read(fits / corner / "model_parameters.json")
              for corner in CORNERS}
    with open(path, "w", newline="") as handle:
        handle.write(f"# Made by 'make maps' at commit {commit}: model parameters as the model bench fitted them\n"
                     "# at each corner, rf_balun and gilbert_core extracted.\n")
        writer = csv.writer(handle)
        writer.writerow(["parameter", "unit", *CORNERS])
        for name, (unit, scale) in UNITS.items():
            writer.writerow([name, unit, *(f"{fitted[corner][name] * scale:.4g}" for corner in CORNERS)])


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aboardmix.maps", description=__doc__)
    parser.add_argument("fits", type=Path, help="folder with one model bench folder a corner, each with its "
                        "model_parameters.json")
    parser.add_argument("work", type=Path, help="folder for the model runs")
    parser.add_argument("table", type=Path, help="CSV table of the maps; the parameters go beside it")
    parser.add_argument("plots", type=Path, help="folder for the two map pictures")
    parser.add_argument("commit", help="commit of the fits, named in every output")
    parser.add_argument("values", nargs="?", type=Path,
                        help="a signoff values.csv whose conversion_gain rows join the gain map")
    parser.add_argument("run", nargs="?", default="", help="the run that wrote VALUES")
    options = parser.parse_args(argv)
    if (options.values is None) != (options.run == ""):
        parser.error("VALUES and RUN go together")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    fits, work, table_path, plots, commit = options.fits, options.work, options.table, options.plots, options.commit
    try:
        table = {}
        for corner in CORNERS:
            folder = fits / corner
            if not (folder / "model_parameters.json").is_file():
                raise MeasurementError(f"no fitted model at {corner}: {folder / 'model_parameters.json'} is missing")
            table[corner] = corner_map(folder, work / corner)
        transistors = transistor_gains(options.values) if options.values else None
        transistor_run = options.run

        table_path.parent.mkdir(parents=True, exist_ok=True)
        with open(table_path, "w", newline="") as handle:
            handle.write(f"# Made by 'make maps' at commit {commit}: the model with the parameters that the model\n"
                         "# bench fitted at each corner (rf_balun and gilbert_core extracted), LO -5 dBm, IF 200 MHz.\n"
                         f"# Gain from a -30 dBm tone; IIP3 from two tones {SPACING / 1e6:g} MHz apart at "
                         f"{LEVELS[0]:g} and {LEVELS[1]:g} dBm a tone.\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "frf_hz", "gain_db", "iip3_dbm", "im3_slope", "fundamental_slope", "check"])
            for corner, rows in table.items():
                for row in rows:
                    writer.writerow([corner, f"{row['frf_hz']:.4g}", f"{row['gain_db']:.3f}", f"{row['iip3_dbm']:.2f}",
                                     f"{row['im3_slope']:.3f}", f"{row['fundamental_slope']:.3f}",
                                     row["problems"] or "pass"])
        write_parameters(fits, table_path.with_name("model_parameters.csv"), commit)
        for path in plot_maps(table, plots, commit, transistors, transistor_run):
            print(f"wrote {path}")
        for corner, rows in table.items():
            gains = [row["gain_db"] for row in rows if 1e9 <= row["frf_hz"] <= 8e9]
            print(f"{corner}: model gain {min(gains):.2f} to {max(gains):.2f} dB over 1 to 8 GHz; IIP3 "
                  + ", ".join(f"{row['iip3_dbm']:.1f}" for row in rows if row["frf_hz"] in (1e9, 5e9, 8e9))
                  + " dBm at 1, 5, 8 GHz")
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
