"""Logic bench: pll_ctrl inside the real-number model."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import svmodel  # noqa: E402

# Each case checks its own expected outcome and time in tb/pll_tb.sv
CASES = [
    ("cold_n30", "cold start to lock at N=30"),
    ("cold_n29", "cold start to lock at N=29"),
    ("capped_46", "oscillator capped 46 MHz short (R5)"),
    ("capped_70", "oscillator capped 70 MHz short (R5)"),
    ("next_mode", "capped short at N=29, next-nearest mode then no_mode (V7)"),
    ("rewrite_p", "bands x 1.025, lock at N=29, then p=14 (R7)"),
    ("slow_bands", "bands x 0.98 at N=30, mode 2 needed as at the slow corner (V4)"),
    ("fast_bands", "bands x 1.0225 at N=29, midpoint leaves mode 1 as at the fast corner (V4)"),
    ("no_mode", "bands x 0.91 at N=30, calibration cannot succeed (R7)"),
    ("fbclk_low", "fbclk held low from reset (R8)"),
    ("fbclk_stop", "divider stalled after lock (R8)"),
    ("slip", "pairs of dropped fb pulses after lock until lol (R5)"),
    ("drift", "curves drift while locked until vctrl is 20 mV below vwin_lo (V5)"),
    ("reserve", "first mode lacks the reserve (V5)"),
    ("trim_phase", "trim count over swept start phases (V8)"),
]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or svmodel.ROOT / "build" / "logic")
    params = pathlib.Path(os.environ.get("LOGIC_PARAMS") or svmodel.TYPICAL)
    print(f"logic: compiling into {folder}", flush=True)
    image = svmodel.compile_model(folder)

    failures = 0
    cases = 0
    broken = []
    for name, title in CASES:
        print(f"logic: case {name}, {title}", flush=True)
        try:
            lines = svmodel.simulate(image, params, name, folder)
            failed, total = svmodel.parse_checks(lines, name)
        except svmodel.ModelError as error:
            print(f"logic: case {name} did not run: {error}", flush=True)
            broken.append(name)
            continue
        for line in lines:
            if line.startswith("info ") or (line.startswith("check ") and " FAIL " in line):
                print(f"logic:   {line}", flush=True)
        print(f"logic: case {name}: {failed} of {total} checks failed", flush=True)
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
