"""Reset test of the control logic in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["sync_bits.sv", "reset_sync.sv", "freq_counter.sv", "slip_monitor.sv", "mode_math.sv",
           "trim_search.sv", "ctrl_registers.sv", "ctrl_sequencer.sv", "pll_ctrl.sv"]
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
STEP_LIMIT = 120

CHECKED = re.compile(r"reset_tb: checked (\w+) (\d+)$")
UNKNOWN = re.compile(r"reset_tb: unknown (\w+)\[(\d+)\] = ([01xz]) (\w+) at (\d+)$")
CHECK = re.compile(r"reset_tb: check (\w+) at (\d+)$")
DONE = re.compile(r"reset_tb: done checks (\d+) unknown (\d+)$")
PORT = re.compile(r"^\s*output\s+logic\s*(\[[^\]]*\])?\s*(\w+)\s*,?\s*$")


class ResetTestError(RuntimeError):
    pass


def output_ports(text):
    """Names of the output ports declared in pll_ctrl's source."""
    names = [match.group(2) for match in map(PORT.match, text.splitlines()) if match]
    if not names:
        raise ResetTestError("no output port found in the pll_ctrl source")
    return names


def parse_log(text, ports):
    """Unknown output bits and outputs checked, from the testbench's lines."""
    checked, unknown, phases, done, reports = {}, set(), 0, None, 0
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset_tb:"):
            continue
        if match := CHECKED.match(line):
            checked[match.group(1)] = int(match.group(2))
        elif match := UNKNOWN.match(line):
            unknown.add((match.group(1), int(match.group(2))))
            reports += 1
        elif CHECK.match(line):
            phases += 1
        elif match := DONE.match(line):
            if done is not None:
                raise ResetTestError("the testbench finished twice")
            done = (int(match.group(1)), int(match.group(2)))
        else:
            raise ResetTestError(f"unparsed testbench line: {line!r}")
    if done is None:
        raise ResetTestError("the testbench did not finish")
    if done[0] != phases or phases == 0:
        raise ResetTestError(f"the testbench reports {done[0]} checks but printed {phases}")
    if done[1] != reports:
        raise ResetTestError(f"the testbench reports {done[1]} unknown bits but listed {reports}")
    missing = sorted(set(ports) - set(checked))
    if missing:
        raise ResetTestError("outputs never checked: " + ", ".join(missing))
    strays = sorted(name for name, _ in unknown if name not in checked)
    if strays:
        raise ResetTestError("unknown bits on outputs that were not checked: " + ", ".join(strays))
    return len(unknown), len(checked)


def run_command(command, folder, name):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=STEP_LIMIT)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} failed with code {result.returncode} (see {folder / name}.log): "
                             + (result.stderr.strip() or result.stdout.strip())[-400:])
    return result.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "rtl" / name for name in SOURCES]

    # Compile and run the testbench
    image = folder / "reset_tb.vvp"
    run_command(["iverilog", "-g2012", "-Wall", "-o", image, "-s", "reset_tb", *sources, TESTBENCH],
                folder, "compile")
    text = run_command(["vvp", "-n", image], folder, "simulate")

    # Judge every output bit
    ports = output_ports((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    unknown, checked = parse_log(text, ports)
    print(f"checked {checked} outputs of pll_ctrl in reset and after release, {unknown} bits unknown",
          flush=True)
    print(f"unknown = {unknown}")
    print(f"checked = {checked}")


if __name__ == "__main__":
    try:
        main()
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
