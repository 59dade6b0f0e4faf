# ==============================================================================
# test_thresholds.py   en thresholds, pulses and header sequence
# ==============================================================================
import numpy as np
import pytest

from aboardmix import MeasurementError
from aboardmix.thresholds import (crossing, rail_rise, ramp_stress, shortest_pulse, sleep_sequence, thresholds,
                                  wake_sequence)

VDD = 3.3
TIME = np.linspace(0, 10e-6, 100001)


def sweep(rising_at=0.7, falling_at=0.5):
    """en up from 0 to 1.2 V over 0 to 4 us, down over 5 to 9 us, and a gate that follows it."""
    en = np.interp(TIME, [0, 4e-6, 5e-6, 9e-6, 10e-6], [0, 1.2, 1.2, 0, 0])
    gate = np.full_like(TIME, VDD)
    on = (TIME >= 4e-6 * rising_at / 1.2) & (TIME < 5e-6 + 4e-6 * (1.2 - falling_at) / 1.2)
    gate[on] = 0.0
    return en, gate


def edges(width_list, high, start=0.0, period=400e-9, rise=0.1e-9):
    """A drive with one pulse a period, and the pulses' starts."""
    points_t, points_v = [0.0], [0.0 if high else VDD]
    base, top = (0.0, VDD) if high else (VDD, 0.0)
    starts = []
    for index, width in enumerate(width_list):
        begin = start + (index + 0.5) * period
        starts.append(begin)
        points_t += [begin, begin + rise, begin + rise + width, begin + 2 * rise + width]
        points_v += [base, top, top, base]
    points_t.append((len(width_list) + 1) * period)
    points_v.append(base)
    time = np.linspace(0, points_t[-1], 400001)
    return time, np.interp(time, points_t, points_v), starts


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_thresholds_of_a_known_sweep():
    en, gate = sweep(0.7, 0.5)
    found = thresholds(TIME, en, gate, VDD, (0, 4.5e-6), (5e-6, 9.5e-6))
    assert found["rising"] == pytest.approx(0.7, abs=1e-3)
    assert found["falling"] == pytest.approx(0.5, abs=1e-3)
    assert found["hysteresis"] == pytest.approx(0.2, abs=2e-3)


def test_swapped_thresholds_give_a_negative_hysteresis():
    en, gate = sweep(0.5, 0.7)
    found = thresholds(TIME, en, gate, VDD, (0, 4.5e-6), (5e-6, 9.5e-6))
    assert found["hysteresis"] == pytest.approx(-0.2, abs=2e-3)


def test_thresholds_fail_without_a_crossing_or_with_bad_input():
    en, _ = sweep()
    with pytest.raises(MeasurementError, match="never crosses"):
        thresholds(TIME, en, np.full_like(TIME, VDD), VDD, (0, 4.5e-6), (5e-6, 9.5e-6))
    en, gate = sweep()
    with pytest.raises(MeasurementError, match="already past"):
        thresholds(TIME, en, gate, VDD, (3e-6, 4.5e-6), (5e-6, 9.5e-6))
    with pytest.raises(MeasurementError, match="not finite"):
        thresholds(TIME, np.where(TIME > 1e-6, np.nan, en), gate, VDD, (0, 4.5e-6), (5e-6, 9.5e-6))
    with pytest.raises(MeasurementError, match="differ in length"):
        thresholds(TIME, en[:-5], gate, VDD, (0, 4.5e-6), (5e-6, 9.5e-6))


def test_crossing_interpolates_and_keeps_its_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert crossing(time, value, 1.0, True, 0, 3) == pytest.approx(0.5)
    assert crossing(time, value, 1.0, False, 0, 3) == pytest.approx(1.5)
    assert crossing(time, value, 1.0, True, 1.2, 3) == pytest.approx(2.5)
    assert crossing(time, value, 3.0, True, 0, 3) is None


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def follower(time, drive, starts, widths, shortest, high):
    """A gate that answers every pulse of at least `shortest`, for 30 ns after its end."""
    gate = np.full_like(time, VDD if high else 0.0)
    for begin, width in zip(starts, widths):
        if width >= shortest:
            gate[(time > begin + width) & (time < begin + width + 30e-9)] = 0.0 if high else VDD
    return gate


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_high_pulse_in_either_order(order):
    widths = [0.1e-9, 0.2e-9, 0.4e-9, 1e-9, 2e-9][::order]
    time, drive, starts = edges(widths, high=True)
    gate = follower(time, drive, starts, widths, 0.4e-9, True)
    shortest, longest_kept = shortest_pulse(time, drive, gate, VDD, 0, time[-1], True)
    # widths at vdd/2 are one edge longer than the flat top
    assert shortest == pytest.approx(0.5e-9, abs=0.01e-9)
    assert longest_kept == pytest.approx(0.3e-9, abs=0.01e-9)


def test_shortest_low_pulse():
    widths = [10e-9, 20e-9, 30e-9, 40e-9]
    time, drive, starts = edges(widths, high=False)
    gate = follower(time, drive, starts, widths, 30e-9, False)
    shortest, _ = shortest_pulse(time, drive, gate, VDD, 0, time[-1], False)
    assert shortest == pytest.approx(30.1e-9, abs=0.05e-9)


def test_shortest_pulse_fails_when_no_answer_is_bounded():
    widths = [1e-9, 2e-9, 4e-9]
    time, drive, starts = edges(widths, high=True)
    with pytest.raises(MeasurementError, match="no pulse"):
        shortest_pulse(time, drive, np.full_like(time, VDD), VDD, 0, time[-1], True)
    with pytest.raises(MeasurementError, match="narrowest"):
        shortest_pulse(time, drive, follower(time, drive, starts, widths, 0, True), VDD, 0, time[-1], True)
    widths = [0.5e-9, 1e-9, 2e-9, 4e-9]
    time, drive, starts = edges(widths, high=True)
    gate = follower(time, drive, starts, [0.5e-9, 2e-9, 0.5e-9, 4e-9], 1e-9, True)
    with pytest.raises(MeasurementError, match="wider"):
        shortest_pulse(time, drive, gate, VDD, 0, time[-1], True)
    with pytest.raises(MeasurementError, match="no pulse in"):
        shortest_pulse(time, np.zeros_like(time), np.full_like(time, VDD), VDD, 0, time[-1], True)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def step(time, at, high_before, slope=1e9):
    """A 0 to VDD edge at `at` (falling when high_before), linear at `slope` V/s."""
    ramp = np.clip((time - at) * slope, 0, VDD)
    return VDD - ramp if high_before else ramp


def test_wake_order_and_delays():
    time = np.linspace(0, 200e-9, 20001)
    en = step(time, 10e-9, False, 1e10)
    waves = {"dis": step(time, 11e-9, True, 1e10), "hdrb": step(time, 13e-9, True),
             "hdrc": step(time, 20e-9, True)}
    found = wake_sequence(time, en, waves, VDD, 0.7, 0, 200e-9)
    edge = 10e-9 + 0.7 / 1e10
    assert found["dis"] == pytest.approx(11e-9 + 0.9 * VDD / 1e10 - edge, abs=0.02e-9)
    assert found["hdrb"] == pytest.approx(13e-9 + 0.1 * VDD / 1e9 - edge, abs=0.02e-9)
    assert found["hdrc_half"] == pytest.approx(20e-9 + 0.5 * VDD / 1e9 - edge, abs=0.02e-9)
    assert found["order"] > 0


def test_wake_order_is_negative_when_dis_lets_go_late():
    time = np.linspace(0, 200e-9, 20001)
    en = step(time, 10e-9, False, 1e10)
    waves = {"dis": step(time, 30e-9, True, 1e10), "hdrb": step(time, 13e-9, True),
             "hdrc": step(time, 40e-9, True)}
    assert wake_sequence(time, en, waves, VDD, 0.7, 0, 200e-9)["order"] < 0


def test_sleep_order_takes_the_last_header_in_either_order():
    time = np.linspace(0, 200e-9, 20001)
    en = step(time, 10e-9, True, 1e10)
    for late, early in (("hdrb", "hdrc"), ("hdrc", "hdrb")):
        waves = {early: step(time, 40e-9, False, 1e10), late: step(time, 50e-9, False, 1e10),
                 "dis": step(time, 55e-9, False, 1e10)}
        found = sleep_sequence(time, en, waves, VDD, 0.5, 0, 200e-9)
        assert found["order"] == pytest.approx(5e-9 + (0.1 - 0.9) * VDD / 1e10, abs=0.02e-9)


def test_sequence_fails_when_a_gate_never_moves():
    time = np.linspace(0, 200e-9, 20001)
    en = step(time, 10e-9, False, 1e10)
    waves = {"dis": step(time, 11e-9, True), "hdrb": step(time, 13e-9, True), "hdrc": np.full_like(time, VDD)}
    with pytest.raises(MeasurementError, match="hdrc"):
        wake_sequence(time, en, waves, VDD, 0.7, 0, 200e-9)
    with pytest.raises(MeasurementError, match="does not rise"):
        wake_sequence(time, np.zeros_like(time), waves, VDD, 0.7, 0, 200e-9)


# ------------------------------------------------------------------------------
# Rails and supply ramp
# ------------------------------------------------------------------------------

def test_rail_rise_of_a_linear_ramp():
    time = np.linspace(0, 100e-9, 10001)
    rail = np.clip((time - 10e-9) / 10e-9, 0, 1) * VDD
    rise, ramp = rail_rise(time, rail, VDD, 0, 100e-9)
    assert rise == pytest.approx(8e-9, rel=1e-3)
    assert ramp == pytest.approx(10e-9, rel=1e-3)
    with pytest.raises(MeasurementError, match="10 and 90"):
        rail_rise(time, 0.5 * rail, VDD, 0, 100e-9)


def test_ramp_stress_takes_the_worse_gate_in_either_order():
    time = np.linspace(0, 20e-9, 2001)
    vcc = np.clip(time / 10e-9, 0, 1) * VDD
    lagging, close = vcc - 0.4 * (time < 10e-9), vcc - 0.1
    rail = np.zeros_like(time)
    assert ramp_stress(time, vcc, (lagging, close), (rail,), 20e-9)[0] == pytest.approx(0.4, abs=1e-6)
    assert ramp_stress(time, vcc, (close, lagging), (rail,), 20e-9)[0] == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(MeasurementError, match="no samples"):
        ramp_stress(time, vcc, (close,), (rail,), -1.0)
