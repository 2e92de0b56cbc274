"""Tests of the charge pump bench measurements."""

import importlib.util
import pathlib

import numpy as np
import pytest

from boltmodepll import pump, spice, waves

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "cp.py"
spec = importlib.util.spec_from_file_location("cp_bench", BENCH)
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)


def square(time, rise, fall, vdd=1.2):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


def test_mismatch_sign_and_size():
    print("mismatch of 105 against 95 uA")
    assert pump.mismatch_pct([105e-6], [95e-6])[0] == pytest.approx(10.0)
    assert pump.mismatch_pct([95e-6], [105e-6])[0] == pytest.approx(-10.0)


def test_mismatch_rejects_bad_currents():
    with pytest.raises(waves.WaveformError):
        pump.mismatch_pct([40e-6, 40e-6], [40e-6])
    with pytest.raises(waves.WaveformError):
        pump.mismatch_pct([40e-6], [-40e-6])


def test_worst_keeps_sign_in_both_orders():
    assert pump.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert pump.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert pump.worst_magnitude([-1.0, 4.0]) == 4.0
    with pytest.raises(waves.WaveformError):
        pump.worst_magnitude([])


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
    assert pump.parse_points(log, 2) == [4.1e-05, -3.9e-05]


def test_parse_points_rejects_missing_or_garbled():
    with pytest.raises(spice.SimulationError):
        pump.parse_points("point\ni(vctrl) = 4.1e-05\n", 2)
    with pytest.raises(spice.SimulationError):
        pump.parse_points("point\nerror: no such vector\n", 1)


def test_clock_pwl_levels_and_order():
    edges = pump.clock_edges(1e-9, [0.0, 100e-12])
    assert [round(t * 1e12) for t, _ in edges] == [1000, 3500, 6100, 8600]
    text = pump.clock_pwl(edges, 1.2, stop=12e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert values[0, 1] == 0.0 and values[2, 1] == 1.2


def test_parse_points_rejects_nan():
    with pytest.raises(spice.SimulationError):
        pump.parse_points("point\ni(vctrl) = nan\n", 1)


def pump_current(time, base, height, width, first=1e-9):
    """base plus a pulse of height and width at first + k * PERIOD."""
    phase_in_cycle = np.mod(time - first, pump.PERIOD)
    return base + np.where((time >= first) & (phase_in_cycle < width), height, 0.0)


def test_charge_per_cycle_known_pulses():
    print("10 uA steady plus 40 uA for 200 ps a cycle: 58 fC a cycle")
    time = np.linspace(0, 40e-9, 400001)
    current = pump_current(time, 10e-6, 40e-6, 200e-12)
    start = 1e-9 + 2.3e-9
    assert pump.charge_per_cycle(time, current, start, 4) == pytest.approx(58e-15, rel=2e-3)
    assert pump.charge_per_cycle(time, -current, start, 4) == pytest.approx(-58e-15, rel=2e-3)
    assert pump.charge_per_cycle(time, current, start, 1) == pytest.approx(58e-15, rel=2e-3)


def test_charge_per_cycle_interpolates_window_ends():
    print("a ramp on a coarse grid, window ends between points")
    time = np.linspace(0, 20e-9, 11)
    current = time * 1e3
    charge = pump.charge_per_cycle(time, current, 1e-9, 2, period=5e-9)
    assert charge == pytest.approx(0.5 * 1e3 * (11e-9 ** 2 - 1e-9 ** 2) / 2, rel=1e-9)


def test_charge_per_cycle_rejects_bad_input():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 1e-6)
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, current, 1e-9, 4)
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, current, -1e-9, 1)
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, current, 1e-9, 0)
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, current, 1e-9, 1.5)
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, current[:-1], 1e-9, 1)
    garbled = current.copy()
    garbled[500] = np.nan
    with pytest.raises(waves.WaveformError):
        pump.charge_per_cycle(time, garbled, 1e-9, 1)


def test_zero_crossing_of_a_known_line():
    print("charge = 40 uA * (skew - 4.7 ps), in both orders and with the sign swapped")
    skew = np.array([-30e-12, 0.0, 30e-12])
    charge = 40e-6 * (skew - 4.7e-12)
    for x, y in ((skew, charge), (skew[::-1], charge[::-1])):
        offset, slope, at_zero = pump.zero_crossing(x, y)
        assert offset == pytest.approx(4.7e-12, rel=1e-6)
        assert slope == pytest.approx(40e-6, rel=1e-6)
        assert at_zero == pytest.approx(-0.188e-15, rel=1e-6)
    offset, slope, at_zero = pump.zero_crossing(skew, -charge)
    assert offset == pytest.approx(4.7e-12, rel=1e-6)
    assert slope == pytest.approx(-40e-6, rel=1e-6)
    assert pump.zero_crossing(skew, 40e-6 * (skew + 4.7e-12))[0] == pytest.approx(-4.7e-12, rel=1e-6)


def test_zero_crossing_rejects_bad_points():
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([1e-12], [1e-16])
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([1e-12, 1e-12], [1e-16, 2e-16])
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([-30e-12, 0.0, 30e-12], [1e-16, 1e-16, 1e-16])
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([-30e-12, 0.0, 30e-12], [0.0, 0.0, 0.0])
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([-30e-12, 0.0, 30e-12], [1e-16, np.nan, 2e-16])
    with pytest.raises(waves.WaveformError):
        pump.zero_crossing([-30e-12, 0.0], [1e-16, 2e-16, 3e-16])


def exponential_release(time, current, start, tau):
    return np.where(time > start, current * (1 - np.exp(-(time - start) / tau)), 0.0)


def test_release_time_of_an_exponential():
    print("40 uA rising with 1 ns from 2 ns, measured from 1.5 ns: 0.5 + ln 20 ns")
    time = np.linspace(0, 30e-9, 30001)
    expected = 0.5e-9 + 1e-9 * np.log(20)
    for sign in (1, -1):
        current = exponential_release(time, sign * 40e-6, 2e-9, 1e-9)
        assert cp.release_time(time, current, 1.5e-9, 5e-9) == pytest.approx(expected, abs=2e-12)
    current = exponential_release(time, 40e-6, 2e-9, 2e-9)
    assert cp.release_time(time, current, 1.5e-9, 5e-9) == pytest.approx(0.5e-9 + 2e-9 * np.log(20), abs=2e-12)


def test_release_time_counts_a_late_excursion():
    print("settled at 3 ns, a spike at 12 ns: settled only after the spike")
    time = np.linspace(0, 30e-9, 30001)
    current = exponential_release(time, 40e-6, 2e-9, 0.3e-9)
    current[(time >= 12e-9) & (time < 12.2e-9)] = 60e-6
    assert cp.release_time(time, current, 1e-9, 5e-9) == pytest.approx(11.2e-9, abs=2e-12)


def test_release_time_rejects_bad_records():
    time = np.linspace(0, 30e-9, 3001)
    with pytest.raises(waves.WaveformError):
        cp.release_time(time, np.zeros_like(time), 1e-9, 5e-9)
    with pytest.raises(waves.WaveformError):
        cp.release_time(time, time * 1e3, 1e-9, 5e-9)
    current = exponential_release(time, 40e-6, 2e-9, 1e-9)
    with pytest.raises(waves.WaveformError):
        cp.release_time(time, current, 26e-9, 5e-9)
    with pytest.raises(waves.WaveformError):
        cp.release_time(time, current, 1e-9, 0.0)
    with pytest.raises(waves.WaveformError):
        cp.release_time(time[:-1], current, 1e-9, 5e-9)
    current[2000] = np.nan
    with pytest.raises(waves.WaveformError):
        cp.release_time(time, current, 1e-9, 5e-9)


def clock(time, first, period=5e-9):
    return np.where((time >= first) & (np.mod(time - first, period) < period / 2), 1.2, 0.0)


def test_group_skew_sign_and_size():
    print("fb 20 ps after ref, then 20 ps before it")
    time = np.linspace(0, 40e-9, 400001)
    ref = clock(time, 2e-9)
    assert pump.group_skew(time, ref, clock(time, 2.02e-9), 0.6, 6e-9, 30e-9) == pytest.approx(20e-12, abs=0.2e-12)
    assert pump.group_skew(time, ref, clock(time, 1.98e-9), 0.6, 6e-9, 30e-9) == pytest.approx(-20e-12, abs=0.2e-12)


def test_group_skew_needs_every_feedback_edge():
    time = np.linspace(0, 40e-9, 40001)
    ref = clock(time, 2e-9)
    fb = clock(time, 2e-9)
    fb[(time > 16e-9) & (time < 20e-9)] = 0.0
    with pytest.raises(waves.WaveformError):
        pump.group_skew(time, ref, fb, 0.6, 6e-9, 30e-9)
    with pytest.raises(waves.WaveformError):
        pump.group_skew(time, ref, np.zeros_like(time), 0.6, 6e-9, 30e-9)


def test_lock_voltage_within_each_window():
    for corner, settings in spice.CORNERS.items():
        low, middle, top = pump.window_points(settings["vdd"])
        print(f"{corner}: window {low} to {top} V, lock voltage {cp.LOCK_VCTRL[corner]} V")
        assert low < middle < top
        assert low <= cp.LOCK_VCTRL[corner] <= top
    assert pump.window_points(1.2) == (0.25, 0.575, 0.9)


def test_settle_time_of_a_decaying_overshoot():
    print("overshoot of 60% decaying with 50 ps: 5% band reached at 50 ln 12 ps")
    time = np.linspace(0, 1e-9, 100001)
    current = 40e-6 * (1 + 0.6 * np.exp(-time / 50e-12))
    settled = cp.settle_time(time, current, 0.0, 0.8e-9, 40e-6)
    assert settled == pytest.approx(50e-12 * np.log(12), abs=0.2e-12)

    # an undershoot of the same size reads the same, and a later start counts from itself
    below = 40e-6 * (1 - 0.6 * np.exp(-time / 50e-12))
    assert cp.settle_time(time, below, 0.0, 0.8e-9, 40e-6) == pytest.approx(settled, abs=0.2e-12)
    assert cp.settle_time(time, current, 20e-12, 0.8e-9, 40e-6) == pytest.approx(settled - 20e-12, abs=0.2e-12)


def test_settle_time_twice_the_constant_is_twice_the_time():
    time = np.linspace(0, 2e-9, 200001)
    fast = cp.settle_time(time, 1 + 0.6 * np.exp(-time / 40e-12), 0.0, 1.5e-9, 1.0)
    slow = cp.settle_time(time, 1 + 0.6 * np.exp(-time / 80e-12), 0.0, 1.5e-9, 1.0)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settle_time_rejects_unsettled_or_bad_records():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(waves.WaveformError):
        cp.settle_time(time, np.full_like(time, 2.0), 0.0, 0.9e-9, 1.0)
    with pytest.raises(waves.WaveformError):
        cp.settle_time(time, np.ones_like(time), 0.0, 2e-9, 1.0)
    with pytest.raises(waves.WaveformError):
        cp.settle_time(time, np.ones_like(time), 0.0, 0.9e-9, -1.0)
    garbled = np.ones_like(time)
    garbled[5] = np.nan
    with pytest.raises(waves.WaveformError):
        cp.settle_time(time, garbled, 0.0, 0.9e-9, 1.0)


def test_skew_gain_of_a_known_slope():
    print("40 uA of DC, 36 uA per skew near lock and 44 uA beyond")
    skews = np.array([-20e-12, -5e-12, 0.0, 5e-12, 20e-12])
    charges = np.where(np.abs(skews) <= 5e-12, 36e-6 * skews,
                       np.sign(skews) * (36e-6 * 5e-12 + 44e-6 * (np.abs(skews) - 5e-12)))
    assert cp.skew_gain(skews, charges, 5e-12, 40e-6) == pytest.approx(0.9)
    assert cp.skew_gain(skews, charges, 20e-12, 40e-6) == pytest.approx((0.9 * 5 + 1.1 * 15) / 20)

    # the order of the runs does not matter, and a swapped sign shows
    order = [4, 0, 2, 3, 1]
    assert cp.skew_gain(skews[order], charges[order], 5e-12, 40e-6) == pytest.approx(0.9)
    assert cp.skew_gain(skews, -charges, 5e-12, 40e-6) == pytest.approx(-0.9)


def test_skew_gain_rejects_bad_input():
    skews = np.array([-5e-12, 0.0, 5e-12])
    with pytest.raises(waves.WaveformError):
        cp.skew_gain(skews, np.zeros(2), 5e-12, 40e-6)
    with pytest.raises(waves.WaveformError):
        cp.skew_gain(skews, np.zeros(3), 5e-12, 0.0)
    with pytest.raises(waves.WaveformError):
        cp.skew_gain(np.array([0.0, 1e-12, 2e-12]), np.zeros(3), 20e-12, 40e-6)
    with pytest.raises(waves.WaveformError):
        cp.skew_gain(skews, np.array([0.0, np.nan, 1.0]), 5e-12, 40e-6)


def test_lock_voltage_of_a_crossing():
    print("table corners keep their voltage; a crossing takes lock_mv and fails without it")
    assert cp.lock_voltage("slow") == 0.545
    assert cp.lock_voltage("slow_cold") == 0.41
    assert cp.lock_voltage("typ", 545) == 0.545
    assert cp.lock_voltage("slow_bcs", 545) == 0.545
    assert cp.lock_voltage("fast_wcs", 605) == 0.605
    with pytest.raises(spice.SimulationError):
        cp.lock_voltage("slow_bcs")
    with pytest.raises(spice.SimulationError):
        cp.lock_voltage("slow_bcs", -545)
