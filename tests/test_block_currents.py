# ==============================================================================
# test_block_currents.py   split supply and mean block currents
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.block_currents import mean_current, split_supply
from aboardmix.rawfile import Plot

TOP = """* top
.subckt aboard_mixer rf lo if en vcc vss
Xa   rf  mid vcc vss  first
Xb   mid if  vss      second
Cpad vcc vss 40f
.ends aboard_mixer
"""


def test_split_supply_senses_each_block_on_vcc():
    text, names = split_supply(TOP)
    assert names == ["a"]
    assert "Xa rf mid vcc_a vss first" in text
    assert "Vsense_a vcc vcc_a 0" in text
    assert "Cpad vcc vss 40f" in text
    assert "Xb   mid if  vss      second" in text


def test_split_supply_fails_without_a_supplied_block():
    with pytest.raises(MeasurementError, match="no instance"):
        split_supply(TOP.replace("vcc vss  first", "vss  first"))


def test_mean_current_of_a_known_waveform():
    time = np.linspace(0, 20e-9, 2001)
    # 4 mA with a 1 mA ripple at 1 GHz, and a start-up spike before 10 ns
    current = 4e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time) + np.where(time < 10e-9, 0.1, 0.0)
    plot = Plot("Transient Analysis", {"time": time, "i(v.xdut.vsense_a)": current})
    assert mean_current(plot, "i(v.xdut.vsense_a)", 10e-9) == pytest.approx(4e-3, rel=1e-3)
    assert mean_current(plot, "i(v.xdut.vsense_a)", 10e-9) * 2 != pytest.approx(4e-3, rel=0.1)


def test_mean_current_fails_on_a_missing_vector_or_window():
    time = np.linspace(0, 20e-9, 2001)
    plot = Plot("Transient Analysis", {"time": time, "i(vcc)": -np.ones_like(time)})
    with pytest.raises(MeasurementError, match="not in the run"):
        mean_current(plot, "i(v.xdut.vsense_a)", 10e-9)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        mean_current(plot, "i(vcc)", 19.999e-9)
