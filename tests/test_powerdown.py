# ==============================================================================
# test_powerdown.py   wake-up time and device stress of the power-down
# ==============================================================================
import math

import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.powerdown import device_stress, figure, gated_by, sleep_time, wake_time
from aboardmix.rawfile import Plot
from aboardmix.transient import largest_pair, settle_within, terminal_pairs

START = 200e-9
TIME = np.linspace(0, 500e-9, 50001)


def rise(final, tau, initial=0.0):
    after = np.clip(TIME - START, 0, None)
    return final + (initial - final) * np.exp(-after / tau)


def wake_run(current_tau=10e-9, vbrf_tau=20e-9):
    current = np.where(TIME < START, 50e-6, rise(20e-3, current_tau, 50e-6))
    nodes = {"vgt": rise(0.45, 5e-9), "vbrf": rise(2.55, vbrf_tau, 2.60)}
    return current, nodes


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def test_wake_time_of_known_exponentials():
    current, nodes = wake_run()
    result = wake_time(TIME, current, nodes, START)
    # 2 % of a step from 50 uA to 20 mA after 10 ns x ln(49.9)
    assert result["wake"] == pytest.approx(10e-9 * math.log((20e-3 - 50e-6) / 0.4e-3), abs=0.1e-9)
    assert result["limiting"] == "supply current"
    assert result["times"]["vgt"] == pytest.approx(5e-9 * math.log(45), abs=0.1e-9)
    assert result["times"]["vbrf"] == pytest.approx(20e-9 * math.log(5), abs=0.1e-9)
    assert result["running"] == pytest.approx(20e-3, rel=1e-6)
    assert result["standby"] == pytest.approx(50e-6)


def test_wake_time_takes_the_slowest_signal_in_either_order():
    current, nodes = wake_run(vbrf_tau=30e-9)
    forward = wake_time(TIME, current, nodes, START)
    backward = wake_time(TIME, current, dict(reversed(list(nodes.items()))), START)
    assert forward["limiting"] == backward["limiting"] == "vbrf"
    assert forward["wake"] == backward["wake"] == pytest.approx(30e-9 * math.log(5), abs=0.1e-9)


def test_inrush_peak_and_charge_above_running():
    current, nodes = wake_run()
    bump = (TIME >= 400e-9) & (TIME < 405e-9)
    current = current + np.where(bump, 10e-3, 0.0)
    result = wake_time(TIME, current, nodes, START)
    assert result["peak"] == pytest.approx(30e-3, rel=1e-3)
    # 10 mA for 5 ns, on top of a current that has settled from below
    assert result["charge"] == pytest.approx(50e-12, rel=0.01)


def test_wake_time_fails_when_the_run_has_not_settled():
    current, nodes = wake_run(current_tau=200e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        wake_time(TIME, current, nodes, START)
    current, nodes = wake_run()
    nodes["vbrf"] = nodes["vbrf"] + 0.1 * (TIME - START) / 300e-9
    with pytest.raises(MeasurementError, match="vbrf moves"):
        wake_time(TIME, current, nodes, START)


def test_wake_time_fails_without_power_down_or_input():
    current, nodes = wake_run()
    with pytest.raises(MeasurementError, match="not powered down"):
        wake_time(TIME, np.where(TIME < START, 5e-3, current), nodes, START)
    with pytest.raises(MeasurementError, match="no bias node"):
        wake_time(TIME, current, {}, START)
    with pytest.raises(MeasurementError, match="less than 100 ns"):
        wake_time(TIME, current, nodes, 450e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        wake_time(TIME, np.where(TIME > 300e-9, np.nan, current), nodes, START)
    with pytest.raises(MeasurementError, match="matching"):
        wake_time(TIME, current[:-1], nodes, START)


def test_settle_within_an_absolute_band():
    value = rise(1.0, 10e-9)
    assert settle_within(TIME, value, START, 1.0, 0.01) == pytest.approx(10e-9 * math.log(100), abs=0.1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        settle_within(TIME, value, START, 1.1, 0.01)
    with pytest.raises(MeasurementError, match="band positive"):
        settle_within(TIME, value, START, 1.0, 0.0)


# ------------------------------------------------------------------------------
# Terminal pairs
# ------------------------------------------------------------------------------

def test_terminal_pairs_of_known_levels():
    ones = np.ones(5)
    pairs = terminal_pairs(2.5 * ones, 1.2 * ones, 0.4 * ones, 0 * ones)
    assert pairs == pytest.approx({"gs": 0.8, "gd": 1.3, "gb": 1.2, "ds": 2.1, "db": 2.5, "sb": 0.4})
    # a swapped drain and source reads the same magnitudes
    swapped = terminal_pairs(0.4 * ones, 1.2 * ones, 2.5 * ones, 0 * ones)
    assert swapped["ds"] == pairs["ds"] and swapped["sb"] == pairs["db"]


def test_largest_pair_in_either_order_and_by_group():
    low = {"gs": 0.5, "gd": 0.5, "gb": 0.5, "ds": 1.1, "db": 0.2, "sb": 0.1}
    high = {"gs": 0.9, "gd": 0.3, "gb": 0.9, "ds": 0.6, "db": 1.6, "sb": 1.0}
    assert largest_pair([low, high]) == (1.6, 1, "db")
    assert largest_pair([high, low]) == (1.6, 0, "db")
    assert largest_pair([low, high], ("gs", "gd", "gb", "ds")) == (1.1, 0, "ds")
    with pytest.raises(MeasurementError, match="no db"):
        largest_pair([{"gs": 1.0}], ("db",))
    with pytest.raises(MeasurementError, match="no device"):
        largest_pair([])


def test_terminal_pairs_fail_on_garbled_waveforms():
    with pytest.raises(MeasurementError, match="unequal"):
        terminal_pairs(np.ones(3), np.ones(4), np.ones(3), np.ones(3))
    with pytest.raises(MeasurementError, match="not finite"):
        terminal_pairs(np.array([1.0, np.nan]), np.ones(2), np.ones(2), np.ones(2))


# ------------------------------------------------------------------------------
# Device stress of a run
# ------------------------------------------------------------------------------

NETLIST = """stress test
.subckt cell a b c vcc vss
XQ1 vcc a b vss npn13G2
XM1 b c vss vss sg13_lv_nmos w=1u l=1u
XM2 a c b vcc sg13_lv_pmos w=1u l=1u
XH1 a c vss vss sg13_hv_nmos w=1u l=1u
.ends cell
Xdut n1 n2 n3 vcc 0 cell
.end
"""


def stress_plot(levels):
    time = np.linspace(0, 10e-9, 11)
    vectors = {"time": time}
    for node, level in levels.items():
        vectors[f"v({node})"] = np.full_like(time, level)
    return Plot("Transient Analysis", vectors)


def test_device_stress_of_known_levels(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    plot = stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5})
    stress = device_stress(plot, tmp_path / "run.sp")
    assert stress["vce"] == (pytest.approx(2.4), "xdut.xq1", "VCE")
    assert stress["vbe"][0] == pytest.approx(1.1)
    assert stress["vbc"][0] == pytest.approx(-1.3)
    # the PMOS has 2.8 V from its gate to its bulk, the NMOS 0.9 V at most
    assert stress["lv"] == (pytest.approx(2.8), "xdut.xm2", "VGB")
    assert stress["lv_gate"] == (pytest.approx(2.8), "xdut.xm2", "VGB")
    assert stress["lv_junction"] == (pytest.approx(2.4), "xdut.xm2", "VSB")
    assert stress["hv_gate"] == (pytest.approx(2.0), "xdut.xh1", "VDS")
    assert stress["hv_junction"] == (pytest.approx(2.0), "xdut.xh1", "VDB")


def test_device_stress_fails_on_a_missing_node_or_device(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    with pytest.raises(MeasurementError, match="n3"):
        device_stress(stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9}), tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text(NETLIST.replace("sg13_lv_nmos", "sg13_hv_nmos").replace("sg13_lv_pmos", "sg13_hv_pmos"))
    stress = device_stress(stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5}), tmp_path / "run.sp")
    with pytest.raises(MeasurementError, match="no sg13_lv"):
        figure(stress, "lv")
    with pytest.raises(MeasurementError, match="fewer than two"):
        device_stress(stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5}), tmp_path / "run.sp", 1.0)


def test_device_stress_by_class_in_either_order(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    plot = stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5})
    nmos = device_stress(plot, tmp_path / "run.sp", keep=lambda name: name != "xdut.xm2")
    pmos = device_stress(plot, tmp_path / "run.sp", keep=lambda name: name == "xdut.xm2")
    # the NMOS alone has 0.9 V gate to source, the PMOS alone 2.8 V gate to bulk
    assert nmos["lv"] == (pytest.approx(0.9), "xdut.xm1", "VDS")
    assert pmos["lv"] == (pytest.approx(2.8), "xdut.xm2", "VGB")
    assert nmos["vce"] == (pytest.approx(2.4), "xdut.xq1", "VCE")
    assert "vce" not in pmos and "hv_gate" not in pmos


def test_device_stress_fails_on_a_class_without_mos(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    plot = stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5})
    alone = device_stress(plot, tmp_path / "run.sp", keep=lambda name: name == "xdut.xq1")
    assert figure(alone, "vce")[0] == pytest.approx(2.4)
    with pytest.raises(MeasurementError, match="no sg13_lv"):
        figure(alone, "lv")
    with pytest.raises(MeasurementError, match="no kit HBT or MOS"):
        device_stress(plot, tmp_path / "run.sp", keep=lambda name: False)


# ------------------------------------------------------------------------------
# Stress windows, en input devices and power-down entry
# ------------------------------------------------------------------------------

def test_device_stress_within_a_window(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    plot = stress_plot({"vcc": 3.3, "n1": 2.0, "n2": 0.9, "n3": 0.5})
    # the emitter steps from 0.9 V to 0 at 6 ns, so the HBT VCE is 2.4 V before and 3.3 V after
    plot = Plot("Transient Analysis", {**{name: plot[name] for name in plot.names()},
                                       "v(n2)": np.where(plot["time"].real >= 6e-9, 0.0, 0.9)})
    early = device_stress(plot, tmp_path / "run.sp", 0.0, stop=5e-9)
    late = device_stress(plot, tmp_path / "run.sp", 6e-9)
    assert early["vce"][0] == pytest.approx(2.4)
    assert late["vce"][0] == pytest.approx(3.3)
    # the sg13_hv device: drain 2.0 V over source and bulk at 0, gate 0.5 V
    assert late["hv"] == (pytest.approx(2.0), "xdut.xh1", "VDS")
    assert late["hv_junction"] == (pytest.approx(2.0), "xdut.xh1", "VDB")
    assert late["hv_gate"][0] == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="before it starts"):
        device_stress(plot, tmp_path / "run.sp", 6e-9, stop=5e-9)


def test_gated_by_names_the_devices_of_a_gate_node(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    assert gated_by(tmp_path / "run.sp", "n3") == {"xdut.xh1"}
    assert gated_by(tmp_path / "run.sp", "n3", "lv") == {"xdut.xm1", "xdut.xm2"}
    with pytest.raises(MeasurementError, match="no sg13_hv device has its gate on n1"):
        gated_by(tmp_path / "run.sp", "n1")


SLEEP = 20e-9
SLEEP_TIME = np.linspace(0, 1.2e-6, 12001)


def sleep_run(tau=30e-9, final=5e-9):
    after = np.clip(SLEEP_TIME - SLEEP, 0, None)
    return final + (25e-3 - final) * np.exp(-after / tau)


def test_sleep_time_of_a_known_exponential():
    result = sleep_time(SLEEP_TIME, sleep_run(), SLEEP)
    # under 1 % of 25 mA after 30 ns x ln(100)
    assert result["off"] == pytest.approx(30e-9 * math.log(100), abs=0.2e-9)
    assert result["running"] == pytest.approx(25e-3)
    assert result["standby"] == pytest.approx(5e-9, rel=1e-3)
    slower = sleep_time(SLEEP_TIME, sleep_run(tau=60e-9), SLEEP)
    assert slower["off"] == pytest.approx(2 * result["off"], rel=0.02)


def test_sleep_time_refuses_a_run_that_never_powers_down_or_never_ran():
    with pytest.raises(MeasurementError, match="did not power down"):
        sleep_time(SLEEP_TIME, sleep_run(final=1e-3), SLEEP)
    with pytest.raises(MeasurementError, match="not running"):
        sleep_time(SLEEP_TIME, np.full_like(SLEEP_TIME, 5e-9), SLEEP)
    with pytest.raises(MeasurementError, match="less than 1 us"):
        sleep_time(SLEEP_TIME, sleep_run(), 0.5e-6)
    with pytest.raises(MeasurementError, match="no sample before"):
        sleep_time(SLEEP_TIME, sleep_run(), 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        sleep_time(SLEEP_TIME, np.where(SLEEP_TIME > 1e-6, np.nan, sleep_run()), SLEEP)
    with pytest.raises(MeasurementError, match="matching"):
        sleep_time(SLEEP_TIME[:-1], sleep_run(), SLEEP)
