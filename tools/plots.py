"""Datasheet plots from bench run folders."""

import argparse
import csv
import math
import pathlib
import re
import sys
import textwrap

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from boltmodepll import waves  # noqa: E402

CORNERS = ("typ", "slow", "fast", "slow_cold", "fast_hot")
MODES = (0, 1, 2)
TARGETS_GHZ = (5.8, 6.0)
CURVE_HEADER = ["mode", "vctrl_v", "frequency_ghz", "swing_v"]
# later vco runs add each point's swing a side
SIDE_HEADER = CURVE_HEADER + ["side_swing_v"]
MAIN_VECTORS = ["ref", "fb", "vctrl", "up", "dn"]
TOLERANCE_PS = 10
DPI = 100
TITLE_WIDTH = 110


class PlotError(RuntimeError):
    pass


def read_curves(path):
    """Points of one tuning.csv by mode, each a (vctrl, frequency) array sorted by vctrl."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] not in (CURVE_HEADER, SIDE_HEADER):
        raise PlotError(f"{path} does not start with {','.join(CURVE_HEADER)}")
    curves = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(rows[0]):
            raise PlotError(f"{path} line {number} has {len(row)} fields")
        try:
            mode, vctrl, frequency = int(row[0]), float(row[1]), float(row[2])
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled: {row}")
        if mode not in MODES or not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
            raise PlotError(f"{path} line {number} holds mode {mode}, {vctrl} V, {frequency} GHz")
        curves.setdefault(mode, []).append((vctrl, frequency))
    missing = [mode for mode in MODES if len(curves.get(mode, [])) < 2]
    if missing:
        raise PlotError(f"{path} has fewer than two points for mode {missing}")
    return {mode: np.array(sorted(points)) for mode, points in curves.items()}


def find_curves(folders, corners=CORNERS):
    """tuning.csv of each of corners under the given run folders, one per corner."""
    found = {}
    for folder in folders:
        for path in sorted(pathlib.Path(folder).rglob("tuning.csv")):
            corner = path.parent.name
            if corner not in CORNERS:
                raise PlotError(f"{path} lies in no corner's folder")
            if corner not in corners:
                continue
            if corner in found:
                raise PlotError(f"two runs at {corner}: {found[corner]} and {path}")
            found[corner] = path
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"no tuning.csv at {', '.join(missing)} under {', '.join(map(str, folders))}")
    return found


def lock_run(folder):
    """Main-run waveform, edge-by-edge error, step time and settling time of one lock_tr run."""
    folder = pathlib.Path(folder)
    log_path = folder / "command.log"
    if not log_path.is_file():
        raise PlotError(f"{log_path} is missing")
    log = log_path.read_text()
    steps = re.findall(r"step at ([0-9.]+) ns", log)
    settle = re.findall(r"^settle_ns = ([0-9.eE+-]+)$", log, re.MULTILINE)
    modulus = re.findall(r"modulus (\d+)", log)
    corner = re.findall(r"lock_tr: corner (\w+)", log)
    if not (steps and settle and modulus and corner):
        raise PlotError(f"{log_path} lacks the step time, settle_ns, modulus or corner")
    t_step = float(steps[-1]) * 1e-9
    data = waves.read_wrdata(folder / "main.dat", MAIN_VECTORS)
    error_path = folder / "phase_error.txt"
    if not error_path.is_file():
        raise PlotError(f"{error_path} is missing")
    error = np.loadtxt(error_path, ndmin=2)
    if error.shape[1] != 3 or error.shape[0] < 2 or not np.all(np.isfinite(error)):
        raise PlotError(f"{error_path} is not three finite columns")
    return dict(time=data["time"] - t_step, vctrl=data["vctrl"], edge_time=error[:, 0], error=error[:, 1],
                settle=float(settle[-1]) * 1e-9, n=int(modulus[0]), corner=corner[0])


def sentence(text):
    return text[0].upper() + text[1:].rstrip(".") + "."


def save(figure, path, description):
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    print(f"plots: wrote {path}", flush=True)


def plot_tuning(folders, run, out, corners=CORNERS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = find_curves(folders, corners)
    figure, axes = plt.subplots(1, len(corners), figsize=(3 * len(corners), 3.3), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, corner in zip(axes, corners):
        print(f"plots: {corner} from {paths[corner]}", flush=True)
        for mode, points in read_curves(paths[corner]).items():
            axis.plot(points[:, 0], points[:, 1], marker="o", markersize=3, label=f"mode {mode}")
        for target in TARGETS_GHZ:
            axis.axhline(target, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=8)
    figure.suptitle(textwrap.fill(f"Tuning curves, {run}", TITLE_WIDTH), fontsize=8)
    figure.tight_layout()
    save(figure, out, f"Tuning curves of every band at {', '.join(corners)}; dashed lines at 5.8 and 6.0 GHz. "
         f"{sentence(run)}")
    plt.close(figure)


def plot_lock(folder, run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"plots: lock_tr run in {folder}", flush=True)
    lock = lock_run(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(lock["time"] * 1e9, lock["vctrl"], linewidth=0.5)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(lock["edge_time"] * 1e9, lock["error"] * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.axhspan(-TOLERANCE_PS, TOLERANCE_PS, color="green", alpha=0.15)

    # Keep the last tens of ps readable beside the 250 ps step
    bottom.set_yscale("symlog", linthresh=2 * TOLERANCE_PS)
    for axis in (top, bottom):
        axis.axvline(lock["settle"] * 1e9, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("feedback − reference (ps)")
    bottom.set_xlabel("time from the step (ns)")
    bottom.grid(alpha=0.3)
    title = f"lock_tr at {lock['corner']}, N = {lock['n']}"
    figure.suptitle(textwrap.fill(f"{title}, {run}", TITLE_WIDTH), fontsize=8)
    figure.tight_layout()
    save(figure, out, f"Control voltage and phase error of the whole transistor loop after a 250 ps phase step "
         f"(linear scale within ±{2 * TOLERANCE_PS} ps, logarithmic beyond), {title}; settled within "
         f"±{TOLERANCE_PS} ps at {lock['settle'] * 1e9:.0f} ns (dashed line). {sentence(run)}")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    tuning = commands.add_parser("tuning", help="tuning curves from vco bench run folders")
    tuning.add_argument("folders", nargs="+")
    tuning.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners, one panel each")
    lock = commands.add_parser("lock", help="lock transient from a lock_tr run folder")
    lock.add_argument("folder")
    for command in (tuning, lock):
        command.add_argument("--run", required=True, help="the run and its level, as the caption names them")
        command.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        if arguments.plot == "tuning":
            corners = tuple(arguments.corners.split(","))
            unknown = [corner for corner in corners if corner not in CORNERS]
            if unknown or len(set(corners)) != len(corners):
                raise PlotError(f"--corners {arguments.corners} is not a list of distinct corners of {CORNERS}")
            plot_tuning(arguments.folders, arguments.run, arguments.out, corners)
        else:
            plot_lock(arguments.folder, arguments.run, arguments.out)
    except (PlotError, waves.WaveformError, OSError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
