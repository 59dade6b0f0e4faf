# ==============================================================================
# test_model_fit.py   model parameters from synthetic block responses
# ==============================================================================
import math

import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix import model_bench
from aboardmix import model_fit as fit
from aboardmix.spectrum import tone_amplitudes

RF = np.arange(1, 21) * 0.5e9
LO = np.linspace(0.3e9, 9.8e9, 20)


# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

def test_parallel_rc_known_port():
    omega = 2 * np.pi * RF
    impedance = 1 / (1 / 75.0 + 1j * omega * 40e-15)
    resistance, capacitance = fit.parallel_rc(RF, impedance)
    assert resistance == pytest.approx(75.0, rel=1e-6)
    assert capacitance == pytest.approx(40e-15, rel=1e-6)


def test_parallel_rc_rejects_bad_input():
    with pytest.raises(MeasurementError, match="empty"):
        fit.parallel_rc([], [])
    with pytest.raises(MeasurementError, match="frequencies"):
        fit.parallel_rc(RF[:3], np.full(4, 50.0))
    with pytest.raises(MeasurementError, match="not finite"):
        fit.parallel_rc(RF[:2], [50.0, math.nan])
    with pytest.raises(MeasurementError, match="positive resistance"):
        fit.parallel_rc(RF[:2], [-50.0, -50.0])


def test_output_stage_thevenin():
    # 2 V/V open circuit behind 50 ohm into 50 ohm: 1 V/V loaded, 25 ohm seen
    gain, resistance = fit.output_stage(1.0, 25.0, 50.0)
    assert gain == pytest.approx(2.0)
    assert resistance == pytest.approx(50.0)
    # 100 ohm behind: 1/3 loaded, 33.3 ohm seen
    gain, resistance = fit.output_stage(1 / 3, 100 / 3, 50.0)
    assert gain == pytest.approx(1.0)
    assert resistance == pytest.approx(100.0)
    with pytest.raises(MeasurementError, match="positive resistance"):
        fit.output_stage(1.0, 60.0, 50.0)


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def test_rf_path_recovers_gain_and_shape():
    measured = fit.rf_path_magnitude(RF, 20e-3, 150e6, 15e9, 40e9) * np.exp(1j * RF * 1e-11)
    values, worst = fit.rf_path(RF, measured)
    assert worst < 0.01
    shape = fit.rf_path_magnitude(RF, values["gm_rf"], values["f_rf_highpass"],
                                  values["f_rf_pole1"], values["f_rf_pole2"])
    assert np.max(np.abs(20 * np.log10(shape / np.abs(measured)))) < 0.01
    assert values["gm_rf"] == pytest.approx(20e-3, rel=0.02)
    assert values["f_rf_pole1"] <= values["f_rf_pole2"]


def test_rf_path_rejects_a_null_and_too_few_points():
    measured = fit.rf_path_magnitude(RF, 20e-3, 150e6, 15e9, 40e9)
    measured[3] = 0
    with pytest.raises(MeasurementError, match="zero"):
        fit.rf_path(RF, measured)
    with pytest.raises(MeasurementError, match="too few"):
        fit.rf_path(RF[:3], measured[:3] + 1)


def test_lo_path_recovers_gain():
    measured = fit.lo_path_magnitude(LO, 1.2, 130e6, 16e9)
    values, worst = fit.lo_path(LO, measured)
    assert worst < 0.01
    assert values["a_lo"] == pytest.approx(1.2, rel=0.01)
    assert values["f_lo_pole"] == pytest.approx(16e9, rel=0.05)


# ------------------------------------------------------------------------------
# Large-signal shapes
# ------------------------------------------------------------------------------

def test_fundamental_of_a_line_and_of_a_hard_limit():
    assert fit.fundamental(lambda x: 3 * x, 0.2) == pytest.approx(0.6)
    # a comparator of height 1 gives 4/pi
    assert fit.fundamental(np.sign, 1.0) == pytest.approx(4 / np.pi, rel=1e-3)


def test_lo_limit_recovers_the_limit():
    measured = fit.fundamental(lambda x: fit.limiter(x, 0.3, 0.0), 0.4)
    assert fit.lo_limit(0.4, measured) == pytest.approx(0.3, rel=1e-4)
    assert fit.lo_limit(0.4, 0.4) == 100.0
    with pytest.raises(MeasurementError, match="zero"):
        fit.lo_limit(0.4, 0.0)
    with pytest.raises(MeasurementError, match="not finite"):
        fit.lo_limit(math.nan, 0.3)


def test_switching_recovers_the_steering_in_either_order():
    drive = np.array([0.02, 0.05, 0.08, 0.1, 0.15, 0.2, 0.3, 0.35])
    steering = np.tanh(drive / 0.13 + 0.5 * (drive / 0.13) ** 3)
    for order in (slice(None), slice(None, None, -1)):
        values, worst = fit.switching(drive[order], steering[order])
        assert worst < 1e-4
        assert values["v_switch"] == pytest.approx(0.13, rel=0.01)
        assert values["switch_cubic"] == pytest.approx(0.5, abs=0.02)


def test_switching_rejects_bad_sweeps():
    with pytest.raises(MeasurementError, match="drive steps"):
        fit.switching([0.1, 0.2, 0.3], [0.5, 0.9])
    with pytest.raises(MeasurementError, match="fewer than three"):
        fit.switching([0.0, 0.1, 0.2], [0.0, 0.6, 0.9])
    with pytest.raises(MeasurementError, match="more than"):
        fit.switching([0.1, 0.2, 0.3], [0.6, 0.9, 1.5])


def test_rf_limit_recovers_limit_and_knee_in_either_order():
    linear = np.array([0.5e-3, 3e-3])
    ratio = np.array([fit.fundamental(lambda x: fit.limiter(x, 2.5e-3, 0.2), a) / a for a in linear])
    for order in (slice(None), slice(None, None, -1)):
        values, worst = fit.rf_limit(linear[order], ratio[order])
        assert worst < 1e-3
        assert values["i_rf_max"] == pytest.approx(2.5e-3, rel=0.01)
        assert values["rf_cubic"] == pytest.approx(0.2, abs=0.01)


def test_rf_limit_needs_compression_and_two_levels():
    with pytest.raises(MeasurementError, match="too little"):
        fit.rf_limit([1e-4, 2e-4], [1.0, 0.99])
    with pytest.raises(MeasurementError, match="two or more"):
        fit.rf_limit([1e-3], [0.8])
    with pytest.raises(MeasurementError, match="zero or less"):
        fit.rf_limit([1e-3, -1e-3], [0.9, 0.5])


def test_iip3_of_a_tanh_against_a_two_tone():
    limit, gm, port_over_emf = 2e-3, 20e-3, 0.5
    # tanh: u_IP3 = 2, so the port intercept is 2 limit / gm = 0.2 V and the EMF 0.4 V
    assert fit.iip3_dbm(gm, port_over_emf, limit, 0.0) == pytest.approx(10 * math.log10((0.4 / 2) ** 2 / 100 / 1e-3))

    # two tones at the port, 32 dB under the intercept, IM3 read from the output
    time = np.arange(0, 100e-9, 5e-12)
    port = 0.005 * (np.cos(2 * np.pi * 1.0e9 * time) + np.cos(2 * np.pi * 1.1e9 * time))
    output = fit.limiter(gm * port, limit, 0.0)
    fund, im3 = tone_amplitudes(time, output, [1.0e9, 0.9e9], 90e-9)
    emf_tone = 0.005 / port_over_emf
    tone_dbm = 10 * math.log10((emf_tone / 2) ** 2 / 100 / 1e-3)
    measured = tone_dbm + 20 * math.log10(fund / im3) / 2
    assert fit.iip3_dbm(gm, port_over_emf, limit, 0.0) == pytest.approx(measured, abs=0.1)


def test_gain_error_is_a_magnitude_in_either_order():
    assert fit.gain_error_db(7.7, 7.2) == pytest.approx(0.5)
    assert fit.gain_error_db(7.2, 7.7) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="not a finite"):
        fit.gain_error_db(math.nan, 7.0)
    with pytest.raises(MeasurementError, match="not a finite"):
        fit.gain_error_db(7.0, None)


# ------------------------------------------------------------------------------
# Bench readings
# ------------------------------------------------------------------------------

def test_window_holds_whole_periods():
    assert model_bench.whole_periods([5e9], 2e-9) == pytest.approx(2e-9)
    assert model_bench.whole_periods([4.8e9], 4e-9) == pytest.approx(19 / 4.8e9)
    with pytest.raises(MeasurementError, match="no whole period"):
        model_bench.whole_periods([200e6], 2e-9)


def test_characterise_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.characterise(tmp_path, tmp_path / "cells.spice", 5e9)


def test_characterise_fails_on_a_garbled_run(tmp_path):
    (tmp_path / "held_op.raw").write_text("Title: x\nPlotname: Operating Point\nNo. Variables: two\n")
    with pytest.raises(MeasurementError):
        model_bench.characterise(tmp_path, tmp_path / "cells.spice", 5e9)
