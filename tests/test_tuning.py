"""Tuning curve fit tests."""

import numpy as np
import pytest

from boltmodepll import tuning

VOLTS = np.linspace(0.25, 0.90, 5)


def linear(gain=1.0e9, f0=5.5e9):
    return [(v, f0 + gain * (v - 0.25)) for v in VOLTS]


def test_lock_voltage_of_line():
    assert tuning.lock_voltage(linear(), 6.0e9) == pytest.approx(0.75, abs=1e-6)


def test_gain_of_line():
    assert tuning.gain(linear(1.0e9), 0.6) == pytest.approx(1.0e9, rel=1e-6)
    assert tuning.gain(linear(0.5e9), 0.6) == pytest.approx(0.5e9, rel=1e-6)


def test_curved_points_in_any_order():
    points = [(v, 5.3e9 + 1.6e9 * (v - 0.25) - 0.6e9 * (v - 0.25) ** 2) for v in VOLTS]
    target = 5.3e9 + 1.6e9 * 0.4 - 0.6e9 * 0.16
    shuffled = [points[i] for i in (3, 0, 4, 1, 2)]
    assert tuning.lock_voltage(shuffled, target) == pytest.approx(0.65, abs=3e-3)
    assert tuning.gain(shuffled, 0.25) > tuning.gain(shuffled, 0.90)


def test_falling_curve_gives_negative_gain():
    points = [(v, 6.5e9 - 1.0e9 * (v - 0.25)) for v in VOLTS]
    assert tuning.lock_voltage(points, 6.0e9) == pytest.approx(0.75, abs=1e-6)
    assert tuning.gain(points, 0.5) == pytest.approx(-1.0e9, rel=1e-6)


def test_target_outside_range_raises():
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage(linear(), 6.2e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage(linear(), 5.4e9)


def test_voltage_outside_range_raises():
    with pytest.raises(tuning.TuningError):
        tuning.gain(linear(), 0.95)


def test_bad_points_raise():
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage(linear()[:2], 5.6e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage([(0.3, 5.5e9), (0.5, 5.9e9), (0.7, 5.7e9)], 5.6e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage([(0.3, 5.5e9), (0.3, 5.6e9), (0.7, 5.7e9)], 5.6e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage([(0.3, 5.5e9), (0.5, "x"), (0.7, 5.7e9)], 5.6e9)
    with pytest.raises(tuning.TuningError):
        tuning.lock_voltage([(0.3, 5.5e9), (0.5, np.nan), (0.7, 5.7e9)], 5.6e9)
