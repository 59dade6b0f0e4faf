# ==============================================================================
# test_block.py   drawn-block figures from synthetic waveforms
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError, block, post


def binary_raw(path, name, names, columns):
    header = (f"Title: test\nDate: none\nPlotname: {name}\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n")
    header += "".join(f"\t{index}\t{item}\tvoltage\n" for index, item in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.column_stack(columns).astype("<f8").tobytes())


def core_waveforms(gain):
    time = np.arange(0, 20e-9, 1e-12)
    rf = 0.01 * np.sin(2 * np.pi * 5e9 * time)
    output = gain * 0.01 * np.sin(2 * np.pi * 200e6 * time + 0.4)
    # common mode and the other tones must not count
    common = 2.1 + 0.05 * np.sin(2 * np.pi * 4.8e9 * time)
    return time, [common + rf / 2, common - rf / 2], [2.8 + output / 2, 2.8 - output / 2]


def test_core_gain_known_answer():
    time, inputs, outputs = core_waveforms(2.0)
    gain = block.differential_gain_db(time, inputs, outputs, 5e9, 200e6)
    assert gain == pytest.approx(6.0206, abs=0.01)


def test_core_gain_from_a_raw_file(tmp_path, monkeypatch, capsys):
    time, inputs, outputs = core_waveforms(0.5)
    names = ["time", "v(xdut.rf_p)", "v(xdut.rf_n)", "v(xdut.if_p)", "v(xdut.if_n)"]
    binary_raw(tmp_path / "core_gain.raw", "Transient Analysis", names, [time, *inputs, *outputs])
    (tmp_path / "run.sp").write_text("* core gain\n.param fif   = 200e6\n")
    (tmp_path / "cells.spice").write_text("* The cells of bench core_gain\n* gilbert_core, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", "5e9")
    assert post.main(["core_gain"]) == 0
    name, value = capsys.readouterr().out.split("(")[0].split("=")
    assert name.strip() == "core_gain_db"
    assert float(value) == pytest.approx(-6.0206, abs=0.01)


def test_core_gain_fails_without_its_inputs(tmp_path, monkeypatch):
    time, inputs, outputs = core_waveforms(2.0)
    with pytest.raises(MeasurementError):
        block.differential_gain_db(time, inputs[:1], outputs, 5e9, 200e6)
    garbled = inputs[0].copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        block.differential_gain_db(time, [garbled, inputs[1]], outputs, 5e9, 200e6)

    names = ["time", "v(xdut.rf_p)", "v(xdut.if_p)", "v(xdut.if_n)"]
    binary_raw(tmp_path / "core_gain.raw", "Transient Analysis", names, [time, inputs[0], *outputs])
    (tmp_path / "run.sp").write_text("* core gain\n.param fif   = 200e6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FRF", "5e9")
    assert post.main(["core_gain"]) == 1
    (tmp_path / "core_gain.raw").unlink()
    assert post.main(["core_gain"]) == 1
