"""Fundamental of the inverter bench."""

import importlib.util
import pathlib

import numpy as np
import pytest

from boltmodepll import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("inverter_bench", ROOT / "benches" / "inverter.py")
inverter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inverter)

PERIOD = 1 / inverter.FREQUENCY


def grid(periods=4, steps=200):
    return np.linspace(20 * PERIOD, (20 + periods) * PERIOD, periods * steps, endpoint=False)


def test_sine_gives_its_amplitude():
    print("0.3 V sine at 6 GHz on a 0.6 V mean, with a 0.1 V third harmonic")
    t = grid()
    sample = 0.6 + 0.3 * np.sin(2 * np.pi * inverter.FREQUENCY * t + 0.7) \
        + 0.1 * np.sin(6 * np.pi * inverter.FREQUENCY * t)
    assert inverter.fundamental(t, sample) == pytest.approx(0.3, rel=1e-6)


def test_square_wave_fundamental():
    print("rail-to-rail square wave of 1.2 V: fundamental 2 x 1.2 / pi")
    t = grid(steps=2000)
    sample = np.where(((t / PERIOD) % 1) < 0.5, 1.2, 0.0)
    assert inverter.fundamental(t, sample) == pytest.approx(2 * 1.2 / np.pi, rel=2e-3)


def test_partial_period_fails():
    t = grid()[:-50]
    with pytest.raises(waves.WaveformError):
        inverter.fundamental(t, np.sin(2 * np.pi * inverter.FREQUENCY * t))
    with pytest.raises(waves.WaveformError):
        inverter.fundamental(grid(), np.zeros(10))
