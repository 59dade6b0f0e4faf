# ==============================================================================
# walltime.py   wall time of each bench from a signoff run folder
# ==============================================================================
"""Prints the wall time of each bench's runs, from the times of the run files.

A run starts with the first file that signoff writes in its folder (the cells
and the deck) and ends with the last one, the post's log where there is one.
"""

import statistics
import sys
from pathlib import Path

from . import MeasurementError


def run_seconds(folder):
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if not times:
        raise MeasurementError(f"{folder} holds no files")
    return max(times) - min(times)


def bench_times(spec_folder):
    """{bench: [seconds of each run]} for every bench folder under spec_folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise MeasurementError(f"{spec_folder} is not a folder")
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        if not runs:
            raise MeasurementError(f"bench folder {bench} holds no runs")
        times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise MeasurementError(f"{spec_folder} holds no bench folders")
    return times


def table(spec_folder):
    lines = ["| Bench | Runs | Median run (s) | Longest run (s) | Sum (core-s) |",
             "|---|---|---|---|---|"]
    for bench, seconds in bench_times(spec_folder).items():
        lines.append(f"| {bench} | {len(seconds)} | {statistics.median(seconds):.1f} | "
                     f"{max(seconds):.1f} | {sum(seconds):.0f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m aboardmix.walltime SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[0]))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
