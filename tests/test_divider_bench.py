"""Tests of the divider cycle counting."""

import importlib.util
import pathlib

import numpy as np
import pytest

from boltmodepll.counting import count_error, cycle_counts
from boltmodepll.waves import WaveformError

PERIOD = 1 / 6.6e9


def square(time, edges, width):
    """Rail-level pulses of the given width starting at each edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.2
    return value


def divided_pulses(time, moduli, delay=0.3 * PERIOD):
    edges, cycle = [], 0
    for modulus in moduli:
        edges.append(cycle * PERIOD + delay)
        cycle += modulus
    return square(time, edges, 3 * PERIOD)


@pytest.fixture
def time():
    return np.arange(0, 400 * PERIOD, PERIOD / 50)


def test_counts_known_moduli(time):
    print("counting a clock divided by 29, 30, 29, 31")
    clock = np.sin(2 * np.pi * time / PERIOD)
    counts = cycle_counts(time, clock, 0.0, divided_pulses(time, [29, 30, 29, 31, 29]), 0.6)
    assert list(counts) == [29, 30, 29, 31]


def test_falling_edges_do_not_count(time):
    print("a wide pulse counts once per rising edge")
    clock = np.sin(2 * np.pi * time / PERIOD)
    divided = square(time, [10 * PERIOD, 40 * PERIOD, 70 * PERIOD], 14.5 * PERIOD)
    assert list(cycle_counts(time, clock, 0.0, divided, 0.6)) == [30, 30]


def test_start_drops_early_edges(time):
    print("edges before the start are left out")
    clock = np.sin(2 * np.pi * time / PERIOD)
    divided = divided_pulses(time, [16, 16, 30, 30, 30])
    counts = cycle_counts(time, clock, 0.0, divided, 0.6, start=20 * PERIOD)
    assert list(counts) == [30, 30]


def test_error_takes_the_worst_in_both_orders():
    print("worst miscount over moduli")
    assert count_error({29: [29, 29, 31], 30: [30, 29]}) == 2
    assert count_error({30: [30, 29], 29: [31, 29, 29]}) == 2
    assert count_error({16: [16], 31: [31, 31]}) == 0
    assert count_error({16: [15], 31: [33]}) == 2


def test_missing_input_fails(time):
    print("missing or garbled inputs fail")
    clock = np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(WaveformError):
        cycle_counts(time, clock, 0.0, np.zeros_like(time), 0.6)
    with pytest.raises(WaveformError):
        count_error({29: []})
    with pytest.raises(WaveformError):
        count_error({})
    stopped = np.where(time < 100 * PERIOD, clock, -1.0)
    with pytest.raises(WaveformError):
        cycle_counts(time, stopped, 0.0, divided_pulses(time, [30] * 6), 0.6)


BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "divider.py"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)


def jittered_pulses(time, phase, periods=8, modulus=16):
    """Divided edges at a fixed phase after rising clock crossings, moved by +-0.02 cycle in turn."""
    edges = [(k * modulus + 2 + phase + (0.02 if k % 2 else -0.02)) * PERIOD for k in range(periods)]
    return square(time, edges, 3 * PERIOD)


def test_edges_on_rising_crossings_count_on_falling(time):
    print("divided edges on the rising crossings: count on the falling ones")
    clock = np.sin(2 * np.pi * time / PERIOD)
    divided = jittered_pulses(time, 0.01)
    assert divider.counting_sign(time, clock, divided, 0.6) == -1
    assert list(cycle_counts(time, -clock, 0.0, divided, 0.6)) == [16] * 7
    assert set(cycle_counts(time, clock, 0.0, divided, 0.6)) == {15, 17}


def test_edges_on_falling_crossings_count_on_rising(time):
    print("divided edges on the falling crossings: count on the rising ones")
    clock = np.sin(2 * np.pi * time / PERIOD)
    divided = jittered_pulses(time, 0.49)
    assert divider.counting_sign(time, clock, divided, 0.6) == 1
    assert list(cycle_counts(time, clock, 0.0, divided, 0.6)) == [16] * 7


def test_counting_sign_without_edges_raises(time):
    print("a flat divided output cannot be placed against the clock")
    clock = np.sin(2 * np.pi * time / PERIOD)
    with pytest.raises(WaveformError):
        divider.counting_sign(time, clock, np.zeros_like(time), 0.6)


def test_source_follows_the_smallest_tank_swing():
    print("source amplitude a side against input frequency")
    assert divider.source_swing(5.3e9) == pytest.approx(0.15)
    assert divider.source_swing(6.2e9) == pytest.approx(0.15)
    assert divider.source_swing(6.6e9) == pytest.approx(0.20)
    assert divider.source_swing(7.2e9) == pytest.approx(0.275)
    assert divider.source_swing(6.4e9) < divider.source_swing(6.6e9)
    with pytest.raises(ValueError):
        divider.source_swing(0.0)
    with pytest.raises(ValueError):
        divider.source_swing(float("nan"))


def test_deck_drives_both_sides_at_the_amplitude(tmp_path):
    print("the deck's sources carry the amplitude with opposite signs")
    ctx = divider.spice.Context("slow", 1.14, 125, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    settled = {"ib_cml": 0.63}
    for amplitude in (0.15, 0.35):
        text, period = divider.deck(ctx, 30, 6.2e9, set(), settled, amplitude)
        sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vsrc_")}
        assert f"sin({divider.SOURCE_MEAN} {amplitude:.4f} 6.2e+09)" in sources["vsrc_p"]
        assert f"sin({divider.SOURCE_MEAN} {-amplitude:.4f} 6.2e+09)" in sources["vsrc_n"]
        assert period == pytest.approx(1 / 6.2e9)
    text, _ = divider.deck(ctx, 30, 6.2e9, set(), settled)
    assert f" {divider.SOURCE_AMPLITUDE:.4f} " in text


def bench_waves(stop_cycles, edges, modulus=31):
    """Clock and fb as the bench's deck writes them, with fb edges at the given input cycles."""
    time = np.arange(0, stop_cycles * PERIOD, PERIOD / 50)
    clock = 0.15 * np.sin(2 * np.pi * time / PERIOD)
    fb = square(time, [edge * PERIOD for edge in edges], 3 * PERIOD)
    return {"time": time, "ckp": 0.7 + clock, "ckn": 0.7 - clock, "fb": fb}


def test_edge_in_the_last_cycle_is_left_out():
    print("a fb edge in the run's last input cycle does not stop the count")
    modulus = 31
    stop = (divider.START_PERIODS + divider.MEASURED_PERIODS + 0.5) * modulus
    edges = [0.49 * modulus + 0.25 + k * modulus for k in range(9)]
    assert edges[-1] > stop - 1
    counts = divider.counts_from_waves(bench_waves(stop, edges), modulus, PERIOD, 1.2)
    assert list(counts) == [31] * 5
    shifted = [edge + (2 if k == 5 else 0) for k, edge in enumerate(edges)]
    counts = divider.counts_from_waves(bench_waves(stop, shifted), modulus, PERIOD, 1.2)
    assert list(counts) == [31, 31, 33, 29, 31]


def test_flat_fb_fails_the_count():
    print("a chain that never toggles fb fails")
    modulus = 30
    stop = (divider.START_PERIODS + divider.MEASURED_PERIODS + 0.5) * modulus
    waves = bench_waves(stop, [])
    with pytest.raises(WaveformError, match="does not toggle"):
        divider.counts_from_waves(waves, modulus, PERIOD, 1.2)
    with pytest.raises(WaveformError):
        divider.counts_from_waves(bench_waves(stop, [70.25, 100.25]), modulus, PERIOD, 1.2)


def test_low_point_is_three_percent_under_the_lowest_mode():
    assert divider.low_point("slow") == 5116e6
    assert divider.low_point("typ") == 5215e6
    assert divider.low_point("fast") == 5319e6
    assert divider.low_point("slow_cold") == 5101e6
    assert divider.low_point("fast_hot") == 5340e6
    assert divider.frequencies_at("typ") == (6.6e9, 6.2e9, 5215e6)
    with pytest.raises(ValueError):
        divider.low_point("hot")


def test_deck_leaves_the_clock_bias_and_ib_cml_free(tmp_path):
    ctx = divider.spice.Context("slow", 1.14, 125, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text, _ = divider.deck(ctx, 30, 6.2e9, set(), {"ib_cml": 0.63, "vmid": 0.6}, 0.15)
    ic = [line for line in text.splitlines() if line.startswith(".ic")]
    assert not any("ib_cml" in line or ".kp" in line or ".kn" in line for line in ic)
    assert any("v(vmid)=0.60000" in line for line in ic)
