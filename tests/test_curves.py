# ==============================================================================
# test_curves.py   typical curves from synthetic runs
# ==============================================================================
import math

import numpy as np
import pytest
from PIL import Image

from aboardmix import MeasurementError, curves
from aboardmix.spectrum import available_emf
from raw_writer import write_raw

EXTRACTED = "* The cells\n* rf_balun, extracted by Magic\n* gilbert_core, extracted by Magic\n* bias\n"
SCHEMATIC = "* The cells\n* rf_balun\n* gilbert_core\n* bias\n"
LEVELS = [-30, -22, -19, -17, -15, -13, -11, -9]
GAINS = [10.0, 10.0, 9.9, 9.8, 9.5, 8.5, 7.5, 6.0]
LIMITS = """\
[[spec]]
name = "conversion_gain"
min = 3
[[spec]]
name = "noise_figure"
max = 15
[[spec]]
name = "rf_s11"
max = -8
[[spec]]
name = "input_p1db"
min = -18
[[spec]]
name = "lo_if_isolation"
min = 30
samples = 3
"""


# ------------------------------------------------------------------------------
# Synthetic raw files and runs
# ------------------------------------------------------------------------------

def write_s11(folder, impedance):
    """s11.raw of a 1 V source in 50 ohm driving the given load, 0.5 to 10 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.linspace(0.5e9, 10e9, 96)
    load = impedance(frequency)
    write_raw(folder / "s11.raw", "AC Analysis", ["frequency", "v(rf)", "v(rfs)"],
              [frequency.astype(complex), load / (load + 50), np.ones_like(load)])


def write_deck(folder, **parameters):
    folder.mkdir(parents=True, exist_ok=True)
    lines = "".join(f".param {name} = {value}\n" for name, value in parameters.items())
    (folder / "run.sp").write_text("* test deck\n" + lines)


def write_compression(folder, levels=LEVELS, gains=GAINS):
    write_deck(folder, frf="5e9", fif="200e6")
    time = np.arange(0, 20e-9 + 1e-15, 2e-12)
    for level, gain in zip(levels, gains):
        emf = available_emf(level)
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((level + gain) / 10))
        write_raw(folder / f"compression_{level}", "Transient Analysis", ["time", "v(if)", "v(rfs)"],
                  [time, amplitude * np.sin(2 * np.pi * 200e6 * time + 0.4),
                   emf * np.sin(2 * np.pi * 5e9 * time)])


def values_csv(lines):
    return "row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines)


VALUES = [
    "conversion_gain,tt frf=1000000000.0,8.1,dB,schematic",
    "conversion_gain,tt frf=8000000000.0,6.9,dB,schematic",
    "conversion_gain,fast_hot frf=8000000000.0,6.1,dB,schematic",
    "conversion_gain,fast_hot frf=1000000000.0,7.2,dB,schematic",
    "noise_figure,fast_hot,9.96,dB,schematic",
    "noise_figure,tt,9.28,dB,schematic",
    "lo_if_isolation,tt sample 1,54.1,dB,schematic",
    "lo_if_isolation,tt sample 2,47.9,dB,schematic",
    "lo_if_isolation,tt sample 3,61.0,dB,schematic",
]


def make_run(root, cells=EXTRACTED, values=VALUES):
    spec = root / "spec"
    for corner, resistance in (("tt", 100.0), ("fast_hot", 80.0)):
        write_s11(spec / "s11" / corner, lambda frequency, r=resistance: r + 2j * np.pi * frequency * 0.5e-9)
    write_compression(spec / "compression" / "tt")
    for sample in (1, 2, 3):
        write_deck(spec / "isolation" / f"tt_sample_{sample}", flo="5e9", fif="200e6", frf="{flo + fif}")
    for corner in ("tt", "fast_hot"):
        for frf in ("1000000000.0", "8000000000.0"):
            write_deck(spec / "conversion" / f"{corner}_frf_{frf}", plo="-5", fif="200e6", frf=frf)
        write_deck(spec / "noise" / corner, frf="5e9", fif="200e6")
    for folder in spec.glob("*/*"):
        (folder / "cells.spice").write_text(cells)
    (spec / "values.csv").write_text(values_csv(values))
    (root / "limits.toml").write_text(LIMITS)
    return root


def reflection_db(impedance):
    return 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))


# ------------------------------------------------------------------------------
# S11
# ------------------------------------------------------------------------------

def test_s11_of_a_known_load(tmp_path):
    write_s11(tmp_path, lambda frequency: 100 + 2j * np.pi * frequency * 1e-9)
    frequency, values, largest = curves.s11_curve(tmp_path)
    expected = reflection_db(100 + 2j * np.pi * frequency * 1e-9)
    assert frequency[0] == pytest.approx(0.5e9) and frequency[-1] == pytest.approx(10e9)
    assert values == pytest.approx(expected, abs=1e-6)
    # nearly 100 ohm at the low end, which reflects a third (-9.54 dB)
    assert values[0] == pytest.approx(-9.54, abs=0.02)
    band = (frequency >= 1e9) & (frequency <= 8e9)
    assert largest == pytest.approx(expected[band].max(), abs=1e-6)


def test_s11_worst_in_band_both_orders(tmp_path):
    # rising with frequency against falling with frequency
    rising = lambda frequency: 100 + 2j * np.pi * frequency * 1e-9
    falling = lambda frequency: 100 - 1j / (2 * np.pi * frequency * 5e-12)
    write_s11(tmp_path / "spec" / "s11" / "fast_hot", rising)
    write_s11(tmp_path / "spec" / "s11" / "tt", falling)
    found = curves.s11_curves(tmp_path)
    assert list(found) == ["tt", "fast_hot"]
    frequency = found["tt"][0]
    band = (frequency >= 1e9) & (frequency <= 8e9)
    assert found["fast_hot"][2] == pytest.approx(reflection_db(rising(frequency[band][-1])), abs=1e-6)
    assert found["tt"][2] == pytest.approx(reflection_db(falling(frequency[band][0])), abs=1e-6)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def test_compression_of_a_known_sweep(tmp_path):
    write_compression(tmp_path)
    curve = curves.compression_curve(tmp_path)
    assert curve["frf"] == 5e9
    assert curve["input_dbm"] == pytest.approx(LEVELS, abs=0.01)
    assert curve["gain_db"] == pytest.approx(GAINS, abs=0.01)
    assert curve["output_dbm"] == pytest.approx(np.add(LEVELS, GAINS), abs=0.02)
    assert curve["small_signal_db"] == pytest.approx(10.0, abs=0.01)
    # 9 dB lies halfway between -15 dBm (9.5 dB) and -13 dBm (8.5 dB)
    assert curve["ip1db_dbm"] == pytest.approx(-14.0, abs=0.02)
    assert curve["op1db_dbm"] == pytest.approx(-5.0, abs=0.03)


def test_compression_needs_its_sweep(tmp_path):
    write_compression(tmp_path, LEVELS[:2], GAINS[:2])
    with pytest.raises(MeasurementError, match="fewer than 3"):
        curves.compression_curve(tmp_path)
    write_compression(tmp_path)
    (tmp_path / "compression_-13").write_bytes(b"Title: test\nPlotname: Transient Analysis\n")
    with pytest.raises(MeasurementError, match="compression_-13"):
        curves.compression_curve(tmp_path)


def test_compression_gain_never_reaching_the_drop(tmp_path):
    write_compression(tmp_path, LEVELS, [10.0] * len(LEVELS))
    with pytest.raises(MeasurementError, match="does not reach"):
        curves.compression_curve(tmp_path)


# ------------------------------------------------------------------------------
# Values of the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_isolation_worst_and_count_both_orders(tmp_path, order):
    lines = [f"lo_if_isolation,tt sample {number},{value},dB,schematic"
             for number, value in ((1, 55.0), (2, 41.5), (3, 60.0), (4, 48.0))][::order]
    lines.append("lo_if_isolation,slow_cold sample 1,20.0,dB,schematic")
    (tmp_path / "values.csv").write_text(values_csv(lines))
    samples = curves.isolation_samples(tmp_path / "values.csv")
    assert samples == [(1, 55.0), (2, 41.5), (3, 60.0), (4, 48.0)]
    assert curves.worst_sample(samples) == (2, 41.5)
    assert curves.worst_sample(samples[::-1]) == (2, 41.5)
    assert curves.worst_sample([(1, 40.0), (2, 50.0)]) == (1, 40.0)
    assert curves.worst_sample([(1, 50.0), (2, 40.0)]) == (2, 40.0)


def test_gain_and_noise_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text(values_csv(VALUES))
    gains = curves.gain_by_frequency(tmp_path / "values.csv")
    assert list(gains) == ["tt", "fast_hot"]
    assert gains["fast_hot"] == [(1e9, 7.2), (8e9, 6.1)]
    assert gains["tt"] == [(1e9, 8.1), (8e9, 6.9)]
    assert curves.noise_by_corner(tmp_path / "values.csv") == {"tt": 9.28, "fast_hot": 9.96}


@pytest.mark.parametrize("line, reader, message", [
    ("noise_figure,tt,n/a,dB,schematic", "noise_by_corner", "not a number"),
    ("noise_figure,tt,,dB,schematic", "noise_by_corner", "not a number"),
    ("noise_figure,tt,nan,dB,schematic", "noise_by_corner", "not finite"),
    ("noise_figure,,9.3,dB,schematic", "noise_by_corner", "no corner"),
    ("noise_figure,tt,9.3,dB,schematic", "noise_by_corner", "twice"),
    ("lo_if_isolation,tt sample x,50,dB,schematic", "isolation_samples", "garbled"),
    ("lo_if_isolation,tt sample 2,50,dB,schematic", "isolation_samples", "twice"),
    ("lo_if_isolation,tt,50,dB,schematic", "isolation_samples", "names no sample"),
    ("conversion_gain,tt frf,7,dB,schematic", "gain_by_frequency", "garbled"),
    ("conversion_gain,tt frf=8000000000.0,7,dB,schematic", "gain_by_frequency", "twice"),
    ("conversion_gain,tt,7,dB,schematic", "gain_by_frequency", "no RF frequency"),
])
def test_garbled_values_fail(tmp_path, line, reader, message):
    (tmp_path / "values.csv").write_text(values_csv(VALUES + [line]))
    with pytest.raises(MeasurementError, match=message):
        getattr(curves, reader)(tmp_path / "values.csv")


def test_missing_rows_and_table_fail(tmp_path):
    (tmp_path / "values.csv").write_text(values_csv([line for line in VALUES if "noise" not in line]))
    with pytest.raises(MeasurementError, match="no row noise_figure"):
        curves.noise_by_corner(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,figure\nnoise_figure,tt,9\n")
    with pytest.raises(MeasurementError, match="lacks the columns"):
        curves.noise_by_corner(tmp_path / "values.csv")
    (tmp_path / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        curves.isolation_samples(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Netlist source and commit
# ------------------------------------------------------------------------------

def test_source_of_the_run_folders(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    for folder in (first, second):
        folder.mkdir()
        (folder / "cells.spice").write_text(EXTRACTED)
    source = curves.common_source([first, second])
    assert curves.source_line(source) == "rf_balun and gilbert_core from extracted layout, other blocks from schematic"
    (second / "cells.spice").write_text(SCHEMATIC)
    assert curves.source_line(curves.common_source([second])) == "every block from its schematic"
    with pytest.raises(MeasurementError, match="disagree"):
        curves.common_source([first, second])
    (second / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        curves.common_source([first, second])


def test_deck_parameters_must_agree(tmp_path):
    write_deck(tmp_path / "a", plo="-5")
    write_deck(tmp_path / "b", plo="-3")
    assert curves.common_parameter([tmp_path / "a"], "plo") == -5
    with pytest.raises(MeasurementError, match="disagree"):
        curves.common_parameter([tmp_path / "a", tmp_path / "b"], "plo")
    write_deck(tmp_path / "c", plo="low")
    with pytest.raises(MeasurementError, match="not a number"):
        curves.common_parameter([tmp_path / "c"], "plo")


@pytest.mark.parametrize("commit", ["", "HEAD", "c54324", "C543246 "])
def test_commit_must_be_a_hash(commit):
    with pytest.raises(MeasurementError, match="commit"):
        curves.check_commit(commit)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_whole_run_draws_four_small_figures(tmp_path):
    run = make_run(tmp_path / "run")
    data = curves.read_run(run, run / "limits.toml")
    assert data["s11"]["bound"] == -8 and data["isolation"]["bound"] == 30
    assert curves.worst_sample(data["isolation"]["samples"]) == (2, 47.9)
    assert data["gain_noise"]["plo"] == -5 and data["gain_noise"]["noise_frf"] == 5e9
    assert data["compression"]["curve"]["ip1db_dbm"] == pytest.approx(-14.0, abs=0.02)

    paths = curves.draw(data, tmp_path / "plots", "c543246")
    assert sorted(path.name for path in paths) == sorted(curves.FILES.values())
    for path in paths:
        assert 0 < path.stat().st_size < 400_000
        with Image.open(path) as image:
            text = image.text["Description"]
        assert "commit c543246" in text
        assert "rf_balun and gilbert_core from extracted layout" in text
    with Image.open(tmp_path / "plots" / curves.FILES["gain_noise"]) as image:
        assert "estimate" in image.text["Description"]


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "spec" / "s11" / "tt" / "s11.raw").unlink(), "s11.raw"),
    (lambda run: (run / "spec" / "s11" / "tt" / "s11.raw").write_bytes(b"Title: x\nNo. Variables: 3\n"), "s11.raw"),
    (lambda run: (run / "spec" / "noise" / "tt" / "cells.spice").unlink(), "cells.spice"),
    (lambda run: (run / "spec" / "values.csv").unlink(), "values.csv"),
    (lambda run: (run / "spec" / "values.csv").write_text(values_csv(VALUES[:-1])), "2 isolation samples"),
    (lambda run: (run / "spec" / "values.csv").write_text(values_csv(VALUES[:4] + VALUES[6:])), "noise_figure"),
    (lambda run: (run / "spec" / "conversion" / "tt_frf_1000000000.0" / "cells.spice").write_text(SCHEMATIC),
     "disagree"),
])
def test_damaged_run_writes_nothing(tmp_path, capsys, damage, message):
    run = make_run(tmp_path / "run")
    damage(run)
    with pytest.raises(MeasurementError, match=message):
        curves.curves(run, tmp_path / "plots", "c543246", run / "limits.toml")
    assert not (tmp_path / "plots").exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert curves.main([str(tmp_path / "nothing"), str(tmp_path / "plots"), "c543246"]) == 1
    assert "not a signoff run folder" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
    assert curves.main([str(tmp_path)]) == 2
