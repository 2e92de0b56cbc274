"""Window and threshold extraction of the leaves bench."""

import numpy as np
import pytest

from boltmodepll import leaves

VDD = 1.2
STEP = 1e-12


def clock(time, rises):
    """0 to VDD clock, 50 ps ramps, high for half a period after each rise."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / leaves.EDGE, 0, 1)
                           * np.clip((rise + leaves.PERIOD / 2 + leaves.EDGE - time) / leaves.EDGE, 0, 1))
    return VDD * value


def detector_run(skews, passes):
    """Reference, feedback with the given skews, and phase_ok set from passes in the middle of each cycle."""
    cycles = len(skews)
    time = np.arange(0, leaves.FIRST + (cycles + 1) * leaves.PERIOD, STEP)
    ref_rises = leaves.FIRST + leaves.PERIOD * np.arange(cycles + 1)
    fb_rises = ref_rises + np.array(list(skews) + [0.0])
    level = np.full_like(time, VDD)
    for index, good in enumerate(passes):
        if not good:
            start = ref_rises[index] + leaves.PERIOD / 2
            level[(time >= start) & (time < start + leaves.PERIOD)] = 0.0
    return time, clock(time, ref_rises), clock(time, fb_rises), level


def test_cycle_results_read_skew_and_level():
    skews = [0.0, 20e-12, -35e-12, 41e-12]
    passes = [True, True, False, True]
    print("four cycles, one bad one in the middle")
    measured, levels = leaves.cycle_results(*detector_run(skews, passes), VDD)
    assert np.allclose(measured, skews, atol=0.5e-12)
    assert list(levels) == passes


def test_cycle_results_reject_garbled_input():
    time, ref, fb, level = detector_run([0.0, 10e-12], [True, True])
    with pytest.raises(leaves.LeavesError):
        leaves.cycle_results(time, ref, fb, np.full_like(time, VDD / 2), VDD)
    with pytest.raises(leaves.LeavesError):
        leaves.cycle_results(time, ref, np.zeros_like(time), level, VDD)
    with pytest.raises(leaves.LeavesError):
        leaves.cycle_results(time[:100], ref[:100], fb[:100], level[:100], VDD)


def test_window_edge_on_both_signs():
    skews = np.array([20, 25, 30, 35, 40]) * 1e-12
    levels = [True, True, True, False, False]
    print("pass to 30 ps, fail from 35 ps")
    assert leaves.window_edge(skews, levels) == pytest.approx((30e-12, 35e-12))
    assert leaves.window_edge(-skews, levels) == pytest.approx((30e-12, 35e-12))


def test_window_edge_rejects_bad_sweeps():
    skews = np.array([20, 25, 30, 35]) * 1e-12
    with pytest.raises(leaves.LeavesError):
        leaves.window_edge(skews, [True] * 4)
    with pytest.raises(leaves.LeavesError):
        leaves.window_edge(skews, [False] * 4)
    with pytest.raises(leaves.LeavesError):
        leaves.window_edge(skews, [True, False, True, False])
    with pytest.raises(leaves.LeavesError):
        leaves.window_edge(skews[::-1], [True, True, False, False])
    with pytest.raises(leaves.LeavesError):
        leaves.window_edge(skews, [True, False])


def test_worst_window_in_both_orders():
    assert leaves.worst_window(41e-12, 38e-12) == pytest.approx(38e-12)
    assert leaves.worst_window(38e-12, 41e-12) == pytest.approx(38e-12)
    with pytest.raises(leaves.LeavesError):
        leaves.worst_window(-1e-12, 40e-12)
    with pytest.raises(leaves.LeavesError):
        leaves.worst_window(np.nan, 40e-12)


def test_hold_cycles_counts_the_low_run():
    assert leaves.hold_cycles([True, True, False, False, True, True], 2) == 2
    assert leaves.hold_cycles([True, False, True], 1) == 1
    with pytest.raises(leaves.LeavesError):
        leaves.hold_cycles([True, False, False], 1)
    with pytest.raises(leaves.LeavesError):
        leaves.hold_cycles([False, False, True], 1)
    with pytest.raises(leaves.LeavesError):
        leaves.hold_cycles([True, True], 5)


def ramp_run(lo, hi, hysteresis_lo, hysteresis_hi, capacitance):
    """Ramp of the vwin deck with ideal comparators and a pure capacitance on vctrl."""
    times, values = leaves.ramp_points(VDD)
    time = np.arange(0, times[-1] + leaves.RAMP_PAUSE, 1e-9)
    vctrl = np.interp(time, times, values)
    rising = np.gradient(vctrl, time) >= 0
    enabled = time > leaves.ENABLE_AT
    in_lo = np.where(rising, vctrl > lo, vctrl > lo - hysteresis_lo) & enabled
    in_hi = np.where(rising, vctrl < hi, vctrl < hi - hysteresis_hi) & enabled
    current = -capacitance * np.gradient(vctrl, time)
    supply = np.where(enabled, -18e-6, -3e-9)
    return {"time": time, "vctrl": vctrl, "in_lo": VDD * in_lo, "in_hi": VDD * in_hi, "ivctrl": current,
            "supply": supply}


def test_vwin_figures_known_answer():
    print("thresholds 0.355 and 0.795 V, 4 and 2 mV of hysteresis, 20 fF on vctrl")
    figures = leaves.vwin_figures(ramp_run(0.355, 0.795, 4e-3, 2e-3, 20e-15), VDD)
    assert figures["lo_v"] == pytest.approx(0.355, abs=0.3e-3)
    assert figures["hi_v"] == pytest.approx(0.795, abs=0.3e-3)
    assert figures["hysteresis_lo_v"] == pytest.approx(4e-3, abs=0.3e-3)
    assert figures["hysteresis_hi_v"] == pytest.approx(2e-3, abs=0.3e-3)
    assert figures["vctrl_cap_f"] == pytest.approx(20e-15, rel=0.02)
    assert figures["kick_c"] < 0.01e-15
    assert figures["supply_a"] == pytest.approx(18e-6)
    assert figures["off_a"] == pytest.approx(3e-9)


def test_vwin_figures_reject_swapped_or_stuck_outputs():
    data = ramp_run(0.355, 0.795, 0.0, 0.0, 20e-15)
    swapped = dict(data, in_lo=data["in_hi"], in_hi=data["in_lo"])
    with pytest.raises(leaves.LeavesError):
        leaves.vwin_figures(swapped, VDD)
    stuck = dict(data, in_lo=np.full_like(data["time"], VDD))
    with pytest.raises(leaves.LeavesError):
        leaves.vwin_figures(stuck, VDD)


def test_crossing_voltage_needs_one_crossing():
    time = np.linspace(0, 1e-6, 1001)
    vctrl = 0.2 + 0.6 * time / 1e-6
    output = VDD * ((vctrl > 0.4) & (vctrl < 0.6))
    assert leaves.crossing_voltage(time, vctrl, output, VDD, "rise", 0, 1e-6) == pytest.approx(0.4, abs=1e-3)
    assert leaves.crossing_voltage(time, vctrl, output, VDD, "fall", 0, 1e-6) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(leaves.LeavesError):
        leaves.crossing_voltage(time, vctrl, output, VDD, "both", 0, 1e-6)
    with pytest.raises(leaves.LeavesError):
        leaves.crossing_voltage(time, vctrl, np.zeros_like(time), VDD, "rise", 0, 1e-6)


def test_clock_pwl_rejects_crowded_edges():
    text = leaves.clock_pwl([1e-9, 6e-9], VDD, 12e-9)
    assert text.startswith("0.000000e+00 0.0000")
    with pytest.raises(leaves.LeavesError):
        leaves.clock_pwl([1e-9, 2e-9], VDD, 12e-9)
    with pytest.raises(leaves.LeavesError):
        leaves.clock_pwl([], VDD, 12e-9)


def test_static_thresholds_known_answer():
    vctrl = np.arange(0.2, 1.0, 0.25e-3)
    in_lo = VDD * (vctrl > 0.355)
    in_hi = VDD * (vctrl < 0.795)
    lo, hi = leaves.static_thresholds(vctrl, in_lo, in_hi, VDD)
    assert lo == pytest.approx(0.355, abs=0.3e-3)
    assert hi == pytest.approx(0.795, abs=0.3e-3)
    with pytest.raises(leaves.LeavesError):
        leaves.static_thresholds(vctrl, in_lo, np.zeros_like(vctrl), VDD)


def test_offsets_take_off_the_path_skew():
    offsets = leaves.lockdet_offsets(-1.0, [30e-12, 31e-12], path_skew=-1.4e-12)
    assert len(offsets) == leaves.SETTLE + 1 + leaves.RECOVER + 2
    assert offsets[leaves.SETTLE] == pytest.approx(-leaves.HOLD_SKEW)
    assert offsets[-2:] == pytest.approx([-28.6e-12, -29.6e-12])
    assert leaves.lockdet_offsets(1.0, [30e-12])[-1] == pytest.approx(30e-12)


def test_series_supply_puts_one_ohm_behind_lockdets_source():
    deck = "title\nvsupply vdd 0 1.1700\nvsupply_lockdet vdd_lockdet 0 1.1700\nxlockdet up dn ref ok vdd_lockdet 0 lockdet\n"
    print("the lockdet supply source moves to its own node, 1 ohm from lockdet's; nothing else changes")
    changed = leaves.series_supply(deck)
    assert "vsupply_lockdet vdd_lockdet_source 0 1.1700\nrsupply_lockdet vdd_lockdet_source vdd_lockdet 1\n" in changed
    assert "vsupply vdd 0 1.1700\n" in changed and "xlockdet up dn ref ok vdd_lockdet 0 lockdet" in changed
    with pytest.raises(leaves.LeavesError):
        leaves.series_supply("title\nvsupply vdd 0 1.2\n")


def test_a_stopped_lockdet_run_repeats_once_with_the_resistor(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from boltmodepll import spice
    decks, calls = [], []

    def run(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1 or "rsupply_lockdet" not in deck:
            raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(leaves.waves, "read_wrdata", lambda path, vectors: calls.append(path) or {})
    deck = "title\nvsupply_lockdet vdd_lockdet 0 1.1700\n"
    print("the first run stops, the repeat with 1 ohm behind the supply goes through")
    leaves.run_decks(SimpleNamespace(folder=tmp_path), {"lockdet_ref": deck}, workers=1)
    assert len(decks) == 2 and "rsupply_lockdet" in decks[1] and len(calls) == 1
    print("a repeat that stops as well stops the sweep")
    decks.clear()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decks.append(deck) or (_ for _ in ()).throw(
        spice.SimulationError("stopped")))
    with pytest.raises(spice.SimulationError):
        leaves.run_decks(SimpleNamespace(folder=tmp_path), {"lockdet_ref": deck}, workers=1)
    assert len(decks) == 2
