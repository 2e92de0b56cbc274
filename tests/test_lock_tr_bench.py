"""Reference plan of the lock bench."""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from boltmodepll import phase

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lock_tr_bench", ROOT / "benches" / "lock_tr.py")
lock_tr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_tr)

FEEDBACK_PERIOD = 5.001e-9


def feedback(count=lock_tr.ALIGNED_CYCLES + 1):
    return 40e-9 + FEEDBACK_PERIOD * np.arange(count)


def test_plan_aligns_then_leads():
    print("feedback every 5.001 ns, 60 ps reference path, 20 ns after the step")
    fb = feedback()
    t_step, rises = lock_tr.reference_plan(fb, 60e-12, after=20e-9)
    aligned = lock_tr.ALIGNED_CYCLES
    assert t_step == pytest.approx(fb[-1] - 250e-12, abs=1e-15)
    assert np.allclose(rises[:aligned], fb[:-1] - 60e-12, rtol=0, atol=1e-15)
    assert rises[aligned] == pytest.approx(fb[-1] - 250e-12 - 60e-12, abs=1e-15)
    assert np.allclose(np.diff(rises[aligned:]), 5e-9, rtol=0, atol=1e-15)
    assert rises.size == aligned + 5


def test_plan_rejects_bad_edges():
    with pytest.raises(phase.PhaseError):
        lock_tr.reference_plan(feedback(lock_tr.ALIGNED_CYCLES), 60e-12)
    with pytest.raises(phase.PhaseError):
        lock_tr.reference_plan(feedback()[::-1], 60e-12)
    fb = feedback()
    fb[2] = np.nan
    with pytest.raises(phase.PhaseError):
        lock_tr.reference_plan(fb, 60e-12)
    with pytest.raises(phase.PhaseError):
        lock_tr.reference_plan(feedback(), -1e-12)


def test_pwl_edges_centred_on_rises():
    rises = np.array([10e-9, 15e-9, 19.75e-9])
    text = lock_tr.pwl_reference(rises)
    pairs = re.findall(r"(\d\.\d+e[+-]\d+) (0|\{vdd\})(?=\s)", text)
    times = np.array([float(time) for time, _ in pairs])
    levels = [level for _, level in pairs]
    print(f"{len(pairs)} points for {rises.size} edges")
    assert text.startswith("vref ref_src 0 pwl(")
    assert np.all(np.diff(times) > 0)
    assert len(pairs) == 1 + 4 * rises.size
    starts = [index for index in range(1, len(levels)) if levels[index - 1] == "0" and levels[index] == "{vdd}"]
    middles = np.array([(times[index - 1] + times[index]) / 2 for index in starts])
    assert np.allclose(middles, rises, rtol=0, atol=1e-15)
    assert times[starts[0]] - times[starts[0] - 1] == pytest.approx(50e-12)


def test_pwl_rejects_crowded_edges():
    with pytest.raises(phase.PhaseError):
        lock_tr.pwl_reference([10e-9, 11e-9])
    with pytest.raises(phase.PhaseError):
        lock_tr.pwl_reference([])
    with pytest.raises(phase.PhaseError):
        lock_tr.pwl_reference([10e-9, np.inf])


def test_figures_from_rusage():
    answer = "Total analysis time (seconds) = 112.758\nTransient timepoints = 357530\n"
    assert lock_tr.cpu_seconds(answer) == pytest.approx(112.758)
    assert lock_tr.time_points(answer) == 357530
    with pytest.raises(lock_tr.spice.SimulationError):
        lock_tr.cpu_seconds("Total analysis time = soon")
    with pytest.raises(lock_tr.spice.SimulationError):
        lock_tr.time_points("")


def test_trimmed_code_follows_the_count_at_vmid():
    print("a curve that sits on target at vmid, then one 2% low")
    line = lock_tr.fit.rtl_trim_line()
    vdd = 1.2
    vmid = lock_tr.VMID_SHARE * vdd
    for share, count in ((1.0, 256), (0.98, 251)):
        f_vmid = share * 30 * lock_tr.REFERENCE
        curve = lock_tr.tuning.TuningCurve([(0.25, f_vmid - 0.3e9), (vmid, f_vmid), (0.9, f_vmid + 0.35e9)])
        assert lock_tr.trimmed_code(curve, 1, 30, vdd) == lock_tr.fit.trim_rule(line, 1, 30, count)



def pre_runs(monkeypatch, frequency):
    """Replace the pre-run by an oscillator curve; return the voltages it was started at."""
    starts = []

    def align(bench, mode, vlock, half, name="pre"):
        starts.append(vlock)
        return 10e-9, np.array([5e-9]), frequency(vlock)

    monkeypatch.setattr(lock_tr, "align", align)
    return starts


def test_pre_runs_repeat_until_close(monkeypatch):
    print("oscillator 1.4 GHz/V at the lock point, sweep gain 1.0 GHz/V, start 8.3 MHz low")
    target = 6.0e9
    starts = pre_runs(monkeypatch, lambda v: target - 8.3e6 + 1.4e9 * (v - 0.7) + 2e9 * (v - 0.7) ** 2)
    vlock, _, _, start = lock_tr.settle_start(None, 1, 0.7, 1.0e9, target, 0.6)
    assert abs(start - target) <= lock_tr.START_TOLERANCE
    assert len(starts) >= 3
    assert vlock == starts[-1]
    assert vlock > 0.7


def test_pre_runs_stop_at_their_count(monkeypatch):
    print("oscillator that never moves: the bench must fail after its pre-runs")
    starts = pre_runs(monkeypatch, lambda v: 5.99e9)
    with pytest.raises(phase.PhaseError):
        lock_tr.settle_start(None, 1, 0.7, 1.0e9, 6.0e9, 0.6)
    assert len(starts) == lock_tr.PRE_RUNS


def test_first_close_pre_run_is_kept(monkeypatch):
    starts = pre_runs(monkeypatch, lambda v: 6.0e9 + 0.2e6)
    vlock, _, _, start = lock_tr.settle_start(None, 1, 0.65, 1.0e9, 6.0e9, 0.6)
    assert starts == [0.65] and vlock == 0.65 and start == 6.0e9 + 0.2e6
