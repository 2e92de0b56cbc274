"""Tests of the logic bench's parsing and verdict."""

import importlib.util
import re

import pytest

from boltmodepll import svmodel

spec = importlib.util.spec_from_file_location("logic_bench", svmodel.ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

LINES = ["check cold_n30 pass locked rose", "check cold_n30 FAIL locked within 5 us (5.2 us)",
         "info cold_n30 locked at 5.2 us", "check cold_n30 pass no lol",
         "case cold_n30 failures 1 checks 3", "done"]


def test_parse_checks_known_answer():
    assert svmodel.parse_checks(LINES, "cold_n30") == (1, 3)


@pytest.mark.parametrize("broken", [
    [line for line in LINES if not line.startswith("case ")],
    [line.replace("failures 1", "failures 0") for line in LINES],
    [line.replace("checks 3", "checks 2") for line in LINES],
    [line.replace("check cold_n30 pass no lol", "check drift pass no lol") for line in LINES],
    [line.replace(" FAIL ", " fail ") for line in LINES],
    ["case cold_n30 failures 0 checks 0", "done"],
])
def test_parse_checks_rejects_garbled_output(broken):
    with pytest.raises(svmodel.ModelError):
        svmodel.parse_checks(broken, "cold_n30")


def test_every_case_exists_in_the_testbench():
    text = (svmodel.ROOT / "tb" / "pll_tb.sv").read_text()
    names = set(re.findall(r'case_name == "(\w+)"', text))
    assert len(logic.CASES) >= 6
    for name, _, starts, params in logic.CASES:
        assert name in names
        assert starts and all(0 <= start < 29 for start in starts)
        assert params is None or params.parent == svmodel.ROOT / "tests" / "cases"


def fake_run(monkeypatch, outcome):
    monkeypatch.setattr(svmodel, "compile_model", lambda folder: folder)
    runs = []

    def simulate(image, params, case, folder, log_name=None, start_cycles=None):
        runs.append((case, start_cycles, log_name))
        return outcome(case, start_cycles)

    monkeypatch.setattr(svmodel, "simulate", simulate)
    return runs


def test_bench_sums_failures_over_cases(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    first = logic.CASES[0][0]

    def outcome(case, start):
        verdict = "FAIL" if case == first else "pass"
        return [f"check {case} {verdict} one", f"check {case} pass two",
                f"case {case} failures {int(case == first)} checks 2", "done"]

    runs = fake_run(monkeypatch, outcome)
    assert logic.main() == 0
    out = capsys.readouterr().out.splitlines()
    starts = dict((name, starts) for name, _, starts, _ in logic.CASES)
    assert f"failures = {len(starts[first])}" in out
    assert f"cases = {len(logic.CASES)}" in out
    assert len(runs) == sum(len(value) for value in starts.values())


def test_bench_runs_each_start_phase(monkeypatch, tmp_path, capsys):
    print("one failing start phase of six in hot_bands counts its failures once")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def outcome(case, start):
        failed = case == "hot_bands" and start == 5
        return [f"check {case} {'FAIL' if failed else 'pass'} locked rose",
                f"case {case} failures {int(failed)} checks 1", "done"]

    runs = fake_run(monkeypatch, outcome)
    assert logic.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 1" in out
    hot = [(start, log) for case, start, log in runs if case == "hot_bands"]
    assert [start for start, _ in hot] == list(svmodel.START_CYCLES)
    assert len(set(log for _, log in hot)) == len(hot)
    assert "logic: case hot_bands start 5: 1 of 1 checks failed" in out


def test_bench_fails_when_a_case_cannot_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    last = logic.CASES[-1][0]

    def outcome(case, start):
        if case == last:
            raise svmodel.ModelError("vvp failed")
        return [f"check {case} pass one", f"case {case} failures 0 checks 1", "done"]

    fake_run(monkeypatch, outcome)
    assert logic.main() == 1
    out = capsys.readouterr().out
    assert "failures =" not in out and "cases =" not in out
