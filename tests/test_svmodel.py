"""Tests of the real-number model and its wrapper."""

import math
import pathlib
import re
import subprocess

import numpy as np
import pytest
from scipy.linalg import expm

from boltmodepll import svmodel

BLOCKS_TB = svmodel.ROOT / "tb" / "blocks_tb.sv"


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    image = folder / "blocks_tb.vvp"
    files = [svmodel.MODEL / name for name in ("params.sv", "filter.sv", "oscillator.sv", "divider.sv")]
    command = ["iverilog", "-g2012", "-s", "blocks_tb", "-o", str(image)] + [str(f) for f in files]
    subprocess.run(command + [str(BLOCKS_TB)], check=True)
    return image


def run_blocks(image, **plusargs):
    command = ["vvp", "-n", str(image), f"+params={svmodel.TYPICAL}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    assert "done" in result.stdout.splitlines()
    return result.stdout.splitlines()


def filter_reference(params, times, current, conductance, target):
    """vctrl from the matrix exponential of the filter's state equations, started at rest at 0 V."""
    r1, c1 = params["r1"], params["c1"]
    c2 = params["c2"] + params["cvar"] + params["cload"]
    system = np.array([
        [-(1 / r1 + conductance) / c2, 1 / (r1 * c2), (current + conductance * target) / c2],
        [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
        [0.0, 0.0, 0.0],
    ])
    return np.array([(expm(system * t) @ np.array([0.0, 0.0, 1.0]))[0] for t in times])


def samples(lines):
    data = np.array([[float(x) for x in line.split()[1:]] for line in lines if line.startswith("sample")])
    assert len(data) == 40
    return data[:, 0], data[:, 1]


def test_filter_current_step(blocks):
    print("filter: 40 uA into the filter at rest")
    params = read_params(svmodel.TYPICAL)
    times, vctrl = samples(run_blocks(blocks, case="filter", current=40e-6))
    expected = filter_reference(params, times, 40e-6, 0.0, 0.0)
    assert np.allclose(vctrl, expected, rtol=1e-6, atol=1e-9)

    # Compare with the series-RC step response at 10 ns
    r1, c1 = params["r1"], params["c1"]
    c2 = params["c2"] + params["cvar"] + params["cload"]
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    step = 40e-6 * (10e-9 / total + r1 * (c1 / total) ** 2 * (1 - math.exp(-10e-9 / tau)))
    assert abs(vctrl[0] - step) < 0.01 * step
    assert vctrl[0] < 0.8 * 40e-6 * 10e-9 / c2


def test_filter_preset_drive(blocks):
    print("filter: preset conductance toward vmid")
    params = read_params(svmodel.TYPICAL)
    conductance = 1 / 1.5e3
    times, vctrl = samples(run_blocks(blocks, case="filter", conductance=conductance, target=0.552))
    expected = filter_reference(params, times, 0.0, conductance, 0.552)
    assert np.allclose(vctrl, expected, rtol=1e-6, atol=1e-9)
    assert vctrl[-1] < 0.552


def test_divider_period_follows_the_curve(blocks):
    print("divider: fb period against N / f(vctrl)")
    params = read_params(svmodel.TYPICAL)
    volts = [params[f"m1_v{i}"] for i in range(int(params["m1_points"]))]
    hertz = [params[f"m1_f{i}"] for i in range(int(params["m1_points"]))]
    for n in (29, 30):
        lines = run_blocks(blocks, case="divider", mode=1, n=n, vctrl=0.6)
        edges = np.array([float(line.split()[1]) for line in lines if line.startswith("fb ")])
        period = np.diff(edges[2:])
        assert np.allclose(period, n / np.interp(0.6, volts, hertz), rtol=1e-6)


@pytest.mark.parametrize("start", [10, 25])
def test_start_phase_moves_the_divider_edges(blocks, start):
    print(f"divider: oscillator started {start} cycles on, fb edges that much earlier")
    params = read_params(svmodel.TYPICAL)
    volts = [params[f"m1_v{i}"] for i in range(int(params["m1_points"]))]
    hertz = [params[f"m1_f{i}"] for i in range(int(params["m1_points"]))]
    frequency = np.interp(0.6, volts, hertz)

    def edges(cycles):
        lines = run_blocks(blocks, case="divider", mode=1, n=30, vctrl=0.6, start_cycles=cycles)
        return np.array([float(line.split()[1]) for line in lines if line.startswith("fb ")])

    shift = edges(0)[2:8] - edges(start)[2:8]
    assert np.allclose(shift, start / frequency, rtol=1e-6)


PUMP_TB = """`timescale 1ns/1fs
module pump_tb;
  logic up, dn, preset, enable;
  logic [3:0] code;
  real vctrl, current, conductance, target, charge, last_ns, last_current;
  real lead_ns;
  model_pump dut (.up(up), .dn(dn), .code(code), .preset(preset), .enable(enable), .vctrl(vctrl),
                  .current(current), .conductance(conductance), .target(target));
  always @(current) begin
    charge = charge + last_current * ($realtime - last_ns) * 1.0e-9;
    last_ns = $realtime;
    last_current = current;
  end
  initial begin
    if (!$value$plusargs("lead_ns=%f", lead_ns)) $fatal(1, "no lead_ns");
    up = 0; dn = 0; preset = 0; enable = 1; code = 4'd11; vctrl = 0.6;
    charge = 0.0; last_ns = 0.0; last_current = 0.0;
    #1;
    charge = 0.0;
    last_ns = $realtime;
    last_current = current;
    if (lead_ns >= 0.0) begin
      up = 1; #(lead_ns); dn = 1;
    end else begin
      dn = 1; #(-lead_ns); up = 1;
    end
    #0.2;
    up = 0; dn = 0;
    #1;
    charge = charge + last_current * ($realtime - last_ns) * 1.0e-9;
    $display("charge %.9e", charge);
    $display("done");
    $finish;
  end
endmodule
"""

PUMP_UP = 50e-6
PUMP_DOWN = 52e-6
OVERLAP = 0.2e-9


PUMP_OFFSET = 2e-12
PUMP_SKEWS = (-100e-12, -30e-12, -5e-12, 10e-12, 40e-12, 150e-12)
TABLE_CODE = 8


def table_charge(skew):
    """A pump at 0.8 of 40 uA within 20 ps of its zero and 0.95 of it beyond."""
    lone = skew - PUMP_OFFSET
    return 40e-6 * (0.8 * lone + 0.15 * np.sign(lone) * max(abs(lone) - 20e-12, 0.0))


def pump_params(path, points=None, offset=PUMP_OFFSET, code=TABLE_CODE):
    points = [(skew, table_charge(skew)) for skew in PUMP_SKEWS] if points is None else points
    lines = ["leak 0", "vmid 0.55", "vdd 1.2", f"pfd_offset {offset}", f"pump_code {code}",
             f"pump_points {len(points)}"]
    for index, (skew, value) in enumerate(points):
        lines += [f"pump_skew{index} {skew}", f"pump_charge{index} {value}"]
    for code in range(1, 16):
        lines += [f"icp_up_{code} {PUMP_UP * code / 11}", f"icp_dn_{code} {PUMP_DOWN * code / 11}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_charge(lead, code=11):
    """The table's charge at the offset plus the lone time, straight on past its ends, scaled to code."""
    skews = np.array(sorted(PUMP_SKEWS + (PUMP_OFFSET,)))
    values = np.array([table_charge(skew) for skew in skews])
    skew = PUMP_OFFSET + lead
    if skew > skews[-1]:
        value = values[-1] + (skew - skews[-1]) * (values[-1] - values[-2]) / (skews[-1] - skews[-2])
    elif skew < skews[0]:
        value = values[0] - (skews[0] - skew) * (values[1] - values[0]) / (skews[1] - skews[0])
    else:
        value = float(np.interp(skew, skews, values))
    return value * code / TABLE_CODE


@pytest.fixture(scope="module")
def pump_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    bench = folder / "pump_tb.sv"
    bench.write_text(PUMP_TB)
    image = folder / "pump_tb.vvp"
    files = [svmodel.MODEL / "params.sv", svmodel.MODEL / "pump.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-s", "pump_tb", "-o", str(image)] + [str(f) for f in files], check=True)
    return image


def pump_charge(image, params, lead):
    command = ["vvp", "-n", str(image), f"+params={params}", f"+lead_ns={lead * 1e9}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "done" not in lines:
        raise svmodel.ModelError(result.stdout + result.stderr)
    (value,) = [float(line.split()[1]) for line in lines if line.startswith("charge ")]
    return value


@pytest.mark.parametrize("lead", [5e-12, 30e-12, 100e-12, -3e-12, -30e-12, -100e-12])
def test_pump_table_known_charge(pump_image, tmp_path, lead):
    print(f"pump: lone pulse of {lead * 1e12:+.0f} ps at code 11 against a table at code 8")
    params = pump_params(tmp_path / "pump.params")
    assert pump_charge(pump_image, params, lead) == pytest.approx(expected_charge(lead), rel=1e-6)


@pytest.mark.parametrize("lead", [300e-12, -150e-12])
def test_pump_table_goes_on_past_its_ends(pump_image, tmp_path, lead):
    print(f"pump: lone pulse of {lead * 1e12:+.0f} ps, beyond the table, on its last slope")
    params = pump_params(tmp_path / "pump.params")
    assert pump_charge(pump_image, params, lead) == pytest.approx(expected_charge(lead), rel=1e-6)


def test_pump_overlap_adds_nothing(pump_image, tmp_path):
    print("pump: up and dn together, the reset pulse alone, deliver no charge: the table holds it")
    params = pump_params(tmp_path / "pump.params")
    assert pump_charge(pump_image, params, 0.0) == pytest.approx(0.0, abs=1e-21)


def test_pump_table_must_rise(pump_image, tmp_path):
    points = [(skew, table_charge(skew)) for skew in PUMP_SKEWS]
    points[3] = (points[3][0], points[2][1] - 1e-16)
    params = pump_params(tmp_path / "falling.params", points)
    with pytest.raises(svmodel.ModelError, match="falls in charge"):
        pump_charge(pump_image, params, 30e-12)


def test_pump_table_may_stall(pump_image, tmp_path):
    print("pump: a table that rests for one segment delivers no current there")
    points = [(skew, table_charge(skew)) for skew in PUMP_SKEWS]
    points[4] = (points[4][0], points[3][1])
    params = pump_params(tmp_path / "stall.params", points)
    assert pump_charge(pump_image, params, 30e-12) == pytest.approx(points[3][1] * 11 / TABLE_CODE, rel=1e-6)


def test_pump_table_needs_both_sides(pump_image, tmp_path):
    points = [(skew, table_charge(skew) + 1e-14) for skew in PUMP_SKEWS]
    params = pump_params(tmp_path / "one_sided.params", points)
    with pytest.raises(svmodel.ModelError, match="each sign"):
        pump_charge(pump_image, params, 30e-12)


def test_pump_missing_code_fails(pump_image, tmp_path):
    params = pump_params(tmp_path / "short.params")
    params.write_text("".join(line + "\n" for line in params.read_text().splitlines()
                              if not line.startswith("pump_code")))
    with pytest.raises(svmodel.ModelError, match="pump_code"):
        pump_charge(pump_image, params, 30e-12)


def lock_voltage(params, mode, n):
    volts = [params[f"m{mode}_v{i}"] for i in range(int(params[f"m{mode}_points"]))]
    hertz = [params[f"m{mode}_f{i}"] for i in range(int(params[f"m{mode}_points"]))]
    assert hertz[0] < n * params["ref_hz"] < hertz[-1]
    return float(np.interp(n * params["ref_hz"], hertz, volts))


def test_step_corrects_with_the_right_sign(tmp_path):
    params = read_params(svmodel.TYPICAL)
    start = lock_voltage(params, 1, 30)
    print(f"step: 250 ps from lock at typ, mode 1, code 8, {start:.4f} V")
    result = svmodel.run(svmodel.TYPICAL, "step", 30, tmp_path, mode=1, code=8, vctrl=start, cycles=200)
    time, error, vctrl = result["time_s"], result["error_s"], result["vctrl_V"]
    assert len(time) == 200
    first = np.argmin(np.abs(time))
    assert abs(error[first] - 250e-12) < 2e-12
    # fb lags, so the loop raises vctrl and the error decays
    assert vctrl[first + 10] > vctrl[first] + 5e-3
    assert abs(error[-1]) < 20e-12
    assert abs(result["freq_error_hz"]) < 1e6


def test_cold_start_locks(tmp_path):
    print("cold: reset release to lock at typ, N = 30")
    result = svmodel.run(svmodel.TYPICAL, "cold", 30, tmp_path)
    assert 1e-6 < result["lock_s"] < 5e-6
    assert result["mode"] == 1 and 1 <= result["code"] <= 15
    assert not result["no_mode"] and not result["lol"]
    assert abs(result["error_at_lock_s"] - result["settled_error_s"]) < 10e-12


COLD_LINES = ["result lock_s 3.7e-06", "result mode 1", "result code 11", "result error_at_lock_s 2e-12",
              "result settled_error_s -1e-12", "result locked_falls 0", "result no_mode 0",
              "result lol 0", "done"]


def test_cold_starts_over_start_phases(tmp_path):
    print("cold: typ, N = 29, started 0 and 15 oscillator cycles on")
    results = svmodel.cold_starts(svmodel.TYPICAL, 29, tmp_path, starts=(0, 15))
    assert [result["start_cycles"] for result in results] == [0, 15]
    for result in results:
        assert 1e-6 < result["lock_s"] < 5e-6 and not result["no_mode"]
    assert results[0]["lock_s"] != results[1]["lock_s"]
    assert (tmp_path / "cold_start0.log").is_file() and (tmp_path / "cold_start15.log").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_start_known_answer(order):
    print("starts locked after 3.9, 4.6 and 3.2 us: the slowest is 4.6 us at 10 cycles")
    results = [{"start_cycles": 0, "lock_s": 3.9e-6}, {"start_cycles": 10, "lock_s": 4.6e-6},
               {"start_cycles": 20, "lock_s": 3.2e-6}]
    assert svmodel.slowest(results[::order]) == {"start_cycles": 10, "lock_s": 4.6e-6}


@pytest.mark.parametrize("broken", [[], [{"start_cycles": 0, "lock_s": 3.9e-6}, {"start_cycles": 5, "lock_s": None}],
                                    [{"start_cycles": 5, "lock_s": float("nan")}], [{"start_cycles": 5}]])
def test_slowest_start_fails_without_a_lock(broken):
    with pytest.raises(svmodel.ModelError):
        svmodel.slowest(broken)


@pytest.mark.parametrize("start", [-1, 30, "5", True])
def test_bad_start_phase_raises(tmp_path, start):
    with pytest.raises(svmodel.ModelError, match="start_cycles"):
        svmodel.run(svmodel.TYPICAL, "cold", 30, tmp_path, start_cycles=start)
    with pytest.raises(svmodel.ModelError):
        svmodel.cold_starts(svmodel.TYPICAL, 30, tmp_path, starts=(0, start))


def test_parse_cold_known_answer():
    result = svmodel.parse_cold(COLD_LINES)
    assert result["lock_s"] == 3.7e-6 and result["mode"] == 1 and result["code"] == 11
    assert result["no_mode"] is False


def test_parse_cold_without_lock():
    lines = [line.replace("3.7e-06", "none") for line in COLD_LINES]
    assert svmodel.parse_cold(lines)["lock_s"] is None


@pytest.mark.parametrize("broken", [
    [line for line in COLD_LINES if "settled" not in line],
    [line.replace("11", "eleven") for line in COLD_LINES],
    [line.replace("result mode 1", "result mode 1.5") for line in COLD_LINES],
    COLD_LINES + ["result lock_s"],
    [line.replace("3.7e-06", "nan") for line in COLD_LINES],
])
def test_parse_cold_rejects_garbled_output(broken):
    with pytest.raises(svmodel.ModelError):
        svmodel.parse_cold(broken)


STEP_LINES = ["step start n 30 mode 1 code 8 vctrl 0.669000 freq_error_hz 1.9e+02", "step at 3.5e-08",
              "edge 3.0e-08 0.0 0.669", "edge 3.5e-08 2.5e-10 0.669", "edge 4.0e-08 none 0.670", "done"]


def test_parse_step_known_answer():
    result = svmodel.parse_step(STEP_LINES, 3)
    assert np.allclose(result["time_s"], [-5e-9, 0.0, 5e-9])
    assert result["error_s"][1] == 2.5e-10 and math.isnan(result["error_s"][2])


@pytest.mark.parametrize("broken", [
    STEP_LINES[:-2] + ["done"],
    [line for line in STEP_LINES if not line.startswith("step at")],
    STEP_LINES[:2] + ["edge 3.0e-08 0.0"] + STEP_LINES[3:],
    [line.replace("0.670", "high") for line in STEP_LINES],
])
def test_parse_step_rejects_garbled_output(broken):
    with pytest.raises(svmodel.ModelError):
        svmodel.parse_step(broken, 3)


def test_garbled_parameter_file_fails_the_run(tmp_path):
    text, count = re.subn(r"^cvar .*$", "cvar about one picofarad", svmodel.TYPICAL.read_text(), flags=re.M)
    assert count == 1
    params = tmp_path / "garbled.params"
    params.write_text(text)
    with pytest.raises(svmodel.ModelError, match="vvp failed"):
        svmodel.run(params, "cold", 30, tmp_path / "run")


def test_missing_parameter_fails_the_run(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("".join(line + "\n" for line in svmodel.TYPICAL.read_text().splitlines()
                              if not line.startswith("lockdet_window")))
    with pytest.raises(svmodel.ModelError, match="lockdet_window"):
        svmodel.run(params, "cold", 30, tmp_path / "run")


def test_bad_requests_raise(tmp_path):
    with pytest.raises(svmodel.ModelError):
        svmodel.run(svmodel.TYPICAL, "warm", 30, tmp_path)
    with pytest.raises(svmodel.ModelError):
        svmodel.run(svmodel.TYPICAL, "step", 30, tmp_path, code=8, vctrl=0.669)
    with pytest.raises(svmodel.ModelError):
        svmodel.run(tmp_path / "absent.params", "cold", 30, tmp_path)
    with pytest.raises(svmodel.ModelError):
        svmodel.run(svmodel.TYPICAL, "cold", 40, tmp_path)
