# ==============================================================================
# curves.py   typical curves of a whole-mixer signoff run
# ==============================================================================
"""Draws the typical curves of a signoff run of signoff/aboard_mixer.toml.

Run from the project's root as `python3 -m aboardmix.curves RUN_FOLDER
OUTPUT_FOLDER COMMIT`, where COMMIT is the commit that the run was made at.
Every figure is read and computed before the first one is drawn, so a run with
a missing or garbled input writes no picture at all.
"""

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import COLOURS, CORNERS, MeasurementError
from .compression import input_p1db
from .post import compression_sweep, deck_parameter, netlist_source, reflection
from .results import records, worst
from .sparams import s11_db, worst_s11_db

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "aboard_mixer.limits.toml"
BAND = (1e9, 8e9)
DROP = 1.0
DPI = 110
FILES = {
    "s11": "curve_rf_s11.png",
    "compression": "curve_compression.png",
    "isolation": "curve_lo_if_isolation.png",
    "gain_noise": "curve_gain_noise.png",
}


# ------------------------------------------------------------------------------
# Run folders and limits
# ------------------------------------------------------------------------------

def spec_folder(run):
    folder = Path(run) / "spec"
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing, so {run} is not a signoff run folder")
    return folder


def bench_folders(run, bench):
    folder = spec_folder(run) / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise MeasurementError(f"the run holds no folder of bench {bench} under {folder}")
    return found


def common_source(folders):
    """The one netlist source of a group of run folders."""
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise MeasurementError(f"the folders disagree on their netlists: {', '.join(sorted(sources))}")
    return sources.pop()


def common_parameter(folders, name):
    """A .param of the decks of a group of run folders, which must all agree."""
    found = set()
    for folder in folders:
        text = deck_parameter(name, Path(folder) / "run.sp")
        try:
            found.add(float(text))
        except ValueError:
            raise MeasurementError(f".param {name} = {text!r} of {folder} is not a number") from None
    if len(found) != 1:
        raise MeasurementError(f"the decks disagree on {name}: {', '.join(f'{value:g}' for value in sorted(found))}")
    return found.pop()


def source_line(source):
    if source == "schematic":
        return "every block from its schematic"
    drawn = source.removeprefix("extracted ").split(", ")
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"{names} from extracted layout, other blocks from schematic"


def check_commit(commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise MeasurementError(f"{commit!r} is not a commit hash")
    return commit


def limit(limits, name):
    """Bound and entry of one row of the limits file."""
    for spec in limits.get("spec", []):
        if spec.get("name") == name:
            if "min" not in spec and "max" not in spec:
                raise MeasurementError(f"row {name} of the limits has no bound")
            return float(spec.get("min", spec.get("max"))), spec
    raise MeasurementError(f"the limits hold no row {name}")


def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the limits file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Values of the table
# ------------------------------------------------------------------------------

def parse_where(where):
    """Corner and conditions of a 'where' cell, e.g. 'tt frf=5e9' or 'tt sample 3'."""
    tokens = where.split()
    if not tokens:
        raise MeasurementError("a where cell names no corner")
    corner, rest = tokens[0], tokens[1:]
    try:
        if rest[:1] == ["sample"]:
            if len(rest) != 2:
                raise ValueError
            return corner, {"sample": int(rest[1])}
        conditions = {}
        for token in rest:
            key, equals, text = token.partition("=")
            if not key or not equals:
                raise ValueError
            conditions[key] = float(text)
        return corner, conditions
    except ValueError:
        raise MeasurementError(f"where {where!r} holds a garbled condition") from None


def row_values(path, row):
    """(corner, conditions, value) of every line of one row of a values.csv."""
    found = [(*parse_where(where), value) for name, where, value, _ in records(path) if name == row]
    if not found:
        raise MeasurementError(f"{path} holds no row {row}")
    for _, _, value in found:
        if not np.isfinite(value):
            raise MeasurementError(f"row {row} of {path} holds a value that is not finite")
    return found


def _corner_order(corners):
    return sorted(corners, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))


def isolation_samples(path, corner="tt"):
    """Sample number and isolation of every mismatch sample of the row lo_if_isolation."""
    samples = {}
    for where_corner, conditions, value in row_values(path, "lo_if_isolation"):
        if where_corner != corner:
            continue
        if "sample" not in conditions:
            raise MeasurementError(f"an isolation line at {corner} names no sample")
        if conditions["sample"] in samples:
            raise MeasurementError(f"isolation sample {conditions['sample']} is listed twice")
        samples[conditions["sample"]] = value
    if not samples:
        raise MeasurementError(f"the row lo_if_isolation has no sample at {corner}")
    return sorted(samples.items())


def worst_sample(samples):
    """The sample of lowest isolation."""
    value = worst([value for _, value in samples], minimum=True)
    return next(item for item in samples if item[1] == value)


def gain_by_frequency(path):
    """Conversion gain against RF frequency, one list of (Hz, dB) a corner."""
    curves = {}
    for corner, conditions, value in row_values(path, "conversion_gain"):
        if "frf" not in conditions:
            raise MeasurementError(f"a conversion_gain line at {corner} names no RF frequency")
        points = curves.setdefault(corner, {})
        if conditions["frf"] in points:
            raise MeasurementError(f"conversion_gain at {corner}, {conditions['frf']:g} Hz is listed twice")
        points[conditions["frf"]] = value
    return {corner: sorted(curves[corner].items()) for corner in _corner_order(curves)}


def noise_by_corner(path):
    """Noise figure estimate of each corner."""
    figures = {}
    for corner, _, value in row_values(path, "noise_figure"):
        if corner in figures:
            raise MeasurementError(f"noise_figure at {corner} is listed twice")
        figures[corner] = value
    return {corner: figures[corner] for corner in _corner_order(figures)}


# ------------------------------------------------------------------------------
# Curves from the raw files
# ------------------------------------------------------------------------------

def s11_curve(folder):
    """Frequency, S11 in dB and its largest value in the band of one s11 run folder."""
    frequency, port, current = reflection(Path(folder) / "s11.raw")
    return frequency, s11_db(frequency, port, current), worst_s11_db(frequency, port, current, *BAND)


def s11_curves(run):
    folders = {folder.name: folder for folder in bench_folders(run, "s11")}
    return {corner: s11_curve(folders[corner]) for corner in _corner_order(folders)}


def compression_curve(folder):
    """Input power, gain, output power and the 1 dB point of one compression run folder."""
    folder = Path(folder)
    frf, fif = (common_parameter([folder], name) for name in ("frf", "fif"))
    power, gain = (np.asarray(values) for values in compression_sweep(folder, frf, fif))
    p1db = input_p1db(power, gain, DROP)
    return {
        "frf": frf,
        "input_dbm": power,
        "gain_db": gain,
        "output_dbm": power + gain,
        "small_signal_db": float(gain[0]),
        "ip1db_dbm": p1db,
        "op1db_dbm": p1db + float(gain[0]) - DROP,
    }


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def read_run(run, limits_path=LIMITS):
    """Data, limit and netlist source of every figure of a run."""
    limits = read_limits(limits_path)
    values = spec_folder(run) / "values.csv"

    s11_folders = bench_folders(run, "s11")
    s11 = {"curves": s11_curves(run), "bound": limit(limits, "rf_s11")[0], "source": common_source(s11_folders)}

    folder = spec_folder(run) / "compression" / "tt"
    if not folder.is_dir():
        raise MeasurementError(f"the run has no compression folder {folder}")
    compression = {"curve": compression_curve(folder), "bound": limit(limits, "input_p1db")[0],
                   "source": common_source([folder])}

    isolation_folders = bench_folders(run, "isolation")
    bound, spec = limit(limits, "lo_if_isolation")
    samples = isolation_samples(values)
    if "samples" in spec and len(samples) != spec["samples"]:
        raise MeasurementError(f"the run holds {len(samples)} isolation samples, the limits ask for {spec['samples']}")
    isolation = {"samples": samples, "bound": bound, "flo": common_parameter(isolation_folders, "flo"),
                 "source": common_source(isolation_folders)}

    conversion_folders = bench_folders(run, "conversion")
    noise_folders = bench_folders(run, "noise")
    gain_noise = {
        "gains": gain_by_frequency(values),
        "noise": noise_by_corner(values),
        "gain_bound": limit(limits, "conversion_gain")[0],
        "noise_bound": limit(limits, "noise_figure")[0],
        "plo": common_parameter(conversion_folders, "plo"),
        "fif": common_parameter(conversion_folders, "fif"),
        "noise_frf": common_parameter(noise_folders, "frf"),
        "source": common_source(conversion_folders + noise_folders),
    }
    return {"s11": s11, "compression": compression, "isolation": isolation, "gain_noise": gain_noise}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _figure(size=(6.4, 4.0)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.figure(figsize=size)


def _save(figure, path, text):
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, text, fontsize=6.5, color="#444444", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "aboardmix.curves (make curves)", "Description": text})
    plt.close(figure)


def caption(commit, source, note=""):
    return (f"Whole chain as transistors, {source_line(source)}. {note}"
            f"Signoff run at commit {commit}, drawn by make curves.")


def draw_s11(data, path, text):
    curves, bound = data["curves"], data["bound"]
    figure = _figure()
    axes = figure.add_subplot()
    for corner, (frequency, values, largest) in curves.items():
        axes.plot(frequency / 1e9, values, color=COLOURS.get(corner), lw=1.2,
                  label=f"{corner}, largest {largest:.1f} dB in 1 to 8 GHz")
    axes.hlines(bound, BAND[0] / 1e9, BAND[1] / 1e9, colors="black", linestyles="--", lw=1,
                label=f"limit {bound:g} dB, 1 to 8 GHz")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="#eeeeee", zorder=0)
    start = min(float(frequency[0]) for frequency, _, _ in curves.values())
    stop = max(float(frequency[-1]) for frequency, _, _ in curves.values())
    axes.set_xlim(start / 1e9, stop / 1e9)
    axes.set_ylim(top=max(bound, max(float(values.max()) for _, values, _ in curves.values())) + 2)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("RF-port S11, LO port terminated")
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(loc="lower left")
    _save(figure, path, text)


def draw_compression(data, path, text):
    curve, bound = data["curve"], data["bound"]
    figure = _figure((6.4, 5.0))
    top, bottom = figure.subplots(2, 1, sharex=True, height_ratios=(3, 2))
    power = curve["input_dbm"]
    top.plot(power, curve["output_dbm"], "o-", color=COLOURS["tt"], ms=3.5, lw=1.2, label="IF output power")
    top.plot(power, power + curve["small_signal_db"], ":", color="grey", lw=1,
             label=f"small-signal gain {curve['small_signal_db']:.2f} dB")
    top.plot(curve["ip1db_dbm"], curve["op1db_dbm"], "D", color="black", ms=5,
             label=f"1 dB point, input {curve['ip1db_dbm']:.1f} dBm, output {curve['op1db_dbm']:.1f} dBm")
    top.set_ylabel("IF output power (dBm)")
    top.set_title(f"Compression at tt, RF {curve['frf'] / 1e9:g} GHz, IF into 50 ohm")
    top.legend(loc="upper left")

    bottom.plot(power, curve["gain_db"], "o-", color=COLOURS["tt"], ms=3.5, lw=1.2, label="conversion gain")
    bottom.axhline(curve["small_signal_db"] - DROP, color="grey", ls=":", lw=1,
                   label=f"{DROP:g} dB below small-signal")
    bottom.axvline(bound, color="black", ls="--", lw=1, label=f"input P1dB limit {bound:g} dBm")
    bottom.plot(curve["ip1db_dbm"], curve["small_signal_db"] - DROP, "D", color="black", ms=5)
    bottom.set_xlabel("Available RF input power (dBm)")
    bottom.set_ylabel("Gain (dB)")
    bottom.legend(loc="lower left")
    for axes in (top, bottom):
        axes.grid(True, lw=0.4, alpha=0.6)
    _save(figure, path, text)


def draw_isolation(data, path, text):
    samples, bound = data["samples"], data["bound"]
    figure = _figure((6.4, 3.6))
    axes = figure.add_subplot()
    ranked = sorted(value for _, value in samples)
    sample, lowest = worst_sample(samples)
    axes.plot(range(1, len(ranked) + 1), ranked, "o", color=COLOURS["tt"], ms=4,
              label=f"{len(samples)} fixed-seed mismatch samples")
    axes.axhline(bound, color="black", ls="--", lw=1, label=f"limit {bound:g} dB")
    axes.annotate(f"worst: sample {sample}, {lowest:.1f} dB", (1, lowest), xytext=(6, -4),
                  textcoords="offset points", fontsize=7, va="top")
    axes.set_ylim(min(bound, lowest) - 5, ranked[-1] + 3)
    axes.set_xlim(0, len(ranked) + 1)
    axes.set_xlabel("Sample, in order of isolation")
    axes.set_ylabel("LO-to-IF isolation (dB)")
    axes.set_title(f"LO-to-IF isolation at tt, LO {data['flo'] / 1e9:g} GHz, untrimmed")
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(loc="upper left")
    _save(figure, path, text)


def draw_gain_noise(data, path, text):
    gains, noise = data["gains"], data["noise"]
    gain_bound, noise_bound = data["gain_bound"], data["noise_bound"]
    figure = _figure((7.2, 3.8))
    left, right = figure.subplots(1, 2, width_ratios=(3, 2))
    figure.suptitle("Transistor-level figures of the whole chain", fontsize=9)
    every_gain = [value for points in gains.values() for _, value in points]
    for corner, points in gains.items():
        left.plot([frequency / 1e9 for frequency, _ in points], [value for _, value in points], "o-",
                  color=COLOURS.get(corner), ms=4, lw=1.2, label=corner)
    left.axhline(gain_bound, color="black", ls="--", lw=1, label=f"limit {gain_bound:g} dB")
    left.set_ylim(min(gain_bound, *every_gain) - 1, max(every_gain) + 2)
    left.set_xlabel("RF frequency (GHz)")
    left.set_ylabel("Conversion gain (dB)")
    left.set_title(f"Conversion gain, LO {data['plo']:g} dBm, IF {data['fif'] / 1e6:g} MHz")
    left.legend(loc="upper center", ncols=len(gains) + 1)

    corners = list(noise)
    bars = right.bar(corners, [noise[corner] for corner in corners],
                     color=[COLOURS.get(corner, "grey") for corner in corners], width=0.6)
    right.bar_label(bars, fmt="%.2f", fontsize=7)
    right.axhline(noise_bound, color="black", ls="--", lw=1, label=f"limit {noise_bound:g} dB")
    right.set_ylim(0, max(noise_bound, *noise.values()) + 2)
    right.set_ylabel("DSB noise figure, estimate (dB)")
    right.set_title(f"Noise figure estimate, RF {data['noise_frf'] / 1e9:g} GHz")
    right.legend(loc="upper right")
    for axes in (left, right):
        axes.grid(True, axis="y", lw=0.4, alpha=0.6)
    _save(figure, path, text)


NOISE_NOTE = ("The noise figure is an estimate from .noise with the quad held switched, which leaves out "
              "switching noise, so it reads low. ")
DRAW = {"s11": draw_s11, "compression": draw_compression, "isolation": draw_isolation,
        "gain_noise": draw_gain_noise}


def draw(data, output, commit):
    """Write one PNG a figure; return the paths written."""
    commit = check_commit(commit)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    paths = []
    for key, name in FILES.items():
        note = NOISE_NOTE if key == "gain_noise" else ""
        DRAW[key](data[key], output / name, caption(commit, data[key]["source"], note))
        paths.append(output / name)
    return paths


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def curves(run, output, commit, limits_path=LIMITS):
    check_commit(commit)
    return draw(read_run(run, limits_path), output, commit)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m aboardmix.curves RUN_FOLDER OUTPUT_FOLDER COMMIT", file=sys.stderr)
        return 2
    try:
        for path in curves(*argv):
            print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
