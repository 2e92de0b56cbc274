"""Logic bench: pll_ctrl inside the real-number model."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import svmodel  # noqa: E402

ONE_START = (0,)
STARTS = svmodel.START_CYCLES
HOT_FIT = svmodel.ROOT / "tests" / "cases" / "typ_hot.params"

# Each case checks its own expected outcome and time in tb/pll_tb.sv. A case with several start
# phases runs once a phase (oscillator cycles added when it starts), and a case may name its own
# parameter file.
CASES = [
    ("cold_n30", "cold start to lock at N=30", STARTS, None),
    ("cold_n29", "cold start to lock at N=29", STARTS, None),
    ("capped_46", "oscillator capped 46 MHz short (R5)", ONE_START, None),
    ("capped_70", "oscillator capped 70 MHz short (R5)", ONE_START, None),
    ("next_mode", "capped short at N=29, next-nearest mode then no_mode (V7)", ONE_START, None),
    ("rewrite_p", "bands x 1.025, lock at N=29, then p=14 (R7)", ONE_START, None),
    ("slow_bands", "bands x 0.98 at N=30, mode 2 needed as at the slow corner (V4)", ONE_START, None),
    ("fast_bands", "bands x 1.0268 at N=29, midpoint leaves mode 1 as at the fast corner (V4)", ONE_START, None),
    ("no_mode", "bands x 0.900 at N=30, no mode reaches the target, calibration cannot succeed (R7)", ONE_START,
     None),
    ("window_edge", "bands x 0.913 at N=30, only mode 2 locks, above vwin_hi (R7)", ONE_START, None),
    ("fbclk_low", "fbclk held low from reset (R8)", ONE_START, None),
    ("fbclk_stop", "divider stalled after lock (R8)", ONE_START, None),
    ("slip", "pairs of dropped fb pulses after lock until lol (R5)", ONE_START, None),
    ("drift", "curves drift while locked until vctrl is 20 mV below vwin_lo (V5)", ONE_START, None),
    ("reserve", "first mode lacks the reserve (V5)", ONE_START, None),
    ("reserve_back", "mode on the reserve side ruled out by its count, mode 1 kept (V5)", STARTS, None),
    ("trim_phase", "trim count over swept start phases (V8)", ONE_START, None),
    ("hot_bands", "bands x 0.988 at N=30, where tt silicon at 125 C puts them", STARTS, None),
    ("hot_low_vdd", "mode 1 inside vwin, mode 2 below it at N=30, as at tt, 1.14 V, 125 C", STARTS, None),
    ("hot_fit", "fit at tt, 1.20 V, 125 C, N=30", STARTS, HOT_FIT),
]


def run_case(image, params, folder, name, starts):
    """Failures and checks of one case summed over its start phases."""
    failures = 0
    checks = 0
    for start in starts:
        label = name if starts == ONE_START else f"{name} start {start}"
        lines = svmodel.simulate(image, params, name, folder, log_name=label.replace(" ", "_"),
                                 start_cycles=start)
        failed, total = svmodel.parse_checks(lines, name)
        for line in lines:
            if line.startswith("info ") or (line.startswith("check ") and " FAIL " in line):
                print(f"logic:   {line}", flush=True)
        print(f"logic: case {label}: {failed} of {total} checks failed", flush=True)
        failures += failed
        checks += total
    return failures, checks


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or svmodel.ROOT / "build" / "logic")
    typical = pathlib.Path(os.environ.get("LOGIC_PARAMS") or svmodel.TYPICAL)
    print(f"logic: compiling into {folder}", flush=True)
    image = svmodel.compile_model(folder)

    failures = 0
    cases = 0
    broken = []
    for name, title, starts, params in CASES:
        print(f"logic: case {name}, {title}", flush=True)
        try:
            failed, _ = run_case(image, params or typical, folder, name, starts)
        except svmodel.ModelError as error:
            print(f"logic: case {name} did not run: {error}", flush=True)
            broken.append(name)
            continue
        failures += failed
        cases += 1

    if broken:
        print("logic: cases that did not run: " + ", ".join(broken), flush=True)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
