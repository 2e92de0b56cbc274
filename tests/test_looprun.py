"""Loop stage measurements and decks."""

import math
import pathlib
import sys
import types

import numpy as np
import pytest

import boltmodepll
from boltmodepll import looprun, phase, spice, tuning, waves

PERIOD = 5e-9
F0 = 6e9

# Fit filled in by hand with the typical figures of doc/loop.md's lock_tr runs (mode 1, lock
# near 0.669 V, about 0.9 GHz/V) and a round divider delay.
HAND_FIT = types.SimpleNamespace(
    corner="typ", vdd=1.2, vmid_V=0.552, cvar_F=1.1e-12, div_delay_s=400e-12,
    curves={1: [(0.25, 5.6014e9), (0.4125, 5.7321e9), (0.575, 5.9094e9), (0.7375, 6.0533e9), (0.90, 6.1209e9)]})


def square(duties, period=1e-9, low=0.0, high=1.2):
    """Square wave with one duty per period and linear 10 ps edges."""
    time, value = [], []
    for index, duty in enumerate(duties):
        start = index * period
        edge = 10e-12
        time += [start, start + edge, start + duty * period, start + duty * period + edge]
        value += [low, high, high, low]
    time.append(len(duties) * period)
    value.append(low)
    return np.array(time), np.array(value)


# duty

def test_duty_known_answer():
    print("duty of a 40% square wave at its mid level")
    time, value = square([0.4] * 6)
    duty = looprun.duty_worst(time, value, 0.6, 0.0, 6e-9)
    assert duty == pytest.approx(40.0, abs=0.05)


def test_duty_picks_furthest_from_half_in_both_orders():
    print("duties 48, 43 and 55% in both orders")
    for duties in ([0.48, 0.43, 0.55, 0.5], [0.55, 0.43, 0.48, 0.5], [0.5, 0.57, 0.45, 0.5]):
        time, value = square(duties)
        expected = 100 * max(duties[:-1], key=lambda duty: abs(duty - 0.5))
        assert looprun.duty_worst(time, value, 0.6, 0.0, 4e-9) == pytest.approx(expected, abs=0.05)


def test_duty_rejects_bad_input():
    time, value = square([0.4] * 3)
    with pytest.raises(waves.WaveformError):
        looprun.duty_worst(time, value, 2.0, 0.0, 3e-9)
    with pytest.raises(waves.WaveformError):
        looprun.duty_worst(time, value, 0.6, 0.0, 5e-9)
    value[3] = np.nan
    with pytest.raises(waves.WaveformError):
        looprun.duty_worst(time, value, 0.6, 0.0, 3e-9)


# swing

def test_swing_known_answer_and_worst_period():
    print("sine from 0.2 to 1.0 V on 1.2 V, then one period shrunk, in both orders")
    time = np.linspace(0, 10 / F0, 4001)
    value = 0.6 + 0.4 * np.sin(2 * math.pi * F0 * time)
    assert looprun.swing_share(time, value, 1.2, 0, 10 / F0, 1 / F0) == pytest.approx(66.67, abs=0.1)
    for shrunk in (1, 8):
        scaled = value.copy()
        inside = (time >= shrunk / F0) & (time < (shrunk + 1) / F0)
        scaled[inside] = 0.6 + 0.2 * np.sin(2 * math.pi * F0 * time[inside])
        assert looprun.swing_share(time, scaled, 1.2, 0, 10 / F0, 1 / F0) == pytest.approx(33.33, abs=0.1)


def test_swing_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(waves.WaveformError):
        looprun.swing_share(time, np.ones(11), 1.2, 0, 1e-9, 1 / F0)
    with pytest.raises(waves.WaveformError):
        looprun.swing_share(time, np.ones(10), 1.2, 0, 1e-9, 1e-10)
    with pytest.raises(waves.WaveformError):
        looprun.swing_share(time, np.ones(11), 0.0, 0, 1e-9, 1e-10)


# deterministic jitter

def test_edge_deviation_known_answer():
    print("edges on a line with a 1 ps bump, and with a frequency offset alone")
    edges = 1 / F0 * np.arange(301) * 1.001
    assert looprun.edge_deviation_pp(edges) == pytest.approx(0, abs=1e-16)
    bumped = edges.copy()
    bumped[150] += 1e-12
    assert looprun.edge_deviation_pp(bumped) == pytest.approx(1e-12, rel=0.02)
    bumped[40] -= 1e-12
    assert looprun.edge_deviation_pp(bumped) == pytest.approx(2e-12, rel=0.02)


def test_edge_deviation_rejects_bad_input():
    with pytest.raises(waves.WaveformError):
        looprun.edge_deviation_pp([1e-9, 2e-9])
    with pytest.raises(waves.WaveformError):
        looprun.edge_deviation_pp([1e-9, 3e-9, 2e-9, 4e-9])
    with pytest.raises(waves.WaveformError):
        looprun.edge_deviation_pp([1e-9, np.nan, 3e-9])


# count

def test_count_error_right_and_wrong_counts():
    print("30 oscillator edges per reference period, then one lost and one extra")
    ref = 0.3e-12 + PERIOD * np.arange(11)
    osc = np.arange(330) / F0
    worst, counts = looprun.count_error(ref, osc, 30)
    assert worst == 0 and np.all(counts == 30)
    worst, _ = looprun.count_error(ref, osc, 29)
    assert worst == 1
    lost = np.delete(osc, 95)
    worst, counts = looprun.count_error(ref, lost, 30)
    assert worst == 1 and counts[3] == 29
    extra = np.sort(np.append(osc, 2.4e-9 + 0.5 / F0 + 1e-13))
    worst, counts = looprun.count_error(ref, extra, 30)
    assert worst == 1 and counts[0] == 31


def test_count_error_rejects_short_record():
    ref = PERIOD * np.arange(11)
    with pytest.raises(phase.PhaseError):
        looprun.count_error(ref, np.arange(100) / F0, 30)


# correction

def test_correction_sign_and_size():
    print("vctrl rising 1 mV a reference period, with positive and negative gain")
    first = 20e-9
    time = np.linspace(0, 80e-9, 8001)
    vctrl = 0.669 + 1e-3 * (time - first) / PERIOD
    move = looprun.correction(time, vctrl, first, 10, 0.9e9)
    assert move == pytest.approx(10e-3, rel=1e-3)
    assert looprun.correction(time, vctrl, first, 10, -0.9e9) == pytest.approx(-10e-3, rel=1e-3)
    assert looprun.correction(time, 2 * 0.669 - vctrl, first, 10, 0.9e9) == pytest.approx(-10e-3, rel=1e-3)


def test_correction_rejects_bad_input():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(waves.WaveformError):
        looprun.correction(time, np.ones(401), 20e-9, 10, 0.9e9)
    with pytest.raises(waves.WaveformError):
        looprun.correction(time, np.ones(401), 2e-9, 1, 0.0)


# power

def test_power_known_answer_and_sign():
    print("10 mA with a 20 mA pulse a fifth of the time, from 1.2 V")
    time = np.linspace(0, 10e-9, 10001)
    current = -10e-3 - 20e-3 * ((time % 2e-9) < 0.4e-9)
    assert looprun.average_power(time, current, 1.2, 0, 10e-9) == pytest.approx(1.2 * 14e-3, rel=0.01)
    with pytest.raises(waves.WaveformError):
        looprun.average_power(time, -current, 1.2, 0, 10e-9)
    with pytest.raises(waves.WaveformError):
        looprun.average_power(time, current, 1.2, 0, 20e-9)
    current[5] = np.inf
    with pytest.raises(waves.WaveformError):
        looprun.average_power(time, current, 1.2, 0, 10e-9)


# ripple at twice the oscillator frequency

def test_harmonic_amplitude_known_answer():
    print("5 mV at 12 GHz on a ramp with 10 mV at 200 MHz")
    time = np.sort(np.random.default_rng(1).uniform(0, 20e-9, 20000))
    value = (0.669 + 1e5 * time + 10e-3 * np.sin(2 * math.pi * 200e6 * time)
             + 5e-3 * np.cos(2 * math.pi * 2 * F0 * time + 0.7))
    assert looprun.harmonic_amplitude(time, value, 2 * F0, 1e-9, 4.5e-9) == pytest.approx(5e-3, rel=0.03)
    assert looprun.harmonic_amplitude(time, value, F0, 1e-9, 4.5e-9) < 0.3e-3


def test_ripple_takes_largest_window_in_both_orders():
    print("3 mV in one reference period and 6 mV in the next, both orders")
    time = np.linspace(0, 10e-9, 20001)
    for first, second in ((3e-3, 6e-3), (6e-3, 3e-3)):
        amplitude = np.where(time < PERIOD, first, second)
        value = 0.6 + amplitude * np.sin(2 * math.pi * 2 * F0 * time)
        assert looprun.ripple(time, value, 2 * F0, [0.0, PERIOD]) == pytest.approx(6e-3, rel=0.02)


def test_ripple_rejects_bad_input():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(waves.WaveformError):
        looprun.ripple(time, np.zeros(2001), 2 * F0, [])
    with pytest.raises(waves.WaveformError):
        looprun.ripple(time, np.zeros(2001), 2 * F0, [8e-9])
    with pytest.raises(waves.WaveformError):
        looprun.harmonic_amplitude(time, np.zeros(2001), -1.0, 0, 5e-9)


# model against transistors

def decay(tau, peak=250e-12, start_in_lock=0):
    t = PERIOD * np.arange(-start_in_lock, 300)
    error = np.where(t >= 0, peak * np.exp(-np.maximum(t, 0) / tau), 0.0)
    return t, error


def test_step_figures_known_answer():
    print("250 ps decaying with 100 ns, from the step and from a start in lock, either sign")
    peak, settle = looprun.step_figures(*decay(100e-9))
    assert peak == pytest.approx(250e-12)
    assert settle == pytest.approx(325e-9)
    t, error = decay(100e-9, start_in_lock=5)
    assert looprun.step_figures(t + 1e-6, -error) == pytest.approx((250e-12, 325e-9))


def test_agreement_known_answer_in_both_orders():
    print("settling 325 against 390 ns, peaks 250 against 300 and 275 ps (settling 345 and 335 ns)")
    slow = decay(120e-9)
    fast = decay(100e-9)
    percent, _ = looprun.agreement(fast, slow)
    assert percent == pytest.approx(100 * 65 / 325, rel=1e-6)
    percent, _ = looprun.agreement(slow, fast)
    assert percent == pytest.approx(100 * 65 / 390, rel=1e-6)
    percent, _ = looprun.agreement(fast, decay(100e-9, peak=300e-12))
    assert percent == pytest.approx(20.0, rel=1e-6)
    percent, _ = looprun.agreement(fast, decay(100e-9, peak=275e-12))
    assert percent == pytest.approx(10.0, rel=1e-6)


def test_agreement_follows_a_static_skew_of_one_ps():
    print("model tail shifted by +1 and -1 ps: settling moves to the 5 ns edge after 100 ns ln(250/9) or ln(250/11)")
    transistor = decay(100e-9)
    t, error = transistor
    base = 5e-9 * np.ceil(100e-9 * np.log(25) / 5e-9)
    for shift, remaining in ((1e-12, 9e-12), (-1e-12, 11e-12)):
        model = (t, np.where(t >= 0, error + shift, 0.0))
        moved = 5e-9 * np.ceil(100e-9 * np.log(250e-12 / remaining) / 5e-9)
        percent, _ = looprun.agreement(transistor, model)
        assert percent == pytest.approx(100 * abs(moved - base) / base, rel=1e-6)
        assert percent > 2.0
        assert looprun.settled_error(*model) == pytest.approx(shift, abs=1e-15)
    assert looprun.settled_error(*transistor) == pytest.approx(0.0, abs=1e-13)


def test_model_cut_to_the_transistor_span():
    print("a model record twice as long, stepped 10 ns later, is cut at the transistor record's span")
    t, error = decay(100e-9)
    model_t = np.arange(t[0], t[0] + 2 * (t[-1] - t[0]), 5e-9) + 10e-9
    model_error = np.interp(model_t - 10e-9, t, error, right=3e-12)
    cut_t, cut_error = looprun.same_span((model_t, model_error), (t, error))
    assert cut_t[-1] == pytest.approx(t[-1] + 10e-9, abs=1e-12)
    assert looprun.settled_error(cut_t, cut_error) == pytest.approx(looprun.settled_error(t, error), abs=1e-15)
    assert looprun.settled_error(model_t, model_error) == pytest.approx(3e-12, abs=1e-15)
    with pytest.raises(phase.PhaseError):
        looprun.same_span((model_t, np.zeros_like(model_t)), (t, error))


def test_settled_error_rejects_a_short_or_garbled_record():
    t, error = decay(100e-9)
    with pytest.raises(phase.PhaseError):
        looprun.settled_error(t[:40], error[:40])
    garbled = error.copy()
    garbled[-1] = np.nan
    with pytest.raises(phase.PhaseError):
        looprun.settled_error(t, garbled)


def test_agreement_rejects_missing_step_or_unsettled_record():
    fast = decay(100e-9)
    with pytest.raises(phase.PhaseError):
        looprun.agreement(fast, (fast[0], np.zeros_like(fast[1])))
    with pytest.raises(phase.PhaseError):
        looprun.agreement(fast, (fast[0][:80], fast[1][:80]))
    garbled = fast[1].copy()
    garbled[3] = np.nan
    with pytest.raises(phase.PhaseError):
        looprun.agreement(fast, (fast[0], garbled))


# fitted deck

def test_tuning_table_samples_and_extends():
    print("mode 1 curve as a 25-point table and as an ngspice function")
    points = HAND_FIT.curves[1]
    table = looprun.tuning_table(points)
    curve = tuning.TuningCurve(points)
    assert len(table) == 27
    assert table[1] == pytest.approx((0.25, 5.6014e9)) and table[-2] == pytest.approx((0.9, 6.1209e9))
    assert table[0][0] == pytest.approx(-0.05) and table[-1][0] == pytest.approx(1.2)
    slope = (table[2][1] - table[1][1]) / (table[2][0] - table[1][0])
    assert table[0][1] == pytest.approx(5.6014e9 - 0.3 * slope)
    for vctrl in (0.4125, 0.575, 0.669):
        assert looprun.table_frequency(table, vctrl) == pytest.approx(curve.frequency(vctrl), abs=0.5e6)
    text = looprun.tuning_function(table)
    assert ".func tuning(x) = pwl(x, -0.050000, " in text
    with pytest.raises(tuning.TuningError):
        looprun.tuning_table([(0.3, 6e9), (0.5, 5.9e9), (0.7, 6.1e9)])


def test_code_nodes():
    assert looprun.code_nodes(10) == "static_high static_low static_high static_low"
    assert looprun.code_nodes(1) == "static_low static_low static_low static_high"
    for code in (0, 16):
        with pytest.raises(looprun.LoopError):
            looprun.code_nodes(code)


def test_fitted_deck_carries_the_fit(tmp_path):
    print("fitted deck at code 10 and 0.669 V")
    (tmp_path / "cells.spice").write_text(LOCKDET)
    context = spice.Context("typ", 1.2, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    bench = looprun.FittedBench(context, 30, 10, looprun.tuning_table(HAND_FIT.curves[1]), 1.1e-12, 400e-12)
    deck = bench.deck("pre", 0.669, 54e-9, "vref ref_src 0 0", ".control\n.endc", hold_release=25e-9)
    assert (tmp_path / "tuning.spice").read_text().startswith("* Fitted tuning curve")
    assert ("xpll ref_in clk fbclk vctrl static_high static_high static_low static_high static_low hold "
            "static_low vdd 0 fitted_loop") in deck
    assert "cvar=1.10000e-12 delay=4.00000e-10" in deck
    assert ".ic v(xpll.xlpf.vz)=0.66900 v(vctrl)=0.66900 v(xpll.excess)=0" in deck
    assert "2.500000e-08" in deck
    assert f".include {looprun.FITTED_SPICE}" in deck
    assert f".include {tmp_path / 'lockdet_inputs.spice'}" in deck
    assert (tmp_path / "lockdet_inputs.spice").read_text().count("XMPA_in") == 1


def detector(up_rise, dn_rise, width=200e-12):
    time = np.linspace(0, 10e-9, 10001)
    reset = max(up_rise, dn_rise) + width
    up = np.where((time >= up_rise) & (time < reset), 1.2, 0.0)
    dn = np.where((time >= dn_rise) & (time < reset), 1.2, 0.0)
    return {"time": time, "up": up, "dn": dn}


def test_step_check_on_edges():
    print("up 280 ps after a step at 5 ns and 250 ps before dn; then dn first, then up already high")
    looprun.check_step_edges(detector(5.28e-9, 5.53e-9), 5e-9, 0.6)
    with pytest.raises(phase.PhaseError):
        looprun.check_step_edges(detector(5.53e-9, 5.28e-9), 5e-9, 0.6)
    with pytest.raises(phase.PhaseError):
        looprun.check_step_edges(detector(5.28e-9, 5.33e-9), 5e-9, 0.6)
    with pytest.raises(phase.PhaseError):
        looprun.check_step_edges(detector(4.9e-9, 5.2e-9), 5e-9, 0.6)
    with pytest.raises(phase.PhaseError):
        looprun.check_step_edges(detector(7.0e-9, 7.3e-9), 5e-9, 0.6)


def test_cycle_plan_in_lock_and_behind():
    print("feedback every 5.001 ns, 60 ps reference path, in lock and 20 ps behind")
    aligned = looprun.lock_tr.ALIGNED_CYCLES
    fb = 40e-9 + 5.001e-9 * np.arange(aligned + 1)
    t_step, rises = looprun.lock_tr.reference_plan(fb, 60e-12, after=100e-9)
    first, edges = looprun.cycle_plan(t_step, rises, 0.0)
    assert first == pytest.approx(fb[-1], abs=1e-15)
    assert np.allclose(edges[:aligned + 1], fb - 60e-12, rtol=0, atol=1e-15)
    assert np.allclose(np.diff(edges[aligned:]), PERIOD, rtol=0, atol=1e-15)
    assert edges.size == aligned + looprun.CYCLES + 2
    first, edges = looprun.cycle_plan(t_step, rises, 20e-12)
    assert first == pytest.approx(fb[-1] - 20e-12, abs=1e-15)
    assert edges[aligned - 1] == pytest.approx(fb[-2] - 60e-12, abs=1e-15)
    assert edges[aligned] == pytest.approx(fb[-1] - 80e-12, abs=1e-15)
    with pytest.raises(phase.PhaseError):
        looprun.cycle_plan(t_step, rises[:3], 0.0)


def test_start_voltage_moves_against_the_error():
    print("20 MHz slow at 0.8 GHz/V moves the start up 25 mV; 0.5 MHz stays")
    assert looprun.start_voltage(0.65, -20e6, 0.8e9) == pytest.approx(0.675)
    assert looprun.start_voltage(0.65, 20e6, 0.8e9) == pytest.approx(0.625)
    assert looprun.start_voltage(0.65, -20e6, -0.8e9) == pytest.approx(0.625)
    assert looprun.start_voltage(0.65, 0.5e6, 0.8e9) == 0.65
    with pytest.raises(looprun.LoopError):
        looprun.start_voltage(0.65, 5e6, 0.0)


def test_check_start():
    t = 20e-9 + PERIOD * np.arange(5)
    error = np.array([20.5e-12, 19e-12, 15e-12, 10e-12, 8e-12])
    assert looprun.check_start(t, error, 20e-9, 20e-12) == pytest.approx(20.5e-12)
    with pytest.raises(phase.PhaseError):
        looprun.check_start(t, error, 20e-9, 0.0)
    with pytest.raises(phase.PhaseError):
        looprun.check_start(t, error, 60e-9, 20e-12)


# the stage as benches/model.py calls it

@pytest.fixture
def staged(monkeypatch):
    """run() with the simulations replaced by canned results and a hand-written fit module."""
    calls = {}
    fitting = types.SimpleNamespace(
        choose_mode=lambda fit, n: 1,
        lock_voltage=lambda fit, mode, n: 0.669,
        gain=lambda fit, mode, vctrl: 0.911e9,
        count_reading=lambda fit, mode, n: 250,
        trim_code=lambda fit, n, count, mode=None: calls.setdefault("trim", (count, mode)) and 10,
        params_file=lambda fit, path: pathlib.Path(path).write_text("ref_hz 200e6\n"))
    monkeypatch.setattr(boltmodepll, "fit", fitting, raising=False)
    monkeypatch.setitem(sys.modules, "boltmodepll.fit", fitting)

    def settling(context, n, mode, vlock, code, table, cvar, delay):
        calls["settling"] = (n, mode, vlock, code, cvar, delay)
        return {"settle_ns": 325.0}, decay(100e-9)

    monkeypatch.setattr(looprun, "settling_run", settling)
    monkeypatch.setattr(looprun, "cycles_runs", lambda context, n, mode, vlock, code, gain: {"count_error": 0})
    return calls


def test_run_compares_with_the_model(staged, tmp_path, monkeypatch):
    print("stage with a model step settling 10% slower")
    requests = []
    svmodel = types.SimpleNamespace(run=lambda params, scenario, n, folder, **options: requests.append(
        (scenario, n, options)) or {"time_s": decay(110e-9)[0], "error_s": decay(110e-9)[1]})
    monkeypatch.setattr(boltmodepll, "svmodel", svmodel, raising=False)
    monkeypatch.setitem(sys.modules, "boltmodepll.svmodel", svmodel)
    context = spice.Context("typ", 1.2, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    figures = looprun.run(context, HAND_FIT, 30)
    assert staged["settling"] == (30, 1, 0.669, 10, 1.1e-12, 400e-12)
    assert staged["trim"] == (250, 1)
    assert requests == [("step", 30, {"mode": 1, "code": 10, "vctrl": 0.669, "error_s": 250e-12})]
    assert figures["agreement_pct"] == pytest.approx(100 * (355 - 325) / 325, rel=1e-6)
    assert figures["settle_ns"] == 325.0 and figures["count_error"] == 0


def test_run_fails_without_the_model(staged, tmp_path, monkeypatch):
    print("stage without the real-number model keeps its figures and fails")
    monkeypatch.delattr(boltmodepll, "svmodel", raising=False)
    monkeypatch.setitem(sys.modules, "boltmodepll.svmodel", None)
    context = spice.Context("typ", 1.2, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(looprun.LoopError) as failure:
        looprun.run(context, HAND_FIT, 30)
    assert "agreement_pct" not in failure.value.figures
    assert failure.value.figures["settle_ns"] == 325.0


def test_run_goes_on_after_a_failed_settling_run(staged, tmp_path, monkeypatch):
    print("stage whose settling run never settles still runs the ten cycles, then fails")

    def unsettled(*arguments):
        raise phase.PhaseError("never settled")

    monkeypatch.setattr(looprun, "settling_run", unsettled)
    context = spice.Context("typ", 1.2, 27, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(looprun.LoopError, match="settling run: never settled") as failure:
        looprun.run(context, HAND_FIT, 30)
    assert failure.value.figures["count_error"] == 0
    assert "settle_ns" not in failure.value.figures and "agreement_pct" not in failure.value.figures


LOCKDET = """* lockdet
.subckt lockdet up dn ref phase_ok vdd vss
XMPA pa up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPB nx dn pa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNA nx up vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1
XMNK k nx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNR refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCW1 pa vss cparasitic C=2f
XCW2 k vss cparasitic C=2f
.ends
"""


def test_lockdet_inputs_keeps_the_input_devices(tmp_path):
    print("lockdet's devices with gates on up, dn and ref, sizes and shared nets kept")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LOCKDET)
    text = looprun.lockdet_inputs(netlist)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == ["XMPA_in pa up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1",
                     "XMPB_in nx dn pa vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1",
                     "XMNA_in nx up vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 m=1",
                     "XMNR_in refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                     "XCW1_in pa vss cparasitic C=2f"]
    assert ".subckt lockdet_inputs up dn ref vdd vss" in text


def test_lockdet_inputs_rejects_a_missing_or_garbled_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LOCKDET.replace("lockdet up dn ref", "other up dn ref"))
    with pytest.raises(looprun.LoopError):
        looprun.lockdet_inputs(netlist)
    netlist.write_text(LOCKDET.replace("up dn ref phase_ok", "up dn refin phase_ok"))
    with pytest.raises(looprun.LoopError):
        looprun.lockdet_inputs(netlist)
    netlist.write_text(LOCKDET.replace(" up ", " a ").replace(" dn ", " b ").replace(" ref ", " c "))
    with pytest.raises(looprun.LoopError):
        looprun.lockdet_inputs(netlist)
