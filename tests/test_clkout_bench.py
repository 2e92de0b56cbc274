"""Settling time of the output buffer bench."""

import importlib.util
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("clkout_bench", ROOT / "benches" / "clkout.py")
clkout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clkout)

PERIOD = 1 / 6e9


def clock(duty_at):
    """6 GHz clock with 10 ps linear edges whose duty in percent follows duty_at(t)."""
    corners_t, corners_v = [], []
    for begin in np.arange(0, clkout.STOP, PERIOD):
        fall = begin + PERIOD * duty_at(begin) / 100
        corners_t += [begin, begin + 10e-12, fall, fall + 10e-12]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, clkout.STOP, 1e-12)
    return time, np.interp(time, corners_t, corners_v)


def test_settles_where_the_duty_stops_moving():
    print("duty 30% until 12 ns, then 50%: settled by 13 ns")
    time, value = clock(lambda t: 30.0 if t < 12e-9 else 50.0)
    settled = clkout.settle_time(time, value, 0.6, PERIOD)
    assert 11.5e-9 <= settled <= 13.5e-9


def test_steady_clock_settles_at_once():
    time, value = clock(lambda t: 50.0)
    assert clkout.settle_time(time, value, 0.6, PERIOD) == 0.0


def test_late_step_is_not_missed():
    print("duty 50% until 30 ns, then 56%: settling after 30 ns, not before")
    time, value = clock(lambda t: 50.0 if t < 30e-9 else 56.0)
    assert clkout.settle_time(time, value, 0.6, PERIOD) >= 30e-9


def test_mean_duty_averages_the_periods():
    print("duty alternating 48% and 54%: mean 51%")
    time, value = clock(lambda t: 48.0 if round(t / PERIOD) % 2 else 54.0)
    mean = clkout.duty_mean(time, value, 0.6, 10e-9, 30e-9)
    assert abs(mean - 51.0) < 0.1


def test_buffer_figures_read_a_known_load():
    print("50 fF on ckp, 30 fF on ckn, ckp 2 ps ahead: capacitances, amplitudes and lead")
    frequency = 6e9
    omega = 2 * np.pi * frequency
    time = np.linspace(0, 40e-9, 80001)
    lead = 2e-12
    data = {"time": time,
            "ckp": 0.65 + 0.30 * np.sin(omega * (time + lead)),
            "ckn": 0.65 - 0.25 * np.sin(omega * time)}
    data["vsense_p"] = 50e-15 * 0.30 * omega * np.cos(omega * (time + lead))
    data["vsense_n"] = -30e-15 * 0.25 * omega * np.cos(omega * time)
    figures = clkout.buffer_figures(data, frequency, 35e-9, 40e-9)
    assert abs(figures["cin_p_ff"] - 50) < 0.5
    assert abs(figures["cin_n_ff"] - 30) < 0.5
    assert abs(figures["buf_amp_p_mv"] - 300) < 1
    assert abs(figures["buf_amp_n_mv"] - 250) < 1
    assert abs(figures["buf_cm_v"] - 0.65) < 1e-3
    assert abs(figures["buf_skew_ps"] - 2.0) < 0.05
