"""Phase noise by source from the budget bench."""

import argparse
import json
import math
import pathlib
import sys

NAMES = {"vco": "oscillator", "pump": "charge pump", "resistor": "filter and series resistors",
         "detdiv": "detector and divider", "bias": "bias"}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description="plot the output phase noise of each budget term")
    parser.add_argument("budget", type=pathlib.Path, help="budget.json from the budget bench's run folder")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run that made the budget, for the plot's caption")
    return parser.parse_args(argv)


def load(path):
    try:
        document = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"phase noise plot: cannot read {path}: {error}")
    for key in ("corner", "grid_hz", "cases", "worst_n"):
        if key not in document:
            raise SystemExit(f"phase noise plot: {path} has no {key}")
    return document


def print_terms(document):
    for case in document["cases"]:
        figures = case["jitter_ps"]
        terms = ", ".join(f"{name} {figures[name]:.3f}" for name in NAMES)
        print(f"budget at {document['corner']}, N = {case['n']} (mode {case['mode']}, code {case['code']}): "
              f"{terms}, total {figures['total']:.3f} ps rms, 10 kHz to 100 MHz (estimate from device noise)")
    print(f"worst: N = {document['worst_n']}; budget CPU {document['cpu_s']:.0f} s")


def plot(document, png, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    case = next(c for c in document["cases"] if c["n"] == document["worst_n"])
    grid = document["grid_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = [0.0] * len(grid)
    for name, label in NAMES.items():
        values = case["phase_noise"][name]
        total = [t + v for t, v in zip(total, values)]
        axes.semilogx(grid, [10 * math.log10(v / 2) for v in values],
                      label=f"{label} ({case['jitter_ps'][name]:.3f} ps)")
    axes.semilogx(grid, [10 * math.log10(v / 2) for v in total], "k", linewidth=2,
                  label=f"total ({case['jitter_ps']['total']:.3f} ps)")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {document['corner']}, N = {case['n']}: estimate from device noise",
                   fontsize=9)
    axes.text(0.01, 0.01, run, transform=axes.transAxes, fontsize=6)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"phase noise plot: {png}")


def main(argv=None):
    arguments = parse_arguments(argv)
    document = load(arguments.budget)
    print_terms(document)
    plot(document, arguments.png, arguments.run)


if __name__ == "__main__":
    sys.exit(main())
