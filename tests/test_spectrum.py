# ==============================================================================
# test_spectrum.py   tone amplitudes, gain and isolation
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.spectrum import (available_emf, clean_tone, conversion_gain_db, dbm, isolation_db,
                                bench_tones, tone_amplitudes, tone_over_rest_db)


def two_tones(step=1e-12):
    time = np.arange(0, 20e-9 + step / 2, step)
    value = 0.1 * np.sin(2 * np.pi * 200e6 * time) + 0.02 * np.cos(2 * np.pi * 4.8e9 * time) + 0.5
    return time, value


def test_amplitudes_of_two_tones():
    time, value = two_tones()
    low, high = tone_amplitudes(time, value, [200e6, 4.8e9], window=10e-9)
    assert low == pytest.approx(0.1, rel=1e-3)
    assert high == pytest.approx(0.02, rel=1e-2)


def mixer_output(seed=7):
    """IF tone of 10 mV beside RF, LO and sum tones 20 times larger, on an
    uneven grid of 0.3 to 2 ps steps as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3e-12, 2e-12, size=20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 20e-9]
    time = np.append(time, 20e-9)
    value = (0.01 * np.cos(2 * np.pi * 200e6 * time + 0.4)
             + 0.2 * np.sin(2 * np.pi * 4.8e9 * time)
             + 0.2 * np.cos(2 * np.pi * 5.0e9 * time + 1.0)
             + 0.2 * np.sin(2 * np.pi * 9.8e9 * time + 2.0) + 1.2)
    return time, value


def test_if_tone_beside_strong_rf_lo_and_sum():
    time, value = mixer_output()
    (amplitude,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    assert 20 * np.log10(amplitude / 0.01) == pytest.approx(0.0, abs=0.05)
    low, rf, total = tone_amplitudes(time, value, [200e6, 5e9, 9.8e9], window=10e-9)
    assert low == pytest.approx(amplitude, rel=1e-12)
    assert rf == pytest.approx(0.2, rel=2e-3)
    assert total == pytest.approx(0.2, rel=5e-3)


def test_half_amplitude_reads_6_db_lower():
    time, value = mixer_output()
    (full,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    value = value - 0.005 * np.cos(2 * np.pi * 200e6 * time + 0.4)
    (half,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    assert 20 * np.log10(full / half) == pytest.approx(6.02, abs=0.05)


def test_window_start_between_time_points():
    time, value = mixer_output(seed=11)
    assert not np.any(np.isclose(time, 10e-9, rtol=0, atol=1e-16))
    (amplitude,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    assert amplitude == pytest.approx(0.01, rel=5e-3)


def test_uneven_time_steps():
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 9000), np.linspace(5e-9, 6e-9, 300)]))
    time = np.unique(time)
    value = 0.3 * np.sin(2 * np.pi * 200e6 * time)
    (amplitude,) = tone_amplitudes(time, value, [200e6], window=10e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_tone_off_grid_fails():
    time, value = two_tones()
    with pytest.raises(MeasurementError, match="does not fit"):
        tone_amplitudes(time, value, [250e6 + 1e6], window=10e-9)
    with pytest.raises(MeasurementError, match="does not fit"):
        tone_amplitudes(time, value, [0.0], window=10e-9)


def test_time_going_backwards_fails():
    time, value = two_tones()
    time = time.copy()
    time[200], time[201] = time[201], time[200]
    with pytest.raises(MeasurementError, match="backwards"):
        tone_amplitudes(time, value, [200e6], window=10e-9)


def test_short_or_garbled_waveform_fails():
    time, value = two_tones()
    with pytest.raises(MeasurementError, match="shorter"):
        tone_amplitudes(time[:100], value[:100], [200e6], window=10e-9)
    value = value.copy()
    value[50] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        tone_amplitudes(time, value, [200e6], window=10e-9)


def test_power_and_gain():
    # 0.316 V peak in 50 ohm is 1 mW
    assert dbm(np.sqrt(0.1), 50) == pytest.approx(0.0, abs=1e-9)
    assert available_emf(-5.0) == pytest.approx(2 * np.sqrt(2 * 50 * 1e-3 * 10 ** -0.5))
    # a matched 50 ohm load on a source of -20 dBm sees half the EMF
    emf = available_emf(-20.0)
    assert conversion_gain_db(emf / 2, -20.0) == pytest.approx(0.0, abs=1e-9)
    assert conversion_gain_db(emf, -20.0) == pytest.approx(6.0206, abs=1e-3)
    assert conversion_gain_db(emf / 4, -20.0) == pytest.approx(-6.0206, abs=1e-3)


def test_isolation_sign():
    leak = available_emf(-45.0) / 2
    assert isolation_db(leak, -5.0) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        dbm(0.0, 50)


def if_with_spur(spur):
    """0.1 V IF, a 4.8 GHz tone that the fit takes out, and an unfitted 3 GHz spur."""
    time, _ = mixer_output()
    value = (0.1 * np.sin(2 * np.pi * 200e6 * time) + 0.3 * np.sin(2 * np.pi * 4.8e9 * time)
             + spur * np.cos(2 * np.pi * 3e9 * time) + 0.7)
    return time, value


def test_tone_over_rest_known_answer():
    time, value = if_with_spur(0.01)
    assert tone_over_rest_db(time, value, 200e6, [4.8e9], 10e-9) == pytest.approx(20.0, abs=0.05)
    time, value = if_with_spur(0.02)
    assert tone_over_rest_db(time, value, 200e6, [4.8e9], 10e-9) == pytest.approx(13.98, abs=0.05)
    assert tone_over_rest_db(time, value, 200e6, [4.8e9, 3e9], 10e-9) > 60


def test_clean_tone_refuses_noise_and_a_buried_tone():
    time, value = if_with_spur(0.005)
    assert clean_tone(time, value, 200e6, [4.8e9], 10e-9) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(MeasurementError, match="stands only"):
        clean_tone(*if_with_spur(0.02), 200e6, [4.8e9], 10e-9)
    noise = np.random.default_rng(5).normal(0.0, 0.05, time.size)
    with pytest.raises(MeasurementError, match="stands only"):
        clean_tone(time, noise, 200e6, bench_tones(200e6), 10e-9)
    with pytest.raises(MeasurementError, match="no tone"):
        tone_over_rest_db(time, np.zeros_like(time), 200e6, [], 10e-9)


def test_bench_tones_cover_the_grid_but_the_if():
    tones = bench_tones(200e6)
    assert 200e6 not in tones
    assert {400e6, 4.6e9, 4.8e9, 5e9, 9.6e9, 19.4e9, 50e9} <= set(tones)
    assert len(tones) == 249 and max(tones) == 50e9


def test_small_if_beside_strong_grid_tones_is_taken():
    """A miswired quad leaves a small IF under LO tones 30 dB larger: still a clean reading."""
    time, _ = mixer_output()
    value = (0.001 * np.sin(2 * np.pi * 200e6 * time) + 0.04 * np.sin(2 * np.pi * 4.8e9 * time)
             + 0.003 * np.cos(2 * np.pi * 14.4e9 * time) + 0.001 * np.sin(2 * np.pi * 24e9 * time))
    assert clean_tone(time, value, 200e6, bench_tones(200e6), 10e-9) == pytest.approx(0.001, rel=2e-3)
