# ==============================================================================
# results.py   table of results from a signoff run
# ==============================================================================
"""The README's table of results from signoff values.csv files."""

import csv
import sys
import tomllib
from pathlib import Path

from . import CORNERS, MeasurementError



def worst(values, minimum):
    if not values:
        return None
    return min(values) if minimum else max(values)


def records(path):
    """Row, where, value and netlist of every line of a values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} lacks the columns row, where, value and netlist")
        for record in reader:
            if not (record["where"] or "").split():
                raise MeasurementError(f"{path}: line {reader.line_num} names no corner")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {record['value']!r} is not a number") from None
            found.append((record["row"], record["where"], value, record["netlist"]))
    return found


def _read(path):
    rows = {}
    for row, where, value, netlist in records(path):
        rows.setdefault(row, {}).setdefault(where.split()[0], []).append((value, netlist))
    return rows


def table(limits_path, *values_paths):
    """One group of corner columns for each run; the status is that of the last run."""
    if not values_paths:
        raise MeasurementError("a table needs the values of one run or more")
    limits = tomllib.loads(Path(limits_path).read_text())
    runs, labels = [], []
    for given in values_paths:
        label, _, path = str(given).rpartition("=")
        run = _read(path)
        # signoff calls a run "schematic" while any listed block is still a
        # schematic, so a run with some blocks extracted must be given a label.
        if not label:
            label = "/".join(sorted({netlist for row in run.values() for pairs in row.values()
                                     for _, netlist in pairs})) or "no figure"
        runs.append(run)
        labels.append(label)

    heads = [f"{corner} ({label})" for label in labels for corner in CORNERS]
    lines = ["| Row | Limit | " + " | ".join(heads) + " | Status |",
             "|---|---|" + "---|" * len(heads) + "---|"]
    for spec in limits.get("spec", []):
        name = spec["name"]
        minimum = "min" in spec
        bound = spec["min"] if minimum else spec["max"]
        limit = f"{'>=' if minimum else '<='} {bound:g} {spec.get('unit', '')}".rstrip()
        cells = []
        for run in runs:
            found = run.get(name, {})
            met = True
            for corner in CORNERS:
                figure = worst([value for value, _ in found.get(corner, [])], minimum)
                if figure is None:
                    cells.append("not run")
                    continue
                cells.append(f"{figure:.4g}")
                met &= figure >= bound if minimum else figure <= bound
        if not found:
            status = "no figure"
        else:
            status = "met" if met else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m aboardmix.results LIMITS.toml [LABEL=]VALUES.csv ...", file=sys.stderr)
        return 2
    try:
        print(table(*argv))
    except (MeasurementError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
