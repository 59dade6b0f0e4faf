# ==============================================================================
# test_rawfile.py   ngspice raw files
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.rawfile import last_plot, read


def binary_plot(name, flags, names, rows):
    header = (f"Title: test\nDate: none\nPlotname: {name}\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{index}\t{item}\tvoltage\n" for index, item in enumerate(names))
    header += "Binary:\n"
    return header.encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_real_and_complex_plots(tmp_path):
    path = tmp_path / "two.raw"
    real = binary_plot("Transient Analysis", "real", ["time", "v(out)"], [[0, 1.5], [1e-9, -2.0]])
    ac = binary_plot("AC Analysis", "complex", ["frequency", "v(in)"], [[1e9, 0, 0.5, -0.25]])
    path.write_bytes(real + ac)
    plots = read(path)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert plots[0]["V(OUT)"] == pytest.approx([1.5, -2.0])
    assert last_plot(path, "ac")["v(in)"][0] == pytest.approx(0.5 - 0.25j)


def test_ascii_plot(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n"
                    "Values:\n 0\t1.25\n\t-3e-3\n")
    plot = read(path)[0]
    assert plot["v(a)"][0] == 1.25 and plot["v(b)"][0] == -3e-3


def test_missing_cut_or_unknown_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read(tmp_path / "none.raw")
    path = tmp_path / "cut.raw"
    path.write_bytes(binary_plot("Transient Analysis", "real", ["time", "v(a)"], [[0, 1], [1, 2]])[:-8])
    with pytest.raises(MeasurementError, match="cut short"):
        read(path)
    path.write_bytes(binary_plot("Transient Analysis", "real", ["time", "v(a)"], [[0, 1]]))
    with pytest.raises(MeasurementError, match="not in plot"):
        read(path)[0]["v(b)"]
    with pytest.raises(MeasurementError, match="no ac"):
        last_plot(path, "ac")
