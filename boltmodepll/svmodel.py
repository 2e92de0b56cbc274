"""Real-number model runs."""

import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tb" / "pll_tb.sv"
TYPICAL = MODEL / "typ.params"

# Oscillator cycles added to its phase when it starts, across one count interval at N = 30
START_CYCLES = (0, 5, 10, 15, 20, 25)

COLD_KEYS = ("lock_s", "mode", "code", "error_at_lock_s", "settled_error_s", "no_mode", "lol",
             "locked_falls")
INTEGER_KEYS = ("mode", "code", "no_mode", "lol", "locked_falls")


class ModelError(RuntimeError):
    pass


def sources():
    """Model, RTL and testbench files in compile order."""
    package = MODEL / "params.sv"
    top = RTL / "pll_ctrl.sv"
    for path in (package, top, TESTBENCH):
        if not path.is_file():
            raise ModelError(f"missing {path.relative_to(ROOT)}")
    blocks = sorted(p for p in MODEL.glob("*.sv") if p != package)
    return [package] + blocks + sorted(RTL.glob("*.sv")) + [TESTBENCH]


def compile_model(folder):
    """Compile the model, pll_ctrl and the testbench into folder."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_tb", "-o", str(image)] + [str(p) for p in sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()}")
    return image


def simulate(image, params_path, case, folder, log_name=None, **plusargs):
    """Run one case of the testbench and return its output lines."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+case={case}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{log_name or case}.log").write_text(text)
    lines = text.splitlines()
    fatal = [line for line in lines if "FATAL" in line or "ERROR" in line]
    if result.returncode != 0 or fatal:
        detail = "\n".join(fatal or lines[-5:])
        raise ModelError(f"vvp failed on case {case} (exit {result.returncode}):\n{detail}")
    if "done" not in lines:
        raise ModelError(f"case {case} stopped before its end")
    return lines


def _number(text, what):
    if text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{what}: {text!r} is not finite")
    return value


def parse_cold(lines):
    """Results of the cold scenario, None where locked never rose."""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 3:
            raise ModelError(f"garbled result line: {line!r}")
        found[fields[1]] = _number(fields[2], fields[1])
    missing = [key for key in COLD_KEYS if key not in found]
    if missing:
        raise ModelError("cold run printed no " + ", ".join(missing))
    for key in INTEGER_KEYS:
        if found[key] is None or found[key] != int(found[key]):
            raise ModelError(f"{key} = {found[key]} is not a whole number")
        found[key] = int(found[key])
    found["no_mode"] = bool(found["no_mode"])
    found["lol"] = bool(found["lol"])
    return found


STEP_START = re.compile(r"^step start n (\d+) mode (\d) code (\d+) vctrl (\S+) freq_error_hz (\S+)$")


def parse_step(lines, cycles):
    """Phase error and vctrl at each reference edge, time from the step."""
    step_s = None
    freq_error = None
    edges = []
    for line in lines:
        match = STEP_START.match(line)
        if match:
            freq_error = _number(match.group(5), "freq_error_hz")
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "step" and len(fields) == 3 and fields[1] == "at":
            step_s = _number(fields[2], "step time")
        elif fields[0] == "edge":
            if len(fields) != 4:
                raise ModelError(f"garbled edge line: {line!r}")
            time = _number(fields[1], "edge time")
            error = _number(fields[2], "edge error")
            vctrl = _number(fields[3], "edge vctrl")
            if time is None or vctrl is None:
                raise ModelError(f"edge line without time or vctrl: {line!r}")
            edges.append((time, math.nan if error is None else error, vctrl))
    if step_s is None or freq_error is None:
        raise ModelError("step run printed no start or step line")
    if len(edges) != cycles:
        raise ModelError(f"step run printed {len(edges)} edges, expected {cycles}")
    data = np.array(edges)
    return {"time_s": data[:, 0] - step_s, "error_s": data[:, 1], "vctrl_V": data[:, 2],
            "step_s": step_s, "freq_error_hz": freq_error}


def check_modulus(n):
    if not isinstance(n, int) or not 16 <= n <= 31:
        raise ModelError(f"N = {n!r} is not a modulus from 16 to 31")


def cold_plusargs(n, options):
    """Plusargs of a cold start; start_cycles is the oscillator's phase in cycles when it starts."""
    plusargs = {"n": n, "limit_cycles": options.pop("limit_cycles", 4000),
                "settle_cycles": options.pop("settle_cycles", 400)}
    start = options.pop("start_cycles", 0)
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not 0 <= start < n:
        raise ModelError(f"start_cycles = {start!r} is not a phase within one count interval (0 to {n})")
    plusargs["start_cycles"] = start
    if options:
        raise ModelError("unknown cold options: " + ", ".join(options))
    return plusargs


def run(params_path, scenario, n, folder, **options):
    """Run the model in its own folder.

    cold: reset release to locked; options limit_cycles (4000), settle_cycles (400) and
    start_cycles (0), the oscillator's phase in cycles when it starts.
    step: from lock with mode, code and vctrl (required), error_s (250 ps, fb lagging),
    cycles (300), lead (6) and release_lead (4) aligned cycles before the step.
    """
    check_modulus(n)
    folder = pathlib.Path(folder)
    image = compile_model(folder)
    if scenario == "cold":
        plusargs = cold_plusargs(n, options)
        return parse_cold(simulate(image, params_path, "cold", folder, **plusargs))
    if scenario == "step":
        try:
            plusargs = {"n": n, "mode": int(options.pop("mode")), "code": int(options.pop("code")),
                        "vctrl": float(options.pop("vctrl"))}
        except KeyError as missing:
            raise ModelError(f"step needs {missing}")
        plusargs["error"] = options.pop("error_s", 250e-12)
        cycles = int(options.pop("cycles", 300))
        plusargs["cycles"] = cycles
        plusargs["lead"] = int(options.pop("lead", 6))
        plusargs["release_lead"] = int(options.pop("release_lead", 4))
        if options:
            raise ModelError("unknown step options: " + ", ".join(options))
        return parse_step(simulate(image, params_path, "step", folder, **plusargs), cycles)
    raise ModelError(f"unknown scenario {scenario!r}")


def cold_starts(params_path, n, folder, starts=START_CYCLES, **options):
    """Cold starts at each oscillator start phase, compiled once; one result a start."""
    check_modulus(n)
    if not starts:
        raise ModelError("no start phase given")
    runs = [(start, cold_plusargs(n, dict(options, start_cycles=start))) for start in starts]
    folder = pathlib.Path(folder)
    image = compile_model(folder)
    results = []
    for start, plusargs in runs:
        lines = simulate(image, params_path, "cold", folder, log_name=f"cold_start{start}", **plusargs)
        results.append(dict(parse_cold(lines), start_cycles=start))
    return results


def slowest(results):
    """The cold start that took longest to lock; a start that never locked fails."""
    if not results:
        raise ModelError("no cold start to judge")
    for result in results:
        if result.get("lock_s") is None or not math.isfinite(result["lock_s"]):
            raise ModelError(f"the cold start at {result.get('start_cycles')} cycles never set locked")
    return max(results, key=lambda result: result["lock_s"])


CASE_LINE = re.compile(r"^case (\S+) failures (\d+) checks (\d+)$")
CHECK_LINE = re.compile(r"^check (\S+) (pass|FAIL) (.+)$")


def parse_checks(lines, case):
    """Failures and checks of one logic case; the case line must agree with the check lines."""
    checks = [CHECK_LINE.match(line) for line in lines if line.startswith("check ")]
    if any(match is None for match in checks):
        raise ModelError(f"garbled check line in case {case}")
    if any(match.group(1) != case for match in checks):
        raise ModelError(f"check line of another case in case {case}")
    summary = [CASE_LINE.match(line) for line in lines if line.startswith("case ")]
    if len(summary) != 1 or summary[0] is None or summary[0].group(1) != case:
        raise ModelError(f"case {case} printed no summary line")
    failures, total = int(summary[0].group(2)), int(summary[0].group(3))
    failed = sum(match.group(2) == "FAIL" for match in checks)
    if total != len(checks) or failures != failed:
        raise ModelError(f"case {case}: summary {failures}/{total} disagrees with its check lines")
    if total == 0:
        raise ModelError(f"case {case} made no check")
    return failures, total
