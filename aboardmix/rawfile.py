# ==============================================================================
# rawfile.py   ngspice raw file reader
# ==============================================================================
"""Reader for ngspice raw files, binary and ASCII, one or more plots."""

from pathlib import Path

import numpy as np

from . import MeasurementError


class Plot:
    """One analysis of a raw file: its name and its vectors by lower-case name."""

    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise MeasurementError(f"vector {key!r} is not in plot {self.name!r}") from None

    def __contains__(self, key):
        return key.lower() in self.vectors

    def names(self):
        return list(self.vectors)


def read(path):
    """Return the plots of a raw file in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"raw file {path} is missing")
    data = path.read_bytes()
    if not data:
        raise MeasurementError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasurementError(f"raw file {path} ends inside a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    fields = {}
    while True:
        line, position = _next_line(data, position, path)
        if line.lower().startswith("variables:"):
            break
        if ":" not in line:
            raise MeasurementError(f"raw file {path} has a garbled header line {line[:40]!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"raw file {path} lacks its variable or point count") from None
    flags = fields.get("flags", "real").lower()
    is_complex = "complex" in flags

    names = []
    for _ in range(count):
        line, position = _next_line(data, position, path)
        # Noise contribution names may hold spaces, so lines split on tabs.
        parts = [part for part in line.split("\t") if part.strip()] if "\t" in line else line.split()
        if len(parts) < 3:
            raise MeasurementError(f"raw file {path} has a garbled variable line {line!r}")
        names.append(parts[1].strip().lower())

    line, position = _next_line(data, position, path)
    kind = line.strip().lower()
    width = 2 if is_complex else 1
    if kind == "binary:":
        size = points * count * width * 8
        block = data[position:position + size]
        if len(block) != size:
            raise MeasurementError(f"raw file {path} is cut short: {len(block)} of {size} bytes")
        values = np.frombuffer(block, dtype="<f8").reshape(points, count * width)
        position += size
    elif kind == "values:":
        values, position = _read_ascii(data, position, points, count, is_complex, path)
    else:
        raise MeasurementError(f"raw file {path} has no data section ({line[:20]!r})")

    vectors = {}
    for index, name in enumerate(names):
        if is_complex:
            vectors[name] = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            vectors[name] = values[:, index].copy()
    return Plot(fields.get("plotname", ""), vectors), position


def _read_ascii(data, position, points, count, is_complex, path):
    width = 2 if is_complex else 1
    values = np.empty((points, count * width))
    for point in range(points):
        for index in range(count):
            line, position = _next_line(data, position, path)
            parts = line.split()
            token = parts[-1] if parts else ""
            try:
                if is_complex:
                    real, imag = token.split(",")
                    values[point, 2 * index:2 * index + 2] = float(real), float(imag)
                else:
                    values[point, index] = float(token)
            except ValueError:
                raise MeasurementError(f"raw file {path} has a garbled value {line!r}") from None
    return values, position


def last_plot(path, kind=None):
    """The last plot of a file, or the last whose name contains kind."""
    plots = read(path)
    if kind is not None:
        plots = [plot for plot in plots if kind.lower() in plot.name.lower()]
        if not plots:
            raise MeasurementError(f"raw file {path} holds no {kind} analysis")
    return plots[-1]
