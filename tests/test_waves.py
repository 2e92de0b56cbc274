"""Waveform reading and edge tests."""

import numpy as np
import pytest

from boltmodepll import waves


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def sine(frequency=1.0e9, phase=0.3, points=20001, cycles=10):
    time = np.linspace(0.0, cycles / frequency, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_read_wrdata_names_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "w.txt", time, 2 * time, -time)
    data = waves.read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(data["time"], time)
    assert np.allclose(data["a"], 2 * time)
    assert np.allclose(data["b"], -time)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled_raises(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-9 abc\n")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "w.txt", ["a"])


def test_read_wrdata_wrong_column_count_raises(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "w.txt", time, time)
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "w.txt", ["a", "b"])


def test_read_wrdata_empty_raises(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "w.txt", ["a"])


def test_read_wrdata_nan_raises(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-9 nan\n2e-9 0\n")
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(tmp_path / "w.txt", ["a"])


def test_crossings_of_known_sine():
    frequency, phase = 1.0e9, 0.3
    time, value = sine(frequency, phase)
    rise = waves.crossings(time, value, 0.0, "rise")
    fall = waves.crossings(time, value, 0.0, "fall")
    # sin rises through zero where 2 pi f t + phase = 2 pi k
    expected_rise = (np.arange(1, 11) - phase / (2 * np.pi)) / frequency
    expected_fall = (np.arange(0, 10) + 0.5 - phase / (2 * np.pi)) / frequency
    assert np.allclose(rise, expected_rise, atol=1e-14)
    assert np.allclose(fall, expected_fall, atol=1e-14)
    both = waves.crossings(time, value, 0.0, "both")
    assert np.allclose(both, np.sort(np.concatenate([rise, fall])))


def test_crossings_edge_direction_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(waves.crossings(time, value, 0.5, "rise"), [0.5])
    assert np.allclose(waves.crossings(time, value, 0.5, "fall"), [2.5])


def test_crossings_bad_input_raises():
    with pytest.raises(waves.WaveformError):
        waves.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_known_sine():
    time, value = sine(2.5e9, 1.0, cycles=20, points=40001)
    assert waves.frequency(time, value, 0.0) == pytest.approx(2.5e9, rel=1e-6)
    half = waves.frequency(time, value, 0.0, start=4e-9)
    assert half == pytest.approx(2.5e9, rel=1e-6)


def test_frequency_too_few_edges_raises():
    time, value = sine(1.0e9, 0.0, cycles=1.5, points=1001)
    with pytest.raises(waves.WaveformError):
        waves.frequency(time, value, 0.0)


def test_differential_frequency_uses_difference():
    time, value = sine(3.0e9, 0.2, cycles=12, points=30001)
    common = 0.6 + 0.1 * np.sin(2 * np.pi * 0.7e9 * time)
    f = waves.differential_frequency(time, common + value / 2, common - value / 2)
    assert f == pytest.approx(3.0e9, rel=1e-6)
