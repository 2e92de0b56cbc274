"""Tests of the spur and static error bench's measurements."""

import importlib.util
import pathlib

import numpy as np
import pytest

from boltmodepll import spice, tuning, waves

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pfdcp.py"
spec = importlib.util.spec_from_file_location("pfdcp_bench", BENCH)
pfdcp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pfdcp)

PERIOD = 5e-9


def ripple(time, amplitude, phase=0.3, bend=0.0):
    """vctrl in lock: a 200 MHz ripple, a 12 GHz ripple, a 400 MHz harmonic and a drift."""
    return (0.67 + amplitude * np.cos(2 * np.pi * time / PERIOD + phase)
            + 0.03 * np.sin(2 * np.pi * 12.02e9 * time) + 0.5 * amplitude * np.cos(4 * np.pi * time / PERIOD)
            + 2e5 * time + bend * time ** 2)


def test_spur_of_a_known_ripple():
    print("1 GHz/V and 100 uV at 200 MHz: beta 5e-4, -72.04 dBc")
    assert pfdcp.spur_dbc(1e9, 100e-6) == pytest.approx(-72.04, abs=0.01)
    print("twice the ripple is 6.02 dB more")
    assert pfdcp.spur_dbc(1e9, 200e-6) - pfdcp.spur_dbc(1e9, 100e-6) == pytest.approx(6.02, abs=0.01)
    assert pfdcp.spur_dbc(2e9, 100e-6) == pytest.approx(pfdcp.spur_dbc(1e9, 200e-6))
    assert pfdcp.spur_dbc(1e9, 100e-6, reference=100e6) == pytest.approx(-66.02, abs=0.01)


def test_spur_rejects_bad_inputs():
    for kvco, amplitude in ((0.0, 1e-4), (1e9, 0.0), (-1e9, 1e-4), (1e9, np.nan), (np.inf, 1e-4)):
        with pytest.raises(pfdcp.BenchError):
            pfdcp.spur_dbc(kvco, amplitude)


def test_fourier_component_of_a_known_ripple():
    print("300 uV at 200 MHz under 30 mV at 12 GHz, a harmonic and 1 mV a period of drift, on an uneven grid")
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 6001), rng.uniform(0, 20e-9, 2000)]))
    for amplitude in (300e-6, 600e-6):
        for phase in (0.3, 2.0):
            value = ripple(time, amplitude, phase)
            found = pfdcp.fourier_component(time, value, 3e-9, 2)
            print(f"  {amplitude * 1e6:.0f} uV at phase {phase}: {found * 1e6:.2f} uV")
            assert found == pytest.approx(amplitude, rel=0.02)
    print("three periods take out a quadratic drift as well")
    three = pfdcp.fourier_component(time, ripple(time, 300e-6, bend=2e13), 1e-9, 3)
    assert three == pytest.approx(300e-6, rel=0.02)


def test_fourier_component_of_a_pulse_train():
    print("a 100 ps, 5 mV pulse each period: 2 x 5 mV x 100 ps / 5 ns x sinc")
    time = np.linspace(0, 20e-9, 200001)
    value = np.where(np.mod(time, PERIOD) < 100e-12, 5e-3, 0.0)
    expected = 2 * 5e-3 * 100e-12 / PERIOD * np.sinc(100e-12 / PERIOD)
    assert pfdcp.fourier_component(time, value, 2.5e-9, 3) == pytest.approx(expected, rel=0.01)


def test_fourier_component_rejects_short_or_garbled_series():
    time = np.linspace(0, 20e-9, 4001)
    value = ripple(time, 300e-6)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time, value, 12e-9, 2)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time, value, 2e-9, 1)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time, value, 2e-9, 2.5)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time[::200], value[::200], 2e-9, 2)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time, value[:-1], 2e-9, 2)
    garbled = value.copy()
    garbled[1000] = np.nan
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time, garbled, 2e-9, 2)
    with pytest.raises(waves.WaveformError):
        pfdcp.fourier_component(time[::-1], value, 2e-9, 2)


def bent_charge(skews, offset, left=50e-6, right=40e-6):
    """Charge with slope left below zero skew and right above it, offset at zero skew."""
    skews = np.asarray(skews)
    return offset + np.where(skews < 0, left * skews, right * skews)


def test_zero_skew_between_unequal_slopes():
    skews = np.array([-20e-12, 0.0, 20e-12])
    print("-0.28 fC at zero skew, 40 uA above it: zero at +7 ps")
    charges = bent_charge(skews, -0.28e-15)
    for order in ([0, 1, 2], [2, 0, 1]):
        skew, slope, bracketed = pfdcp.zero_skew(skews[order], charges[order])
        assert skew == pytest.approx(7e-12, abs=1e-15)
        assert slope == pytest.approx(40e-6)
        assert bracketed
    print("+0.28 fC at zero skew, 50 uA below it: zero at -5.6 ps")
    charges = bent_charge(skews, 0.28e-15)
    for order in ([0, 1, 2], [1, 2, 0]):
        skew, slope, bracketed = pfdcp.zero_skew(skews[order], charges[order])
        assert skew == pytest.approx(-5.6e-12, abs=1e-15)
        assert slope == pytest.approx(50e-6)
        assert bracketed


def test_zero_skew_beyond_the_points():
    skews = np.array([-20e-12, 0.0, 20e-12])
    print("-1.2 fC at zero skew, 40 uA above: zero at +30 ps, beyond the points")
    skew, slope, bracketed = pfdcp.zero_skew(skews, bent_charge(skews, -1.2e-15))
    assert skew == pytest.approx(30e-12, abs=1e-15) and not bracketed
    skew, slope, bracketed = pfdcp.zero_skew(skews, bent_charge(skews, 1.5e-15))
    assert skew == pytest.approx(-30e-12, abs=1e-15) and not bracketed


def test_zero_skew_rejects_bad_points():
    skews = [-20e-12, 0.0, 20e-12]
    with pytest.raises(waves.WaveformError):
        pfdcp.zero_skew(skews, [1e-15, 0.0, -1e-15])
    with pytest.raises(waves.WaveformError):
        pfdcp.zero_skew([0.0, 0.0, 20e-12], [-1e-15, 0.0, 1e-15])
    with pytest.raises(waves.WaveformError):
        pfdcp.zero_skew(skews, [-1e-15, np.nan, 1e-15])
    with pytest.raises(waves.WaveformError):
        pfdcp.zero_skew([0.0], [1e-15])
    with pytest.raises(waves.WaveformError):
        pfdcp.zero_skew(skews, [-1e-15, 1e-15])


def test_mode_nearest_its_centre():
    print("6.0 GHz lies in modes 1 and 2, nearer the centre of mode 1")
    ranges = {0: (5.40e9, 5.89e9), 1: (5.60e9, 6.11e9), 2: (5.95e9, 6.63e9)}
    assert pfdcp.choose_mode(ranges, 6.0e9) == 1
    assert pfdcp.choose_mode(dict(reversed(list(ranges.items()))), 6.0e9) == 1
    assert pfdcp.choose_mode(ranges, 6.3e9) == 2
    assert pfdcp.choose_mode({1: (6.11e9, 5.60e9)}, 6.0e9) == 1
    with pytest.raises(tuning.TuningError):
        pfdcp.choose_mode(ranges, 7.0e9)


def test_echo_values_read_and_reject():
    log = "Doing analysis\nleak 4.5E-11\nsusceptance -3.25E-05 -6.9E-05\nNote: done\n"
    assert pfdcp.echo_values(log, "leak", 1) == [4.5e-11]
    assert pfdcp.echo_values(log, "susceptance", 2) == [-3.25e-05, -6.9e-05]
    with pytest.raises(spice.SimulationError):
        pfdcp.echo_values(log, "missing", 1)
    with pytest.raises(spice.SimulationError):
        pfdcp.echo_values(log, "susceptance", 1)
    with pytest.raises(spice.SimulationError):
        pfdcp.echo_values("leak nan\n", "leak", 1)
    with pytest.raises(spice.SimulationError):
        pfdcp.echo_values("leak 1e-11\nleak 2e-11\n", "leak", 1)
    with pytest.raises(spice.SimulationError):
        pfdcp.echo_values("susceptance -3.2e-05 garbled\n", "susceptance", 2)
