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
