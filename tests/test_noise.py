# ==============================================================================
# test_noise.py   DSB noise figure estimate
# ==============================================================================
import math

import pytest

from aboardmix import MeasurementError
from aboardmix.noise import dsb_noise_factor, dsb_noise_figure_db, source_psd


def test_noiseless_mixer_is_0_db():
    assert dsb_noise_figure_db(0.0, 0.25, 0.0, 0.5) == pytest.approx(0.0, abs=1e-12)


def test_rf_share_alone():
    # device noise equal to the source noise at the node gives 3.01 dB
    gain2 = 0.3
    assert dsb_noise_figure_db(gain2 * source_psd(), gain2, 0.0, 1.0) == pytest.approx(3.0103, abs=1e-4)


def test_if_share_counts_both_sidebands():
    # IF noise equal to twice the converted source noise gives a factor of 2
    gain = 0.7
    device = 2 * gain ** 2 * source_psd()
    assert dsb_noise_factor(0.0, 1.0, device, gain) == pytest.approx(2.0, rel=1e-12)
    # a factor of 2 in the conversion gain moves the IF share by 4
    assert dsb_noise_factor(0.0, 1.0, device, 2 * gain) == pytest.approx(1.25, rel=1e-12)


def test_source_at_290_kelvin():
    assert source_psd(50) == pytest.approx(4 * 1.380649e-23 * 290 * 50)


def test_bad_inputs_fail():
    with pytest.raises(MeasurementError):
        dsb_noise_factor(-1e-18, 1.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        dsb_noise_factor(1e-18, 0.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        dsb_noise_factor(1e-18, 1.0, math.nan, 1.0)
    with pytest.raises(MeasurementError):
        dsb_noise_factor("1e-18", 1.0, 0.0, 1.0)
