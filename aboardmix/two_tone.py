# ==============================================================================
# two_tone.py   two-tone intermodulation and input IP3
# ==============================================================================
"""Input third-order intercept of the whole mixer from two-tone transients.

After each run of bench/two_tone.sp, `python3 -m aboardmix.two_tone` prints the
run's products. Once every level has run, `python3 -m aboardmix.two_tone
summary RUNS ...` takes the intercept and the slopes from two levels at each RF
frequency, and writes the record and its CSV.
"""

import argparse
import csv
import datetime
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasurementError
from .post import deck_parameter, emit, netlist_source, run_folder, voltage
from .rawfile import last_plot
from .spectrum import dbm, tone_amplitudes

WINDOW          = 40e-9
SETTLE          = 30e-9
LOAD            = 50.0
TONE_MATCH_DB   = 0.1
LEVEL_STEP_DB   = 6.0
IM3_SLOPE       = (2.7, 3.3)
FUND_SLOPE      = (0.9, 1.1)
FLOOR_MARGIN_DB = 30.0


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

@dataclass
class Products:
    """One level of one run, in dBm: available power of each RF tone and IF products."""
    frf: float
    fif: float
    fsep: float
    p_in: float
    fund: tuple
    im3: tuple
    floor: float

    def frequencies(self):
        return tone_plan(self.fif, self.fsep)

    def intercepts(self):
        """IIP3 from each IM3 product and the IF tone beside it."""
        return tuple(self.p_in + (fund - im3) / 2 for fund, im3 in zip(self.fund, self.im3))

    def iip3(self):
        # The larger IM3 product gives the lower intercept.
        return min(self.intercepts())

    def floor_margin(self):
        return min(self.im3) - self.floor


def tone_plan(fif, fsep):
    """IF tones, then IM3 products, lower first."""
    low, high = fif, fif + fsep
    return (low, high), (2 * low - high, 2 * high - low)


def _whole(ratio):
    return abs(ratio - round(ratio)) < 1e-9 * max(1.0, abs(ratio))


def measure(time, output, source, frf, fif, fsep, prf=None):
    """Products of one two-tone run from the IF port and the summed RF source EMF.

    The floor is the largest of the bins half a spacing either side of each
    IM3 product. Every product of every order lies on the spacing's grid, so
    those bins hold only what has not settled and the part of the simulator's
    error that does not repeat with the tones.
    """
    if not fsep > 0 or not fif > fsep:
        raise MeasurementError(f"a spacing of {fsep:.6g} Hz does not fit beside a {fif:.6g} Hz IF")
    if not (_whole(frf / fsep) and _whole(fif / fsep)):
        raise MeasurementError("the RF and the IF must be whole multiples of the tone spacing")
    if time[-1] - time[0] < WINDOW + SETTLE - 1e-15:
        raise MeasurementError(f"the run ({(time[-1] - time[0]) * 1e9:.3g} ns) is shorter than "
                               f"{SETTLE * 1e9:g} ns of settling and the {WINDOW * 1e9:g} ns window")

    # RF tones, available power each
    emfs = tone_amplitudes(time, source, [frf, frf + fsep], WINDOW)
    tones = [dbm(emf / 2, LOAD) for emf in emfs]
    if abs(tones[0] - tones[1]) > TONE_MATCH_DB:
        raise MeasurementError(f"the RF tones offer {tones[0]:.2f} and {tones[1]:.2f} dBm, "
                               "so the run is not a two-tone run")
    p_in = (tones[0] + tones[1]) / 2
    if prf is not None and abs(p_in - prf) > TONE_MATCH_DB:
        raise MeasurementError(f"the RF tones offer {p_in:.2f} dBm each, not the {prf:g} dBm of the run")

    # IF tones, IM3 products and the bins either side
    fund_hz, im3_hz = tone_plan(fif, fsep)
    floor_hz = [frequency + side * fsep / 2 for frequency in im3_hz for side in (-1, 1)]
    amplitudes = tone_amplitudes(time, output, [*fund_hz, *im3_hz, *floor_hz], WINDOW)
    powers = [dbm(amplitude, LOAD) for amplitude in amplitudes]
    return Products(frf=frf, fif=fif, fsep=fsep, p_in=p_in, fund=tuple(powers[0:2]),
                    im3=tuple(powers[2:4]), floor=max(powers[4:]))


def parameter(folder, name):
    """A plain number that the run's deck sets with .param, the condition last."""
    deck = Path(folder) / "run.sp"
    text = deck_parameter(name, deck)
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f".param {name} = {text!r} of {deck} is not a number") from None


def measure_run(folder):
    """Products of the run in `folder`, with its conditions from the deck as it ran."""
    folder = Path(folder)
    numbers = {name: parameter(folder, name) for name in ("frf", "fif", "fsep", "prf")}
    plot = last_plot(folder / "two_tone.raw", "tran")
    return measure(plot["time"], voltage(plot, "if"), voltage(plot, "rfs"), **numbers)


def post():
    folder = run_folder()
    products = measure_run(folder)
    (low, high), (im3_low, im3_high) = products.frequencies()
    flo = products.frf - products.fif
    print(f"RF tones {products.frf / 1e9:g} and {(products.frf + products.fsep) / 1e9:g} GHz, "
          f"LO {flo / 1e9:g} GHz; window the last {WINDOW * 1e9:g} ns")
    print(f"IF tones {low / 1e6:g} and {high / 1e6:g} MHz, IM3 at {im3_low / 1e6:g} and {im3_high / 1e6:g} MHz")
    emit("p_in_dbm", products.p_in, "dBm available, each RF tone")
    emit("fund_low_dbm", products.fund[0], f"dBm at {low / 1e6:g} MHz")
    emit("fund_high_dbm", products.fund[1], f"dBm at {high / 1e6:g} MHz")
    emit("im3_low_dbm", products.im3[0], f"dBm at {im3_low / 1e6:g} MHz")
    emit("im3_high_dbm", products.im3[1], f"dBm at {im3_high / 1e6:g} MHz")
    emit("floor_dbm", products.floor, f"dBm, largest bin {products.fsep / 2e6:g} MHz beside an IM3 product")
    emit("iip3_dbm", products.iip3(), f"dBm, worse IM3 product, this level alone, {netlist_source(folder)}")


# ------------------------------------------------------------------------------
# Two levels
# ------------------------------------------------------------------------------

@dataclass
class Point:
    """One RF frequency: its two levels, slopes and intercept, or what went wrong."""
    frf: float
    levels: list = field(default_factory=list)
    slope_im3: tuple = ()
    slope_fund: tuple = ()
    problems: list = field(default_factory=list)

    @property
    def status(self):
        return "fail" if self.problems else "pass"

    def iip3(self):
        """IIP3 of the lower level, the record's figure."""
        return self.levels[0].iip3() if self.levels else None

    def worst_slope_im3(self):
        return max(self.slope_im3, key=lambda slope: abs(slope - 3)) if self.slope_im3 else None

    def worst_slope_fund(self):
        return max(self.slope_fund, key=lambda slope: abs(slope - 1)) if self.slope_fund else None


def _outside(value, bounds):
    return not bounds[0] <= value <= bounds[1]


def evaluate(frf, levels):
    """Slopes and intercept from exactly two levels at least 6 dB apart."""
    if len(levels) != 2:
        raise MeasurementError(f"RF {frf / 1e9:g} GHz has {len(levels)} levels, where two are needed")
    low, high = sorted(levels, key=lambda products: products.p_in)
    if low.fsep != high.fsep or low.fif != high.fif:
        raise MeasurementError(f"the levels at RF {frf / 1e9:g} GHz differ in tone spacing or IF")
    step = high.p_in - low.p_in
    if step < LEVEL_STEP_DB - TONE_MATCH_DB:
        raise MeasurementError(f"the levels at RF {frf / 1e9:g} GHz are {step:.2f} dB apart, "
                               f"less than {LEVEL_STEP_DB:g} dB")

    point = Point(frf=frf, levels=[low, high])
    point.slope_im3 = tuple((upper - lower) / step for lower, upper in zip(low.im3, high.im3))
    point.slope_fund = tuple((upper - lower) / step for lower, upper in zip(low.fund, high.fund))
    for side, slope in zip(("lower", "upper"), point.slope_im3):
        if _outside(slope, IM3_SLOPE):
            point.problems.append(f"{side} IM3 slope {slope:.2f}")
    for side, slope in zip(("lower", "upper"), point.slope_fund):
        if _outside(slope, FUND_SLOPE):
            point.problems.append(f"{side} IF tone slope {slope:.2f}")
    for products in (low, high):
        if products.floor_margin() < FLOOR_MARGIN_DB:
            point.problems.append(f"IM3 {products.floor_margin():.1f} dB above the floor "
                                  f"at {products.p_in:.1f} dBm")
    return point


def collect(runs):
    """Points of every RF frequency found under RUNS/spec/two_tone.

    A run that cannot be measured, or a frequency without two good levels,
    leaves a failed point that names the error.
    """
    folders = sorted(path for path in (Path(runs) / "spec" / "two_tone").glob("*") if path.is_dir())
    if not folders:
        raise MeasurementError(f"{runs} holds no two_tone runs")

    found = {}
    for folder in folders:
        frf = parameter(folder, "frf")
        try:
            result = measure_run(folder)
        except MeasurementError as error:
            result = f"{folder.name}: {error}"
        found.setdefault(frf, []).append(result)

    points = []
    for frf, results in sorted(found.items()):
        errors = [result for result in results if isinstance(result, str)]
        if errors:
            points.append(Point(frf=frf, problems=errors))
            continue
        try:
            points.append(evaluate(frf, results))
        except MeasurementError as error:
            points.append(Point(frf=frf, problems=[str(error)]))
    return points


def netlists(runs):
    """Cells simulated from their extracted layouts, the same in every run."""
    sources = {netlist_source(folder) for folder in (Path(runs) / "spec" / "two_tone").glob("*")
               if folder.is_dir()}
    if len(sources) != 1:
        raise MeasurementError(f"the runs under {runs} mix netlists: {sorted(sources)}")
    source = sources.pop()
    return source.removeprefix("extracted ").split(", ") if source.startswith("extracted") else []


def exit_status(log):
    """Exit status of the signoff run, from the last line of its log."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"the log {log} is missing")
    lines = log.read_text(errors="replace").splitlines()
    last = lines[-1].split() if lines else []
    if len(last) != 3 or last[:2] != ["exit", "status"] or not last[2].isdigit():
        raise MeasurementError(f"the log {log} does not end with its exit status")
    return int(last[2])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def _number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def _slopes(values):
    return " / ".join(f"{value:.2f}" for value in values) if values else ""


def points_table(points):
    lines = ["| RF (GHz) | Spacing (MHz) | Levels (dBm) | IIP3 (dBm) | IIP3, upper level (dBm) "
             "| IM3 slopes | IF tone slopes | Least margin above floor (dB) | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        if point.levels:
            low, high = point.levels
            spacing = f"{low.fsep / 1e6:g}"
            levels = f"{low.p_in:.1f}, {high.p_in:.1f}"
            upper = _number(high.iip3())
            margin = _number(min(low.floor_margin(), high.floor_margin()), 1)
        else:
            spacing = levels = upper = margin = ""
        status = point.status if not point.problems else f"fail: {'; '.join(point.problems)}"
        lines.append(f"| {point.frf / 1e9:g} | {spacing} | {levels} | {_number(point.iip3())} | {upper} "
                     f"| {_slopes(point.slope_im3)} | {_slopes(point.slope_fund)} | {margin} | {status} |")
    return lines


def products_table(points):
    lines = ["| RF (GHz) | Input (dBm) | IF tones (dBm) | IM3 products (dBm) | Floor (dBm) "
             "| IIP3 lower, upper product (dBm) |",
             "|---|---|---|---|---|---|"]
    for point in points:
        for products in point.levels:
            lines.append(f"| {point.frf / 1e9:g} | {products.p_in:.2f} "
                         f"| {products.fund[0]:.2f}, {products.fund[1]:.2f} "
                         f"| {products.im3[0]:.2f}, {products.im3[1]:.2f} | {products.floor:.1f} "
                         f"| {products.intercepts()[0]:.2f}, {products.intercepts()[1]:.2f} |")
    return lines


def record(target, commit, date, drawn, points, log_text, spacing=None):
    """The record as Markdown. `spacing` is (points, log text) of the spacing check."""
    if drawn:
        head = (f"{' and '.join(drawn)} are simulated from their extracted layouts, the other blocks from\n"
                "their schematics.")
    else:
        head = "Every block is simulated from its schematic."
    reference = next((point.levels[0] for point in points if point.levels), None)
    fsep = reference.fsep if reference else None
    fif = reference.fif if reference else None

    text = [f"Made by 'make {target}' at commit {commit} on {date}.", head, "",
            "# Input IP3, two-tone transient of the whole mixer", ""]

    text += ["## 1 Result", "",
             "The input third-order intercept of the whole mixer at the tt corner (3.3 V, 27 C) "
             "is given below in dBm of available power per tone. The figure is taken at the lower "
             "level from the larger of the two IM3 products, and the upper level's figure stands "
             "beside it. The slopes are in dB per dB between the two levels, for the lower and "
             "the upper product.", ""]
    text += points_table(points)
    text += ["", f"A point fails when an IM3 slope lies outside {IM3_SLOPE[0]:g} to {IM3_SLOPE[1]:g}, "
             f"an IF tone slope outside {FUND_SLOPE[0]:g} to {FUND_SLOPE[1]:g}, or an IM3 product "
             f"stands less than {FLOOR_MARGIN_DB:g} dB above the floor at either level. A run "
             "that cannot be measured fails its point, and the error is given.", ""]

    text += ["## 2 Method", ""]
    if fsep is not None:
        text += [f"Two RF tones at f_RF and f_RF + {fsep / 1e6:g} MHz, each offering the same power, "
                 "are driven in series through one 50 ohm source resistor, with the LO at "
                 f"f_RF - {fif / 1e6:g} MHz and -5 dBm (bench/two_tone.sp). The IF tones fall at "
                 f"{fif / 1e6:g} and {(fif + fsep) / 1e6:g} MHz and the IM3 products at "
                 f"{(fif - fsep) / 1e6:g} and {(fif + 2 * fsep) / 1e6:g} MHz. Each amplitude is an "
                 "exact Fourier integral over the simulator's own time points in the last "
                 f"{WINDOW * 1e9:g} ns, after {SETTLE * 1e9:g} ns of settling, with reltol = 1e-4 and "
                 "a largest step of 2 ps. Each level's intercept is P_in + (P_IF - P_IM3) / 2 for "
                 "each IM3 product and the IF tone beside it. The floor is the largest bin half a "
                 "spacing either side of an IM3 product, where no product of any order falls. It "
                 "holds what has not settled and the part of the simulator's error that does not "
                 "repeat with the tones. No run at a tighter reltol or a shorter step, which would "
                 "bound the part that does, is part of this record.", ""]
    text += ["The products of every run are listed below.", ""]
    text += products_table(points)
    text += [""]

    section = 3
    if spacing is not None:
        spacing_points, spacing_log = spacing
        text += [f"## {section} Tone spacing", "",
                 "The tones are spaced so that no IM3 product falls on a second-order product. At "
                 "a spacing of half the IF, the lower IM3 product falls on the difference of the IF "
                 "tones and the upper one on the second harmonic of the lower IF tone. The same "
                 "bench at such a spacing gave the points below, which do not count in the result.", ""]
        text += points_table(spacing_points)
        text += ["", "The products of these runs are listed below.", ""]
        text += products_table(spacing_points)
        text += [""]
        section += 1
        log_text = log_text + spacing_log

    text += [f"## {section} Runs", "", "signoff's own lines of the runs are kept below.", "",
             "```", log_text.rstrip("\n"), "```", ""]
    return "\n".join(text)


def write_csv(path, points):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frf_hz", "iip3_dbm", "slope_im3", "slope_fund", "status"])
        for point in points:
            writer.writerow([f"{point.frf:.10g}", _number(point.iip3(), 3),
                             _number(point.worst_slope_im3(), 3), _number(point.worst_slope_fund(), 3),
                             point.status])


def summary(argv):
    parser = argparse.ArgumentParser(prog="python3 -m aboardmix.two_tone summary")
    parser.add_argument("runs", help="--out folder of the signoff run")
    parser.add_argument("--log", required=True, help="signoff's output, ending with 'exit status N'")
    parser.add_argument("--spacing", help="--out folder of the spacing check")
    parser.add_argument("--spacing-log")
    parser.add_argument("--record", required=True)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--target", required=True)
    parser.add_argument("--commit", required=True)
    options = parser.parse_args(argv)
    if bool(options.spacing) != bool(options.spacing_log):
        parser.error("--spacing and --spacing-log go together")

    points = collect(options.runs)
    status = exit_status(options.log)
    if status != 0:
        for point in points:
            point.problems.append(f"signoff exit status {status}")
    log_text = Path(options.log).read_text(errors="replace")

    spacing = None
    if options.spacing:
        # The spacing check only illustrates the choice of spacing, so its
        # points may fail without failing the record.
        spacing = (collect(options.spacing), Path(options.spacing_log).read_text(errors="replace"))
        exit_status(options.spacing_log)

    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    text = record(options.target, options.commit, date, netlists(options.runs), points, log_text, spacing)
    Path(options.record).parent.mkdir(parents=True, exist_ok=True)
    Path(options.record).write_text(text)
    write_csv(options.csv, points)

    for point in points:
        print(f"RF {point.frf / 1e9:g} GHz: IIP3 {_number(point.iip3())} dBm, IM3 slopes "
              f"{_slopes(point.slope_im3)}, IF tone slopes {_slopes(point.slope_fund)}, {point.status}"
              + (f" ({'; '.join(point.problems)})" if point.problems else ""))
    return 0 if all(point.status == "pass" for point in points) else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "summary":
            return summary(argv[1:])
        if argv:
            print("usage: python3 -m aboardmix.two_tone [summary RUNS ...]", file=sys.stderr)
            return 2
        post()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
