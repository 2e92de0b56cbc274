"""Model and loop bench figures."""

import dataclasses
import importlib.util
import math
import pathlib
import sys
import types

import numpy as np
import pytest

from boltmodepll import budget, fit, loopmodel

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

TABLE = fit.Table(f0=(67, 83, 117), gain0=(96, 100, 131), slope=(0, 26, 0), span_up=174, span_down=151,
                  reserve=53)
SAVED_FITS = ROOT / "tests" / "cases" / "trim"
CORNERS = ("typ", "slow", "fast", "slow_cold", "fast_hot", "typ_hot", "fast_hot_mid", "fast_hot_high", "typ_hot_1v14",
           "typ_hot_1v17", "typ_120c")
# the trim before each side of vmid had a gain0 of its own
SHARED_LINE = fit.TrimLine(gain0_up=(178, 130, 96), gain0_down=(178, 130, 96), up=(-308, -168, 0), down=(0, 20, 0))
# the trim before mode 1 had a far line
TWO_SIDED_LINE = fit.TrimLine(gain0_up=(175, 141, 114), gain0_down=(175, 98, 114), up=(-188, -92, 0), down=(0, 24, -4))


def straight_fit(ends=None, charge_ratio=1.0, **changes):
    """Straight tuning curves over the window and a 5 uA-a-code pump.

    Each lock point's own runs give the curve's gain and charge_ratio times the DC current at code 8.
    """
    ends = ends or {0: (5.40e9, 5.90e9), 1: (5.60e9, 6.12e9), 2: (5.95e9, 6.63e9)}
    voltages = np.linspace(0.25, 0.90, 6)
    curves = {m: [(v, low + (high - low) * (v - 0.25) / 0.65) for v in voltages] for m, (low, high) in ends.items()}
    current = {code: 5e-6 * code for code in fit.CODES}
    values = dict(corner="typ", vdd=1.2, temp=27.0, curves=curves, cvar_F=1.1e-12, r3_ohm=995.0, pump_boost=0.0, cload_F=0.0, div_delay_s=230e-12,
                  div_fmax_Hz=7.0e9, icp_up_A=current, icp_dn_A=current, leak_A=0.0, pfd_reset_s=190e-12,
                  pfd_offset_s=0.0, lockdet_window_s=230e-12, vwin_lo_V=0.355, vwin_hi_V=0.795, vmid_V=0.552,
                  r1_ohm=11e3, c1_F=33e-12, c2_F=0.4e-12, bias_start_s=63e-9, icp_vctrl_V=0.65)
    values.update(changes)
    result = fit.Fit(**values)
    for n in (29, 30):
        for mode in fit.MODES:
            vctrl = fit.lock_voltage(result, mode, n)
            if vctrl is not None:
                local = {"vctrl_V": vctrl, "gain_Hz_per_V": fit.gain(result, mode, vctrl), "code": 8,
                         "charge_A": charge_ratio * current[8]}
                result.lock_points[f"{n}/{mode}"] = {"vctrl_V": vctrl, "cvar_F": 1.1e-12, "icp_up_A": dict(current),
                                                     "icp_dn_A": dict(current), "local": local}
    return result


def test_stage_is_required():
    print("--stage model, loop or budget, nothing else")
    assert bench.parse_arguments(["--stage", "loop"]).stage == "loop"
    assert bench.parse_arguments(["--stage", "budget"]).stage == "budget"
    for argv in ([], ["--stage", "noise"]):
        with pytest.raises(SystemExit):
            bench.parse_arguments(argv)


def test_divider_margin_against_the_top_mode():
    print("7.0 GHz divided against a top mode of 6.63 GHz, and of 7.2 GHz")
    assert bench.div_margin_pct(straight_fit()) == pytest.approx(100 * (7.0 / 6.63 - 1))
    high = straight_fit({0: (5.40e9, 5.90e9), 1: (5.60e9, 7.2e9), 2: (5.95e9, 6.63e9)})
    assert bench.top_frequency(high) == pytest.approx(7.2e9)
    assert bench.div_margin_pct(high) == pytest.approx(100 * (7.0 / 7.2 - 1))


def test_trimmed_cases_follow_the_trim_rule():
    print("every closable mode at N = 30, the three readings around each vmid count, each with the trim's code")
    fitted = straight_fit()
    choice, cases = bench.trimmed_cases(fitted, 30, TABLE)
    assert fit.closable_modes(fitted, 30) == [1, 2]
    assert [(case["mode"], case["count256"]) for case in cases] == [
        (mode, fit.count_reading(fitted, mode, 30) + step) for mode in (1, 2) for step in (-1, 0, 1)]
    for case in cases:
        assert case["code"] == fit.trim_rule(fit.rtl_trim_line(), case["mode"], 30, case["count256"])
        assert case["n"] == 30
        assert case["chosen"] == (case["mode"] == choice["mode"])
    assert choice["mode"] == 1
    assert choice["code"] == next(case["code"] for case in cases
                                  if case["mode"] == 1 and case["count256"] == choice["count256"])


def test_trimmed_cases_judge_a_closable_mode_the_search_passes_over():
    print("mode 2 at N = 30 with a weak pump at its lock point sets the worst bandwidth, though mode 1 is closed")
    fitted = straight_fit()
    weak = {code: 0.2e-6 * code for code in fit.CODES}
    local = dict(fitted.lock_points["30/2"]["local"], charge_A=weak[8])
    fitted.lock_points["30/2"] = dict(fitted.lock_points["30/2"], icp_up_A=weak, icp_dn_A=weak, local=local)
    choice, cases = bench.trimmed_cases(fitted, 30, TABLE)
    worst = loopmodel.worst_bandwidth(cases)
    assert choice["mode"] == 1
    assert worst["mode"] == 2 and not worst["chosen"]
    assert worst["bw_hz"] < loopmodel.BANDWIDTH_MIN
    assert "not the search's choice" in bench.describe(worst)


def test_loop_at_uses_the_gain_and_current_at_lock():
    print("mode 1 at N = 30, code 8: 0.8 GHz/V and 40 uA")
    loop = bench.loop_at(straight_fit(), 30, 1, 8)
    assert loop.kvco_Hz_per_V == pytest.approx(0.52e9 / 0.65, rel=1e-3)
    assert loop.icp_A == pytest.approx(40e-6)
    assert loop.shunt_F == pytest.approx(1.5e-12)
    expected = loopmodel.bandwidth(loopmodel.Loop(40e-6, 0.8e9, 30, 11e3, 33e-12, 0.4e-12, 1.1e-12, 995.0))
    assert loopmodel.bandwidth(loop) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.loop_at(straight_fit(), 30, 0, 8)


def test_cold_figures():
    print("a cold start that locked, one that did not and one in no_mode")
    result = {"lock_s": 3.9e-6, "error_at_lock_s": 4e-12, "settled_error_s": -2e-12, "no_mode": False}
    lock, distance = bench.cold_figures(result, 30)
    assert lock == pytest.approx(3.9e-6)
    assert distance == pytest.approx(6e-12)
    with pytest.raises(bench.BenchError):
        bench.cold_figures(dict(result, lock_s=None), 30)
    with pytest.raises(bench.BenchError):
        bench.cold_figures(dict(result, no_mode=True), 30)


class FakeLoopError(RuntimeError):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


def fake_looprun(monkeypatch, figures, failure=None):
    module = types.ModuleType("boltmodepll.looprun")
    module.LoopError = FakeLoopError

    def run(ctx, fitted, n):
        if failure:
            raise FakeLoopError(failure, figures)
        return dict(figures)
    module.run = run
    monkeypatch.setitem(sys.modules, "boltmodepll.looprun", module)
    import boltmodepll
    monkeypatch.setattr(boltmodepll, "looprun", module, raising=False)


def test_loop_stage_prints_every_figure(monkeypatch, capsys):
    print("a complete set of loop figures is printed as name = number")
    figures = {name: float(index) for index, name in enumerate(bench.LOOP_FIGURES)}
    fake_looprun(monkeypatch, figures)
    monkeypatch.delenv("SIGNOFF_N", raising=False)
    bench.loop_stage(None, straight_fit())
    printed = capsys.readouterr().out
    for name in bench.LOOP_FIGURES:
        assert f"\n{name} = " in printed


@pytest.mark.parametrize("n, again", [(30, False), (29, True)])
def test_loop_stage_measures_the_charge_at_its_modulus(monkeypatch, tmp_path, n, again):
    print(f"a charge table taken at N = 30 serves the loop at N = {n}" + (" only after a new sweep" if again else ""))
    figures = {name: 1.0 for name in bench.LOOP_FIGURES}
    fake_looprun(monkeypatch, figures)
    monkeypatch.setenv("SIGNOFF_N", str(n))
    calls = []

    def sweep(ctx, fitted, modulus):
        calls.append(modulus)
        fitted.charge = dict(fitted.charge, n=modulus)
    monkeypatch.setattr(bench.blockfit, "charge_fit", sweep)
    fitted = straight_fit(charge={"n": 30, "code": 8, "points": [[-1e-11, -1e-16], [1e-11, 1e-16]]})
    bench.loop_stage(types.SimpleNamespace(folder=tmp_path), fitted)
    assert calls == ([n] if again else [])
    assert fitted.charge["n"] == n
    assert (tmp_path / "fit.json").exists() == again


def test_loop_stage_fails_on_a_missing_or_garbled_figure(monkeypatch):
    print("a figure missing, and one not a number")
    figures = {name: 1.0 for name in bench.LOOP_FIGURES}
    fake_looprun(monkeypatch, {k: v for k, v in figures.items() if k != "agreement_pct"})
    with pytest.raises(bench.BenchError):
        bench.loop_stage(None, straight_fit())
    fake_looprun(monkeypatch, dict(figures, settle_ns=math.nan))
    with pytest.raises(bench.BenchError):
        bench.loop_stage(None, straight_fit())


def test_bench_fails_without_the_leaves(monkeypatch, tmp_path):
    print("a fit whose leaves are missing stops the bench")
    for name, value in (("CORNER", "typ"), ("VDD", "1.2"), ("TEMP", "27"), ("HEADER", "h.spice"),
                        ("NETLIST", "n.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(bench.blockfit, "measure",
                        lambda ctx, skip=(): straight_fit(lockdet_window_s=None, missing="boltmodepll.leaves is missing"))
    with pytest.raises(bench.BenchError):
        bench.main(["--stage", "model"])
    assert (tmp_path / "fit.json").exists()


def test_loop_stage_prints_what_a_failed_run_measured(monkeypatch, capsys):
    print("a failed loop run still shows its measured figures and fails the bench")
    fake_looprun(monkeypatch, {"settle_ns": 640.0}, failure="the model's phase step could not be compared")
    with pytest.raises(bench.BenchError):
        bench.loop_stage(None, straight_fit())
    assert "settle_ns = 640" in capsys.readouterr().out


def test_loop_at_takes_the_lock_points_own_runs_and_the_load():
    print("charge per ps of skew 1.2 of the DC current at code 8, scaled to code 4, and 0.3 pF of pump load")
    fitted = dataclasses.replace(straight_fit(charge_ratio=1.2), cload_F=0.3e-12)
    fitted.lock_points["30/1"]["local"]["gain_Hz_per_V"] = 0.6e9
    loop = bench.loop_at(fitted, 30, 1, 4)
    assert loop.icp_A == pytest.approx(24e-6)
    assert loop.kvco_Hz_per_V == pytest.approx(0.6e9)
    assert loop.shunt_F == pytest.approx(1.8e-12)
    del fitted.lock_points["30/1"]["local"]
    with pytest.raises(bench.BenchError, match="no lock-point runs"):
        bench.loop_at(fitted, 30, 1, 8)


def fake_budget(n, total, level=-110.0):
    terms = {name: total / math.sqrt(len(budget.TERMS)) for name in budget.TERMS}
    return {"n": n, "mode": 1, "vctrl": 0.6, "figures": dict(terms, total=total), "l_1mhz": level}


def test_budget_stage_prints_the_worse_modulus(monkeypatch, capsys, tmp_path):
    print("the jitter row takes the modulus with the larger total, and every term is printed")
    seen = []

    def run(ctx, fitted, points):
        seen.extend((p["n"], p["mode"], p["code"]) for p in points)
        cases = [fake_budget(29, 0.9e-12, -112.4), fake_budget(30, 0.5e-12, -105.5)]
        return {"cases": cases, "worst": budget.worst(cases), "cpu_s": 1.0}

    monkeypatch.setattr(budget, "run", run)
    monkeypatch.setattr(budget, "save", lambda result, ctx, path: None)
    monkeypatch.setattr(bench.blockfit, "local_fit", lambda ctx, fitted, cases: seen_local.extend(cases))
    seen_local = []
    bench.budget_stage(types.SimpleNamespace(folder=tmp_path), straight_fit(), TABLE)
    assert seen_local == seen
    printed = capsys.readouterr().out
    assert [n for n, _, _ in seen] == [29, 30]
    assert "\njitter_ps = 0.9000" in printed
    assert "\nosc_pn_dbc = -105.50" in printed
    for name in budget.TERMS:
        assert f"\nbudget_{name}_ps = " in printed


def test_budget_stage_fails_when_the_budget_fails(monkeypatch):
    def run(ctx, fitted, points):
        raise budget.BudgetError("pump density is not finite: nan")

    monkeypatch.setattr(budget, "run", run)
    monkeypatch.setattr(bench.blockfit, "local_fit", lambda ctx, fitted, cases: None)
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.budget_stage(None, straight_fit(), TABLE)


def signoff_environment(monkeypatch, folder):
    for name, value in (("CORNER", "typ"), ("VDD", "1.2"), ("TEMP", "27"), ("HEADER", "h.spice"),
                        ("NETLIST", "n.spice"), ("DIR", str(folder))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def test_budget_stage_leaves_out_the_parts_it_never_reads(monkeypatch, capsys, tmp_path):
    print("the budget fits no divider, bias start, lockdet window or leakage, and prints only what it fitted")
    signoff_environment(monkeypatch, tmp_path)
    asked = []

    def measure(ctx, skip=()):
        asked.append(tuple(sorted(skip)))
        return straight_fit(div_delay_s=None, div_fmax_Hz=None, bias_start_s=None, lockdet_window_s=None, leak_A=None)

    def run(ctx, fitted, points):
        cases = [fake_budget(29, 0.9e-12), fake_budget(30, 0.5e-12)]
        return {"cases": cases, "worst": budget.worst(cases), "cpu_s": 1.0}

    monkeypatch.setattr(bench.blockfit, "measure", measure)
    monkeypatch.setattr(bench.blockfit, "local_fit", lambda ctx, fitted, cases: None)
    monkeypatch.setattr(budget, "run", run)
    monkeypatch.setattr(budget, "save", lambda result, ctx, path: None)
    bench.main(["--stage", "budget"])
    printed = capsys.readouterr().out
    assert asked == [("bias", "divider", "leak", "lockdet")]
    assert set(asked[0]) <= set(fit.PARTS)
    assert "\njitter_ps = 0.9000" in printed and "\nosc_pn_dbc = -110.00" in printed
    for name in ("div_fmax_ghz", "div_delay_ps", "leak_na", "bias_start_ns", "lock_us", "bw_mhz"):
        assert f"\n{name} = " not in printed


@pytest.mark.parametrize("stage", ["model", "loop"])
def test_model_and_loop_stages_fit_everything_and_run_no_budget(monkeypatch, tmp_path, stage):
    print(f"the {stage} stage fits every part and never calls the budget")
    signoff_environment(monkeypatch, tmp_path)
    asked, called = [], []
    monkeypatch.setattr(bench.blockfit, "measure", lambda ctx, skip=(): asked.append(tuple(skip)) or straight_fit())
    monkeypatch.setattr(bench, "model_stage", lambda ctx, fitted: called.append("model"))
    monkeypatch.setattr(bench, "loop_stage", lambda ctx, fitted: called.append("loop"))
    monkeypatch.setattr(bench, "budget_stage", lambda ctx, fitted, table: called.append("budget"))
    bench.main(["--stage", stage])
    assert asked == [()]
    assert called == [stage]


def test_fit_refuses_an_unknown_part():
    with pytest.raises(fit.FitError, match="tuning"):
        fit.measure(types.SimpleNamespace(vdd=1.2, corner="typ", temp=27.0), skip=("tuning",))


def test_budget_stage_fails_without_a_free_running_figure(monkeypatch, tmp_path):
    print("a case without its L(1 MHz) stops the bench after the jitter figures")

    def run(ctx, fitted, points):
        cases = [fake_budget(29, 0.9e-12), fake_budget(30, 0.5e-12)]
        del cases[1]["l_1mhz"]
        return {"cases": cases, "worst": budget.worst(cases), "cpu_s": 1.0}

    monkeypatch.setattr(budget, "run", run)
    monkeypatch.setattr(budget, "save", lambda result, ctx, path: None)
    monkeypatch.setattr(bench.blockfit, "local_fit", lambda ctx, fitted, cases: None)
    with pytest.raises(bench.BenchError, match="free-running"):
        bench.budget_stage(types.SimpleNamespace(folder=tmp_path), straight_fit(), TABLE)


def saved_cases(corner, line=None):
    fitted = fit.load(SAVED_FITS / f"{corner}.json")
    table = fit.rtl_table()
    return [case for n in bench.MODULI for case in bench.trimmed_cases(fitted, n, table, line)[1]]


@pytest.mark.parametrize("corner", CORNERS)
def test_trim_holds_the_rows_on_the_saved_fits(corner):
    print(f"every closable mode at {corner}, N = 29 and 30, three readings: 2.5 to 6 MHz where the lock can stand, "
          f"at most 2 dB everywhere")
    cases = saved_cases(corner)
    assert {case["n"] for case in cases} == {29, 30}
    for case in cases:
        if case["stands"]:
            assert loopmodel.BANDWIDTH_MIN <= case["bw_hz"] <= loopmodel.BANDWIDTH_MAX, bench.describe(case)
        assert case["peaking_db"] <= 2.0, bench.describe(case)


@pytest.mark.parametrize("corner, n, mode, code, mhz", [("fast", 30, 1, 8, 5.526), ("fast_hot_mid", 29, 1, 12, 3.050),
                                                        ("slow_cold", 30, 2, 10, 3.049)])
def test_worst_cases_on_the_saved_fits(corner, n, mode, code, mhz):
    print(f"{corner}: the worst standing case is N = {n}, mode {mode}, code {code} at {mhz} MHz")
    worst = loopmodel.worst_bandwidth([case for case in saved_cases(corner) if case["stands"]])
    assert (worst["n"], worst["mode"], worst["code"]) == (n, mode, code)
    assert worst["bw_hz"] / 1e6 == pytest.approx(mhz, abs=5e-4)


@pytest.mark.parametrize("corner, n, mode, code, mhz", [("fast_hot_mid", 29, 1, 8, 2.095), ("fast", 30, 1, 10, 6.886),
                                                        ("fast_hot_high", 30, 1, 14, 7.086)])
def test_shared_line_misses_the_row_on_the_saved_fits(corner, n, mode, code, mhz):
    print(f"with one gain0 for both sides, {corner}, N = {n}, mode {mode} gets code {code}, {mhz} MHz")
    worst = loopmodel.worst_bandwidth([case for case in saved_cases(corner, SHARED_LINE) if case["stands"]])
    assert (worst["n"], worst["mode"], worst["code"]) == (n, mode, code)
    assert worst["bw_hz"] / 1e6 == pytest.approx(mhz, abs=5e-4)


@pytest.mark.parametrize("corner, n, mode, code, mhz", [("typ_hot_1v17", 30, 1, 11, 2.477),
                                                        ("typ_hot_1v14", 30, 1, 11, 2.529)])
def test_two_sided_line_reads_low_on_hot_typical_silicon(corner, n, mode, code, mhz):
    print(f"without mode 1's far line, {corner}, N = {n}, mode {mode} gets code {code}, {mhz} MHz")
    worst = loopmodel.worst_bandwidth([case for case in saved_cases(corner, TWO_SIDED_LINE) if case["stands"]])
    assert (worst["n"], worst["mode"], worst["code"]) == (n, mode, code)
    assert worst["bw_hz"] / 1e6 == pytest.approx(mhz, abs=5e-4)


def test_far_line_gives_hot_typical_silicon_its_codes():
    print("typ_hot_1v17, N = 30, mode 1 (0.778 V, 0.484 GHz/V): codes 14 and 15 at the readings 247 to 249")
    cases = [case for case in saved_cases("typ_hot_1v17") if (case["n"], case["mode"]) == (30, 1)]
    assert sorted(case["code"] for case in cases) == [14, 15, 15]
    assert all(case["stands"] and case["bw_hz"] >= 3.1e6 for case in cases)


def sweep_tool():
    spec = importlib.util.spec_from_file_location("trim_sweep", ROOT / "tools" / "trim_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sweep_codes_follow_the_trim_rule():
    print("the sweep's array of codes against fit.code_for_gain, zero and negative gains included")
    tool = sweep_tool()
    gains = np.array([-5, 0, 1, 30000, 46400, 60000, 10 ** 7], dtype=np.int64)
    for n in (29, 30):
        assert list(tool.codes_for(gains, n)) == [fit.code_for_gain(int(gain), n) for gain in gains]


def test_sweep_margin_takes_the_nearer_end_and_the_peaking():
    print("2.8 MHz and 5 MHz in both orders, and a peaking over 2 dB")
    tool = sweep_tool()
    assert tool.margin(2.8, 1.0) == pytest.approx(math.log(2.8 / 2.5))
    assert tool.margin(5.0, 1.0) == pytest.approx(math.log(6.0 / 5.0))
    assert min([2.8, 5.0], key=lambda bw: tool.margin(bw, 1.0)) == 2.8
    assert min([5.0, 2.8], key=lambda bw: tool.margin(bw, 1.0)) == 2.8
    assert tool.margin(4.0, 2.1) <= -1.0


@pytest.mark.parametrize("argv", [["report"], ["report", "typ"],
                                  ["fit", "--point", "typ:29:1", f"typ={SAVED_FITS}/typ.json"],
                                  ["fit", "--point", "slow:29:1:7:2.1", f"typ={SAVED_FITS}/typ.json"],
                                  ["report", f"typ={SAVED_FITS}/missing.json"]])
def test_sweep_refuses_garbled_arguments(argv):
    tool = sweep_tool()
    with pytest.raises((SystemExit, fit.FitError)):
        tool.parse_arguments(argv)


def test_sweep_fit_finds_the_line_of_one_saved_corner(capsys):
    print("on the typ fit alone, mode 2's line below vmid keeps N = 30 inside the row")
    tool = sweep_tool()
    fits = {"typ": fit.load(SAVED_FITS / "typ.json")}
    assert tool.fit_side(fits, [], 2, "up", fit.NO_KNEE) is None
    assert tool.fit_side(fits, [], 2, "far", fit.NO_KNEE) is None
    (worst, _, _, _), gain0, down = tool.fit_side(fits, [], 2, "down", fit.NO_KNEE)
    assert worst > 0
    line = dataclasses.replace(fit.rtl_trim_line(), gain0_down=(175, 98, gain0), down=(0, 24, down))
    cases = [case for case in bench.trimmed_cases(fits["typ"], 30, fit.rtl_table(), line)[1] if case["mode"] == 2]
    assert min(loopmodel.bandwidth_margin(case["bw_hz"]) for case in cases) == pytest.approx(worst, abs=1e-3)


def test_trimmed_cases_mark_the_modes_whose_lock_can_stand():
    print("each case says whether its mode's lock can stand, as fit.standing_modes decides")
    fitted = straight_fit()
    for n in (29, 30):
        standing = fit.standing_modes(fitted, n)
        _, cases = bench.trimmed_cases(fitted, n, TABLE)
        assert cases and all(case["stands"] == (case["mode"] in standing) for case in cases)
        moved_on = [case for case in cases if not case["stands"]]
        assert all("on the way to the mode on its reserve side" in bench.describe(case) for case in moved_on)
