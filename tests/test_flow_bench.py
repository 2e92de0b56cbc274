"""Tests of the flow bench's report parsing."""

import importlib.util
import json
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def make_run(folder, corner_report="corner_slack.rpt"):
    """Lay out the case files as a flow run's folders."""
    reports = folder / "reports" / flow.STAGE_PATH
    logs = folder / "logs" / flow.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corner_report, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "antennas.log", reports / "drt_antennas.log")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return folder


def test_corner_slack_known_answer():
    slacks = flow.parse_corner_slack(case("corner_slack.rpt"))
    assert slacks == {("slow", "setup"): 1.2345, ("slow", "hold"): 0.15,
                      ("fast", "setup"): 4.012, ("fast", "hold"): 0.0875}


@pytest.mark.parametrize("name", ["corner_slack.rpt", "corner_slack_swapped.rpt"])
def test_worst_slack_matches_in_either_order(name):
    slacks = flow.parse_corner_slack(case(name))
    metrics = flow.parse_metrics(case("report.json"))
    assert metrics["worst_setup_ns"] == 1.23449
    assert metrics["worst_hold_ns"] == 0.0875102
    assert metrics["cells"] == 10234
    flow.check_worst(slacks, metrics)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_worst_slack_mismatch_fails(corner):
    slacks = flow.parse_corner_slack(case("corner_slack.rpt"))
    slacks[corner, "setup"] = 0.5
    with pytest.raises(flow.FlowError):
        flow.check_worst(slacks, flow.parse_metrics(case("report.json")))


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.2\nfast hold 0.3\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1e30\nfast hold 0.2\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup two\nfast hold 0.2\n",
    "slow setup 1.0\nslow hold 0.1\ntyp setup 2.0\nfast hold 0.2\n",
    "slow setup 1.0 ns\nslow hold 0.1\nfast setup 2.0\nfast hold 0.2\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(text)


@pytest.mark.parametrize("change", [
    lambda metrics: metrics.pop("finish__timing__hold__ws"),
    lambda metrics: metrics.update({"finish__timing__setup__ws": 1e30}),
    lambda metrics: metrics.update({"finish__timing__setup__ws": "N/A"}),
    lambda metrics: metrics.update({"finish__design__core__area": None}),
])
def test_garbled_metrics_fail(change):
    metrics = json.loads(case("report.json"))
    change(metrics)
    with pytest.raises(flow.FlowError):
        flow.parse_metrics(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]"])
def test_unreadable_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_metrics(text)


def test_route_counts_known_answer():
    assert flow.count_route_drc(case("route_drc.rpt")) == 2
    assert flow.count_route_drc("") == 0
    assert flow.parse_route_log(case("route.log")) == (2, 1, 1)


@pytest.mark.parametrize("text", ["violation type: Short\n", "something went wrong\n"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(text)


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_route_log_without_a_count_fails(drop):
    text = "\n".join(line for line in case("route.log").splitlines() if drop not in line)
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


def test_judge_known_run(tmp_path):
    figures, size = flow.judge(make_run(tmp_path))
    assert size["core_area_um2"] == 280000
    assert figures["setup_slack_slow_ns"] == 1.2345
    assert figures["hold_slack_slow_ns"] == 0.15
    assert figures["setup_slack_fast_ns"] == 4.012
    assert figures["hold_slack_fast_ns"] == 0.0875
    assert figures["violations"] == 3


def test_judge_swapped_corners(tmp_path):
    figures, _ = flow.judge(make_run(tmp_path, "corner_slack_swapped.rpt"))
    assert figures["setup_slack_slow_ns"] == 4.012
    assert figures["setup_slack_fast_ns"] == 1.2345
    assert figures["hold_slack_slow_ns"] == 0.0875
    assert figures["hold_slack_fast_ns"] == 0.15


@pytest.mark.parametrize("missing", ["reports/{}/6_corner_slack.rpt", "logs/{}/6_report.json",
                                     "reports/{}/5_route_drc.rpt", "reports/{}/drt_antennas.log",
                                     "logs/{}/5_2_route.log"])
def test_judge_missing_report_fails(tmp_path, missing):
    folder = make_run(tmp_path)
    (folder / missing.format(flow.STAGE_PATH)).unlink()
    with pytest.raises(flow.FlowError):
        flow.judge(folder)


def test_judge_drc_disagreement_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "reports" / flow.STAGE_PATH / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.judge(folder)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "RUN_SCRIPT", CASES / "fail.sh")
    with pytest.raises(flow.FlowError):
        flow.main()
    assert " = " not in capsys.readouterr().out
