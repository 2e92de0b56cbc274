"""Tests of the charge pump bench measurements."""

import importlib.util
import pathlib

import numpy as np
import pytest

from boltmodepll import spice, waves

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cp.py"
spec = importlib.util.spec_from_file_location("cp_bench", BENCH)
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)


def square(time, rise, fall, vdd=1.2):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_mismatch_sign_and_size():
    print("mismatch of 105 against 95 uA")
    assert cp.mismatch_pct([105e-6], [95e-6])[0] == pytest.approx(10.0)
    assert cp.mismatch_pct([95e-6], [105e-6])[0] == pytest.approx(-10.0)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(waves.WaveformError):
        cp.mismatch_pct([40e-6, 40e-6], [40e-6])
    with pytest.raises(waves.WaveformError):
        cp.mismatch_pct([40e-6], [-40e-6])


def test_worst_keeps_sign_in_both_orders():
    assert cp.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert cp.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert cp.worst_magnitude([-1.0, 4.0]) == 4.0
    with pytest.raises(waves.WaveformError):
        cp.worst_magnitude([])


def test_overlap_of_known_pulses():
    print("up 1.00 to 1.20 ns against dn 1.05 to 1.25 ns")
    time = np.linspace(0, 3e-9, 30001)
    up = square(time, 1.00e-9, 1.20e-9)
    down = square(time, 1.05e-9, 1.25e-9)
    up_pulses = cp.pulses(time, up, 0.6, 0.5e-9, 2e-9)
    down_pulses = cp.pulses(time, down, 0.6, 0.5e-9, 2e-9)
    assert cp.widths(up_pulses)[0] == pytest.approx(200e-12, abs=1e-12)
    assert cp.overlaps(up_pulses, down_pulses)[0] == pytest.approx(150e-12, abs=1e-12)
    assert cp.overlaps(down_pulses, up_pulses)[0] == pytest.approx(150e-12, abs=1e-12)


def test_overlap_needs_paired_pulses():
    time = np.linspace(0, 3e-9, 3001)
    up = square(time, 1.0e-9, 1.2e-9)
    up_pulses = cp.pulses(time, up, 0.6, 0.5e-9, 2e-9)
    with pytest.raises(waves.WaveformError):
        cp.overlaps(up_pulses, [])
    stuck = square(time, 1.0e-9, 5e-9)
    with pytest.raises(waves.WaveformError):
        cp.pulses(time, stuck, 0.6, 0.5e-9, 2e-9)


def test_parse_points_reads_each_point():
    log = "point\ni(vctrl) = 4.1e-05\nnoise\npoint\ni(vctrl) = -3.9e-05\n"
    assert cp.parse_points(log, 2) == [4.1e-05, -3.9e-05]


def test_parse_points_rejects_missing_or_garbled():
    with pytest.raises(spice.SimulationError):
        cp.parse_points("point\ni(vctrl) = 4.1e-05\n", 2)
    with pytest.raises(spice.SimulationError):
        cp.parse_points("point\nerror: no such vector\n", 1)


def test_clock_pwl_levels_and_order():
    edges = cp.clock_edges(1e-9, [0.0, 100e-12])
    assert [round(t * 1e12) for t, _ in edges] == [1000, 3500, 6100, 8600]
    text = cp.clock_pwl(edges, 1.2, invert=True, stop=12e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert values[0, 1] == 1.2 and values[2, 1] == 0.0


def test_parse_points_rejects_nan():
    with pytest.raises(spice.SimulationError):
        cp.parse_points("point\ni(vctrl) = nan\n", 1)
