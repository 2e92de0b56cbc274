"""Phase error, settling and cycle count tests."""

import numpy as np
import pytest

from boltmodepll import phase

PERIOD = 5e-9


def test_error_is_feedback_minus_reference():
    ref = np.arange(10) * PERIOD + 1e-9
    t, error = phase.error_series(ref, ref + 250e-12)
    assert np.allclose(t, ref)
    assert np.allclose(error, 250e-12)
    t, error = phase.error_series(ref, ref - 100e-12)
    assert np.allclose(error, -100e-12)


def test_error_pairs_nearest_edge():
    ref = np.arange(6) * PERIOD
    fb = ref + np.array([0.3e-9, -0.4e-9, 0.1e-9, 2.0e-9, -2.0e-9, 0.0])
    t, error = phase.error_series(ref, fb)
    assert np.allclose(error, fb - ref)


def test_error_drops_unpaired_end_edges():
    ref = np.arange(10) * PERIOD
    fb = ref[2:7] + 50e-12
    t, error = phase.error_series(ref, fb)
    assert np.allclose(t, ref[2:7])
    assert np.allclose(error, 50e-12)


def test_error_missing_feedback_edge_raises():
    ref = np.arange(10) * PERIOD
    fb = np.delete(ref + 20e-12, 5)
    with pytest.raises(phase.PhaseError):
        phase.error_series(ref, fb)


def test_error_bad_input_raises():
    with pytest.raises(phase.PhaseError):
        phase.error_series([1e-9], [1e-9])
    with pytest.raises(phase.PhaseError):
        phase.error_series([2e-9, 1e-9, 3e-9], [1e-9])
    with pytest.raises(phase.PhaseError):
        phase.error_series([0, 5e-9, np.nan], [1e-9])


def decaying(t0=0.0, stop=1.5e-6, tau=100e-9, start=250e-12):
    t = np.arange(t0, stop, PERIOD)
    return t, start * np.exp(-(t - t0) / tau)


def test_settle_time_of_known_decay():
    t, error = decaying()
    expected = 100e-9 * np.log(25.0)
    settled = phase.settle_time(t, error, 10e-12, 300e-9)
    assert expected <= settled < expected + PERIOD


def test_settle_time_uses_magnitude():
    t, error = decaying()
    assert phase.settle_time(t, -error) == phase.settle_time(t, error)


def test_settle_time_late_excursion_counts():
    t, error = decaying()
    error[100] = 15e-12
    assert phase.settle_time(t, error) == pytest.approx(t[101])


def test_settle_time_never_settles_raises():
    t, error = decaying(tau=2e-6)
    with pytest.raises(phase.PhaseError):
        phase.settle_time(t, error)


def test_settle_time_short_hold_raises():
    t, error = decaying(stop=0.5e-6)
    with pytest.raises(phase.PhaseError):
        phase.settle_time(t, error, 10e-12, 300e-9)
    assert phase.settle_time(t, error, 10e-12, 100e-9) == pytest.approx(
        phase.settle_time(*decaying(), 10e-12, 300e-9))


def test_settle_time_garbled_raises():
    with pytest.raises(phase.PhaseError):
        phase.settle_time([0.0, 1.0], [0.0])
    with pytest.raises(phase.PhaseError):
        phase.settle_time([0.0, 1.0], [0.0, np.inf])


def test_has_settled_needs_the_whole_hold():
    print("250 ps decaying with 100 ns: inside 10 ps from 325 ns")
    assert not phase.has_settled(*decaying(stop=600e-9), 10e-12, 300e-9)
    assert phase.has_settled(*decaying(stop=650e-9), 10e-12, 300e-9)


def test_has_settled_uses_magnitude():
    t, error = decaying(stop=600e-9)
    assert not phase.has_settled(t, -error, 10e-12, 300e-9)
    t, error = decaying(stop=650e-9)
    assert phase.has_settled(t, -error, 10e-12, 300e-9)


def test_has_settled_late_excursion_restarts_hold():
    t, error = decaying(stop=800e-9)
    assert phase.has_settled(t, error)
    error[-20] = -15e-12
    assert not phase.has_settled(t, error)


def test_has_settled_bad_input_raises():
    for t, error in (([], []), ([0.0, 1e-9], [0.0]), ([0.0, 1e-9], [0.0, np.nan]),
                     ([1e-9, 0.0], [0.0, 0.0])):
        with pytest.raises(phase.PhaseError):
            phase.has_settled(t, error)


def test_count_per_cycle_known_ratio():
    ref = np.arange(11) * PERIOD + 0.1e-9
    osc = np.arange(0, 60 * 30) / 6.0e9
    counts = phase.count_per_cycle(ref, osc)
    assert counts.size == 10
    assert np.all(counts == 30)


def test_count_per_cycle_sees_slow_oscillator():
    ref = np.arange(11) * PERIOD + 0.1e-9
    osc = np.arange(0, 60 * 30) / 5.9e9
    counts = phase.count_per_cycle(ref, osc)
    assert counts.min() == 29 and counts.max() == 30
    assert counts.sum() == pytest.approx(5.9e9 * 10 * PERIOD, abs=1)


def test_count_per_cycle_short_record_raises():
    ref = np.arange(11) * PERIOD
    with pytest.raises(phase.PhaseError):
        phase.count_per_cycle(ref, np.arange(0, 100) / 6.0e9)
